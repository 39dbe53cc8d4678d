Viltra resistor choice: rhigh, rppd and rsil over temperature
* ==============================================================================
* resistors.sp  Kit poly resistors against temperature
* ==============================================================================

.param vdd = 1.2

* ------------------------------------------------------------------------------
* Resistors, about 50 kOhm, 10 kOhm and 1 kOhm, each forced to V_REF = VDD/3
* ------------------------------------------------------------------------------
Vhigh  nhigh 0 {vdd/3}
Vppd   nppd  0 {vdd/3}
Vsil   nsil  0 {vdd/3}
Xhigh  nhigh 0 0 rhigh w=1u l=36u  b=0
Xppd   nppd  0 0 rppd  w=1u l=38u  b=0
Xsil   nsil  0 0 rsil  w=1u l=140u b=0

.control

* operating point at 0 C
option temp=0
op
let r = -0.4/vhigh#branch
set r_high_0 = $&r
let r = -0.4/vppd#branch
set r_ppd_0 = $&r
let r = -0.4/vsil#branch
set r_sil_0 = $&r

* operating point at 27 C
option temp=27
op
let r = -0.4/vhigh#branch
set r_high_27 = $&r
let r = -0.4/vppd#branch
set r_ppd_27 = $&r
let r = -0.4/vsil#branch
set r_sil_27 = $&r

* operating point at 100 C
option temp=100
op
let r = -0.4/vhigh#branch
set r_high_100 = $&r
let r = -0.4/vppd#branch
set r_ppd_100 = $&r
let r = -0.4/vsil#branch
set r_sil_100 = $&r

* resistances in kOhm
let r = $r_high_0/1e3
echo rhigh_0c_kohm = $&r
let r = $r_high_27/1e3
echo rhigh_27c_kohm = $&r
let r = $r_high_100/1e3
echo rhigh_100c_kohm = $&r
let r = $r_ppd_0/1e3
echo rppd_0c_kohm = $&r
let r = $r_ppd_27/1e3
echo rppd_27c_kohm = $&r
let r = $r_ppd_100/1e3
echo rppd_100c_kohm = $&r
let r = $r_sil_0/1e3
echo rsil_0c_kohm = $&r
let r = $r_sil_27/1e3
echo rsil_27c_kohm = $&r
let r = $r_sil_100/1e3
echo rsil_100c_kohm = $&r

* 1/R change from 0 to 100 C in percent
let g = 100*($r_high_0/$r_high_100 - 1)
echo rhigh_dg_pct = $&g
let g = 100*($r_ppd_0/$r_ppd_100 - 1)
echo rppd_dg_pct = $&g
let g = 100*($r_sil_0/$r_sil_100 - 1)
echo rsil_dg_pct = $&g
.endc

.end

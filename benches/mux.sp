Viltra tap multiplexer: tap-to-OUT delay, skew and isolation
* ==============================================================================
* mux.sp  Tap multiplexer delay and isolation
* ==============================================================================

.param vdd = 1.2
.include cells/viltra_mux.spice
.include cells/viltra_saff.spice

* ------------------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------------------
Vdd   VDDL 0 {vdd}

* ------------------------------------------------------------------------------
* Selects
* ------------------------------------------------------------------------------
* Codes 0, 85, 170 and 255 from 0, 55, 90 and 125 ns. Each source drives a
* kit inverter, so it carries the complement of its bits.
Veven sel_even_n 0 pwl(0 {vdd}  55n {vdd}  55.2n 0  90n 0  90.2n {vdd}  125n {vdd}  125.2n 0)
Vodd  sel_odd_n  0 pwl(0 {vdd}  90n {vdd}  90.2n 0)
Xis0  s0 sel_even_n VDDL 0 sg13g2_inv_1
Xis1  s1 sel_odd_n  VDDL 0 sg13g2_inv_1
Xis2  s2 sel_even_n VDDL 0 sg13g2_inv_1
Xis3  s3 sel_odd_n  VDDL 0 sg13g2_inv_1
Xis4  s4 sel_even_n VDDL 0 sg13g2_inv_1
Xis5  s5 sel_odd_n  VDDL 0 sg13g2_inv_1
Xis6  s6 sel_even_n VDDL 0 sg13g2_inv_1
Xis7  s7 sel_odd_n  VDDL 0 sg13g2_inv_1

* ------------------------------------------------------------------------------
* Taps
* ------------------------------------------------------------------------------
* In each code the leaf neighbour and a far tap fall first, then the selected
* tap falls, and all three rise again 8 ns later.
Vx0   x0   0 pwl(0 0  37n 0  37.2n {vdd}  45n {vdd}  45.2n 0  138n 0  138.2n {vdd}  150n {vdd}  150.2n 0)
Vx1   x1   0 pwl(0 0  30n 0  30.2n {vdd}  45n {vdd}  45.2n 0)
Vx84  x84  0 pwl(0 0  65n 0  65.2n {vdd}  80n {vdd}  80.2n 0)
Vx85  x85  0 pwl(0 0  72n 0  72.2n {vdd}  80n {vdd}  80.2n 0  103n 0  103.2n {vdd}  115n {vdd}  115.2n 0)
Vx170 x170 0 pwl(0 0  68n 0  68.2n {vdd}  80n {vdd}  80.2n 0  107n 0  107.2n {vdd}  115n {vdd}  115.2n 0)
Vx171 x171 0 pwl(0 0  100n 0  100.2n {vdd}  115n {vdd}  115.2n 0)
Vx254 x254 0 pwl(0 0  135n 0  135.2n {vdd}  150n {vdd}  150.2n 0)
Vx255 x255 0 pwl(0 0  33n 0  33.2n {vdd}  45n {vdd}  45.2n 0  142n 0  142.2n {vdd}  150n {vdd}  150.2n 0)
Xit0   t0   x0   VDDL 0 sg13g2_inv_1
Xit1   t1   x1   VDDL 0 sg13g2_inv_1
Xit84  t84  x84  VDDL 0 sg13g2_inv_1
Xit85  t85  x85  VDDL 0 sg13g2_inv_1
Xit170 t170 x170 VDDL 0 sg13g2_inv_1
Xit171 t171 x171 VDDL 0 sg13g2_inv_1
Xit254 t254 x254 VDDL 0 sg13g2_inv_1
Xit255 t255 x255 VDDL 0 sg13g2_inv_1

* The 248 taps that never move share one held-high driver to save devices.
Xidle  tidle 0   VDDL 0 sg13g2_inv_4

* ------------------------------------------------------------------------------
* Multiplexer and comparator load
* ------------------------------------------------------------------------------
Xdut VDDL 0 s0 s1 s2 s3 s4 s5 s6 s7 t0 t1 tidle tidle tidle tidle tidle tidle tidle tidle tidle
+ tidle tidle tidle tidle tidle tidle tidle tidle tidle tidle tidle tidle tidle tidle tidle
+ tidle tidle tidle tidle tidle tidle tidle tidle tidle tidle tidle tidle tidle tidle tidle
+ tidle tidle tidle tidle tidle tidle tidle tidle tidle tidle tidle tidle tidle tidle tidle
+ tidle tidle tidle tidle tidle tidle tidle tidle tidle tidle tidle tidle tidle tidle tidle
+ tidle tidle tidle tidle tidle tidle tidle tidle tidle tidle tidle tidle tidle t84 t85 tidle
+ tidle tidle tidle tidle tidle tidle tidle tidle tidle tidle tidle tidle tidle tidle tidle
+ tidle tidle tidle tidle tidle tidle tidle tidle tidle tidle tidle tidle tidle tidle tidle
+ tidle tidle tidle tidle tidle tidle tidle tidle tidle tidle tidle tidle tidle tidle tidle
+ tidle tidle tidle tidle tidle tidle tidle tidle tidle tidle tidle tidle tidle tidle tidle
+ tidle tidle tidle tidle tidle tidle tidle tidle tidle tidle tidle tidle tidle tidle tidle
+ tidle tidle tidle tidle tidle tidle tidle tidle t170 t171 tidle tidle tidle tidle tidle tidle
+ tidle tidle tidle tidle tidle tidle tidle tidle tidle tidle tidle tidle tidle tidle tidle
+ tidle tidle tidle tidle tidle tidle tidle tidle tidle tidle tidle tidle tidle tidle tidle
+ tidle tidle tidle tidle tidle tidle tidle tidle tidle tidle tidle tidle tidle tidle tidle
+ tidle tidle tidle tidle tidle tidle tidle tidle tidle tidle tidle tidle tidle tidle tidle
+ tidle tidle tidle tidle tidle tidle tidle tidle tidle tidle tidle tidle tidle tidle tidle
+ tidle t254 t255 OUT viltra_mux

Xind  d_in  0     VDDL 0 sg13g2_inv_1
Xid   D     d_in  VDDL 0 sg13g2_inv_1
Xidb  DB    D     VDDL 0 sg13g2_inv_1
Xipre PRE   VDDL  VDDL 0 sg13g2_inv_1
Xsaff VDDL 0 OUT D DB PRE Q QB viltra_saff

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.tran 50p 160n
.save v(OUT) v(t0) v(t85) v(t170) v(t255)

* tap-to-OUT delay of each selected tap
.meas tran d0   trig v(t0)   val={vdd/2} fall=1 td=36.5n  targ v(OUT) val={vdd/2} rise=1 td=36.5n
.meas tran d85  trig v(t85)  val={vdd/2} fall=1 td=71.5n targ v(OUT) val={vdd/2} rise=1 td=71.5n
.meas tran d170 trig v(t170) val={vdd/2} fall=1 td=106.5n targ v(OUT) val={vdd/2} rise=1 td=106.5n
.meas tran d255 trig v(t255) val={vdd/2} fall=1 td=141.5n targ v(OUT) val={vdd/2} rise=1 td=141.5n

* OUT while a neighbour and a far tap fall
.meas tran leak0   max v(OUT) from=29n  to=36.5n
.meas tran leak85  max v(OUT) from=64n  to=71.5n
.meas tran leak170 max v(OUT) from=99n  to=106.5n
.meas tran leak255 max v(OUT) from=134n to=141.5n

.meas tran delay_ps_min param='min(min(d0, d85), min(d170, d255))*1e12'
.meas tran delay_ps_max param='max(max(d0, d85), max(d170, d255))*1e12'
.meas tran skew_ps      param='delay_ps_max - delay_ps_min'
.meas tran leak_max_mv  param='max(max(leak0, leak85), max(leak170, leak255))*1e3'
.meas tran leak_ok      param='leak_max_mv < 100*vdd'

.end

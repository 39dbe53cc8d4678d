Viltra bias loop gain by Tian injection with the full line load
* ==============================================================================
* loop.sp  OTA, pass device and string loop gain
* ==============================================================================

.include cells/viltra_bias.spice
.include cells/viltra_divider.spice
.include cells/viltra_ota.spice
.include cells/viltra_rtrim.spice
.include cells/viltra_mirror.spice
.include benches/bias_load.spice

.param vdd = 1.2

* ------------------------------------------------------------------------------
* Supplies and inputs
* ------------------------------------------------------------------------------
Vdd    vdd  0  {vdd}
Vm     vm   0  {vdd/2}
Ren    vdd  en    1k
Rtrim0 vdd  trim0 1k
Rtrim1 vdd  trim1 1k
Rtrim2 0    trim2 1k

* ------------------------------------------------------------------------------
* Bias core wired as viltra_bias, opened at the OTA's inverting input
* ------------------------------------------------------------------------------
Xdiv   vdd  0    en   vref viltra_divider
Xota   vdd  0    vbp  vref inn  gate viltra_ota
Xpass  vbp  gate top  0    sg13_lv_nmos w=40u l=2u ng=1 ad=13.6p as=13.6p pd=80.68u ps=80.68u
Xres   vdd  0    enb  top  trim0 trim1 trim2 viltra_rtrim
Xmir   vdd  0    en   vbp  vbp  vbpc viltra_mirror

Xinv   enb  en   vdd  0    sg13g2_inv_1
Xgoff  gate enb  0    0    sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

Xsup   sense enb  vdd  vdd  sg13_lv_pmos w=0.15u l=20u  ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xsdet  sense top  0    0    sg13_lv_nmos w=2u    l=1u   ng=1 ad=0.68p  as=0.68p  pd=4.68u ps=4.68u
Xsoff  sense enb  0    0    sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xsinp  senseb sense vdd vdd sg13_lv_pmos w=0.15u l=0.5u  ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xsinn  senseb sense 0   0   sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xkick  gate senseb vdd  vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xkickc vbpc sense  0    0   sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* Tian probe, voltage in series and current into the driven side
Vinj   top  inn  dc 0 ac 1
Iinj   0    top  dc 0 ac 0

* line load
Xload  vdd vbp vbpc vm bias_line_load

.control
op
let vtop_v = v(top)
echo "vtop_v = $&vtop_v"

* voltage injection
ac dec 20 1k 1g
let vx = v(top)
let ix = i(Vinj)

* current injection
alter Vinj ac = 0
alter Iinj ac = 1
ac dec 20 1k 1g
let loop = -1/(1 - 1/(2*(ac1.ix*v(top) - ac1.vx*i(Vinj)) + ac1.vx + i(Vinj)))
let loop_db = db(loop)
let loop_deg = 180*cph(loop)/pi

meas ac ugf when loop_db = 0
meas ac phase_ugf find loop_deg at = ugf
let pm_deg = 180 + phase_ugf
let ugf_mhz = ugf/1e6
let dc_gain_db = loop_db[0]
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "dc_gain_db = $&dc_gain_db"
.endc

.end

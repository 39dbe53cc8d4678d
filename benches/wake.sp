Viltra bias core wake-up from power-down with the full line load
* ==============================================================================
* wake.sp  Bias settling after PD release
* ==============================================================================

.include cells/viltra_bias.spice
.include cells/viltra_divider.spice
.include cells/viltra_ota.spice
.include cells/viltra_rtrim.spice
.include cells/viltra_mirror.spice
.include benches/bias_load.spice

.param vdd = 1.2
.param tpd = 2u
.csparam tpd = {tpd}
.csparam vdd = {vdd}

* ------------------------------------------------------------------------------
* Supplies and inputs
* ------------------------------------------------------------------------------
Vcore  vdd_core 0  {vdd}
Vline  vdd_line 0  {vdd}
Vm     vm       0  {vdd/2}

* PD falls at tpd; EN comes from a kit inverter
Vpd    pd_src   0  pwl(0 {vdd} {tpd} {vdd} {tpd+200p} 0)
Rpd    pd_src   pd 1k
Xdrv   en  pd  vdd_line 0 sg13g2_inv_1

* trim code 3, the nominal tap
Rtrim0 vdd_line trim0 1k
Rtrim1 vdd_line trim1 1k
Rtrim2 0        trim2 1k

* ------------------------------------------------------------------------------
* Bias core, line load and one replica cell
* ------------------------------------------------------------------------------
Xdut   vdd_core 0 en trim0 trim1 trim2 vbp vbpc viltra_bias
Xload  vdd_line vbp vbpc vm bias_line_load
Xru    rmid  vbp  vdd_line vdd_line sg13_lv_pmos w=2u l=1u   ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xrc    rout  vbpc rmid     vdd_line sg13_lv_pmos w=1u l=0.25u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Vcell  rout  vm  0

.save i(Vcell) i(Vcore) v(xdut.vref) v(xdut.top) v(vbp) v(vbpc) v(rmid) v(xdut.gate)
+ v(xdut.xota.tail) v(xdut.xmir.mid1)

.control
tran 5n 22u 0 20n

* power-down current, just before release
meas tran ipd avg i(Vcore) from=1.5u to=1.9u
let ipd_ua = -ipd*1e6
echo "ipd_ua = $&ipd_ua"

* settled values, last 2 us
meas tran icell avg i(Vcell) from=20u to=22u
meas tran vref avg v(xdut.vref) from=20u to=22u
meas tran itop avg v(xdut.top) from=20u to=22u
meas tran iact avg i(Vcore) from=20u to=22u

* last time outside a 0.1 % band, from the PD edge
let t_after = time - tpd
let out_i = abs(i(Vcell)/icell - 1) gt 1e-3
let out_v = abs(v(xdut.vref)/vref - 1) gt 1e-3
let settle_us = vecmax(out_i * t_after)*1e6
let vref_settle_us = vecmax(out_v * t_after)*1e6
echo "settle_us = $&settle_us"
echo "vref_settle_us = $&vref_settle_us"

* settled operating point
let icell_ua = icell*1e6
let idd_core_ua = -iact*1e6
let vref_v = vref
let vtop_v = itop
echo "icell_ua = $&icell_ua"
echo "idd_core_ua = $&idd_core_ua"
echo "vref_v = $&vref_v"
echo "vtop_v = $&vtop_v"

* headroom margins at the end of the run, each against its device's Vdsat
let n = length(time) - 1
let vdd_v = vdd
let idiv_ua = abs(@n.xdut.xdiv.xd1.nsg13_lv_pmos[ids])*1e6
let m_master_v = v(vbp)[n] - v(xdut.top)[n] - @n.xdut.xpass.nsg13_lv_nmos[vdss]
let m_master_casc_v = v(xdut.xmir.mid1)[n] - v(vbp)[n] - @n.xdut.xmir.xc1.nsg13_lv_pmos[vdss]
let m_ota_out_v = v(xdut.xota.tail)[n] - v(xdut.gate)[n] - @n.xdut.xota.xinn.nsg13_lv_pmos[vdss]
let m_ota_tail_v = vdd_v - v(xdut.xota.tail)[n] - @n.xdut.xota.xtail.nsg13_lv_pmos[vdss]
let m_cell_unit_v = vdd_v - v(rmid)[n] - @n.xru.nsg13_lv_pmos[vdss]
let m_cell_casc_v = v(rmid)[n] - vdd_v/2 - @n.xrc.nsg13_lv_pmos[vdss]
echo "idiv_ua = $&idiv_ua"
echo "m_master_v = $&m_master_v"
echo "m_master_casc_v = $&m_master_casc_v"
echo "m_ota_out_v = $&m_ota_out_v"
echo "m_ota_tail_v = $&m_ota_tail_v"
echo "m_cell_unit_v = $&m_cell_unit_v"
echo "m_cell_casc_v = $&m_cell_casc_v"
.endc

.end

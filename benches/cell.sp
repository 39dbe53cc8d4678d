Viltra delay cells: bias-following delay, ramp load and simulation cost
* ==============================================================================
* cell.sp  Fine and coarse delay cells against the bias current
* ==============================================================================

.include cells/viltra_fine_cell.spice
.include cells/viltra_coarse_cell.spice
.include cells/viltra_mirror.spice
.include cells/viltra_bias.spice
.include cells/viltra_divider.spice
.include cells/viltra_ota.spice
.include cells/viltra_rtrim.spice

* Every run uses the command benches' settings, so the cost runs stop at the
* crossings that the nominal run measured. At tt, reltol=1e-4 with a 50 ps
* step moved b by 1 ps and tau by 0.3 %.
.options method=gear chgtol=1e-17 klu
.csparam vdd_corner = {vdd}

* ------------------------------------------------------------------------------
* Supply and launch
* ------------------------------------------------------------------------------
Vdd     vdd 0 {vdd}
* FLUSH falls and the coarse chain starts at 5 ns. The fine chain starts 200 ns
* later, as the fine line starts after the coarse line's 0.6 to 1 us: FLUSH's
* fall kicks every ramp about 22 mV below VSS, and the ramp holds bring it back
* to -8 mV in some 20 ns, so a fine chain started with FLUSH crossed cells whose
* start moved with the time since the edge.
Vlaunch launch_src 0 pulse(0 {vdd} 5n 200p 200p 1u 2u)
Rlaunch launch_src launch 1k
Vfine   fine_src   0 pulse(0 {vdd} 205n 200p 200p 1u 2u)
Rfine   fine_src   fine_launch 1k
Xdrive  fine_in   fine_launch vdd 0 sg13g2_inv_1
Xdrivec coarse_in launch vdd 0 sg13g2_inv_1
Xflush  flush     launch vdd 0 sg13g2_inv_1

* ------------------------------------------------------------------------------
* Nominal current
* ------------------------------------------------------------------------------
* A second mirror on the core's VBP and VBPC, its DRAIN held at VBP, copies the
* core's diode-connected master, so Vrep carries the master current.
XBIAS   vdd 0 en trim0 trim1 trim2 vbp_core vbpc_core viltra_bias
XTEN    en    vdd 0 sg13g2_tiehi
XTRIM0  trim0 vdd 0 sg13g2_tiehi
XTRIM1  trim1 vdd 0 sg13g2_tiehi
XTRIM2  trim2 vdd 0 sg13g2_tielo
XREP    vdd 0 en rep_drain vbp_core vbpc_core viltra_mirror
Erep    rep_force 0 vbp_core 0 1
Vrep    rep_drain rep_force 0

* ------------------------------------------------------------------------------
* Chain bias
* ------------------------------------------------------------------------------
* Ibias is set to 0.8, 1 and 1.25 times the master current in .control.
XMIR    vdd 0 en vbp vbp vbpc viltra_mirror
Ibias   vbp 0 dc 10u
XWVBP   vbp  0 cparasitic c=1p
XWVBPC  vbpc 0 cparasitic c=1p

* Ramp holds: a copy of the lines' hold leg. Keep its sizes equal to the lines'
* (tools/gen_lines.py).
XMholds hold_src vbp  vdd      vdd sg13_lv_pmos w=2u    l=1u    ng=1 ad=0.68p  as=0.68p  pd=4.68u ps=4.68u
XMholdc vbn      vbpc hold_src vdd sg13_lv_pmos w=1u    l=0.25u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u
XMholdd vbn      vbn  0        0   sg13_lv_nmos w=0.15u l=4u    ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=200

* ------------------------------------------------------------------------------
* Fine chain
* ------------------------------------------------------------------------------
* Delay from cell 8 to cell 20, ramp slope of cell 12
XF1   vdd vdd 0 0 vbp vbpc vbn flush fine_in f1   t1   viltra_fine_cell
XF2   vdd vdd 0 0 vbp vbpc vbn flush f1      f2   t2   viltra_fine_cell
XF3   vdd vdd 0 0 vbp vbpc vbn flush f2      f3   t3   viltra_fine_cell
XF4   vdd vdd 0 0 vbp vbpc vbn flush f3      f4   t4   viltra_fine_cell
XF5   vdd vdd 0 0 vbp vbpc vbn flush f4      f5   t5   viltra_fine_cell
XF6   vdd vdd 0 0 vbp vbpc vbn flush f5      f6   t6   viltra_fine_cell
XF7   vdd vdd 0 0 vbp vbpc vbn flush f6      f7   t7   viltra_fine_cell
XF8   vdd vdd 0 0 vbp vbpc vbn flush f7      f8   t8   viltra_fine_cell
XF9   vdd vdd 0 0 vbp vbpc vbn flush f8      f9   t9   viltra_fine_cell
XF10  vdd vdd 0 0 vbp vbpc vbn flush f9      f10  t10  viltra_fine_cell
XF11  vdd vdd 0 0 vbp vbpc vbn flush f10     f11  t11  viltra_fine_cell
XF12  vdd vdd 0 0 vbp vbpc vbn flush f11     f12  t12  viltra_fine_cell
XF13  vdd vdd 0 0 vbp vbpc vbn flush f12     f13  t13  viltra_fine_cell
XF14  vdd vdd 0 0 vbp vbpc vbn flush f13     f14  t14  viltra_fine_cell
XF15  vdd vdd 0 0 vbp vbpc vbn flush f14     f15  t15  viltra_fine_cell
XF16  vdd vdd 0 0 vbp vbpc vbn flush f15     f16  t16  viltra_fine_cell
XF17  vdd vdd 0 0 vbp vbpc vbn flush f16     f17  t17  viltra_fine_cell
XF18  vdd vdd 0 0 vbp vbpc vbn flush f17     f18  t18  viltra_fine_cell
XF19  vdd vdd 0 0 vbp vbpc vbn flush f18     f19  t19  viltra_fine_cell
XF20  vdd vdd 0 0 vbp vbpc vbn flush f19     f20  t20  viltra_fine_cell
XF21  vdd vdd 0 0 vbp vbpc vbn flush f20     f21  t21  viltra_fine_cell
XF22  vdd vdd 0 0 vbp vbpc vbn flush f21     f22  t22  viltra_fine_cell
XF23  vdd vdd 0 0 vbp vbpc vbn flush f22     f23  t23  viltra_fine_cell
XF24  vdd vdd 0 0 vbp vbpc vbn flush f23     f24  t24  viltra_fine_cell

* multiplexer leaf on every tap
XG1   0 t1   0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XG2   0 t2   0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XG3   0 t3   0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XG4   0 t4   0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XG5   0 t5   0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XG6   0 t6   0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XG7   0 t7   0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XG8   0 t8   0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XG9   0 t9   0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XG10  0 t10  0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XG11  0 t11  0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XG12  0 t12  0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XG13  0 t13  0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XG14  0 t14  0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XG15  0 t15  0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XG16  0 t16  0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XG17  0 t17  0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XG18  0 t18  0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XG19  0 t19  0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XG20  0 t20  0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XG21  0 t21  0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XG22  0 t22  0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XG23  0 t23  0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XG24  0 t24  0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* tap and link wiring
XWT1   t1   0 cparasitic c=0.5f
XWT2   t2   0 cparasitic c=0.5f
XWT3   t3   0 cparasitic c=0.5f
XWT4   t4   0 cparasitic c=0.5f
XWT5   t5   0 cparasitic c=0.5f
XWT6   t6   0 cparasitic c=0.5f
XWT7   t7   0 cparasitic c=0.5f
XWT8   t8   0 cparasitic c=0.5f
XWT9   t9   0 cparasitic c=0.5f
XWT10  t10  0 cparasitic c=0.5f
XWT11  t11  0 cparasitic c=0.5f
XWT12  t12  0 cparasitic c=0.5f
XWT13  t13  0 cparasitic c=0.5f
XWT14  t14  0 cparasitic c=0.5f
XWT15  t15  0 cparasitic c=0.5f
XWT16  t16  0 cparasitic c=0.5f
XWT17  t17  0 cparasitic c=0.5f
XWT18  t18  0 cparasitic c=0.5f
XWT19  t19  0 cparasitic c=0.5f
XWT20  t20  0 cparasitic c=0.5f
XWT21  t21  0 cparasitic c=0.5f
XWT22  t22  0 cparasitic c=0.5f
XWT23  t23  0 cparasitic c=0.5f
XWT24  t24  0 cparasitic c=0.5f
XWF1   f1   0 cparasitic c=0.5f
XWF2   f2   0 cparasitic c=0.5f
XWF3   f3   0 cparasitic c=0.5f
XWF4   f4   0 cparasitic c=0.5f
XWF5   f5   0 cparasitic c=0.5f
XWF6   f6   0 cparasitic c=0.5f
XWF7   f7   0 cparasitic c=0.5f
XWF8   f8   0 cparasitic c=0.5f
XWF9   f9   0 cparasitic c=0.5f
XWF10  f10  0 cparasitic c=0.5f
XWF11  f11  0 cparasitic c=0.5f
XWF12  f12  0 cparasitic c=0.5f
XWF13  f13  0 cparasitic c=0.5f
XWF14  f14  0 cparasitic c=0.5f
XWF15  f15  0 cparasitic c=0.5f
XWF16  f16  0 cparasitic c=0.5f
XWF17  f17  0 cparasitic c=0.5f
XWF18  f18  0 cparasitic c=0.5f
XWF19  f19  0 cparasitic c=0.5f
XWF20  f20  0 cparasitic c=0.5f
XWF21  f21  0 cparasitic c=0.5f
XWF22  f22  0 cparasitic c=0.5f
XWF23  f23  0 cparasitic c=0.5f
XWF24  f24  0 cparasitic c=0.5f

* ------------------------------------------------------------------------------
* Coarse chain
* ------------------------------------------------------------------------------
* Delay from cell 1 to cell 3, ramp slope of cell 2. Cell 4 loads cell 3.
XC1     vdd vdd 0 0 vbp vbpc vbn flush coarse_in c1 viltra_coarse_cell
XC2     vdd vdd 0 0 vbp vbpc vbn flush c1        c2 viltra_coarse_cell
XC3     vdd vdd 0 0 vbp vbpc vbn flush c2        c3 viltra_coarse_cell
XC4     vdd vdd 0 0 vbp vbpc vbn flush c3        c4 viltra_coarse_cell
XWC1    c1 0 cparasitic c=0.5f
XWC2    c2 0 cparasitic c=0.5f
XWC3    c3 0 cparasitic c=0.5f
XWC4    c4 0 cparasitic c=0.5f

* ------------------------------------------------------------------------------
* Ramp load C-V
* ------------------------------------------------------------------------------
* Copy of XMload in viltra_fine_cell. Keep its sizes equal to the cell's.
XMLOAD  vdd load_gate vdd vdd sg13_lv_pmos w=0.7u l=0.7u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u
Vload   load_gate 0 dc 0.05 ac 1

* idle cell, ramp held by Vramp
* IN high turns the switch off. With IN low instead, the ramp capacitance came
* out about 1 % higher at tt.
XIDLE   vdd vdd 0 0 vbp vbpc vbn 0 vdd idle_out idle_tap viltra_fine_cell
XGIDLE  0 idle_tap 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XWIT    idle_tap 0 cparasitic c=0.5f
XWIO    idle_out 0 cparasitic c=0.5f
Vramp   xidle.ramp 0 dc 0.05 ac 1

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
* Figures without a suffix are at the corner. The suffixes _1v08 and _1v32 are
* at the corner's temperature, _0c and _100c at the corner's supply.

.control
* Each analysis starts a plot of its own, so vectors that outlive a run are
* written to the const plot.
set corner_vdd = $&vdd_corner
setplot const
let cond          = 0
let idx           = 0
let rail          = 0
let inom          = 0
let inom_corner   = 0
let first_stop    = 0
let last_stop     = 0
let taus          = vector(3)
let slopes        = vector(3)
let coarse_taus   = vector(3)
let coarse_slopes = vector(3)
let tau_at        = vector(5)
let b_pct_worst   = -1e9

foreach name corner 1v08 1v32 0c 100c
  set sfx = _$name
  if cond eq 0
    set sfx = ""
  end

  * condition
  * reset returns to the corner's temperature, so option temp follows it.
  if cond eq 1
    alterparam vdd = 1.08
    reset
  end
  if cond eq 2
    alterparam vdd = 1.32
    reset
  end
  if cond eq 3
    alterparam vdd = $corner_vdd
    reset
    option temp = 0
  end
  if cond eq 4
    option temp = 100
  end

  * master current of the bias core, trim code 3
  op
  let const.rail = v(vdd)
  let const.inom = i(vrep)
  if cond eq 0
    let const.inom_corner = inom
  end
  let inom_ua = inom*1e6
  echo "inom_ua$sfx = $&inom_ua"

  * chain at 0.8, 1 and 1.25 times nominal
  * Only the corner's runs go on long enough for the coarse chain.
  let const.idx = 0
  foreach ratio 0.8 1.0 1.25
    let isrc = $ratio*inom
    alter ibias dc = $&isrc
    if cond eq 0
      tran 1n 700n 0 20n
    else
      tran 1n 300n 0 20n
    end
    let half = rail/2
    let low  = 0.2*rail
    let high = 0.4*rail
    meas tran fine_first_at when v(f8)=$&half fall=1
    meas tran fine_last_at  when v(f20)=$&half fall=1
    meas tran ramp_low_at   when v(xf12.ramp)=$&low rise=1
    meas tran ramp_high_at  when v(xf12.ramp)=$&high rise=1
    let const.taus[idx]   = (fine_last_at - fine_first_at)/12
    let const.slopes[idx] = (high - low)/(ramp_high_at - ramp_low_at)
    if cond eq 0
      meas tran coarse_first_at    when v(c1)=$&half fall=1
      meas tran coarse_last_at     when v(c3)=$&half fall=1
      meas tran coarse_low_at      when v(xc2.ramp)=$&low rise=1
      meas tran coarse_high_at     when v(xc2.ramp)=$&high rise=1
      let const.coarse_taus[idx]   = (coarse_last_at - coarse_first_at)/2
      let const.coarse_slopes[idx] = (high - low)/(coarse_high_at - coarse_low_at)
      if idx eq 1
        let const.first_stop = fine_first_at
        let const.last_stop  = fine_last_at
      end
    end
    let const.idx = idx + 1
  end

  * least-squares fit tau = a/I + b, I the measured slope
  let inverse  = 1/slopes
  let inverse_mean = mean(inverse)
  let tau_mean = mean(taus)
  let gain     = mean((inverse - inverse_mean)*(taus - tau_mean))/mean((inverse - inverse_mean)^2)
  let offset   = tau_mean - gain*inverse_mean
  let residual = taus - gain*inverse - offset
  let tau_ns          = taus[1]*1e9
  let b_ps            = offset*1e12
  let b_pct           = 100*offset/taus[1]
  let fit_rms_ps      = sqrt(mean(residual^2))*1e12
  let slope_ratio_low  = slopes[0]/slopes[1]
  let slope_ratio_nom  = slopes[1]/slopes[1]
  let slope_ratio_high = slopes[2]/slopes[1]
  echo "tau_ns$sfx = $&tau_ns"
  echo "b_ps$sfx = $&b_ps"
  echo "b_pct$sfx = $&b_pct"
  echo "fit_rms_ps$sfx = $&fit_rms_ps"
  echo "slope_ratio_low$sfx = $&slope_ratio_low"
  echo "slope_ratio_nom$sfx = $&slope_ratio_nom"
  echo "slope_ratio_high$sfx = $&slope_ratio_high"
  if b_pct > b_pct_worst
    let const.b_pct_worst = b_pct
  end
  let const.tau_at[cond] = taus[1]

  * coarse chain, at the corner only
  if cond eq 0
    let inverse      = 1/coarse_slopes
    let inverse_mean = mean(inverse)
    let tau_mean     = mean(coarse_taus)
    let gain         = mean((inverse - inverse_mean)*(coarse_taus - tau_mean))/mean((inverse - inverse_mean)^2)
    let offset       = tau_mean - gain*inverse_mean
    let tau_coarse_ns = coarse_taus[1]*1e9
    let ratio_coarse  = coarse_taus[1]/taus[1]
    let b_pct_coarse  = 100*offset/coarse_taus[1]
    echo "tau_coarse_ns = $&tau_coarse_ns"
    echo "ratio_coarse = $&ratio_coarse"
    echo "b_pct_coarse = $&b_pct_coarse"
  end
  let const.cond = cond + 1
end

echo "b_pct_worst = $&b_pct_worst"
let tau_supply_per_v = (tau_at[2] - tau_at[1])/0.24/tau_at[0]
echo "tau_supply_per_v = $&tau_supply_per_v"

* ------------------------------------------------------------------------------
* Load and ramp capacitance at the corner
* ------------------------------------------------------------------------------
alterparam vdd = $corner_vdd
reset
alter ibias dc = $&inom_corner
setplot const
let levels = vector(3)
let levels[0] = 0.05
let levels[1] = 0.25*$corner_vdd
let levels[2] = 0.5*$corner_vdd
let load_share_pct_worst = 1e9
let idx = 0
foreach level 0v05 quarter half
  let volts = levels[idx]
  alter vload dc = $&volts
  alter vramp dc = $&volts
  ac lin 1 10meg 10meg
  let cload_ff = -imag(i(vload))/(2*pi*10e6)*1e15
  let cramp_ff = -imag(i(vramp))/(2*pi*10e6)*1e15
  let load_share_pct = 100*cload_ff/cramp_ff
  echo "cload_ff_$level = $&cload_ff"
  echo "cramp_ff_$level = $&cramp_ff"
  echo "load_share_pct_$level = $&load_share_pct"
  if load_share_pct < load_share_pct_worst
    let const.load_share_pct_worst = load_share_pct
  end
  let const.idx = idx + 1
end
echo "load_share_pct_worst = $&load_share_pct_worst"

* ------------------------------------------------------------------------------
* Cost per fine cell at nominal current
* ------------------------------------------------------------------------------
* Two runs from reset, to the crossings of cells 8 and 20. benches/cell_cost.py
* takes the difference of their rusage counts.
reset
alter ibias dc = $&inom_corner
tran 1n $&first_stop 0 20n
rusage all
reset
alter ibias dc = $&inom_corner
tran 1n $&last_stop 0 20n
rusage all
echo "cost_cells = 12"
.endc

.end

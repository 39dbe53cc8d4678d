Viltra bias start-up on a supply ramp and on PD release
* ==============================================================================
* startup.sp  Bias core leaves its zero-current state
* ==============================================================================

.include cells/viltra_bias.spice
.include cells/viltra_divider.spice
.include cells/viltra_ota.spice
.include cells/viltra_rtrim.spice
.include cells/viltra_mirror.spice
.include benches/bias_load.spice

.param vdd = 1.2

* ------------------------------------------------------------------------------
* Case A, supply ramps from 0 in 10 us with EN high
* ------------------------------------------------------------------------------
Va     vdda 0  pwl(0 0 10u {vdd})
Vma    vma  0  pwl(0 0 10u {vdd/2})
Rpda   0    pda 1k
Xdrva  ena  pda vdda 0 sg13g2_inv_1
Rt0a   vdda t0a 1k
Rt1a   vdda t1a 1k
Rt2a   0    t2a 1k
Xduta  vdda 0 ena t0a t1a t2a vbpa vbpca viltra_bias
Xloada vdda vbpa vbpca vma bias_line_load
Xrua   rmida vbpa  vdda  vdda sg13_lv_pmos w=2u l=1u   ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xrca   routa vbpca rmida vdda sg13_lv_pmos w=1u l=0.25u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Vcella routa vma 0

* ------------------------------------------------------------------------------
* Case B, PD released at 2 us from the zero-current state
* ------------------------------------------------------------------------------
Vb     vddb 0  {vdd}
Vmb    vmb  0  {vdd/2}
Vpdb   pdb_src 0 pwl(0 {vdd} 2u {vdd} 2.0002u 0)
Rpdb   pdb_src pdb 1k
Xdrvb  enb  pdb vddb 0 sg13g2_inv_1
Rt0b   vddb t0b 1k
Rt1b   vddb t1b 1k
Rt2b   0    t2b 1k
Xdutb  vddb 0 enb t0b t1b t2b vbpb vbpcb viltra_bias
Xloadb vddb vbpb vbpcb vmb bias_line_load
Xrub   rmidb vbpb  vddb  vddb sg13_lv_pmos w=2u l=1u   ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xrcb   routb vbpcb rmidb vddb sg13_lv_pmos w=1u l=0.25u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Vcellb routb vmb 0

* ------------------------------------------------------------------------------
* Expected string current, a copy of the string held at each core's VREF
* ------------------------------------------------------------------------------
Erefa  reftopa 0 xduta.vref 0 1
Xrefa  vdda 0 0 reftopa t0a t1a t2a viltra_rtrim
Erefb  reftopb 0 xdutb.vref 0 1
Xrefb  vddb 0 0 reftopb t0b t1b t2b viltra_rtrim

.save i(Vcella) i(Vcellb) i(Erefa) i(Erefb) v(xduta.top) v(xdutb.top)

.control
tran 10n 25u 0 20n

* cell current against half the expected string current, end of run
meas tran icella avg i(Vcella) from=23u to=25u
meas tran icellb avg i(Vcellb) from=23u to=25u
meas tran irefa  avg i(Erefa)  from=23u to=25u
meas tran irefb  avg i(Erefb)  from=23u to=25u
let ratio_ramp = icella/(-irefa/2)
let ratio_pd   = icellb/(-irefb/2)
let started = (ratio_ramp ge 0.9) * (ratio_pd ge 0.9)
echo "ratio_ramp = $&ratio_ramp"
echo "ratio_pd = $&ratio_pd"
echo "started = $&started"
.endc

.end

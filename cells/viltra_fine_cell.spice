* ==============================================================================
* viltra_fine_cell.spice  Current-starved delay cell, falling edge delayed
* ==============================================================================

.subckt viltra_fine_cell VDD VDDL VSS VSSL VBP VBPC FLUSH IN OUT TAP

* Source and cascode, units U and C of the bias mirror
XMsource  source VBP  VDD    VDD  sg13_lv_pmos w=2u    l=1u    ng=1 ad=0.68p  as=0.68p  pd=4.68u ps=4.68u
XMcascode ramp   VBPC switch VDD  sg13_lv_pmos w=2u    l=0.5u  ng=1 ad=0.68p  as=0.68p  pd=4.68u ps=4.68u

* The switch sits between source and cascode, not at the ramp node. Below the
* cascode it would dump the cascode's channel charge into the ramp (a 0.3 V
* start at 1.2 V), so only the small switch and junction charges remain here.
XMswitch  switch IN   source VDD  sg13_lv_pmos w=0.3u  l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* switch node keeper
* About 1 % of the unit current keeps the cascode conducting while the switch is
* off, so the switch node idles at the cascode's own level instead of wherever
* leakage leaves it, and no dead time precedes the ramp. It is off in PD with VBP.
XMkeep    switch VBP  VDD    VDD  sg13_lv_pmos w=0.15u l=8u    ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* resets
* FLUSH clears every ramp at once when the launch ends, so the flush costs one
* edge instead of a wave, and ties the ramps to VSSL while idle and in PD. To
* VSS it would leave two off PMOS between VDD and ground in every cell in PD,
* 0.24 uA of the standby current at ff, 100 C.
XMreset   ramp   IN    VSSL  VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMflush   ramp   FLUSH VSSL  VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* Load capacitor, in inversion over the whole ramp
XMload    VDD    ramp VDD    VDD  sg13_lv_pmos w=0.3u  l=0.3u  ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* Output inverter
* The long NMOS sets the threshold near VDD/2 and follows the supply, and its
* gate is most of the ramp capacitance.
XMoutp    OUT    ramp VDDL   VDDL sg13_lv_pmos w=0.5u  l=0.13u ng=1 ad=0.17p  as=0.17p  pd=1.68u ps=1.68u
XMoutn    OUT    ramp VSS    VSS  sg13_lv_nmos w=0.9u  l=0.9u  ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u

* Tap inverter
* The MUX loads a tap by 1 to 38 fF, depending on the trial code, so the taps
* have their own inverter and the chain's delay never sees the MUX.
XMtapp    TAP    ramp VDDL   VDDL sg13_lv_pmos w=0.3u  l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMtapn    TAP    ramp VSS    VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

.ends viltra_fine_cell

* ------------------------------------------------------------------------------
* Last cell of a segment
* ------------------------------------------------------------------------------
* The output stage is a NAND with the segment enable, so a disabled segment
* after the selected tap never sees the edge. The series NMOS is wide and short,
* so the trip point and the ramp load stay those of the plain cell.

.subckt viltra_fine_cell_stop VDD VDDL VSS VSSL VBP VBPC FLUSH IN OUT TAP SEG

XMsource  source VBP  VDD    VDD  sg13_lv_pmos w=2u    l=1u    ng=1 ad=0.68p  as=0.68p  pd=4.68u ps=4.68u
XMcascode ramp   VBPC switch VDD  sg13_lv_pmos w=2u    l=0.5u  ng=1 ad=0.68p  as=0.68p  pd=4.68u ps=4.68u
XMswitch  switch IN   source VDD  sg13_lv_pmos w=0.3u  l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMkeep    switch VBP  VDD    VDD  sg13_lv_pmos w=0.15u l=8u    ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMreset   ramp   IN    VSSL  VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMflush   ramp   FLUSH VSSL  VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMload    VDD    ramp VDD    VDD  sg13_lv_pmos w=0.3u  l=0.3u  ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* gated output
XMoutp    OUT    ramp VDDL   VDDL sg13_lv_pmos w=0.5u  l=0.13u ng=1 ad=0.17p  as=0.17p  pd=1.68u ps=1.68u
XMstopp   OUT    SEG  VDDL   VDDL sg13_lv_pmos w=0.3u  l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMoutn    OUT    ramp stop   VSS  sg13_lv_nmos w=0.9u  l=0.9u  ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
XMstopn   stop   SEG  VSS    VSS  sg13_lv_nmos w=2u    l=0.13u ng=1 ad=0.68p  as=0.68p  pd=4.68u ps=4.68u

XMtapp    TAP    ramp VDDL   VDDL sg13_lv_pmos w=0.3u  l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMtapn    TAP    ramp VSS    VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

.ends viltra_fine_cell_stop

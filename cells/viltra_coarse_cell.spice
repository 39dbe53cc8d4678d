* ==============================================================================
* viltra_coarse_cell.spice  Fine cell with a large load capacitor
* ==============================================================================

.subckt viltra_coarse_cell VDD VDDL VSS VSSL VBP VBPC VBN FLUSH IN OUT

* Source and cascode, units U and C of the bias mirror
XMsource  source VBP  VDD    VDD  sg13_lv_pmos w=2u    l=1u    ng=1 ad=0.68p  as=0.68p  pd=4.68u ps=4.68u
XMswitch  switch IN   source VDD  sg13_lv_pmos w=0.3u  l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMcascode ramp   VBPC switch VDD  sg13_lv_pmos w=1u    l=0.25u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u
XMflush   ramp   FLUSH VSSL  VSS  sg13_lv_nmos w=0.6u  l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* Ramp and switch-node holds
* The fine cell's sinks on the ramp and the switch node, so that both lines lose
* the same share of the current and the coarse-to-fine ratio does not move with
* it.
XMhold    ramp   VBN   VSSL  VSS  sg13_lv_nmos w=0.15u l=4u    ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMswhold  switch VBN   VSSL  VSS  sg13_lv_nmos w=0.15u l=4u    ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* Load capacitor
* About 70 fine delays a cell, so eight cells make the coarse line. The ramp is
* the load alone, and the delays that do not follow the current are a few
* hundred ps of about 110 ns.
XMload    VDD    ramp VDD    VDD  sg13_lv_pmos w=8u    l=8.2u  ng=1 ad=2.72p  as=2.72p  pd=16.68u ps=16.68u

* Output inverter
* The coarse line holds about 85 % of the delay, so its trip point sets most of
* the supply sensitivity. The half-micron NMOS lifts the trip point a little
* faster than VDD, which offsets the fine line's and the fixed path's delay
* that falls with VDD. At 0.8 um the code fell by 45 LSB/V above 1.2 V.
XMoutp    OUT    ramp VDDL   VDDL sg13_lv_pmos w=0.3u  l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMoutn    OUT    ramp VSS    VSS  sg13_lv_nmos w=0.3u  l=0.5u  ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

.ends viltra_coarse_cell

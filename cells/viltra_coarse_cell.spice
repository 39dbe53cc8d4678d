* ==============================================================================
* viltra_coarse_cell.spice  Fine cell with a large load capacitor
* ==============================================================================

.subckt viltra_coarse_cell VDD VDDL VSS VSSL VBP VBPC FLUSH IN OUT

* Source and cascode, units U and C of the bias mirror
XMsource  source VBP  VDD    VDD  sg13_lv_pmos w=2u    l=1u    ng=1 ad=0.68p  as=0.68p  pd=4.68u ps=4.68u
XMcascode ramp   VBPC switch VDD  sg13_lv_pmos w=2u    l=0.5u  ng=1 ad=0.68p  as=0.68p  pd=4.68u ps=4.68u

XMswitch  switch IN   source VDD  sg13_lv_pmos w=0.3u  l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMkeep    switch VBP  VDD    VDD  sg13_lv_pmos w=0.15u l=8u    ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMreset   ramp   IN    VSSL  VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMflush   ramp   FLUSH VSSL  VSS  sg13_lv_nmos w=0.6u  l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* Load capacitor
* About 64 fine delays a cell, so eight cells make the coarse line and a launch
* crosses eight slow edges instead of thirty-two. The NMOS part copies the fine
* cell's output NMOS gate, whose capacitance rises at fast and hot, so the ratio
* to tau stays flat over the corners.
XMload    VDD    ramp VDD    VDD  sg13_lv_pmos w=14.8u l=3.88u ng=1 ad=5.03p  as=5.03p  pd=30.3u ps=30.3u
XMloadn   VSS    ramp VSS    VSS  sg13_lv_nmos w=16u   l=0.9u  ng=1 ad=5.44p  as=5.44p  pd=32.7u ps=32.7u

* Output inverter
XMoutp    OUT    ramp VDDL   VDDL sg13_lv_pmos w=0.5u  l=0.13u ng=1 ad=0.17p  as=0.17p  pd=1.68u ps=1.68u
XMoutn    OUT    ramp VSS    VSS  sg13_lv_nmos w=0.9u  l=0.9u  ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u

.ends viltra_coarse_cell

* ==============================================================================
* bias_load.spice  Mirror gate load of the delay lines
* ==============================================================================

.subckt bias_line_load VDD VBP VBPC VM

* 300 cell units and cascodes, lumped
Xunits  MID  VBP  VDD  VDD  sg13_lv_pmos w=600u l=1u   ng=1 ad=204p as=204p pd=1200.68u ps=1200.68u
Xcasc   VM   VBPC MID  VDD  sg13_lv_pmos w=600u l=0.5u ng=1 ad=204p as=204p pd=1200.68u ps=1200.68u

* line wiring
Xwbp    VBP  0    cparasitic c=2p
Xwbpc   VBPC 0    cparasitic c=2p

.ends bias_line_load

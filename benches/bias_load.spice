* ==============================================================================
* bias_load.spice  Mirror gate load of the delay lines
* ==============================================================================

.subckt bias_line_load VDD VBP VBPC VM

* 264 cell units and cascodes, lumped
Xunits  MID  VBP  VDD  VDD  sg13_lv_pmos w=528u  l=1u   ng=1 ad=179.5p as=179.5p pd=1056.7u ps=1056.7u
Xcasc   VM   VBPC MID  VDD  sg13_lv_pmos w=264u  l=0.25u ng=1 ad=89.8p as=89.8p pd=528.7u ps=528.7u

* line wiring
Xwbp    VBP  0    cparasitic c=2p
Xwbpc   VBPC 0    cparasitic c=2p

.ends bias_line_load

* ==============================================================================
* bias_load.spice  Mirror gate load of the delay lines
* ==============================================================================

.subckt bias_line_load VDD VBP VBPC VM

* 264 cell units, cascodes and switch-node keepers, lumped
Xunits  MID  VBP  VDD  VDD  sg13_lv_pmos w=528u  l=1u   ng=1 ad=179.5p as=179.5p pd=1056.7u ps=1056.7u
Xcasc   VM   VBPC MID  VDD  sg13_lv_pmos w=528u  l=0.5u ng=1 ad=179.5p as=179.5p pd=1056.7u ps=1056.7u
Xkeep   MID  VBP  VDD  VDD  sg13_lv_pmos w=39.6u l=8u   ng=1 ad=13.5p  as=13.5p  pd=79.9u   ps=79.9u

* line wiring
Xwbp    VBP  0    cparasitic c=2p
Xwbpc   VBPC 0    cparasitic c=2p

.ends bias_line_load

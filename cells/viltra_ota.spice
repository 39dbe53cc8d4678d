* ==============================================================================
* viltra_ota.spice  PMOS-input five-transistor bias OTA
* ==============================================================================

.subckt viltra_ota VDD VSS VBP INP INN OUT

* tail, one mirror unit
Xtail  TAIL VBP  VDD  VDD  sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* input pair, weak inversion
* At 0.13 um the pair's own gain was 14 and left a 4 % error in I, so L is 0.5 um.
* The bulk is at VDD because the body effect lifts OUT's saturation limit most at ff.
Xinp   D1   INP  TAIL VDD  sg13_lv_pmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
Xinn   OUT  INN  TAIL VDD  sg13_lv_pmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* load mirror
* Strong inversion puts D1 near the pass gate voltage, which cancels the systematic offset.
Xload1 D1   D1   VSS  VSS  sg13_lv_nmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xload2 OUT  D1   VSS  VSS  sg13_lv_nmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

.ends viltra_ota

* ==============================================================================
* viltra_bias.spice  Bias core, I = k*VDD/R(T) into the mirror
* ==============================================================================

.subckt viltra_bias VDD VSS EN TRIM0 TRIM1 TRIM2 VBP VBPC

* reference and loop
Xdiv   VDD  VSS  EN   VREF viltra_divider
Xota   VDD  VSS  VBP  VREF TOP  GATE viltra_ota
Xpass  VBP  GATE TOP  VSS  sg13_lv_nmos w=40u l=2u ng=1 ad=13.6p as=13.6p pd=80.68u ps=80.68u
Xres   VDD  VSS  ENB  TOP  TRIM0 TRIM1 TRIM2 viltra_rtrim
Xmir   VDD  VSS  EN   VBP  VBP  VBPC viltra_mirror

* power down
* Every tap switch is held off in PD, where the long pass device would leak about
* 1 uA at ff, 100 C through the selected tap.
Xinv   ENB  EN   VDD  VSS  sg13g2_inv_1
Xgoff  GATE ENB  VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* start-up, senses the resistor top
* SENSE stays high until TOP passes about 0.2 V, well under VREF at every corner.
* The gate kick lifts GATE to VDD, so the string current that discharges the VBP line
* starts well above I(T). The VBPC kick lets the cascode line settle from below, where
* its bias leg pulls hard, instead of slewing down from VDD on a quarter-unit current.
Xsup   SENSE ENB  VDD  VDD  sg13_lv_pmos w=0.15u l=20u  ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xsdet  SENSE TOP  VSS  VSS  sg13_lv_nmos w=2u    l=1u   ng=1 ad=0.68p  as=0.68p  pd=4.68u ps=4.68u
Xsoff  SENSE ENB  VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xsinp  SENSEB SENSE VDD VDD sg13_lv_pmos w=0.15u l=0.5u  ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xsinn  SENSEB SENSE VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xkick  GATE SENSEB VDD  VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xkickc VBPC SENSE  VSS  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

.ends viltra_bias

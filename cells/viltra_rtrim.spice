* ==============================================================================
* viltra_rtrim.spice  Tap-trimmed rhigh string with 3-to-8 decoder
* ==============================================================================

.subckt viltra_rtrim VDD VSS TOP TRIM0 TRIM1 TRIM2

* string, main segment then 9.3 % steps
* The main segment is short by the 300 ohm of an on switch, which every tap adds.
Xmain  TOP  T0   VSS  rhigh w=2u l=52.36u b=0
Xseg1  T0   T1   VSS  rhigh w=1u l=2.25u b=0
Xseg2  T1   T2   VSS  rhigh w=1u l=2.47u b=0
Xseg3  T2   T3   VSS  rhigh w=1u l=2.71u b=0
Xseg4  T3   T4   VSS  rhigh w=1u l=2.97u b=0
Xseg5  T4   T5   VSS  rhigh w=1u l=3.26u b=0
Xseg6  T5   T6   VSS  rhigh w=1u l=3.57u b=0
Xseg7  T6   T7   VSS  rhigh w=1u l=3.91u b=0

* decoder
Xi0    TB0  TRIM0 VDD VSS sg13g2_inv_1
Xi1    TB1  TRIM1 VDD VSS sg13g2_inv_1
Xi2    TB2  TRIM2 VDD VSS sg13g2_inv_1
Xdec0  S0   TRIM0 TRIM1 TRIM2 VDD VSS sg13g2_nor3_1
Xdec1  S1   TB0   TRIM1 TRIM2 VDD VSS sg13g2_nor3_1
Xdec2  S2   TRIM0 TB1   TRIM2 VDD VSS sg13g2_nor3_1
Xdec3  S3   TB0   TB1   TRIM2 VDD VSS sg13g2_nor3_1
Xdec4  S4   TRIM0 TRIM1 TB2   VDD VSS sg13g2_nor3_1
Xdec5  S5   TB0   TRIM1 TB2   VDD VSS sg13g2_nor3_1
Xdec6  S6   TRIM0 TB1   TB2   VDD VSS sg13g2_nor3_1
Xdec7  S7   TB0   TB1   TB2   VDD VSS sg13g2_nor3_1

* tap switches
Xsw0   T0   S0   VSS  VSS  sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xsw1   T1   S1   VSS  VSS  sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xsw2   T2   S2   VSS  VSS  sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xsw3   T3   S3   VSS  VSS  sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xsw4   T4   S4   VSS  VSS  sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xsw5   T5   S5   VSS  VSS  sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xsw6   T6   S6   VSS  VSS  sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xsw7   T7   S7   VSS  VSS  sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

.ends viltra_rtrim

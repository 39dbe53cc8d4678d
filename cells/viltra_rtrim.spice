* ==============================================================================
* viltra_rtrim.spice  Tap-trimmed rhigh string with 3-to-8 decoder
* ==============================================================================

.subckt viltra_rtrim VDD VSS ENB TOP TRIM0 TRIM1 TRIM2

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

* decoder supply
* On VDD the kit cells would leak a few hundred nA at ff, 100 C. The decoder runs from
* VDDT behind a header instead, and VDDT is pulled to VSS in PD.
Xhead  VDDT ENB  VDD  VDD  sg13_lv_pmos w=0.5u  l=0.5u  ng=1 ad=0.17p  as=0.17p  pd=1.68u ps=1.68u
Xtoff  VDDT ENB  VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* decoder
* Both polarities of the code come from inverters on VDDT, and every NOR3 input is low
* in PD. With the TRIM pins on the NOR3s, a PMOS stack node between two high inputs
* floated at 0.25 V at ss, 27 C.
Xi0    TB0  TRIM0 VDDT VSS sg13g2_inv_1
Xi1    TB1  TRIM1 VDDT VSS sg13g2_inv_1
Xi2    TB2  TRIM2 VDDT VSS sg13g2_inv_1
Xb0    TT0  TB0   VDDT VSS sg13g2_inv_1
Xb1    TT1  TB1   VDDT VSS sg13g2_inv_1
Xb2    TT2  TB2   VDDT VSS sg13g2_inv_1
Xdec0  S0   TT0   TT1   TT2   VDDT VSS sg13g2_nor3_1
Xdec1  S1   TB0   TT1   TT2   VDDT VSS sg13g2_nor3_1
Xdec2  S2   TT0   TB1   TT2   VDDT VSS sg13g2_nor3_1
Xdec3  S3   TB0   TB1   TT2   VDDT VSS sg13g2_nor3_1
Xdec4  S4   TT0   TT1   TB2   VDDT VSS sg13g2_nor3_1
Xdec5  S5   TB0   TT1   TB2   VDDT VSS sg13g2_nor3_1
Xdec6  S6   TT0   TB1   TB2   VDDT VSS sg13g2_nor3_1
Xdec7  S7   TB0   TB1   TB2   VDDT VSS sg13g2_nor3_1

* PD pull-downs of the tap switch gates
* Minimum size, because their gates sit at VDD in PD and gate leakage grows with area.
* At l=0.5u nine of them drew 5 nA more at ff, 100 C. The code lines have none: with
* VDDT at VSS none of them can rise, and pull-downs there as well left every device
* of the decoder at zero bias, where the macro's PD transient crawled.
Xoff0  S0   ENB  VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xoff1  S1   ENB  VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xoff2  S2   ENB  VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xoff3  S3   ENB  VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xoff4  S4   ENB  VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xoff5  S5   ENB  VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xoff6  S6   ENB  VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xoff7  S7   ENB  VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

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

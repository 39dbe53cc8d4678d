* ==============================================================================
* viltra_ctrl_power.spice  Control behind its supply header, with isolation
* ==============================================================================

.subckt viltra_ctrl CLK RST_N PD START DEC EN LAUNCH PRE SEL7 SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0
+ SEG15 SEG14 SEG13 SEG12 SEG11 SEG10 SEG9 SEG8 SEG7 SEG6 SEG5 SEG4 SEG3 SEG2 SEG1 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 DONE READY VDD VSS

* control supply header
* 16u/0.3u: the control's peak on a clock edge, 0.74 mA at tt, dips VDDC by
* 0.19 V for about 2 ns (0.31 V with 4u), and in PD it passes 12 nA at ff, 100 C.
* At 0.3 um it leaks about a third as much per unit of on-current as at 0.13 um.
XHEAD VDDC PD VDD VDD sg13_lv_pmos w=16u l=0.3u ng=4 ad=2.72p as=4.08p pd=17.36u ps=26.04u

* always-on: PD inverter and synchronizers
XEN   EN PD VDD VSS sg13g2_inv_1
XSYNC CLK RST_N EN START RUN_N START_SYNC VDD VSS viltra_ctrl_sync

* switched core
XCORE CLK RUN_N START_SYNC DEC LAUNCH_CORE PRE_CORE SEL7_CORE SEL6_CORE SEL5_CORE SEL4_CORE SEL3_CORE SEL2_CORE SEL1_CORE SEL0_CORE
+ SEG15_CORE SEG14_CORE SEG13_CORE SEG12_CORE SEG11_CORE SEG10_CORE SEG9_CORE SEG8_CORE SEG7_CORE SEG6_CORE SEG5_CORE SEG4_CORE SEG3_CORE SEG2_CORE SEG1_CORE CODE7_CORE CODE6_CORE CODE5_CORE CODE4_CORE CODE3_CORE CODE2_CORE CODE1_CORE CODE0_CORE DONE_CORE READY_CORE VDDC VSS viltra_ctrl_core

* isolation
* The AND's B input, RUN_N, is the grounded NMOS of its NAND stage, so a core
* output floating with VDDC on A draws no current. Each drives one kit input.
XILAUNCH  LAUNCH  LAUNCH_CORE  RUN_N VDD VSS sg13g2_and2_1
XIPRE     PRE     PRE_CORE     RUN_N VDD VSS sg13g2_and2_1
XISEL7    SEL7    SEL7_CORE    RUN_N VDD VSS sg13g2_and2_1
XISEL6    SEL6    SEL6_CORE    RUN_N VDD VSS sg13g2_and2_1
XISEL5    SEL5    SEL5_CORE    RUN_N VDD VSS sg13g2_and2_1
XISEL4    SEL4    SEL4_CORE    RUN_N VDD VSS sg13g2_and2_1
XISEL3    SEL3    SEL3_CORE    RUN_N VDD VSS sg13g2_and2_1
XISEL2    SEL2    SEL2_CORE    RUN_N VDD VSS sg13g2_and2_1
XISEL1    SEL1    SEL1_CORE    RUN_N VDD VSS sg13g2_and2_1
XISEL0    SEL0    SEL0_CORE    RUN_N VDD VSS sg13g2_and2_1
XISEG15   SEG15   SEG15_CORE   RUN_N VDD VSS sg13g2_and2_1
XISEG14   SEG14   SEG14_CORE   RUN_N VDD VSS sg13g2_and2_1
XISEG13   SEG13   SEG13_CORE   RUN_N VDD VSS sg13g2_and2_1
XISEG12   SEG12   SEG12_CORE   RUN_N VDD VSS sg13g2_and2_1
XISEG11   SEG11   SEG11_CORE   RUN_N VDD VSS sg13g2_and2_1
XISEG10   SEG10   SEG10_CORE   RUN_N VDD VSS sg13g2_and2_1
XISEG9    SEG9    SEG9_CORE    RUN_N VDD VSS sg13g2_and2_1
XISEG8    SEG8    SEG8_CORE    RUN_N VDD VSS sg13g2_and2_1
XISEG7    SEG7    SEG7_CORE    RUN_N VDD VSS sg13g2_and2_1
XISEG6    SEG6    SEG6_CORE    RUN_N VDD VSS sg13g2_and2_1
XISEG5    SEG5    SEG5_CORE    RUN_N VDD VSS sg13g2_and2_1
XISEG4    SEG4    SEG4_CORE    RUN_N VDD VSS sg13g2_and2_1
XISEG3    SEG3    SEG3_CORE    RUN_N VDD VSS sg13g2_and2_1
XISEG2    SEG2    SEG2_CORE    RUN_N VDD VSS sg13g2_and2_1
XISEG1    SEG1    SEG1_CORE    RUN_N VDD VSS sg13g2_and2_1
XICODE7   CODE7   CODE7_CORE   RUN_N VDD VSS sg13g2_and2_1
XICODE6   CODE6   CODE6_CORE   RUN_N VDD VSS sg13g2_and2_1
XICODE5   CODE5   CODE5_CORE   RUN_N VDD VSS sg13g2_and2_1
XICODE4   CODE4   CODE4_CORE   RUN_N VDD VSS sg13g2_and2_1
XICODE3   CODE3   CODE3_CORE   RUN_N VDD VSS sg13g2_and2_1
XICODE2   CODE2   CODE2_CORE   RUN_N VDD VSS sg13g2_and2_1
XICODE1   CODE1   CODE1_CORE   RUN_N VDD VSS sg13g2_and2_1
XICODE0   CODE0   CODE0_CORE   RUN_N VDD VSS sg13g2_and2_1
XIDONE    DONE    DONE_CORE    RUN_N VDD VSS sg13g2_and2_1
XIREADY   READY   READY_CORE   RUN_N VDD VSS sg13g2_and2_1

.ends viltra_ctrl

* ==============================================================================
* viltra_top.spice  Viltra macro with its control as kit cells
* ==============================================================================

.subckt viltra_top VDD VSS CLK RST_N PD START TRIM0 TRIM1 TRIM2 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 DONE READY
XANALOG VDD VSS CLK EN LAUNCH PRE SEL7 SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0
+ SEG15 SEG14 SEG13 SEG12 SEG11 SEG10 SEG9 SEG8 SEG7 SEG6 SEG5 SEG4 SEG3 SEG2 SEG1 TRIM0 TRIM1 TRIM2 DEC CLKI viltra_analog
XCTRL   CLKI RST_N PD START DEC EN LAUNCH PRE SEL7 SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0
+ SEG15 SEG14 SEG13 SEG12 SEG11 SEG10 SEG9 SEG8 SEG7 SEG6 SEG5 SEG4 SEG3 SEG2 SEG1 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 DONE READY VDD VSS viltra_ctrl
.ends viltra_top

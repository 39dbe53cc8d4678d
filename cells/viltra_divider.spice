* ==============================================================================
* viltra_divider.spice  Diode-stack supply divider, k = 1/3
* ==============================================================================

.subckt viltra_divider VDD VSS EN VREF

* power-down switch
* Two devices in series cut the off-state leakage by ten at ff 100 C.
Xinv   ENB  EN   VDD  VSS  sg13g2_inv_1
Xsw1   SW   ENB  VDD  VDD  sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xsw2   TOP  ENB  SW   VDD  sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* diode stack, each device in its own n-well
* 4u/1u draws about 1 uA at tt, 0.1 uA at ss 0 C and 6 uA at ff 100 C.
Xd3    TOP  MID  MID  TOP  sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xd2    MID  VREF VREF MID  sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xd1    VREF VSS  VSS  VREF sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

.ends viltra_divider

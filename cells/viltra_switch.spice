* ==============================================================================
* viltra_switch.spice  PD header and footer of the switched rails
* ==============================================================================

.subckt viltra_switch VDD VSS EN VDDL VSSL

* enable inverter
XENB  ENB EN   VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XENBN ENB EN   VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* header: output inverters, MUX and SAFF draw a few fF a step, one cell at a time
XHEAD VDDL ENB VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4 ad=0.68p as=1.36p pd=6.72u ps=11.4u

* footer: the line flush discharges one cell node at a time
XFOOT VSSL EN  VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u

.ends viltra_switch

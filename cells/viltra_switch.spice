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

* PD clamp of VDDL
* In PD VDDL is held near VSS, so the output and tap inverters, the MUX and the
* SAFF sit unpowered with every node near VSS on all sides. Left floating, VDDL
* and every node on it rested on a ratio of leakages, and the operating point of
* the macro in PD failed at ss. The clamp is a weak resistor in triode: it
* holds VDDL at 35 uV at ss, 27 C and 12 mV at ff, 100 C against the header's
* leakage. A minimum-length clamp pinned every device on VDDL at exactly zero
* bias, where PSP's Newton took 30 iterations a step. VSSL and the ramps still
* float, at the balance of the footer's and the PMOS chains' leakage: held at
* VDD the ramps would leak 0.50 uA more through the NMOS on them, and held at
* VSS the chains 0.24 uA, at ff, 100 C (design notes, section 3.7).
XVDDLOFF VDDL ENB VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

.ends viltra_switch

* ==============================================================================
* viltra_switch.spice  PD header and footer of the switched rails
* ==============================================================================

.subckt viltra_switch VDD VSS EN LAUNCH VDDL VSSL

* enable inverter
XENB  ENB EN   VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XENBN ENB EN   VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* header: output inverters, MUX and SAFF draw a few fF a step, one cell at a time
XHEAD VDDL ENB VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4 ad=0.68p as=1.36p pd=6.72u ps=11.4u

* footer
* During a launch it carries the holds' current, and its width sets VSSL
* and with it the level every ramp starts from. At 32u the equivalent code at
* tt moved by 0.85 LSB, so it stays at 4u.
XFOOT VSSL EN  VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u

* flush return
* When LAUNCH falls, every ramp the launch charged empties into VSSL at once.
* Through the footer alone VSSL rose to 0.35 V at ss, the ramps slid down
* together for 8 ns, and the simulator failed where their inverters then
* switched together; at ff, 100 C VSSL reached 0.66 V, lifted the idle ramps
* past their trip point and held the lines on for 100 ns. This wide footer opens
* as LAUNCH falls and closes 60 to 95 ns later, so it is off and settled when
* the next launch starts. Held open until the launch, its own edge there moved
* the equivalent code at tt by 0.15 LSB. It adds about 0.09 uA in PD at ff.

* window: a weak pull-up charging a MOS capacitor, 60 to 95 ns over the corners
XSLOWP SLOW   LAUNCH VDD   VDD sg13_lv_pmos w=0.15u l=4u    ng=1 ad=0.051p as=0.051p pd=0.98u  ps=0.98u
XSLOWN SLOW   LAUNCH VSS   VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XSLOWC VSS    SLOW   VSS   VSS sg13_lv_nmos w=4.5u  l=4u    ng=1 ad=1.53p  as=1.53p  pd=9.68u  ps=9.68u

* NOR of SLOW, ENB and LAUNCH: LAUNCH's PMOS sits at the output, so the return
* opens within 1 ns, before FLUSH has risen
XRETP1 rnor1  SLOW   VDD   VDD sg13_lv_pmos w=3u    l=0.13u ng=1 ad=1.02p  as=1.02p  pd=6.68u  ps=6.68u
XRETP2 rnor2  ENB    rnor1 VDD sg13_lv_pmos w=3u    l=0.13u ng=1 ad=1.02p  as=1.02p  pd=6.68u  ps=6.68u
XRETP3 RETURN LAUNCH rnor2 VDD sg13_lv_pmos w=3u    l=0.13u ng=1 ad=1.02p  as=1.02p  pd=6.68u  ps=6.68u
XRETN1 RETURN SLOW   VSS   VSS sg13_lv_nmos w=0.5u  l=0.13u ng=1 ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XRETN2 RETURN ENB    VSS   VSS sg13_lv_nmos w=0.5u  l=0.13u ng=1 ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XRETN3 RETURN LAUNCH VSS   VSS sg13_lv_nmos w=0.5u  l=0.13u ng=1 ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u

* 28u keeps VSSL under 0.1 V at ss and 0.25 V at ff through the flush
XRET   VSSL   RETURN VSS   VSS sg13_lv_nmos w=28u   l=0.13u ng=7 ad=5.44p  as=5.44p  pd=34.72u ps=34.72u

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

* ==============================================================================
* viltra_mirror.spice  Cascoded PMOS mirror master and cascode bias
* ==============================================================================

.subckt viltra_mirror VDD VSS EN DRAIN VBP VBPC

* master, two cell units and their cascodes
* DRAIN and VBP are joined outside, which makes the master diode-connected.
Xu1    MID1 VBP  VDD  VDD  sg13_lv_pmos w=2u l=1u   ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xu2    MID2 VBP  VDD  VDD  sg13_lv_pmos w=2u l=1u   ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xc1    DRAIN VBPC MID1 VDD sg13_lv_pmos w=1u l=0.25u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xc2    DRAIN VBPC MID2 VDD sg13_lv_pmos w=1u l=0.25u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* cascode bias current, one unit
Xb1    NB   VBP  VDD  VDD  sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* Short NMOS have the higher threshold and leak least with NB floating in power-down.
Xb2    NB   NB   VSS  VSS  sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xb3    VBPC NB   VSS  VSS  sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* wide-swing cascode bias
* Xb5 is a cascode unit at a unit current, so its Vsg is the cell's. The leg
* carries a whole unit because it must slew the VBPC line down within 1 us.
* Xb4 runs in triode and sets the unit's Vds.
Xb4    NX   VBPC VDD  VDD  sg13_lv_pmos w=2u l=4u   ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xb5    VBPC VBPC NX   VDD  sg13_lv_pmos w=1u l=0.25u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* power-down pull-ups
Xpd1   VBP  EN   VDD  VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xpd2   VBPC EN   VDD  VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

.ends viltra_mirror

* ==============================================================================
* viltra_saff.spice  StrongARM edge comparator with preset latch
* ==============================================================================

.subckt viltra_saff VDDL VSS CK D DB PRE Q QB

* ------------------------------------------------------------------------------
* StrongARM sense amplifier
* ------------------------------------------------------------------------------
* tail
XN1  tail  CK    VSS   VSS   sg13_lv_nmos w=2.00u l=0.13u ng=1 ad=0.680p as=0.680p pd=4.68u ps=4.68u

* input pair, inputs are full swing so minimum length is enough
XN2  pd    D     tail  VSS   sg13_lv_nmos w=1.00u l=0.13u ng=1 ad=0.340p as=0.340p pd=2.68u ps=2.68u
XN3  pdb   DB    tail  VSS   sg13_lv_nmos w=1.00u l=0.13u ng=1 ad=0.340p as=0.340p pd=2.68u ps=2.68u

* regenerative pair
XN4  xd    xdb   pd    VSS   sg13_lv_nmos w=1.00u l=0.13u ng=1 ad=0.340p as=0.340p pd=2.68u ps=2.68u
XN5  xdb   xd    pdb   VSS   sg13_lv_nmos w=1.00u l=0.13u ng=1 ad=0.340p as=0.340p pd=2.68u ps=2.68u
XP6  xd    xdb   VDDL  VDDL  sg13_lv_pmos w=1.00u l=0.13u ng=1 ad=0.340p as=0.340p pd=2.68u ps=2.68u
XP7  xdb   xd    VDDL  VDDL  sg13_lv_pmos w=1.00u l=0.13u ng=1 ad=0.340p as=0.340p pd=2.68u ps=2.68u

* precharge
* The pair drains are precharged too, so that no charge from the last decision
* biases the next one when D moves near the clock edge.
XP8  xd    CK    VDDL  VDDL  sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
XP9  xdb   CK    VDDL  VDDL  sg13_lv_pmos w=0.50u l=0.13u ng=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
XP10 pd    CK    VDDL  VDDL  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XP11 pdb   CK    VDDL  VDDL  sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* ------------------------------------------------------------------------------
* Output latch
* ------------------------------------------------------------------------------
* Q = NAND(xd, QB)
XP12 Q     xd    VDDL  VDDL  sg13_lv_pmos w=1.00u l=0.13u ng=1 ad=0.340p as=0.340p pd=2.68u ps=2.68u
XP13 Q     QB    VDDL  VDDL  sg13_lv_pmos w=1.00u l=0.13u ng=1 ad=0.340p as=0.340p pd=2.68u ps=2.68u
XN14 Q     xd    nq    VSS   sg13_lv_nmos w=0.70u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u
XN15 nq    QB    VSS   VSS   sg13_lv_nmos w=0.70u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u

* QB = NOT(xdb & Q | PRE), so PRE forces Q high without an inverter
XP16 pqb   PRE   VDDL  VDDL  sg13_lv_pmos w=2.00u l=0.13u ng=1 ad=0.680p as=0.680p pd=4.68u ps=4.68u
XP17 QB    xdb   pqb   VDDL  sg13_lv_pmos w=1.00u l=0.13u ng=1 ad=0.340p as=0.340p pd=2.68u ps=2.68u
XP18 QB    Q     pqb   VDDL  sg13_lv_pmos w=1.00u l=0.13u ng=1 ad=0.340p as=0.340p pd=2.68u ps=2.68u
XN19 QB    xdb   nqb   VSS   sg13_lv_nmos w=0.70u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u
XN20 nqb   Q     VSS   VSS   sg13_lv_nmos w=0.70u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u
XN21 QB    PRE   VSS   VSS   sg13_lv_nmos w=0.70u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u

* wire loads
XC1  xd    VSS   cparasitic c=2f
XC2  xdb   VSS   cparasitic c=2f
XC3  Q     VSS   cparasitic c=5f
XC4  QB    VSS   cparasitic c=5f

.ends viltra_saff

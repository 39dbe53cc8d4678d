* ==============================================================================
* viltra_fine_cell.spice  Current-starved delay cell, falling edge delayed
* ==============================================================================

.subckt viltra_fine_cell VDD VDDL VSS VSSL VBP VBPC VBN FLUSH IN OUT TAP

* Source and cascode, units U and C of the bias mirror
* The cascode is 1u/0.25u, a quarter of the area of a 2u/0.5u device at the
* same W/L. Its channel forms again at every launch, and that charge came
* straight off the start of the ramp.
XMsource  source VBP  VDD    VDD  sg13_lv_pmos w=2u    l=1u    ng=1 ad=0.68p  as=0.68p  pd=4.68u ps=4.68u
XMswitch  switch IN   source VDD  sg13_lv_pmos w=0.3u  l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMcascode ramp   VBPC switch VDD  sg13_lv_pmos w=1u    l=0.25u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u

* Ramp reset
* FLUSH alone clears the ramp, when the launch ends, and holds it at VSSL while
* idle and in PD. A reset on IN held the ramp until IN fell below the NMOS
* threshold and coupled IN's fall into it, both delays that do not follow the
* current. A keeper that fed the switch node would charge every ramp ahead of
* the edge while FLUSH is low, so the switch node is held at VSSL instead.
XMflush   ramp   FLUSH VSSL  VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* Ramp hold
* A sink mirrored from the line's hold leg (VBN) holds a waiting ramp at VSSL
* against the leakage that charged idle ramps by 0.14 V in 0.9 us at ff, 100 C
* and tripped them within 1.5 us. Its source is VSSL, which floats with the
* ramps in PD: to VSS, the 264 sinks drew 0.30 uA of standby current from the
* ramps at ff, 100 C. The leg's diode is 200 of
* these, so it takes 1/200 of the cell's current during the ramp in every cell
* of both lines, and the delay still follows the current. Long and narrow, so
* it adds little to the ramp.
XMhold    ramp   VBN   VSSL  VSS  sg13_lv_nmos w=0.15u l=4u    ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* Switch-node hold
* The ramp hold's twin on the switch node. With the switch off, the node was
* held by the cascode's subthreshold current alone: it idled at 0.52 V at tt,
* and 0.5 us after a flush it still sat 43 mV higher, so a step that followed
* another came 0.3 LSB early. The sink pulls it to VSSL within about 100 ns of a
* flush and keeps it there against the switch's off current, so every launch
* finds it at the same level whatever came before, at every corner and
* temperature. Like the ramp hold it takes 1/200 of the cell's current during
* the ramp, and the delay still follows the current.
XMswhold  switch VBN   VSSL  VSS  sg13_lv_nmos w=0.15u l=4u    ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* Load capacitor
* About 8 fF in strong inversion from the ramp's start to past the trip point,
* most of the ramp capacitance.
XMload    VDD    ramp VDD    VDD  sg13_lv_pmos w=0.7u  l=0.7u  ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u

* Output inverter
* The half-micron NMOS lifts the trip point faster than the supply, which
* offsets part of the delay that falls with VDD.
XMoutp    OUT    ramp VDDL   VDDL sg13_lv_pmos w=0.3u  l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMoutn    OUT    ramp VSS    VSS  sg13_lv_nmos w=0.15u l=0.5u  ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* Tap inverter
* The MUX loads a tap by 1 to 38 fF, depending on the trial code, so the taps
* have their own inverter and the chain's delay never sees the MUX.
XMtapp    TAP    ramp VDDL   VDDL sg13_lv_pmos w=0.3u  l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMtapn    TAP    ramp VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

.ends viltra_fine_cell

* ------------------------------------------------------------------------------
* Last cell of a segment
* ------------------------------------------------------------------------------
* The output stage is a NAND with the segment enable, so a disabled segment
* after the selected tap never sees the edge. The series NMOS is wide and short,
* so the trip point and the ramp load stay those of the plain cell.

.subckt viltra_fine_cell_stop VDD VDDL VSS VSSL VBP VBPC VBN FLUSH IN OUT TAP SEG

XMsource  source VBP  VDD    VDD  sg13_lv_pmos w=2u    l=1u    ng=1 ad=0.68p  as=0.68p  pd=4.68u ps=4.68u
XMswitch  switch IN   source VDD  sg13_lv_pmos w=0.3u  l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMcascode ramp   VBPC switch VDD  sg13_lv_pmos w=1u    l=0.25u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u
XMflush   ramp   FLUSH VSSL  VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMhold    ramp   VBN   VSSL  VSS  sg13_lv_nmos w=0.15u l=4u    ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMswhold  switch VBN   VSSL  VSS  sg13_lv_nmos w=0.15u l=4u    ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMload    VDD    ramp VDD    VDD  sg13_lv_pmos w=0.7u  l=0.7u  ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u

* gated output
XMoutp    OUT    ramp VDDL   VDDL sg13_lv_pmos w=0.3u  l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMstopp   OUT    SEG  VDDL   VDDL sg13_lv_pmos w=0.3u  l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMoutn    OUT    ramp stop   VSS  sg13_lv_nmos w=0.15u l=0.5u  ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMstopn   stop   SEG  VSS    VSS  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u

XMtapp    TAP    ramp VDDL   VDDL sg13_lv_pmos w=0.3u  l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMtapn    TAP    ramp VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

.ends viltra_fine_cell_stop

=============================
Viltra design review findings
=============================

1 Findings
==========

The plan was reviewed before design work, and a second time from the plan and
the specification alone. Each finding below held when it was worked through. The
table gives the failing case, its severity, the fix and the test or run that
covers it. A finding whose part is not built yet names the step that will cover
it, and stands in ``signoff/pending`` until then.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A coarse cell with 16 load units delays by about 12.8 fine delays, not
       16, because of its fixed node capacitance. M' falls to about 414 and the
       resolution to 0.82 °C/LSB.
     - high
     - The coarse count and load follow the ratio measured at each corner, so
       that M' stays within 517 ± 10.
     - ``ratio`` bench (ratio and M' at tt, ss, ff); ``resolution`` row
   * - 2
     - 288 cell legs with one off PMOS each leak 1.4 to 5.6 µA at ff, 1.32 V,
       100 °C, over the 1 µA standby limit.
     - high
     - VBP and VBPC pulled to VDD in PD, a footer under the pull-downs, a
       header over the output inverters, MUX and SAFF, and the control's
       sequencer behind a header of its own with isolated outputs (finding 14).
     - ``standby`` row, whole macro with the control as kit cells, clock held
       low and high
   * - 3
     - A trial delay longer than the capture point leaves the SAFF holding the
       previous decision.
     - high
     - PRE presets the latch to "late" at each launch.
     - logic bench step with no delayed edge; conversions at every corner
   * - 4
     - A binary 3-bit trim steps by up to 12.4 % of R, so N27 misses 600 by
       more than the code window allows.
     - medium
     - Tap-selected string, 8 taps in geometric steps of 9.3 %.
     - trim search (chosen tap and equivalent code at 27 °C, every corner)
   * - 5
     - Slow, cold thresholds leave the mirror master drain and the OTA tail
       under 50 mV of margin.
     - medium
     - Low master and tail overdrive, input pair in weak inversion, long pass
       device, k = 1/4 as the fallback.
     - margins printed by the ``wake`` bench at ss and ff
   * - 6
     - A diode-connected PMOS divider cannot meet both a typical current and a
       floor at ss, 0 °C.
     - medium
     - V_REF settling within 1 µs at ss, 1.08 V, 0 °C and at most 10 µA at ff,
       1.32 V, 100 °C.
     - ``wake`` bench (V_REF settling time)
   * - 7
     - DONE stayed high through PD and a START during the wake wait was lost.
     - medium
     - PD clears DONE and READY and keeps CODE. A START before READY is held.
     - logic bench: START at each clock of the wait, PD during a conversion
   * - 8
     - Sixteen transistor-level conversions per corner would take 60 minutes
       of CI on 8 cores.
     - medium
     - Control in d_cosim, the trim search, supply and noise figures from
       single launches, conversions per corner in parallel.
     - CPU time of one conversion and CI wall time in the README
   * - 9
     - The calibration budget counts the quantization of the final reading
       only. The codes taken at 20 and 80 °C are whole numbers too, and
       extrapolating them to 0 °C adds up to 0.8 LSB, about ±1.0 °C in all with
       the reading's own half LSB.
     - medium
     - The model must calibrate and read with whole codes, at the worst
       quantization phase.
     - not yet covered: the model and its ``cal_error`` row (pending)
   * - 10
     - The supply, noise and first-code rows are judged on the schematic bias
       core, so a drawn core that misses them would pass.
     - medium
     - Once the core is drawn, the convert, supply and noise benches must use
       its extracted netlist and label those figures as extracted.
     - not yet covered: the drawn bias core (pending)
   * - 11
     - EN followed the PD synchronizer, up to two clocks after PD release, so a
       wake bench timed from EN missed that part of the wait.
     - medium
     - EN is the plain inverse of PD, never clocked. The synchronizer releases
       the sequencer only, and the ``wake`` bench times from the PD edge.
     - logic bench (EN at the PD edge); ``wake_bias`` row
   * - 12
     - A START edge during PD was both held (START rule) and cleared (PD rule),
       so a host could wait for DONE forever.
     - medium
     - PD clears a held START and edges are ignored while PD is high. Only
       edges after PD falls are held, and an edge within one clock of the PD
       release may go either way.
     - logic bench: START during PD and still high at release; a held START
       dropped by PD during a conversion

   * - 13
     - No conversion ran: the launch stopped with "timestep too small" at any
       largest step of 1 ns or more, and at 0.5 ns a conversion would have
       cost about 90 CPU-minutes.
     - high
     - ``chgtol`` of 1e-16 to 1e-17 C instead of the default 1e-14, which had
       switched the truncation-error control off for every small node; starts
       from an operating point seeded on every node; KLU; a 20 ns largest
       step; ``xtrtol=7`` against the XSPICE cut of ``trtol``. In the design,
       a flush of every cell at once, a line that stops one segment past the
       selected tap, eight coarse cells instead of 32 and no duplicated select
       buffers. At 1e-16 the conversions still stopped at a coarse-to-fine
       handoff or a flush, so they take 1e-17 as the launches do. A
       conversion still costs about four times its 15 CPU-minute budget
       (``sim_budget``), so the conversions are split into their steps
       (finding 21), and CI converts at tt alone.
     - ``make bench`` figures in the README; the ``convert`` bench at tt in
       CI and at ss and ff by hand (``make convert CORNER=ss``)
   * - 14
     - The macro drew 2.34 µA in PD at ff, 100 °C, 2.00 µA of it in the
       control's kit cells.
     - high
     - The control's sequencer behind its own PMOS header, its outputs held by
       isolation gates on the always-on supply, CODE cleared in PD; the flush
       devices return to the footed VSSL.
     - ``standby`` row, clock held low and high
   * - 15
     - The fine cell's PMOS load is under 5 % of its ramp capacitance, which is
       mostly the output NMOS gate, so τ moves by about −0.2 per volt of VDD.
     - high
     - The ramp is now a 0.7u/0.7u PMOS load with a minimum output and tap
       inverter: the load is 67 to 71 % of the ramp capacitance from the
       ramp's start to a quarter of VDD, but 36 to 42 % at half VDD, where it
       leaves its flat part and the inverter's Miller capacitance rises
       (``cell_load`` pending).
     - ``cell`` bench's C–V of the load at tt, ss and ff; ``supply`` row
   * - 16
     - The mirror master has no replica of the cell's series switch, and the
       cascode-bias NMOS are short, so the margins at ss and ff are under 50 mV.
     - medium
     - Not built yet: a switch replica in the master and cascode-bias legs,
       longer cascode-bias NMOS and a lower unit overdrive.
     - not yet covered: margins of the ``wake`` bench at ss and ff and the
       crossings run (``headroom``, ``crossings`` pending)
   * - 17
     - In PD VDDL collapsed, the cells saw their inputs low and the ramps
       floated at 0.70 to 0.84 V, so the line had to flush itself at the PD
       release while the bias settled.
     - medium
     - A flush device in every cell ties its ramp to VSSL between launches
       and in PD, and a ramp hold keeps a waiting ramp at VSS during a launch
       (design notes, section 4.13); the switch-node keeper that held the
       cascode's level was removed with the cell's input reset (design
       notes, section 4.11). The trim decoder's rail and tap switch
       gates are pulled low in PD, and a weak NMOS holds VDDL near VSS, so
       every node on VDDL sits near VSS; the operating point in PD, singular
       at ss, 27 °C before, converges. VSSL and the ramps float at the
       balance of leakages by choice: held at either rail they would add
       0.24 to 0.50 µA at ff, 100 °C.
     - ``standby`` and ``wake`` benches; the operating point of the macro in
       PD, run by hand at tt, ss and ff; no wake run in CI; by hand the
       wake run converted at tt, ss and ff (the ``first_code`` row and
       ``conversion_stop`` in the pending list)
   * - 18
     - The divider draws 67.5 nA at ss, 0 °C and V_REF settles in 1.08 µs
       there; its PD switches carry the whole divider current.
     - medium
     - Not built yet: a wider stack and switches sized for a drop under 0.1 %
       of V_REF.
     - not yet covered: the ``wake`` bench's V_REF settling at ss and the
       crossings run
   * - 19
     - The start-up detector leg draws 193 to 341 nA whenever the macro is
       enabled.
     - low
     - Not built yet: a longer pull-up or a leg that turns itself off.
     - not yet covered: the ``startup`` bench's settled leg current
   * - 20
     - The fine cell's delay does not follow its current: τ = a/I + b with b
       about a quarter of τ, so the codes at 0 and 100 °C spanned 115 codes
       at tt, the supply sensitivity was 0.043 °C/mV and the trim prediction
       erred by 12 codes at ss.
     - high
     - Cells without input reset or switch-node keeper, a 1u/0.25u cascode, a
       PMOS load and small output and tap inverters (design notes, section
       4.11), and ramp holds (section 4.13). b is 11.2, 13.9 and 19.5 % of τ
       at tt, ss and ff and up to 23.6 % at 1.08 V, over the limit of 3 %
       (``cell_scaling`` pending). The launch spans are 148.2, 139.8 and
       151.2 codes at tt, ss and ff, and the supply sensitivity at tt is
       0.0108 °C/mV.
     - ``cell`` bench at tt, ss, ff, 0 and 100 °C, 1.08 and 1.32 V; ``supply``
       bench's launches at 0 and 100 °C and at 1.08, 1.2 and 1.32 V
   * - 21
     - A fine cell crossed cost 767,000 device evaluations (145,472 iterations
       × 4,302 PSP instances ÷ 816 cells), so every conversion row at every
       corner does not fit in CI's time.
     - high
     - Nine devices a fine cell instead of eleven; the steps per cell did not
       fall, so the quarter is missed (``sim_budget``, design notes, section
       2.6). The conversions are split into their SAR steps, run side by side
       from the settled macro with trial codes predicted from a launch, and
       checked at tt against a whole conversion with the control in the loop
       (design notes, section 2.9). That check failed by 0.43 LSB: after a
       flush the switch node of every crossed cell sat 43 mV above its rest
       level, so the next step came early. A second VBN sink in every cell
       now holds the switch node at VSSL, and a step after a flush agrees
       with one from rest within 0.045 LSB (design notes, section 2.11); in
       CI the check gives 0.081 LSB (section 2.12). All three corners still
       need about twice CI's CPU, so CI converts at tt alone.
     - ``make bench``'s device evaluations per fine cell crossed; the
       ``convert`` bench's ``equivalence_margin_lsb``; CI wall time in the
       README
   * - 22
     - An OSDI device restarts from the failed Newton iterate, so a run never
       recovers from its first failed time point (ngspice sources, read).
     - high
     - The product's decks keep a step control under which no time point
       fails: a 5 ns largest step, since a 20 ns step into the coarse output's
       bend failed at 197 ns in the launch (design notes, section 2.8). The
       simulator is not patched.
     - every launch and conversion runs through or fails its bench; a step
       run that stops runs again at ``trtol=1``, printed and counted, and
       signoff voids the bench that reports it (two at tt, 100 °C, design
       notes, section 2.12); the whole runs at ss and ff run at the tt
       settings with the flush return of finding 23 (``make convert
       CORNER=ss`` and ``ff``)
   * - 23
     - At ss and ff the conversions stop at a flush at ``trtol=7``.
     - medium
     - Traced: the flush empties every charged ramp into VSSL at once, and
       VSSL rises to 0.35 V at ss through the 4 µm footer (design notes,
       section 2.10). A wider footer cures it but moves the code by 0.85
       LSB. The flush return, a 28 µm footer that opens as LAUNCH falls and
       closes 60 to 95 ns later, keeps VSSL under 0.1 V at ss and 0.25 V at
       ff; every run keeps ``trtol=7``. The step runs end before any flush.
     - runs by hand at ss, 0 and 27 °C and ff, 100 °C; the whole runs of
       ``make convert CORNER=ss`` and ``ff``
   * - 24
     - ``noise`` is over its limit at every corner, and the bias path is not
       designed to its allocation.
     - medium
     - Not built yet.
     - ``noise`` row (pending)
   * - 25
     - Rerunning only the steps after a mispredicted bit with the old bits
       keeps them wrong.
     - high
     - After a step that decides otherwise than predicted, the remaining bits
       are predicted again as the code nearest the launch's prediction within
       the decided interval (benches/viltra_sar.py); the bench prints the
       rounds and step runs of each conversion.
     - tests of the re-prediction at an early and a late bit; ``rounds_*`` and
       ``step_runs_*`` printed by the ``convert`` bench
   * - 26
     - The CI budget left out the launches, the check conversion and the
       benches besides the conversions.
     - high
     - The command benches share one pool of run slots under build/, longest
       run first, sized beside signoff's four jobs so that at most eight
       ngspice runs are alive (benches/run_pool.py). A deck that has already
       run in the build is not run again, so the supply and noise benches
       reuse the convert bench's trim launches. The cell budget stays missed
       (``sim_budget``).
     - tests of the pool and of the reuse; CI wall time in the README
   * - 27
     - b at 5 % of τ would leave the span under 140 codes, the trim
       prediction 3 to 7 codes off and the supply coefficient over its share.
     - high
     - The trim search fits τ = a/I + b and the delay of the coarse line and
       fixed path, D = A/I + B, from launches on two taps and predicts every
       tap from them; it launches on two more taps and prints the
       prediction's error. b itself stays over 3 % (``cell_scaling``).
     - ``convert`` bench's ``trim_error_lsb`` at tt, ss and ff (at most
       0.51 LSB, at ss); tests of the prediction
   * - 28
     - b from two currents against the nominal ratio amplifies the ratio's
       error about six times and cannot show b's supply coefficient.
     - high
     - The ``cell`` bench fits three currents from 0.8 to 1.25 times nominal,
       each against the ramp slope measured in the same run, at the corner's
       point, at 1.08 and 1.32 V and at 0 and 100 °C, and prints the fit's
       residual (at most 2.0 ps).
     - ``cell`` bench; tests of its measurement
   * - 29
     - The split-against-sequential check at tt, 27 °C alone would let
       ``first_code`` absorb a split offset at ss and ff.
     - medium
     - The wake run converts at the corner's own temperature (0 °C at ss,
       100 °C at ff), and its steps are compared with the split steps of the
       same trial code; the largest difference is printed per corner.
       The switch-node holds (finding 21) remove the memory of the flush
       that the check found at tt.
     - ``wake_margin_difference_lsb`` printed by the ``convert`` bench;
       ``equivalence_margin_lsb`` at tt
   * - 30
     - The supply and noise benches referred codes to °C through the
       first-order gain, 15 to 30 % above the transistors'.
     - medium
     - Both benches launch at 0 and 100 °C on the chosen tap and refer
       through the gain measured there; the first-order gain is printed as a
       comment only. At tt the gain is 1.482 LSB/°C.
     - ``supply`` and ``noise`` benches' printed ``gain_lsb_per_c``; tests of
       ``code_gain``

   * - 31
     - Without the input reset nothing held a waiting cell's ramp during a
       launch: leakage charged the idle ramps by 0.14 V in 0.9 µs at ff,
       100 °C, the cells of the disabled segments tripped together at about
       1.5 µs and the launches there stopped with "timestep too small"; at
       tt, 100 °C the idle ramps drifted by 26 mV before the fine traversal.
     - high
     - A sink on every ramp, mirrored from a hold leg in each line that copies
       the cell's source into 200 sinks, takes 1/200 of the cell's current and
       holds an idle ramp at VSS (design notes, section 4.13).
     - ``supply`` and ``noise`` benches' launches at ff, 100 °C; ``cell``
       bench

2 Findings rejected
===================

Two claims of the first review did not hold. The mirror gate load is about
6 pF, not 50 pF, and the master settles it well within 5 µs. Pull-down leakage
is three decades below a cell current of about 4 µA. That holds for the
current during a ramp; over a launch the same leakage charged the idle ramps
(finding 31).

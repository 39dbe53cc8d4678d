# Viltra design notes

Each note records a design failure met while building the macro, with its cause and its fix.

## 1 Control

### 1.1 START edge at the PD release

The gate-level run of the logic testbench started a conversion from a START edge that rose 0.6 periods before PD fell, where the RTL run had ignored it. Both synchronizers sample in the same clock, so an edge within one period of the PD release can fall on either side of it, and the two runs differed only in the order of zero-delay events. The rule is now that edges while PD is high are ignored and an edge within one clock of the release may go either way. The testbench raises START three clocks before the release to check the rule, and the datasheet states it.

### 1.2 Unknown outputs in the reset test

Icarus reported unknown outputs at 1015 clock edges where every output bit printed as 0 or 1. `$isunknown` on the concatenation of the outputs misreported in this Icarus build. The reset test now counts an edge as unknown when the reduction XOR of the outputs is x, which is exact for any x or z bit.

### 1.3 Power-down current of the control

The first cut drew 2.34 µA in PD at ff, 1.32 V, 100 °C with the clock held low, of which the control took 2.00 µA. Its 36 kit flip-flops leak about 32 nA each there (43 nA storing a one), about 14 times the Liberty figure that the plan had used. The sequencer, the result register and the last START flop now sit on a control supply VDDC behind a 16u/0.3u PMOS header that PD turns off, and the 20 outputs of the core are held low by and2 gates on the always-on supply until the run release rises. In PD VDDC falls to about 3 mV and the header passes 12 nA. The run release and the first two START flops stay on the always-on supply. The release must hold the core in reset until VDDC is up, and it comes at the second rising clock edge after PD falls, at least one period later. A START edge in those two clocks must still count as an edge, and the core cannot sample it before it leaves reset.

The logic testbench forces the core's flip-flops unknown while PD is high and again as PD falls, where only a held reset clears them, and neither the RTL nor the gates then show an unknown output. The macro draws 0.696 µA (`standby` bench, ff, schematic), and the control 0.353 µA of it. A transient of the control as kit cells behind the header, from the PD release through a conversion (run by hand at tt, ss and ff, schematic), has VDDC up within 2.5 ns of the release and READY at the eighth rising CLK edge. A clock edge dips VDDC by 0.14 to 0.28 V for about 2 ns. With a 4 µm header the dip was 0.31 V at tt, and it added 60 ps of step-to-step spread to the delay from CLK to LAUNCH, against 20 ps at 16 µm.

CODE is cleared in PD. Kept, it needs eight always-on flip-flops, their hold multiplexers and a separate RST_N synchronizer, 0.54 µA in all, which brought the macro to 1.16 µA in a copy of the standby deck (schematic).

### 1.4 Run release at time zero

With `assign hold_n = RST_N & EN`, the RTL run of the logic testbench left the run release unknown from time zero to the first clock edge, because PD was already high when RST_N fell and the flip-flops missed the release's first value at time zero. The gate-level run was right, since the kit's models reset on the level. hold_n is now written with always_comb, which runs once at time zero after the always procedures have started.

## 2 Simulation

### 2.1 Transient tolerance

A 64-cell line with ideal bias took 11 s for 400 ns at `reltol=1e-4` and 3.7 s at the default `1e-3`, with the first cell's delay equal within 0.3 %. A whole conversion simulates eight traversals of about 300 cells, so the long transients keep the default tolerance and `method=gear`.

### 2.2 Whole-macro transient

The launch of the trim search stopped with "timestep too small" at any largest step of 1 ns or more. A deck of the coarse line and 32 fine cells with ideal bias showed the stop in 16 CPU-seconds, and with `trtol=1000` it still stopped, so the truncation-error control was not what cut the step. The cause is `chgtol`. Its default of 1e-14 C is larger than the whole charge of a fine cell's ramp (about 11 fF at 0.6 V), so the charge tolerance swamped the truncation-error estimate of every small node, and the step grew across fast edges until Newton failed there. PSP has no voltage limiting, so the failed iterate was far off, and after it Newton failed at every smaller step too. With `chgtol=1e-17` the small deck runs at any largest step, and its coarse and fine delays agree within 0.1 ns with a run at a 0.1 ns largest step.

The same setting changes what the old runs measured. At 1e-14 the step was set by the largest step alone, so the coarse line came out 12 ns short with 5 ns steps, and the one-code difference between a launch from the supply ramp and one from an operating point was integration error. With `chgtol=1e-17` the two starts give equivalent codes of 93.26 and 93.27 at tt, 27 °C (first launch of the present lines, runs by hand, schematic).

### 2.3 Operating point of the macro

The operating point of the whole macro failed with every node at nan after the first Newton step. Nodes without a starting guess begin at 0 V, and PSP, without voltage limiting, returns nan where that first step throws a device. With a `.nodeset` on every node of the analog half, of the bench's driven inputs and of the kit cells' inner nodes, the operating point converges directly in a few seconds. The guess comes from the idle logic levels of the lines, the tree and the comparator, and from an operating point of the bias core and one idle fine cell alone (`idle_nodesets` and `bias_deck` in the bench code), in PD as well as running.

In the co-simulated runs the bridges hold the control's outputs at their undefined level through the operating point, because Icarus starts only with the transient. EN was then low while every guess said the macro was running, and the operating point failed again. EN is now a kit inverter on PD in those decks, as it is on the always-on supply of the macro itself, and the other outputs are low in reset anyway. RST_N is low from the start, so Icarus sees no falling edge of it. The first rising clock edge resets the control, and RST_N is released after it.

### 2.4 Time step of the long runs

With `tran 1n` and no largest step, ngspice takes the print step, 1 ns, as the largest step, so the quiet parts of a launch cost 50 steps in every 50 ns, 44 % of all its steps. The largest step is now 20 ns. At 50 ns a launch at `chgtol=1e-16` gave an equivalent code 0.75 LSB above a reference launch at a 0.25 ns step and `chgtol=1e-18` (93.40), and at `1e-17` 0.20 LSB below it. At 20 ns they give 93.34 at `1e-16` (0.06 LSB below, 12,688 iterations) and 93.22 at `1e-17` (0.19 LSB below, 15,552 iterations), both within the 0.2 LSB that the benches' settings must keep (tt, 27 °C, middle trim tap, runs by hand, schematic). The conversions take `1e-16`; the launches keep `1e-17`, which was the closer of the two on the earlier lines of 32 coarse cells (0.07 against 0.13 LSB below). The XSPICE bridges of the co-simulated control make ngspice cut `trtol` from 7 to 1, which doubles the steps of a conversion. `set xtrtol=7` keeps the default. KLU takes 27 ms per Newton iteration against 38 ms with the default solver on the launch deck.

The 0.25 ns reference is not itself converged: inside a cell's edges the truncation-error control already takes steps of 20 to 155 ps, so a 0.25 ns cap leaves them as they are. Two tighter references of the same launch deck were run on 2026-12-24 (tt, 27 °C, middle trim tap, `chgtol=1e-18`, runs by hand beside others, schematic): a 0.025 ns largest step gave an equivalent code of 93.086 and τ of 1.7150 ns (68,436 accepted steps, 144,450 iterations, 4,270 CPU-s), and `reltol=1e-4` at 0.25 ns gave 93.099 and 1.7159 ns (14,654 steps, 48,767 iterations, 1,560 CPU-s). They agree within 0.013 LSB. The benches' launch at `chgtol=1e-17` and 20 ns gives 93.216 and 1.7114 ns in the same week's runs, 0.13 LSB above them and τ 0.2 % short, and the 0.25 ns reference's 93.40 lies 0.31 LSB above them.

### 2.5 Header turn-on

The transient of the control behind its header stopped with "timestep too small" 2.6 ns after the PD release at tt and at ss, while VDDC charged through the header. With `reltol=1e-4` it runs through the release and a whole conversion at tt, ss and ff.

### 2.6 Simulation cost

The architecture budgets a conversion at a quarter of 767,000 device evaluations per fine cell crossed (Newton iterations × PSP instances ÷ fine cells crossed, in `make bench`'s conversion at tt), a figure that does not move with the machine's load as CPU seconds do. It replaced a budget of 15 CPU-minutes a conversion and 2 a launch. Five attempts are recorded below, and none reached it.

1. Numerics (sections 2.2 to 2.4): `chgtol=1e-17`, a start from the operating point, KLU and a 20 ns largest step. The trim launch went from 1,603 CPU-s (first cut, supply-ramp start, 0.5 ns largest step, run by hand) to 414 CPU-s, 3,320 accepted steps and 15,552 Newton iterations (`convert` bench, tt, schematic).
2. Design (sections 4.6 to 4.9): a flush of every cell at once, the segment stop, eight coarse cells instead of 32, the switch-node keeper, and the MUX's select inputs driven straight from the control. A conversion to code 93 crosses 816 fine cells instead of 2,048, and the flush costs one edge instead of a wave. With the conversions at `chgtol=1e-17` (section 2.7), a conversion at tt in CI took 3,855 CPU-s at 0 °C (code 65; 29,589 accepted steps, 137,256 iterations) and 4,028 CPU-s at 27 °C (code 92; 31,451 steps, 145,472 iterations), and the wake run, two periods longer, 4,189 CPU-s, each beside three others on the machine. The conversion at 100 °C did not finish within the convert bench's 115-minute limit then. Run by hand beside a later CI run (tt, trim tap 3, schematic), it gave code 180 and took 8,728 CPU-s, 78,718 accepted and 34,142 rejected steps and 367,610 iterations. Its steps crossed 1,488 fine cells against 816 at 27 °C, 1.8 times as many, for 2.5 times the steps and iterations. `make bench` gave 441 CPU-s for the launch (3,320 steps, 15,552 iterations) and 3,846 CPU-s for the conversion (the same 31,451 steps), run beside CI's conversions.
3. Looser tolerances, in copies of the trim launch's deck at `chgtol=1e-17` (tt, run by hand): `reltol=2e-3`, `abstol=1e-10` and `method=trap` each stop with "timestep too small" at 0.93 µs, where the coarse line hands the edge to the fine line, and `vntol=1e-5` changes nothing (15,371 iterations against 15,552).
4. Integration order, step cap and the model's build, on a line of 256 fine cells with its tap loads, ideal bias (VBP 0.633 V, VBPC 0.40 V) and a kit inverter at its input, 240 ns, about 140 cells crossed (tt, 27 °C, `chgtol=1e-17`, KLU, runs by hand side by side, 2026-12-24, schematic). At the benches' 20 ns largest step it took 4,118 accepted and 1,978 rejected steps and 21,246 iterations, 497 CPU-s. `maxord=3` and `4` gave the very same steps, since ngspice raises the order of `gear` from 1 to 2 and no further. A largest step of 0.2 ns changed nothing, 0.1 ns took 8.5 % fewer iterations (19,430, with 1,460 rejected steps) and 0.05 ns 0.4 % fewer. At 0.025 ns and `chgtol=1e-18` the line took 3.0 iterations a step against 5.2, but 9,646 steps and 28,843 iterations in all. The kit's `psp103.osdi` is byte for byte what the OpenVAF-reloaded of this machine builds from the kit's Verilog-A for a generic x86-64. A build for this machine's own CPU ran the line in 431 CPU-s against 490 to 497 for the kit's, beside fewer other runs, with the same steps and iterations: at most 13 %, on the host that built it only, so the benches keep the kit's model. None of these comes near the budget.
5. The cells of section 4.11: nine devices a fine cell instead of eleven, no input reset or keeper, and a ramp that is mostly the PMOS load, so 3,710 PSP instances in the launch instead of 4,302. The steps per cell did not fall: the `cell` bench counts 26.0 accepted and 13.1 rejected steps and 129 iterations per fine cell crossed at tt (19.3 to 28.8 accepted over the corners), against about 27 and 136 before. On the 40-cell chain of section 4.11, the options that would cut them move τ: `chgtol=1e-16` took 113 iterations a cell (τ −0.23 %), `1e-15` 69.7 (τ −1.5 %) and `reltol=2e-3` 101.6 (τ −0.9 %), against 137.7 at `1e-17`; a τ error of 1 % is 6 codes at N27 = 600. The largest step had to fall from 20 to 5 ns (section 2.8), which quadruples the steps of the quiet half-periods. `make bench` (`signoff sim signoff/viltra.toml cost --corner tt`, 2026-12-24, schematic, beside two to six runs by hand) gave:

   | Run | CPU-s | Accepted steps | Rejected steps | Newton iterations | PSP instances | Fine cells crossed | Device evaluations per fine cell crossed |
   |---|---|---|---|---|---|---|---|
   | Launch, before | 470 | 3,322 | 1,373 | 15,591 | 4,302 | 96 | 699,000 |
   | Conversion, before | 4,259 | 31,457 | 12,646 | 145,363 | 4,302 | 816 | 766,000 |
   | Launch, now | 392 | 4,055 | 1,767 | 18,486 | 3,710 | 96 | 714,000 |
   | Conversion, now (code 90) | 3,430 | 39,037 | 15,401 | 171,420 | 3,684 | 816 | 774,000 |

   The instances fell by 14 %, and the 5 ns step's quiet steps (7,580 more accepted steps) took it back. The ramp holds of section 4.13 add a device to each cell and a leg to each line, 3,954 PSP instances in the conversion: `make bench` then gave 407 CPU-s, 3,988 accepted steps, 18,141 iterations and 752,000 evaluations per cell for the launch, and 3,824 CPU-s, 38,582 accepted steps, 169,722 iterations and 822,000 evaluations per cell for the conversion (code 87; same command, 2026-12-24, schematic, beside up to four runs by hand). The budget of 191,750 stays open as `sim_budget` in the pending list: a cell's steps follow its output and tap edges, which the cells of section 4.11 keep, and a quarter needs either fewer cells simulated, which the conversions split into their steps address, or fewer steps a cell than any design of section 4.11 gave.

Where the time goes: the accepted time points of the trim launch (`wrdata`, same copy) put 2,640 of its 3,320 steps in the 170 ns of the fine traversal, 20 to 155 ps each, about 26 for each cell crossed; the 830 ns of the coarse traversal take 650. Device evaluation is 376 of the 414 CPU-s, 24 ms a Newton iteration, or 5.6 µs for each of the 4,302 PSP instances, near the 7 µs that a 64-cell chain alone gives, so an idle cell costs as much as one that switches. The step inside the fine traversal is about what the second-order truncation error allows on a cell's output transition of about 0.5 ns at the default `reltol`, so it does not grow with the largest step or with `chgtol`. On a chain of 64 fine cells with ideal bias (tt, 27 °C, `chgtol=1e-17`, run by hand), the cells' tap inverters account for about a third of that: without them the traversal took 1,351 accepted steps and 7,112 iterations against 1,777 and 8,955, and 17.3 CPU-s against 27.5, since their fast edges on small nodes set the step as much as the chain's own. Taps of 0.26 µm length instead of 0.13 µm gave 8,024 iterations but a 7.7 % longer τ. A conversion therefore costs about (cells crossed) × (steps a cell) × (iterations a step) × (time an iteration), 880 × 26 × 4.7 × 24 ms, or about 43 CPU-minutes. A third of that needs a third of the steps a cell or a third of the instances, and neither looser tolerances (attempt 3) nor the changes of attempt 2 give it; the budget stays open as `sim_budget` in the pending list. Holding the tap inverters still outside the selected segment does not give it either. In a copy of that chain with 2 fF on every tap, the tap NMOS sources of the first 48 cells were tied to VDD, as a per-segment rail would hold them (run by hand, tt, 27 °C, 150 ns, schematic): 2,517 accepted steps and 8,035 iterations against 2,997 and 9,689 with every tap active, 17 % fewer, and the edge reached cell 47 0.7 ns (0.9 %) sooner, since an idle tap NMOS loads the ramp less than a switching one. Gated cells before the selected segment would then be faster than the cells within it, an error of about 1.5 LSB at code 180, and the saving is under a fifth, so the taps stay as they are. CPU time also grows with the load of the machine: the same trim launch took 335 CPU-s beside four other runs and 612 CPU-s in a CI run beside about a dozen. A run of `.ci/run` on a clean clone that held the conversions at 0, 27 and 100 °C at tt, without the wake run, with the one at 100 °C started beside the trim launch and a 160-minute limit on a run, gave codes 65, 92 and 180, valid, and a resolution of 0.870 °C/LSB (schematic), but it took 151 minutes, the conversion at 100 °C alone 9,034 CPU-s, over CI's 120-minute bound. CI then ran the conversions at 0 and 27 °C and the wake run at tt. That plan had taken 66 minutes once, but the next run of `.ci/run` on a clean clone failed after 6,922 s, at the `convert` bench's 115-minute limit: the wake run crawled through PD on the trim decoder of that revision (section 3.6). On this machine the same bench (`signoff sim convert --corner tt`, 2026-12-23, schematic) took 4,025 CPU-s at 0 °C and 4,258 at 27 °C, against 3,322 and 3,546 in the 151-minute run, and its wake run did not finish within the 110-minute limit of a run. Four conversions side by side leave CI little margin under its bound even without the crawl. These whole conversions in CI gave way to the split conversions of section 2.9.

### 2.7 Conversions at chgtol 1e-16

In a run of `.ci/run` on a clean clone (8 cores, schematic), every conversion at `chgtol=1e-16` that ended before it was stopped had stopped with "timestep too small": at tt the runs at 0 and 100 °C, at ss those at 0 and 27 °C, at ff the run at 100 °C, the wake run, and the run at 27 °C after four steps. Each stop fell where the coarse line hands the edge to the fine line, 0.82 to 0.87 µs after a launch, or at the flush that ends a launch. A copy of the trim launch's deck at `chgtol=1e-15` stops at the same handoff (run by hand, tt): its trace shows a last accepted step of 6.7 ns across the start of the coarse line's output edge, after which no step down to 2.5e-20 s converged. Two kit inverters between the coarse and the fine line left the stop where it was (0.93 µs), and `rshunt` of 1e10 or 1e12 Ω did not remove it. No launch at `1e-17` has stopped (the trim launches at tt, ss and ff, and the supply and noise launches), so the conversions now take `1e-17` too, for about a fifth more iterations. Only the conversions that CI runs show that this setting carries them through; why no smaller step recovers after the first failure is not known.

The public ngspice sources show why no smaller step recovers (read, not confirmed by a run). The OSDI interface, through which the kit's PSP model runs, evaluates every device at the last Newton iterate, also in the first iteration of a new time point, where the built-in models extrapolate their terminal voltages from the accepted time points instead. After a failed Newton solve the transient loop cuts the step by eight but leaves that failed iterate in place, so every retry starts from the same point whatever its step, and PSP, without voltage limiting, gives no usable linearization there. A run therefore either never fails a time point or stops at its first failure, and the only cure within the product's decks is a step control tight enough that the first failure never comes. A larger `trtol` is no way round it: at `trtol=10` and `1e-17` the trim launch took 14 % fewer iterations (13,378) but gave 93.83, 0.43 LSB above the reference, and at `trtol=14` it stopped at the handoff (copies of the launch deck, tt, run by hand, schematic).

At ss, 27 °C the operating point of the macro in PD, where the wake run starts, failed: every node went to nan through gmin and source stepping, with the matrix singular at a decoder output of the trim string and at its NOR3's stack node (`xres.s2`, `xres.xdec2.net2`). In PD the decoder's supply is switched off, so its nodes and the tap string are held by leakage alone, too little for the solver at ss. With `rshunt=1e11`, 10 pS from every node to ground, the same operating point converges in 20 s (run by hand), but without it the operating point fails even when every node is seeded at that solution. The decoder now holds every node low in PD, and the operating point still fails, now at nodes of the lines. Section 3.6 shows that the lines, not the decoder, decide it, and section 3.7 how VDDL is now held in PD, with which the operating point converges.

The conversions at ss and ff were run by hand on 2026-12-24 with the convert bench's decks (schematic, trim taps 1 at ss and 6 at ff as the trim launches chose, `chgtol=1e-17`, `trtol=7`). At ff the conversions at 0 and 27 °C ran through, to codes 41 and 66 (3,219 and 3,983 CPU-s), and the one at 100 °C stopped with "timestep too small" at 13.23 µs, 0.23 µs after the flush of the second step. At ss the ones at 27 and 100 °C stopped at 11.035 and 11.012 µs, just after the flush of the first step at 11.0 µs, and the one at 0 °C at 16.37 µs, within the fourth step, about where its coarse-to-fine handoff should fall (estimated from the line's delay, not traced). In copies of the deck at ss, 27 °C run to 13.5 µs, `chgtol=1e-18`, a largest step of 5 or 2 ns, `rshunt=1e12`, `itl4=100`, the VDDL clamp of section 3.7 and 2 pF on each of VDDL and VSSL all stopped within 1 ns of the same time, so neither the truncation-error control nor the Newton limit nor rail bounce sets it. With `xtrtol=1`, the cut that the XSPICE bridges would make, the same deck ran through both flushes to 13.5 µs, at 2.2 times the CPU time (2,248 s, 20,402 accepted steps). The plan all of the convert bench therefore converts at ss and ff with `trtol=1`, and the plan ci keeps 7 at tt, where no conversion has stopped. With `trtol=1` the whole conversions at ss, 0 and 27 °C ran through, to codes 63 and 89 (6,123 and 7,579 CPU-s, 54,744 and 67,361 accepted steps, 218,959 and 270,208 iterations, run by hand, schematic); the ones at 100 °C at ss and ff were not run with it. The code 89 at 27 °C lies 12.6 codes below the 101.64 that the trim search predicted for tap 1 from its launch on tap 3, where at tt the conversion gives 92 against 93.2 and at ff 66 against 62.3; section 4.10 gives the cause: about a quarter of the fine cell's delay does not scale with the bias current. At tt, the wake run on the trim decoder of section 3.6 converted to 92, the same code as the settled conversion at 27 °C, a first-code error of 0 LSB, both before the VDDL clamp of section 3.7 (4,485 CPU-s, 32,291 accepted steps, 149,438 iterations) and with it (4,254 CPU-s, 32,327 steps, 149,221 iterations). At ff, with the clamp and `trtol=7`, the wake run converted to 66 like the settled conversion at 27 °C (3,934 CPU-s). At ss, with the clamp and `trtol=1`, the wake run converted to 89 like the settled conversion at 27 °C, a first-code error of 0 LSB (7,954 CPU-s, 69,482 accepted steps, 292,892 iterations), and at tt the conversion at 0 °C on this revision gave 65 as before (3,423 CPU-s, 29,598 steps, 137,274 iterations; convert bench's decks run by hand, 2026-12-24, schematic).

### 2.8 Largest step of 5 ns

With the cells of section 4.11 the trim launch at a 20 ns largest step stopped with "timestep too small" at 197 ns, where the first coarse cell's output bends away from VDD over about 30 ns: one 20 ns step reached into the bend, Newton failed there, and no smaller step recovered (section 2.7). At 5 ns it runs through at tt, ss and ff (trim launches of the `convert` and `supply` benches, 2026-12-24, schematic). The quiet parts of a launch now cost four times the steps they did at 20 ns, but they were a small part of it (section 2.4): the trim launch at tt took 4,059 accepted steps and 18,461 iterations (run by hand, tap 3, schematic).

### 2.9 Conversions split into their steps

A settled SAR step depends only on its trial code, so the convert bench runs each step of the conversions at 0, 27 and 100 °C as a whole-circuit transient of its own, from the operating point of the settled macro, side by side. The control is its own RTL in Icarus, set to the step by a wrapper of the bench (benches/viltra_step.sv). One nanosecond into the run the wrapper deposits the sequencer's state of the period before the step, so the first rising clock edge settles the bit before, sets SEL to the trial code and raises LAUNCH, as in a whole conversion. Until then the bridges hold the control's outputs low, the level that the operating point assumes. A step run ends 20 ns after the clock edge that decides it, before LAUNCH falls, so it never reaches a flush. It prints the decision and the margin, the time from the MUX output's edge to that clock edge. A step whose MUX edge comes after the run's end has no margin, except in the conversion at 27 °C at tt, whose steps run on to their MUX edge for the equivalence check below. In the first run of the bench, the measure of that MUX edge failed in every late step, and ngspice's "Error: measure" line voided the run and with it the conversion at 100 °C. The step deck now measures the edge only where the MUX output rose above half VDD within the run.

The trial codes come from a launch on the chosen trim tap at the same temperature. The code below its equivalent code sets all eight steps, which run at once. After a step that decides otherwise, the bits below it are predicted again as the code nearest that equivalent code within the interval already decided, and run in a second round (benches/viltra_sar.py). At tt each conversion took one round of eight step runs (`signoff sim convert --corner tt`, 2026-12-25, schematic, beside up to seven other runs):

| Conversion | Launch's equivalent code | Code | Step runs | CPU-s | Newton iterations |
|---|---|---|---|---|---|
| 0 °C | 49.356 | 49 | 8 | 3,160 | 106,167 |
| 27 °C | 87.787 | 87 | 8 | 4,304 | 148,020 |
| 100 °C | 197.744 | 196 | 8 | 6,099 | 221,555 |

At 100 °C the step on trial 197 came 0.49 LSB late, but it was the last bit, so no second round followed. A step costs 380 to 830 CPU-s, about a launch, and the split conversion costs what the whole one does less its flushes and quiet half-periods: 148,020 iterations at 27 °C against 170,186. The split gives wall time, not CPU: a conversion takes its longest step once a round.

The equivalence check failed. In the same run the whole conversion at 27 °C gave code 87 (4,781 CPU-s, 38,679 accepted steps, 170,186 iterations) and the wake run code 87 (4,925 CPU-s, 39,820 steps, 173,901 iterations), both equal to the split code, so the first-code error is 0 LSB. Their margins did not agree to 0.1 LSB. The first step of each, which follows a long idle time as a step run does, matched the split step within 0.039 and 0.006 LSB. Every later step came earlier, by 0.32 to 0.43 LSB in the whole conversion and 0.30 to 0.47 LSB in the wake run, 0.5 to 0.7 ns of a 1 µs delay: 0.5 µs after a flush the macro had not returned to its settled state. Section 2.11 gives the cause, the idle switch node, and the fix.

The command benches share one pool of run slots under build/run-slots (benches/run_pool.py). A waiting run with a larger priority, about the fine cells it crosses, goes first, and the bias points and the trim search go before all others. signoff runs four jobs, and every process that holds or waits for a slot is a command bench that takes one of them, so the deck runs alive number at most the other jobs, and the pool admits eight less those. A deck whose text (comments aside), included files and copied files match one that has already run in the build is not run again, and its log is used: the supply and noise benches take the convert bench's trim launches and its launches at 0 and 100 °C instead of running them again. In the first CI run with the split conversions they did not, because signoff's netlist of each bench begins with a comment that names the bench and the digest counted it; the digest now leaves out the comment lines of included files. In that run (`.ci/run` on a clean clone, 2026-12-25, 7,115 s, with two other ngspice runs on the machine throughout) the whole conversion and the wake run at tt waited about eight minutes for slots that the other corners' trim launches and the control had taken, and had not ended when the bench reached its 115-minute limit. Runs that no conversion waits for now go after every conversion's, and the bench's limit is 100 minutes and a run's 95, so that CI stays under its bound of 120 minutes whatever the whole runs take.

All three corners do not fit in CI. At tt the convert bench took about 26,700 CPU-s in the run above: 1,880 for the four trim launches, 903 for the launches at 0 and 100 °C, 13,563 for the split conversions, 4,781 for the whole conversion, 4,925 for the wake run and 604 for the control. A fine cell costs more at ss (28.75 accepted steps against 25.1 at tt, `cell` bench) and its whole runs take `trtol=1` (section 2.7), and the wake run at ff converts at 100 °C, a single sequential run across about 1,650 fine cells that alone would take most of CI's time. All three corners come to about 70,000 to 80,000 CPU-s, against about 45,000 that 8 cores give in 95 minutes. The plan `ci` therefore converts at tt alone, and `make convert CORNER=ss` or `ff` runs a corner by hand.

### 2.10 VSSL at the flush

On the present cells the conversion at ss, 27 °C with `trtol=7` still stopped with "timestep too small" at its first flush, 11.008 µs, while the one at ss, 0 °C and the one at ff, 100 °C ran to 13.5 µs, past the second flush (convert bench's decks cut at 13.5 µs, run by hand, 2026-12-25, schematic, trim taps 0 at ss and 6 at ff). When LAUNCH falls, every ramp that the launch charged empties into VSSL at once, about 6 pC at ss. Through the 4 µm footer VSSL rose to 0.35 V at ss, the ramps slid down together for about 8 ns, and the run failed where their inverters then switched together. At ff, 100 °C VSSL reached 0.66 V, lifted the idle ramps past their trip point and held the lines on for about 100 ns. With VSSL tied to VSS, and with a 32 µm footer, the run at ss, 27 °C went through both flushes at `trtol=7` (1,466 and 1,538 CPU-s). The footer also carries the ramp holds' current during a launch, so its width sets the level every ramp starts from: at 32 µm the equivalent code at tt moved by 0.85 LSB, and a wide footer opened by LAUNCH for the whole launch moved it by 0.15 LSB through its own edge. A second footer, the flush return, now opens as LAUNCH falls and closes again 60 to 95 ns later over the corners: a NOR of LAUNCH, ENB and a slow copy of LAUNCH (a weak pull-up charging a MOS capacitor) drives a 28 µm NMOS from VSSL to VSS. LAUNCH's own PMOS sits at the NOR's output, so the return opens within 1 ns, before FLUSH has risen. Held open until the next launch, its own edge there moved the equivalent code at tt by 0.15 LSB, so it closes well before. In copies of the convert bench's decks (runs by hand, 2026-12-25, schematic, with the ramp holds of section 4.13) VSSL stays under 0.1 V at ss and 0.25 V at ff through the flush; the conversion at ss, 27 °C ran through all eight steps at `trtol=7` to code 104 (5,253 CPU-s, 43,795 accepted steps, 195,533 iterations), and those at ss, 0 °C and ff, 100 °C through two flushes; the trim launch at tt gave an equivalent code 0.035 LSB lower (18,271 iterations against 18,201), and the `standby` bench 0.836 µA at ff, 100 °C (limit 1 µA). The whole runs therefore keep `trtol=7` at every corner. The conversions at ss and ff with the switch-node holds of section 2.11 are the runs of `make convert CORNER=ss` and `ff`, whose figures are in the pending list.

### 2.11 A step after a flush

A copy of the step run of bit 7 on trial 87 at tt, 27 °C ran on through the flush and the next step (bit 6, trial 64) with the bias lines and the switch nodes written out (run by hand, 2026-12-25, schematic). 0.5 µs after the flush, at the next launch, the switch node of every cell that the first step had crossed sat at 0.565 V against 0.521 V at rest, 43 mV higher, and VBP 0.08 mV higher; the cells that it had not crossed, the ramps, the source nodes, VSSL and VBN were at their rest levels within a few µV. With the switch off, the switch node is held only by the cascode's subthreshold current into the held ramp, so it falls back from the flush's level along a logarithmic tail that has not ended in 0.5 µs. A switch node that starts higher needs less charge before the cascode conducts, so the crossed cells start their ramps sooner. The second step's MUX edge came 963.198 ns after its launch against 963.664 ns in the step run from rest, 0.47 ns or about 0.31 LSB early, as in the whole conversion. VBP, kicked by the flush and 0.08 mV high at the launch, slows the step a little and takes back part of it.

Three cures were tried in copies of that pair of runs and of the step from rest (bit 6 on trial 64), on the cells with the flush return of section 2.10 except the first (runs by hand, 2026-12-25, tt, 27 °C, schematic). The difference is the second step's MUX edge after its launch against the same step from rest; iterations are those of the step from rest, against 15,798 for the present cells' step in the convert bench of the CI run of section 2.9.

| Cure | Second step against rest | Iterations from rest | PSP instances |
|---|---|---|---|
| None (present cells) | −0.466 ns, about −0.31 LSB | 15,798 | 3,954 |
| The ramp hold moved to the switch node | +0.050 ns | 17,370 | 3,954 |
| A minimum NMOS on FLUSH from the switch node to VSSL, beside the ramp hold | +0.128 ns | 16,879 | 4,218 |
| A second VBN sink on the switch node, beside the ramp hold (chosen) | +0.068 ns, about +0.045 LSB | 17,713 | 4,218 |

All three leave the switch nodes at their rest level at the next launch within a few µV; what remains is VBP's tail, 0.09 mV high at the launch, and the run-to-run spread of the edge's time, about 0.04 LSB between a whole conversion's first step and the same step run alone (section 2.9). The moved hold costs no device, but the idle ramps then stay where FLUSH's fall kicks them, 29 mV below VSSL at tt, and only the flush device's off current brings them back, which it does at ff, 100 °C (−24 mV at 0.3 µs, +1 mV at 0.9 µs, +11 mV at 1.5 µs into a launch on trial 128, run by hand, schematic) but not at tt: the start of every fine ramp would move with temperature, the drift that the ramp holds of section 4.13 took out. The FLUSH clamp leaves the switch node where FLUSH's fall kicks it, 40 mV below VSSL at tt, and at ff, 100 °C to the switch's off current during a launch, so the dead time of a cell would move with temperature as before. The second sink holds the switch node at VSSL at every corner and temperature through the launch, and its step after a flush agrees best. Every cell of both lines now has it (`XMswhold`): the line is 1.8 % slower, since the switch node now starts from VSSL, a step takes about 12 % more Newton iterations, and each iteration evaluates 6.7 % more instances. The idle switch node is at VSSL, so the bias deck no longer needs an idle cell for the macro's starting guess, and the guess is VSSL; a guess of 0.52 V made the operating point fail. The convert bench's equivalence check on these cells is the figure of record; its run is named in the pending list and the README.

### 2.12 The first CI run on the switch-node holds

A run of `.ci/run` on a clean clone with an empty HOME on the cells of section 2.11 (2026-12-25, 88 minutes, schematic) ended SIGNOFF FAIL: the convert bench at tt stopped when the step run of bit 6 on trial 192 at 100 °C stopped with "timestep too small" 0.839 µs into its launch, where the coarse line hands the edge to the fine line (section 2.7). Such a run never recovers (finding 22 of the design review), so a step run that stops now runs again at `trtol=1`, the cut that the XSPICE bridges would make, and the bench prints and counts each such rerun. Its other runs gave:

- the trim search at tt: equivalent code 75.152 on the middle tap, τ 1.7077 ns, M' 510.42, tap 3 chosen; the slower line moved the code at 27 °C down by about 12.5 codes;
- the whole conversion at 27 °C and the wake run: code 75 both (4,785 and 4,905 CPU-s, 179,431 and 183,612 Newton iterations, against 170,186 and 173,901 on the cells before);
- the whole conversion's steps against the split steps of the same trial code: −0.004 to +0.135 ns, largest 0.079 LSB, under the check's 0.1; the wake run's, −0.008 to +0.180 ns, largest 0.106 LSB (printed, not a limit);
- at ss the trim search stopped: on tap 6, far below the line's code, tap 95 fell after the launch deck's end at 1.6 periods; the launch decks now run two periods;
- `supply` 0.01279 °C/mV at tt (met; the stretch aim of 0.01 missed), `noise` 0.229 to 0.230 °C rms, and `standby`, `wake_bias`, `loop_phase_margin` and `startup` met.

The whole runs took about 77 minutes beside the other runs. At the end of the bench five or six runs were alive: the pool admits eight less signoff's other jobs, which it counts as deck runs even after they have ended, so the last step runs waited for slots that no run used.

The next run of `.ci/run` on a clean clone, with the reruns and the two-period launches (2026-12-25, 4,571 s, schematic), ran every conversion at tt through. Two step runs at 100 °C, bit 6 on trial 192 and bit 0 on trial 173, stopped at `trtol=7` at 0.839 µs, at the same handoff, and ran through at `trtol=1`. The bench gave split codes 40, 75 and 173 at 0, 27 and 100 °C, valid, 0.752 °C/LSB (launches' equivalent codes 40.615, 75.152 and 174.347; one round of eight step runs at 0 and 27 °C, 2,286 and 3,532 CPU-s, and two rounds of nine at 100 °C, 7,714 CPU-s), the whole conversion 75 with its margins within 0.0814 LSB of the split ones, the wake run 75 (first-code error 0 LSB, margins within 0.1077 LSB), and 45.52 + 1.22 = 46.73 µW. signoff voided the bench all the same, since its output reported the stopped runs; so `function_typical` and `power_active` stand in the pending list with these figures until the handoff passes at `trtol=7`. At ss and ff the trim searches ran through: equivalent code −24.61 and 247.81 on the middle tap, τ 2.296 and 1.282 ns, M' 460.1 and 532.3, taps 0 and 6 chosen, prediction errors 0.333 and 0.265 LSB.

A later run of `.ci/run` on a clean clone on the same cells and benches (2026-12-26, 6,642 s, SIGNOFF OPEN, schematic) took 1.5 to 1.7 times the CPU seconds of that run for each step run (the eight at 27 °C 643 to 1,003 s each, against 3,532 CPU-s for all eight before), on a slower machine. The same two step runs at 100 °C stopped at `trtol=7`; the rerun of trial 192 at `trtol=1` took 2,109 CPU-s, and the bench reached its 100-minute limit with steps at 0 °C still running and trial 173 not yet rerun, so signoff gave every row of the bench no value. The noise launches at ff, which waited for the bench's runs, ended about 10 minutes later. Cause: on such a machine the conversions at tt, with the whole runs holding two slots throughout, need more than the bench's 100 minutes. Fix: none yet; the step runs must shrink and stop without a rerun (`function_typical` in the pending list).


## 3 Bias core

### 3.1 OTA gain

With a 0.13 µm input pair the OTA gain was 14 and the pair's drain left saturation, so TOP sat 17 mV (4 %) under V_REF. The pair is now 8u/0.5u with its bulk at VDD, and the NMOS load is 0.5u/4u in strong inversion, so its drain sits near the pass gate voltage and the systematic offset cancels. The error is about 0.4 % (`wake` bench, tt).

### 3.2 Power-down leakage of the core

The core drew 0.5 µA in PD at tt, 100 °C and about 1 µA at ff, 100 °C. The long pass NMOS has a threshold near zero when hot and leaked from the VBP pull-up through the selected tap, and the trim decoder's kit cells leaked a few hundred nA. The decoder now sits on a gated supply that is pulled to ground in PD (section 3.6), the divider switch is a stack of two, and the floating nodes are held by short NMOS. The core draws 41 nA at ff, 100 °C (`wake` bench).

### 3.3 Start-up kick on VBP

A start-up kick that pulled VBP held the pass drain at 0.08 V, so TOP could not rise and settling at ss, 0 °C took 3.9 µs. The leg now kicks GATE to VDD and VBPC to ground from SENSE. The cascode line also slewed down from VDD on a quarter-unit current and left a 0.8 µs tail, so its bias leg carries a whole unit. Settling at ss, 0 °C is 1.8 µs (`wake` bench).

### 3.4 Start-up on PD release

Without the start-up leg the PD-release case stays at zero current (ratio 2e-6 of the settled current), while the supply ramp starts by itself. The `startup` bench runs both cases, and the planted fault `startup_sense_vref` shows that the row catches a detector on the wrong node.

### 3.5 Headroom at ss and k

At ss, 1.08 V, 0 °C the mirror master drain keeps 33 mV and the cell unit source about 0 mV against their Vdsat, under the 50 mV rule, and the master cascode has −49 mV at ff, 100 °C. The plan's fallback of k = 1/4 was tried on paper and rejected: a divider of four diode-connected PMOS changes its current by a factor of about 490 between ss, 0 °C and ff, 100 °C, so with the 10 µA ceiling at ff it would draw about 20 nA at ss and could not settle V_REF in 1 µs. Three devices change by about 70. The margins stay open and are listed in the pending list under the crossings.

### 3.6 Trim decoder in PD

The decoder of the trim string runs from its own rail (VDDT) behind a PMOS header. In PD an NMOS pulls VDDT to VSS, so both polarities of the code, from inverters on VDDT, stay low, and minimum NMOS on ENB hold all eight tap switch gates low. The string is then off, and the PD state no longer depends on the trim code. Both polarities come from inverters on VDDT, so no NOR3 input is high in PD. The earlier decoder left its rail and the switch gates floating. At tt, 0 °C on code 7 the selected switch gate sat at 0.28 V in PD and the string passed 7 nA.

The candidates below were compared at ff, 1.32 V, 100 °C (`wake` bench, PD current of the core).

| Decoder | Core in PD | Note |
|---|---|---|
| Floating rail (before) | 40.8 nA | switch gates held by leakage |
| Rail and switch gates pulled low, TRIM pins on the NOR3s | 40.6 nA | a PMOS stack node between two high inputs floated at 0.25 V at ss, 27 °C |
| Kit inverters and NOR4 on VDD, outputs forced low by ENB | 94.8 nA | over the 50 nA share of the core |
| Rail, code lines and switch gates pulled low | 40.7 nA | the macro's transient in PD crawled (below) |
| Rail and switch gates pulled low, code lines from inverters on the rail (chosen) | 40.6 nA | |

The string current of every code changes by less than 1e-5, and the bias settling time by less than 1 ns, at a 1 ns largest step and `reltol=1e-4`. The bench's own figure, at a 20 ns largest step, is coarser. At ff, 100 °C the old netlist gives 1.137 µs there and 1.164 µs at a 1 ns step, and header sizes from 0.5u/0.5u to 2u/0.5u moved it over 12 ns.

The operating point of the macro in PD at ss, 27 °C still fails after the change. Shunts of 1e11 Ω on every drain and source of the lines, MUX, SAFF and rail switch (a diagnostic copy of the netlist) let it converge at ss with the new decoder on trim 1, 3, 6 and 7 and with the old one on trim 1, 3 and 7. Shunts on the string alone, on VDDL and VSSL alone, or on the fine cells and MUX without the rail switch do not. VDDL and VSSL both float in PD, and the lines hold the failing nodes (section 3.7 holds VDDL). The node named by the solver moves with the netlist (`xres.xdec2.net2` before, a fine ramp or a string node now), and the decoder was only where the pivot failed.

The pull-downs on the code lines made the macro's transient in PD crawl. With VDDT pulled to VSS and every code line pulled low as well, every device of the decoder sat at zero bias, and a copy of the wake run's deck (tt, run by hand, schematic) had not simulated 100 ns of PD after 10 CPU-minutes, where the decoder before the change took 17 steps and 40 iterations. Without the pull-down of VDDT, or without those of the code lines, it took 20 steps. The wake run of the `convert` bench did not finish within its 110-minute limit (`signoff sim convert --corner tt`, 2026-12-23), and the CI run with that wake run stopped at the bench's limit. The code lines now have no pull-downs: with VDDT at VSS none of them can rise. The first 4 µs of the wake run, through the PD release, then take 1,282 steps and 9,349 iterations, against 802 and 2,709 for the same span of the settled conversion at 27 °C (copies of the decks, tt, run by hand, schematic). The standby current at ff, 100 °C is unchanged at 0.738 µA, and the wake settling time at ss, 0 °C is 2.20 µs (`signoff sim standby --corner ff` and `signoff sim wake`, schematic).

### 3.7 VDDL in PD

In PD the header and footer of the switched rails are off. VDDL floated, and with it every node on it: the outputs of the output and tap inverters, the MUX and the SAFF, each between off devices to rails at different potentials, at a ratio of leakages. The operating point of the macro in PD failed at ss, 27 °C (section 2.7). An NMOS on ENB now holds VDDL near VSS in PD. The candidates below were compared in the operating point of the wake run's deck in PD (control in d_cosim, so the control's own kit cells are not in the current) and its first 200 ns of PD at tt, and in the `standby` bench at ff, 1.32 V, 100 °C (runs by hand and `signoff sim standby --corner ff`, 2026-12-24, schematic).

| VDDL in PD | VSSL in PD | Operating point at ss, 27 °C | Deck in PD at ff, 100 °C | standby | 200 ns of PD at tt |
|---|---|---|---|---|---|
| floating (before) | floating | fails | 266 nA | 0.738 µA | 25 steps, 152 iterations |
| 0.3u/0.13u to VSS | 0.3u/0.13u to VDD | converges | 764 nA | 1.237 µA | |
| 0.3u/0.13u to VSS | 0.3u/0.13u to VSS | fails | 504 nA | | |
| 0.3u/0.13u to VSS | floating | converges | 268 nA | 0.741 µA | 141 steps, 4,623 iterations |
| 0.15u/10u to VSS (chosen) | floating | converges in 7 s | 281 nA | 0.753 µA | 22 steps, 46 iterations |

With VSSL held at VDD the flush lifts every ramp to about 1.1 V and the NMOS on the ramps leak 0.50 µA to VSS; with VSSL held at VSS the PMOS chains of the cells leak 0.24 µA (section 4.6). VSSL and the ramps are therefore left to float at the balance of those leakages, 0.53 V at ss, 27 °C and 0.77 V at ff, 100 °C; every other node of the lines, the MUX and the SAFF now sits near VSS on all sides. The minimum-length clamp pinned every device on VDDL at zero bias, where PSP's Newton iteration took 30 iterations a step; neither `chgtol=1e-14` nor `gmin=1e-10` changed that, and `rshunt=1e12` cut it to 482 iterations but made the operating point at ss fail again. The chosen clamp is a weak resistor in triode, which holds VDDL at 35 µV at ss, 27 °C and 12 mV at ff, 100 °C against the header's leakage. The standby current rises by 15 nA, to 0.753 µA with the clock low and 0.732 µA with it high (`signoff sim standby --corner ff`, schematic).

The wake run's first 2.5 µs in PD take 478 accepted steps and 1,940 iterations at tt and 473 and 1,639 at ff, and its first 4 µs at tt, through the PD release, 1,171 steps and 4,799 iterations against 1,178 and 5,398 before the clamp (copies of the wake run's deck, runs by hand, schematic). At ss, where VDDL sits at 35 µV, the first rising CLK edge in PD moved VDDL by up to 0.2 mV, most likely through the SAFF, whose inputs are the clock itself, and the first 600 ns of PD took 143 steps and 1,622 iterations against 22 and 64 for the first 200 ns; no wake run at ss has run to its end (section 2.7).

## 4 Delay lines

### 4.1 Switch position and charge sharing

With the switch below the cascode, at the ramp node, the nodes above it sat at VDD with the cascode channel fully on while idle. At launch that charge flowed into the ramp, which started at about 0.3 V, and τ moved by −1.2 per volt of VDD. The switch now sits between the source and the cascode, which brings the start to within about 10 mV at tt.

### 4.2 Cascode dead time and supply sensitivity

With the switch between source and cascode, the switch node decays to about VBPC + |Vth| while idle and the cascode channel must form again at launch. The charge this takes, about 1.5 fC, is the same at every supply, so it adds about 0.35 ns of dead time that does not scale with VDD. A long NMOS (0.9u/0.9u) in the output inverter, whose trip point as a fraction of VDD rises with VDD, brought the fine cell's τ from −0.5 to about −0.2 per volt, against a budget of 0.073. This is still open. A smaller cascode unit would cut the charge by about ten, but it changes the bias master too. The cells of section 4.11 take a 1u/0.25u cascode, in the master too, and a shorter output NMOS.

### 4.3 Coarse-to-fine ratio over the corners

With a PMOS-only coarse load the ratio was 15.97 at tt and ss but 14.81 at ff (M' of 479). The fine cell's ramp capacitance is mostly the output NMOS gate, which inverts earlier when fast and hot, so the coarse load now carries an NMOS gate of the same length beside its PMOS. The spread fell from −9 % to about −4 % (`ratio` bench).

### 4.4 MUX load on the taps

The MUX loads a tap by 0.8 to 38 fF depending on the low bits of the trial code, because the selected leaf gate hangs the tree up to the first rebuffer on it. With the tap taken from the cell's output inverter, that load would have changed the chain's delay with every trial code. Each fine cell now drives its tap through a separate small inverter, and the chain runs through the output inverter alone.

### 4.5 Operating point of the lines

The ratio bench's operating point failed at ff and 100 °C with both gmin and source stepping, and the whole macro's operating point did not converge within minutes at any corner. The ratio bench keeps a `.nodeset` on VBP and VBPC. The command benches seed every node instead (section 2.3).

### 4.6 Flush wave

LAUNCH's falling edge flushed the line as a fast wave, cell after cell, and a deck of the coarse line and 32 fine cells spent 1,537 time steps on it against 1,722 on the slow edge itself (ideal bias, tt, run by hand). A flush NMOS in every cell, on a FLUSH line that is the inverse of LAUNCH, now clears every ramp at once, and the same deck spends 143 steps on the flush. The device also ties each ramp to VSSL while the line is idle and in PD, where the ramps had floated at 0.70 to 0.84 V. To VSS instead of VSSL it left two off PMOS between VDD and ground in every cell in PD, 0.24 µA of the standby current at ff, 100 °C (copies of the `standby` deck, schematic).

### 4.7 Cells past the selected tap

The slow edge went on through all 256 fine cells in every step, although only the cells up to the selected tap set the decision. The last cell of each 16-cell segment now has a NAND output stage that passes the edge only while the next segment is enabled, and the control enables the segments up to the trial code's own (SEG, a thermometer of SEL[7:4]). A conversion to code 93 then crosses 816 fine cells instead of 2,048. The NAND's series NMOS is 2u/0.13u beside the 0.9u/0.9u input device, so the trip point and the ramp load stay those of the plain cell. SEG leaves the control through isolation gates like its other outputs, which cost 0.13 µA of the standby current.

### 4.8 Switch-node keeper (removed, section 4.11)

With the switch off, the switch node was held by leakage alone, about 0.53 V at tt and still moving 3 µs after a change, and the cascode's channel had to form again at every launch (section 4.2). A 0.15u/8u PMOS on VBP now feeds about 1 % of the unit current into the switch node, so the cascode keeps conducting into the held ramp and the switch node idles at its own level, 0.76 V at tt. On the 32-cell deck it shortened τ by 7 %, which is the dead time it removed. It is off in PD with VBP. Without the input reset, which held the ramp while IN was high, the keeper's current would charge every idle ramp ahead of its edge, so it went with the reset in the cells of section 4.11.

### 4.9 Eight coarse cells

Each of the 32 coarse cells cost about 29 time steps of a launch, as many as a fine cell, for a sixteenth of the code. The coarse line is now eight cells of about 60 τ each, whose loads are four times the old ones, and a coarse cell costs about 37 steps. With the keeper and the flush device, τ is 1.711 ns and M' is 491 at tt, 27 °C on the middle trim tap, so N27 is 584 and the equivalent code 93.2 (`convert` bench, trim launch, schematic). The window of M' against the plan's 517 ± 10 is reset with the corners (`coarse_window` in the pending list).

### 4.10 Delay that does not scale with the current

At ss the conversion at 27 °C on trim tap 1 gave 89, 12.6 codes below the 101.64 that the trim search predicted for that tap from its launch on tap 3 (section 2.7). The search assumes that X + M' scales with 1/R, so that every delay of the lines follows the bias current. Copies of the `ratio` bench at 27 °C on taps 3 and 1 (bias core, eight coarse cells, 256 fine cells with their tap loads, run by hand, 2026-12-24, schematic) show that the fine cell does not:

| | tt, 1.2 V | ss, 1.08 V |
|---|---|---|
| τ on tap 3 / tap 1 (ns) | 1.779 / 1.558 | 2.210 / 1.952 |
| Ratio of τ, against 1.195 for two string steps | 1.142 | 1.132 |
| Coarse line on tap 3 / tap 1 (ns) | 842.5 / 710.1 | 976.6 / 829.1 |
| Ratio of the coarse delays | 1.186 | 1.178 |
| M' on tap 3 / tap 1 | 478.5 / 460.7 | 446.9 / 429.7 |
| Ramp slope of cell 128 from 0.2 to 0.4 VDD, tap 1 over tap 3 | 1.174 | 1.168 |

The ramp's slope, and so the cell current, follows the two string steps within 2 %, but τ moves by 14.2 % at tt and 13.2 % at ss. Written as τ = a/I + b, the part b that does not scale with the current is about 0.42 ns of the 1.78 ns at tt and 0.63 ns of the 2.21 ns at ss: the ramp's slower last stretch into the long output NMOS's trip point and the output stage itself (section 4.2). The coarse cell, whose ramp carries four times the load, scales better, so M' falls by about 3.7 % for two steps toward more current. With these copies the search's rule predicts 193.0 for tap 1 at tt and 93.7 at ss where they give 181.1 and 82.6, 11.9 and 11.1 codes less, as the conversion at ss showed. At ff the chosen tap 6 lies three steps the other way, and the conversion gave 3.7 codes more than predicted. The chosen taps are still the nearest to 83: at ss tap 2 is predicted at 54 and lies lower still, and at ff tap 5 is predicted at 115 and lies a few codes higher. The predicted codes that the `convert` bench prints for a tap other than the launch's are therefore off by up to about 12 codes, and the part b also sets the supply sensitivity (section 4.2) and has its own temperature coefficient, which the model takes from the block benches as the architecture's "fixed path delay".

### 4.11 A cell whose delay follows its current

Section 4.10 left a part b of the fine cell's delay that does not follow the bias current, about a quarter of τ, and each fine cell crossed cost about 27 accepted steps and 136 Newton iterations over 4,302 PSP instances. The fine cell is now nine devices, the segment's last cell eleven: the source and cascode units, the switch between them, a flush NMOS, a PMOS load of 0.7u/0.7u with its gate on the ramp, an output inverter of 0.3u/0.13u over 0.15u/0.5u, and a minimum tap inverter on the ramp. The input reset and the switch-node keeper are gone: the reset held the ramp until IN fell below the NMOS threshold and coupled IN's fall into it, and without it the keeper would charge every idle ramp (section 4.8). FLUSH alone clears the ramps. The cascode is 1u/0.25u, in the mirror's master and replicas too, so the charge its channel takes at each launch is a quarter of what it was (section 4.2).

The designs tried, on a chain of 40 fine cells fed by the real mirror at 0.8, 1 and 1.25 times 8.14 µA of ideal current, with the fit τ = a/I + b against the nominal ratio (tt, 27 °C, `chgtol=1e-17`, runs by hand, 2026-12-24, schematic):

| Cell | τ (ns) | b (% of τ) | Iterations per cell | τ per volt of VDD |
|---|---|---|---|---|
| Before: keeper, reset on IN, output NMOS 0.9u/0.9u | 1.664 | 17.4 | 129.8 | −0.155 |
| 1: no keeper or reset, PMOS load 0.7u/0.7u, minimum output inverter | | 9.8 | 133.8 | −0.525 |
| 2: 1 with a 0.3u PMOS from VDD to the ramp gated by OUT, to snap the ramp past the trip point | stopped with "timestep too small" | | | |
| 3: 2 with the snap PMOS at 0.15u | | about 11 | | |
| 4: 1 with the tap taken from OUT | | | 159 | |
| 5: 1 with a two-inverter tap buffer | | | 207 | |
| 6: 1 without a tap inverter, for comparison | | | 125 | |
| 7: 1 with the switch at the ramp node | τ 0.36 ns: the idle cascode's charge dumps into the ramp (section 4.1) | | | |
| 8: 1 with the 1u/0.25u cascode | | 6.9 | 137.7 | −0.566 |
| 9: 8 with the output NMOS 0.15u/0.5u (the cell now) | 1.535 | 9.3 | 126.8 | −0.246 |
| 10: 8 with the output NMOS 0.15u/1u | | 11.8 | | −0.158 |

Removing the reset and the keeper halved b, and the short cascode cut it by a further third, but the half-micron output NMOS that holds the supply coefficient (section 4.12) gives some of that back. The `cell` bench (`make blocks`) measures the cell against the cell current measured in the same run, the ramp's slope, with the bias core and the real mirror: 24 fine cells and 4 coarse cells, τ from cell 8 to cell 20, at three currents, at the corner's own point and at 1.08 and 1.32 V and at 0 and 100 °C (`signoff sim cell`, 2026-12-24, schematic, before the ramp holds of section 4.13, which add a tenth device to each cell and give the figures there):

| | tt | ss | ff |
|---|---|---|---|
| τ (ns) | 1.504 | 2.193 | 0.968 |
| b (% of τ) at the corner's point | 9.56 | 13.27 | 18.80 |
| b at 1.08 / 1.32 V | 13.26 / 6.76 | 13.27 / 6.76 | 22.67 / 18.80 |
| b at 0 / 100 °C | 8.45 / 16.47 | 13.27 / 18.85 | 5.86 / 18.80 |
| Worst b | 16.47 | 18.85 | 22.67 |
| τ per volt of VDD | −0.215 | −0.402 | −0.112 |
| Load's share of the ramp capacitance at 0.05 V, ¼ and ½ VDD (%) | 71.0 / 68.9 / 41.7 | 70.5 / 70.1 / 36.0 | 70.8 / 67.5 / 41.9 |
| Accepted, rejected steps and iterations per fine cell crossed | 26.0 / 13.1 / 129 | 28.8 / 12.0 / 132 | 19.3 / 8.2 / 90.5 |
| Coarse-to-fine ratio, b of the coarse cell (%) | 71.2, 1.90 | 63.0, 1.87 | 75.1, 3.24 |

The fit's residual is at most 1.3 ps. The limit of 3 % is missed at every corner, so the item stands in the pending list as `cell_scaling`. What remains of b is the output stage: from the ramp's trip point the output inverter must pull OUT below the next switch's threshold, against that gate and the next cell's Miller charge, at a speed set by the inverter and not by the bias current, and at the weakest point, 1.08 V or 100 °C, that takes up to a fifth of τ. A stronger inverter adds its own gate to the ramp, and the load's share there is already down to 36 to 42 % at half VDD, where the PMOS load leaves its flat part and the inverter's Miller capacitance rises (`cell_load`). The snap PMOS of attempts 2 and 3 was meant to carry the ramp past the trip point at a speed of its own; at 0.3u the simulator failed on its fast edge, and at 0.15u b rose to about 11 %. The cost per cell hardly moved, 26 accepted steps and 129 iterations per cell crossed against about 27 and 136: the steps follow each cell's output and tap edges, which every design above keeps, and the PSP instances of the macro fell from 4,302 to 3,710 (section 2.6, attempt 5).

### 4.12 Coarse cell and supply

The coarse cell follows the fine one: no keeper or reset, the short cascode, and a ramp that is a PMOS load of 8u/8.2u alone, whose b is 1.9 to 3.2 % of its delay (table of section 4.11). Its output NMOS sets most of the supply sensitivity, since the coarse line holds about 85 % of the delay. With the NMOS at 0.3u/0.8u the supply bench gave equivalent codes 88.25, 86.22 and 80.83 at 1.08, 1.20 and 1.32 V and 0.0310 °C/mV at tt (run by hand, schematic), just over the limit: the trip point rose faster than VDD. Chains of coarse cells with ideal bias (tt, 1 ns largest step, runs by hand) gave τ per volt of −0.064 to −0.014 at an NMOS length of 0.3 µm, +0.021 to +0.057 at 0.5, +0.085 to +0.113 at 0.8 and +0.109 to +0.134 at 1.0 µm, across the currents. At 0.5 µm the supply bench gave 87.36, 89.52 and 88.05 and 0.0116 °C/mV (`signoff sim supply --corner tt`, 2026-12-24, schematic), inside the limit of 0.03 and just over the aim of 0.01; with the ramp holds of section 4.13 it gives 0.0108 °C/mV.

The coarse-to-fine ratio was 63.0, 71.2 and 75.1 at ss, tt and ff before the ramp holds and is 63.5, 71.8 and 74.5 with them (section 4.13), a spread of 17 to 19 %, where M' within 517 ± 10 at every corner allows 4 % with one count and load. No coarse count or load places all three corners in that window, so `coarse_window` stays in the pending list. The trim search measures M' on the corner's own launches, so the codes follow from the measured M' wherever it falls.

### 4.13 Idle ramps charged by leakage, and the ramp holds

Without the input reset, nothing held a waiting cell's ramp while FLUSH was low: the switch's off current flowed through the cascode, which the idle switch node keeps at the edge of conduction, into the ramp. In a copy of the `supply` bench's launch at ff, 100 °C on trim tap 6 with every node saved (run by hand, 2026-12-24, schematic), the ramps of the cells not yet reached rose from 0 V at the launch to 0.14 V at 0.9 µs, when the edge reached cell 90, and the 160 cells of the disabled segments crossed their trip point together at about 1.5 µs, where the run stopped with "timestep too small". So the `supply` bench stopped at ff, and the `noise` bench's gain launch at ff, 100 °C likewise. In a copy at tt, 100 °C the idle ramps rose from −28 mV at 0.3 µs to −2 mV at 0.9 µs, about a twentieth of the trip point's 0.6 V when the fine traversal runs; so part of the codes' rise from 27 to 100 °C, and of the span of 155.6 codes at tt (section 4.12), came from leakage. The ramp holds below remove it.

Two changes were tried in copies of the ff, 100 °C launch (runs by hand, 2026-12-24, schematic):

| Change | Idle ramp at 0.9 µs | Run |
|---|---|---|
| None | 0.140 V | stopped at 1.53 µs |
| Switch 0.15u/0.13u, flush 0.6u | 0.050 V | ran through |
| Flush 1.2u | 0.089 V | ran through |

Neither holds the ramp: a drift under about 3 mV in a microsecond, a half per cent of the trip point, needs about fifty times less net current into an idle ramp, and a longer switch that would cut its off current would, by estimate and not by a run, drop 0.2 to 0.4 V at ff's cell current.

**The ramp holds.** Every fine and coarse cell now has a sink on its ramp, a 0.15u/4u NMOS to VSSL with its gate on VBN, and each line has one hold leg that makes VBN: a cell's own source and cascode, on VBP and VBPC, into 200 of those sinks in parallel, diode-connected. Each sink can therefore take 1/200 of a cell's current, about 40 nA at tt and 75 nA at ff, 27 °C, against the few nA of leakage into an idle ramp; at tt, 27 °C it holds an idle ramp 0.6 mV above VSS (copy of the `cell` bench's deck, by hand). During a ramp it takes that share of the cell's current, the same in both lines, so the coarse-to-fine ratio does not move with it. In PD the leg is off with VBP, VBN falls to VSS and the sinks are off. The leg adds one unit of current to each line, about 16 µA at tt: the active power rose from 35.1 to 45.9 µW (CI runs on a clean clone, 2026-12-24, schematic).

The sinks' sources were on VSS at first. In PD the ramps float with VSSL at about 0.77 V at ff, 100 °C (section 3.7), and the 264 sinks, with their gates at VSS, leaked them to VSS: the `standby` row failed at 1.045 µA in a run of `.ci/run` on a clean clone (2026-12-24, schematic). On VSSL, which floats with the ramps in PD, the sinks carry no standby current, and `standby` gives 0.742 µA at ff, against 0.741 µA before the holds (`signoff sim standby --corner ff`, same day). In a conversion VSSL is VSS through the footer. The runs by hand in this section, the `cell` bench, where VSSL is VSS, and `make bench` ran with the sources on VSS; the rows that CI measures come from CI's own run.

The share was set on DC runs by hand of a unit, a leg and one sink at 0.3 V (tt, ss and ff at 0 and 100 °C, 6 to 10 µA into the master, cascode bias fixed at 0.45 V, 2026-12-24, schematic):

| Leg | Sink's share of the unit current | Change from 6 to 10 µA |
|---|---|---|
| Quarter-size source 0.5u/1u, diode 7.5u/4u | 0.31 to 1.30 % over the corners | +29 % at tt |
| Quarter-size source, diode 50 × 0.15u/4u | 0.65 to 1.02 % | +32 % at tt |
| Cell's own source, diode 200 × 0.15u/4u (chosen) | 0.49 to 0.55 % | −0.7 % at tt, 0 °C; −3.9 % at ff, 100 °C |

Only a leg that copies the cell's own source and a diode that copies the sink track each other; the narrow sink against a wide diode, and a quarter-size source, changed their ratio with the current, which would have added a delay that does not follow it.

In the copy of the `supply` bench's launch at ff, 100 °C the run now goes through, and the `supply` bench's launches at 0 and 100 °C give the spans below, trim set at 27 °C on each corner's chosen tap (`signoff sim supply --corner tt`, `ss` and `ff`, 2026-12-24, schematic):

| Corner | Tap | Equivalent code at 0 °C | at 100 °C | Span | Gain (LSB/°C) | Supply (°C/mV) |
|---|---|---|---|---|---|---|
| tt | 3 | 49.30 | 197.51 | 148.2 | 1.482 | 0.0108 |
| ss | 0 | 67.00 | 206.77 | 139.8 | 1.398 | 0.0841 |
| ff | 6 | 45.27 | 196.45 | 151.2 | 1.512 | 0.0179 |

Without the holds the span at tt was 155.6 codes, with the idle ramps drifting by about 26 mV before the fine traversal at 100 °C; the holds took that part out. At tt the supply bench's codes are 85.70, 87.63 and 85.95 at 1.08, 1.20 and 1.32 V. These runs had the holds' sinks on VSS; with them on VSSL the CI run on a clean clone (2026-12-25, schematic) gave 0.01104 °C/mV at tt, noise of 0.231, 0.231 and 0.226 °C rms, and trim errors of 0.415 and −0.107 codes on taps 1 and 6 at tt.

The holds moved the cell's b. In the `cell` bench the fine chain had started with FLUSH's fall, which kicks every idle ramp about 22 mV below VSS; without holds the ramps stayed there, and with them they came back to −8 mV some 20 ns after the edge, so the chain crossed cells whose start moved with the time since the edge. The fine chain now starts 200 ns after FLUSH falls, as the fine line starts after the coarse line's 0.6 to 1 µs. On copies of the bench's deck at tt (runs by hand, 2026-12-24, schematic), with the fine chain started late:

| Ramp hold | τ (ns) | b (ps) | b (% of τ) |
|---|---|---|---|
| None (VBN at VSS) | 1.524 | 146.7 | 9.62 |
| Sink 1/200 (chosen) | 1.501 | 168.2 | 11.21 |
| Sink 1/400 | 1.490 | 167.5 | 11.24 |
| Sink 1/200 in series with an NMOS on IN, so that it draws nothing during the ramp | 1.553 | 163.2 | 10.50 |

The share does not set the rise of b, since half the share gives the same b, and a hold that draws nothing during the ramp gives most of it too. What changed is where the ramp starts: without a hold it starts 22 mV below VSS, and that start shortens b by about 20 ps, for reasons not traced. In the macro that start was never fixed: it drifted with the time since FLUSH's fall and with leakage, from −28 mV to −2 mV between 0.3 and 0.9 µs at tt, 100 °C, so the bench's b without holds described no cell of the macro either. The `cell` bench with the holds (`signoff sim cell`, 2026-12-24, schematic):

| | tt | ss | ff |
|---|---|---|---|
| τ (ns) | 1.501 | 2.192 | 0.980 |
| b (% of τ) at the corner's point | 11.21 | 13.88 | 19.48 |
| b at 1.08 / 1.32 V | 14.82 / 7.57 | 13.88 / 7.20 | 23.56 / 19.48 |
| b at 0 / 100 °C | 9.20 / 17.72 | 13.88 / 20.22 | 7.55 / 19.48 |
| Worst b | 17.72 | 20.22 | 23.56 |
| τ per volt of VDD | −0.206 | −0.401 | −0.099 |
| Load's share of the ramp capacitance, worst (%) | 41.2 | 35.6 | 41.5 |
| Accepted, rejected steps and iterations per fine cell crossed | 25.1 / 11.5 / 120 | 28.8 / 13.3 / 136 | 19.3 / 7.9 / 88.8 |
| Coarse-to-fine ratio, b of the coarse cell (%) | 71.8, 2.90 | 63.5, 3.78 | 74.5, 2.94 |

b is over the limit of 3 % at every corner, as before, and stays in the pending list as `cell_scaling`.

Every cell now has a second sink, on its switch node (section 2.11); the figures of this section are those of the ramp holds alone, and the `cell` bench of the next CI run gives the cell's with both.

## 5 MUX and comparator

### 5.1 MUX delay

Eight transmission gates in series with 15 to 30 fF of wire on the upper levels gave 2.07 ns at tt. Inverters were added after levels 4 and 6 (three inversions in all, so OUT = NOT T), and the gates of each segment were sized for the direction of the timed edge there. The delay is 1.38 ns at tt (`mux` bench).

### 5.2 CK-to-Q measure

The comparator bench counted edges (rise=2), so at ss it caught the second preset edge and reported 350 ns, because the starting state from the operating point differs between corners. The measures now use delay windows.

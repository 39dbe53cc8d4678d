# Viltra

Viltra is a resistor-based, time-domain temperature sensor macro for IHP SG13G2 (sg13_lv devices, 1.2 V, 1.08 to 1.32 V). It returns the die temperature from 0 to 100 °C as an 8-bit code. A bias current I(T) = k·VDD/R(T) through the kit's rhigh resistor starves a coarse delay line and a 256-cell fine line, and a successive-approximation search finds the fine tap at which the total delay equals one period of the 1 MHz reference clock, so VDD cancels to first order. A fixed nominal curve maps the code to °C, and a two-point calibration at 20 and 80 °C sets its offset and gain.

## 1 Block diagram

The macro is shown below. Every block left of the control is transistors, and the control is SystemVerilog synthesized into kit standard cells.

    VDD ──┬──────────────────────────────────────────────────────────────┐
          │  viltra_bias: divider (k = 1/3) → OTA → NMOS pass → rhigh    │  viltra_switch: PD header
          │  tap-selected trim string, start-up leg, mirror master       │  (VDDL) and footer (VSSL)
          │        VBP, VBPC ─────────────┬──────────────────────────────┤
          │                               ├─ viltra_coarse_line ─ CO ─┐  │
    CLK ──┼─► viltra_ctrl ── LAUNCH ─►inv─┘                           │  │
    START ┼─►  wake count,  ─ SEL[7:0] ─► viltra_mux (256:1) ◄── T0..T255 ─ viltra_fine_line
    PD ───┼─►  START latch, ─ PRE ──┐            │ DLY
    RST_N ┼─►  SAR          ◄─ DEC ─┴─ viltra_saff (CK = DLY, D = CLK)
          └─► CODE[7:0], DONE, READY

## 2 Results

Every figure below comes from the schematic, with junction areas and estimated wire loads, as judged by `signoff run signoff/viltra.toml`. The blocks and their own benches work at tt, ss and ff. The whole-circuit transient does not run yet: from a supply ramp it stops with "timestep too small" about 0.8 µs into the first launch, and the operating point of the whole macro does not converge (design notes, section 2.2). No conversion has run, so the rows that rest on conversions and launches are not measured and stand in `signoff/pending` with their reasons. One launch of the trim search's deck completed at tt, run by hand outside CI with `abstol=1e-11 vntol=1e-5 chgtol=1e-15` (schematic): it gave τ = 1.687 ns and an equivalent code of 83.9 at 27 °C on the middle trim tap. The `ratio` bench (schematic, tt, real bias) gives τ = 1.648 ns, a coarse-to-fine ratio of 16.38, M' = 529 and N27 = 607.

<!-- results begin -->
<!-- results end -->

## 3 Run time

The CPU time of one conversion is not known, because no conversion has completed. One launch of the trim search took 22 CPU-minutes at tt with `abstol=1e-11 vntol=1e-5 chgtol=1e-15` (run by hand, outside CI), and the quiet settling before it takes about 46 ms per Newton iteration for about 3,800 MOSFETs. A conversion simulates eight such traversals, so at this cost it would take hours, and the plan of benches (architecture, section 5.9) cannot hold a whole conversion per corner in CI until the cost falls several times. The launches of the convert, supply and noise benches are stopped after 17 minutes each so that CI's time stays bounded. CI_TIME_LINE

## 4 Set-up

The project needs the tools below on the machine. `.ci/run` installs the Python packages and checks that the rest are present.

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command, which runs every bench at every corner and judges each row of the specification; only its verdict SIGNOFF PASS is signed off |
| ngspice 45 with `ivlng.so` | transistor simulation, with the control in Icarus through d_cosim |
| Icarus Verilog 13 | the control's testbench and the co-simulation |
| Yosys with `read_slang` | synthesis of the control into sg13g2 standard cells |
| Python 3 with `requirements.txt` | benches, measurements and tests |
| IHP SG13G2 under `$PDK_ROOT` | device models and standard cells |

The common commands are listed below.

| Command | Action |
|---|---|
| `make convert` | one conversion at 27 °C, typical corner, with its code |
| `make logic` | the control's testbench on the RTL and on the synthesized gates |
| `make blocks` | the block benches that no row names (resistors, ratio, mux, saff) at every corner; `signoff run` runs only the benches of its rows |
| `make test` | everything that CI runs: build, Python tests, `signoff run` on each configuration in `signoff/` |
| `signoff sim signoff/viltra.toml BENCH --corner tt` | one bench at one corner while designing |

## 5 Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block; the lines and the MUX tree are written by generators in `tools/` |
| `rtl/` | the control and its testbench |
| `benches/` | ngspice decks and the command benches with their measurements |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the measurement code and the planted faults |
| `doc/` | design notes and the design review table |

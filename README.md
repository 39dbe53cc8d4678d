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

<!-- results begin -->
<!-- results end -->

## 3 Set-up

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
| `make test` | everything that CI runs: build, Python tests, `signoff run` on each configuration in `signoff/` |
| `signoff sim signoff/viltra.toml BENCH --corner tt` | one bench at one corner while designing |

## 4 Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block; the lines and the MUX tree are written by generators in `tools/` |
| `rtl/` | the control and its testbench |
| `benches/` | ngspice decks and the command benches with their measurements |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the measurement code and the planted faults |
| `doc/` | design notes and the design review table |

# ==============================================================================
# viltra_decks.py  Deck pieces, runs and the trim search
# ==============================================================================
"""Decks for command benches. Each includes the tool's header and netlist.

The macro's supply is `vdd`; the bench's own drivers and loads sit on `vbench`,
so that the macro's current is read alone.
"""

import os
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import viltra_measure as measure  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
KIT_CELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

PERIOD_NS = 1000.0

# Every run starts from zero volts with the supplies ramping, as at power-up: the
# operating point of the whole macro did not converge within minutes.
RAMP_NS = 500.0
SETTLE_NS = 3000.0

# A run that goes on past this is stopped and fails, so that CI's time stays bounded.
RUN_LIMIT_S = 17 * 60

TARGET_CODE = 83
TRIM_TAPS = 8
FIRST_TRIM = 3
GEOMETRIC_STEP = 1.093
SELECTED_TAP = 83
TAPS_FOR_TAU = (31, 95, 159, 223)

SEL_BITS = [f"SEL{bit}" for bit in range(7, -1, -1)]
CODE_BITS = [f"CODE{bit}" for bit in range(7, -1, -1)]


# ------------------------------------------------------------------------------
# Deck pieces
# ------------------------------------------------------------------------------

def header(temp, vdd=None, ramp=True):
    """The tool's header with this run's own temperature, and supply where given.

    Transients ramp the supplies from zero; an operating point needs them steady.
    """
    lines = [line for line in Path(os.environ["SIGNOFF_HEADER"]).read_text().splitlines()
             if not line.lower().startswith(".temp")]
    lines.append(f".temp {temp}")
    if vdd is not None:
        lines.append(f".param vdd={vdd}")
    source = f"pwl(0 0 {RAMP_NS}n {{vdd}})" if ramp else "{vdd}"
    return "\n".join(lines) + f"\n\nVdd vdd 0 {source}\nVbench vbench 0 {source}\n"


def netlist():
    return f'.include "{os.environ["SIGNOFF_NETLIST"]}"\n.include "{ROOT}/cells/viltra_analog.spice"\n'


def driven(name, source):
    """A digital input: a source with 200 ps edges and 1 kOhm behind a kit inverter.

    The source carries the complement of the wanted level.
    """
    return (f"V{name} {name}_src 0 {source}\n"
            f"R{name} {name}_src {name}_drv 1k\n"
            f"XI{name} {name} {name}_drv vbench 0 sg13g2_inv_1\n")


def clock(first_rise_ns, duty=0.5):
    """CLK rising at first_rise_ns and every period after; the source is inverted."""
    high = PERIOD_NS * duty
    return driven("CLK", f"pulse({{vdd}} 0 {first_rise_ns}n 200p 200p {high - 0.2}n {PERIOD_NS}n)")


def level(name, high):
    return driven(name, "0" if high else "{vdd}")


def step(name, at_ns, rising):
    start, end = ("{vdd}", "0") if rising else ("0", "{vdd}")
    return driven(name, f"pwl(0 {start} {at_ns}n {start} {at_ns + 0.2}n {end})")


def trim_inputs(tap):
    return "".join(level(f"TRIM{bit}", (tap >> bit) & 1) for bit in range(3))


def loads(nodes):
    """Each output that leaves the macro drives a kit inverter input."""
    return "".join(f"XL{node} {node}_load {node} vbench 0 sg13g2_inv_1\n" for node in nodes)


ANALOG = ("XANALOG vdd 0 CLK EN LAUNCH PRE " + " ".join(SEL_BITS)
          + " TRIM0 TRIM1 TRIM2 DEC CLKI viltra_analog\n")


def cosim_control(vvp):
    inputs = ["CLKI", "RST_N", "PD", "START", "DEC"]
    outputs = ["EN", "LAUNCH", "PRE", *SEL_BITS, *CODE_BITS, "DONE", "READY"]
    digital_in = " ".join(f"d_{node}" for node in inputs)
    digital_out = " ".join(f"d_{node}" for node in outputs)
    return (f"AIN [{' '.join(inputs)}] [{digital_in}] to_logic\n"
            f".model to_logic adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=10p fall_delay=10p)\n"
            f"ACTRL [{digital_in}] [{digital_out}] control\n"
            f'.model control d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=10p\n'
            f"AOUT [{digital_out}] [{' '.join(outputs)}] to_analog\n"
            f".model to_analog dac_bridge(out_low=0 out_high={{vdd}} out_undef={{vdd/2}} "
            f"input_load=1f t_rise=100p t_fall=100p)\n")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run(folder, text):
    """Run one deck in its own folder; the log text, or an exception on any failure."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    started = time.time()
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=RUN_LIMIT_S)
    except subprocess.TimeoutExpired:
        raise RuntimeError(f"{folder.name}: ngspice ran past {RUN_LIMIT_S} s and was stopped") from None
    log = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(log)
    bad = [line for line in log.splitlines()
           if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()]
    if done.returncode != 0 or bad:
        raise RuntimeError(f"{folder.name}: ngspice failed: {(bad or [f'exit {done.returncode}'])[0]}")
    cpu = [line.split("=")[-1].strip() for line in log.splitlines() if line.startswith("Total analysis time")]
    print(f"# {folder.name}: {time.time() - started:.0f} s wall, {cpu[-1] if cpu else '?'} s analysis", flush=True)
    return log


def corner_vdd(vdd=None):
    return float(os.environ["SIGNOFF_VDD"]) if vdd is None else vdd


def launch_deck(temp, trim, selected, vdd=None):
    """One launch through the lines with a fixed tap: the trim search's short bench."""
    launch_ns = SETTLE_NS
    stop_ns = launch_ns + 1.6 * PERIOD_NS
    half = corner_vdd(vdd) / 2
    lines = [f"* viltra launch, trim {trim}, tap {selected}", header(temp, vdd), netlist(),
             f'.include "{os.path.expandvars(KIT_CELLS)}"\n', ANALOG,
             clock(launch_ns), level("EN", True), step("LAUNCH", launch_ns, True),
             driven("PRE", f"pwl(0 {{vdd}} {launch_ns}n {{vdd}} {launch_ns + 0.2}n 0 "
                           f"{launch_ns + 300}n 0 {launch_ns + 300.2}n {{vdd}})"),
             trim_inputs(trim), "".join(level(f"SEL{bit}", (selected >> bit) & 1) for bit in range(8)),
             loads(["DEC"]), ".control\n",
             "save " + " ".join(f"v(xanalog.t{tap})" for tap in TAPS_FOR_TAU) + " v(xanalog.dly) v(clki)\n",
             f"tran 5n {stop_ns}n uic\n"]
    window = f"td={launch_ns - 10}n"
    for tap in TAPS_FOR_TAU:
        lines.append(f"meas tran fall{tap} when v(xanalog.t{tap})={half} fall=1 {window}\n")
    lines += [f"meas tran clk1 when v(clki)={half} rise=1 {window}\n",
              f"meas tran clk2 when v(clki)={half} rise=2 {window}\n",
              f"meas tran check when v(xanalog.dly)={half} rise=1 {window}\n", ".endc\n.end\n"]
    return "".join(lines)


def equivalent(log):
    found = measure.values(log)
    clk1, clk2, check = measure.need(found, "clk1", "clk2", "check")
    taps = {tap: measure.need(found, f"fall{tap}")[0] * 1e9 for tap in TAPS_FOR_TAU}
    tau = measure.cell_delay(taps)
    period = (clk2 - clk1) * 1e9
    return measure.equivalent_code(SELECTED_TAP, tau, (check - clk1) * 1e9, period), tau


def conversion_deck(temp, trim, vvp, first_after_wake=False, kit_control=False):
    """RST_N released after the supply ramp; START held early, so the conversion follows READY.

    A settled run holds PD low from the start, so the bias core starts with the
    supply and settles long before READY. A wake run holds PD high until just
    after a rising CLK edge, the latest point for the wait. With kit_control the
    control is the synthesized kit-cell netlist, and the run also gives the mean
    supply current over the steps of the conversion. Back to back, a conversion
    takes 18 periods, two of them with the line idle, so that mean is the higher
    figure.
    """
    wake_ns = SETTLE_NS + 50.0
    stop_ns = (wake_ns if first_after_wake else 0) + 29 * PERIOD_NS
    half = corner_vdd() / 2
    code = " ".join(CODE_BITS)
    if kit_control:
        macro = (f'.include "{ROOT}/cells/viltra_top.spice"\n'
                 f"XTOP vdd 0 CLK RST_N PD START TRIM0 TRIM1 TRIM2 {code} DONE READY viltra_top\n")
        launch = "v(xtop.launch)"
    else:
        macro = ANALOG + cosim_control(vvp)
        launch = "v(LAUNCH)"
    lines = [f"* viltra conversion at {temp} C{' after wake' if first_after_wake else ''}", header(temp),
             netlist(), f'.include "{os.path.expandvars(KIT_CELLS)}"\n', macro,
             clock(PERIOD_NS), step("RST_N", RAMP_NS + 300.0, True),
             step("PD", wake_ns, False) if first_after_wake else level("PD", False),
             step("START", wake_ns + 500.0, True), trim_inputs(trim),
             loads(CODE_BITS + ["DONE", "READY"]), ".control\n",
             "save " + " ".join(f"v({node})" for node in CODE_BITS + ["DONE", "READY"]) + f" {launch} i(Vdd)\n",
             f"tran 10n {stop_ns}n uic\n",
             f"meas tran first_launch when {launch}={half} rise=1\n",
             f"meas tran done_at when v(DONE)={half} rise=1\n",
             "meas tran supply avg i(Vdd) from=$&first_launch to=$&done_at\n"]
    lines += [f"meas tran {bit.lower()} find v({bit}) at={stop_ns - 10}n\n" for bit in CODE_BITS]
    lines += ["rusage all\n", ".endc\n.end\n"]
    return "".join(lines)


def code_of(log, vdd):
    found = measure.values(log)
    measure.need(found, "done_at")
    return measure.code_from_levels(measure.need(found, *[bit.lower() for bit in CODE_BITS]), vdd)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def build_control(folder):
    vvp = folder / "ctrl.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(ROOT / "rtl/viltra_ctrl.sv")], check=True)
    return vvp.name


def trim_search(folder):
    """One launch at the middle tap; the tap nearest the target follows from the geometric steps.

    X + M' scales with 1/R, and M' is measured at the middle tap, so each tap's
    equivalent code is predicted from the one launch. The conversions that
    follow show the codes that the chosen tap gives.
    """
    log = run(folder / f"launch_trim{FIRST_TRIM}", launch_deck(27, FIRST_TRIM, SELECTED_TAP))
    measured, tau = equivalent(log)
    offset = PERIOD_NS / tau - measured
    predicted = {tap: (measured + offset) * GEOMETRIC_STEP ** (FIRST_TRIM - tap) - offset for tap in range(TRIM_TAPS)}
    best = measure.nearest_tap(predicted, TARGET_CODE)
    return best, measured, predicted[best], tau, offset

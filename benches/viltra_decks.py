# ==============================================================================
# viltra_decks.py  Deck pieces, runs and the trim search
# ==============================================================================
"""Decks for command benches. Each includes the tool's header and netlist.

The macro's supply is `vdd`; the bench's own drivers and loads sit on `vbench`,
so that the macro's current is read alone.
"""

import fcntl
import hashlib
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import viltra_measure as measure  # noqa: E402
from run_pool import Stopped, slot  # noqa: E402,F401

ROOT = Path(__file__).resolve().parents[1]
KIT_CELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

PERIOD_NS = 1000.0

# Every run starts from an operating point of the steady supplies, found with a
# starting guess for every node of the macro (idle_nodesets).
LAUNCH_NS = 100.0

# Transient settings of the whole-circuit runs. The default chgtol of 1e-14 C
# is larger than the whole charge of a fine cell's ramp, so it switched the
# truncation-error control off for the small nodes: the step grew across fast
# edges until Newton failed and the run stopped with "timestep too small".
# Against a launch at a 0.25 ns largest step and 1e-18, the equivalent code at
# tt, 27 C comes out 0.19 LSB low with 1e-17 and 0.06 LSB low with 1e-16, both
# at the 20 ns largest step below (design notes, section 2.4). At 1e-16 the
# conversions stopped with "timestep too small" at a coarse-to-fine handoff or a
# flush in every corner (design notes, section 2.7), so they take 1e-17 as the
# launches do. The control alone as kit cells runs through at 1e-16.
LAUNCH_OPTIONS = "chgtol=1e-17 klu"
CONVERSION_OPTIONS = "chgtol=1e-17 klu"
CONTROL_OPTIONS = "chgtol=1e-16 klu"
REFERENCE_OPTIONS = "chgtol=1e-18 klu"

# Largest time step. Without it ngspice takes the print step, 1 ns, as the
# largest step, and the quiet parts of a run cost as much as the edges. A
# coarse cell's output leaves VDD over about 30 ns, and a 20 ns step into that
# bend failed Newton, after which no smaller step recovered (design notes,
# section 2.8).
MAX_STEP_NS = 5

# A run that goes on past this is stopped and fails, so that CI's time stays bounded.
RUN_LIMIT_S = 95 * 60

# Logs of the decks that have run in this build
CACHE_DIR = ROOT / "build" / "run-cache"

# Run priorities, in about the fine cells that a run crosses: a coarse
# traversal costs about a hundred. Bias points and the trim search gate every
# later run of their bench, so they go first.
COARSE_PRIORITY = 100
LAUNCH_PRIORITY = COARSE_PRIORITY + 96
GATE_PRIORITY = 10 ** 6

# Runs that no conversion waits for, the supply and noise benches' above all,
# go after every conversion's.
SIDE_PRIORITY = 50

TARGET_CODE = 83
TRIM_TAPS = 8
FIRST_TRIM = 3
FIT_TAPS = (FIRST_TRIM, FIRST_TRIM + 2)
CHECK_TAPS = (1, 6)
GEOMETRIC_STEP = 1.093
SELECTED_TAP = 83
TAPS_FOR_TAU = (23, 47, 71, 95)

SEL_BITS = [f"SEL{bit}" for bit in range(7, -1, -1)]
CODE_BITS = [f"CODE{bit}" for bit in range(7, -1, -1)]


# ------------------------------------------------------------------------------
# Deck pieces
# ------------------------------------------------------------------------------

def header(temp, vdd=None):
    """The tool's header with this run's own temperature and steady supplies."""
    lines = [line for line in Path(os.environ["SIGNOFF_HEADER"]).read_text().splitlines()
             if not line.lower().startswith(".temp")]
    lines.append(f".temp {temp}")
    if vdd is not None:
        lines.append(f".param vdd={vdd}")
    return "\n".join(lines) + "\n\nVdd vdd 0 {vdd}\nVbench vbench 0 {vdd}\n"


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


def step_input(name, at_ns, rising):
    start, end = ("{vdd}", "0") if rising else ("0", "{vdd}")
    return driven(name, f"pwl(0 {start} {at_ns}n {start} {at_ns + 0.2}n {end})")


def trim_levels(tap):
    return {f"TRIM{bit}": bool((tap >> bit) & 1) for bit in range(3)}


def select_levels(code):
    """SEL of a trial code, and the segment enables up to its tap's segment."""
    return ({f"SEL{bit}": bool((code >> bit) & 1) for bit in range(8)}
            | {f"SEG{segment}": segment <= code >> 4 for segment in range(1, 16)})


def trim_inputs(tap):
    return "".join(level(name, on) for name, on in trim_levels(tap).items())


def loads(nodes):
    """Each output that leaves the macro drives a kit inverter input."""
    return "".join(f"XL{node} {node}_load {node} vbench 0 sg13g2_inv_1\n" for node in nodes)


SEG_BITS = [f"SEG{segment}" for segment in range(15, 0, -1)]

ANALOG = ("XANALOG vdd 0 CLK EN LAUNCH PRE " + " ".join(SEL_BITS) + " " + " ".join(SEG_BITS)
          + " TRIM0 TRIM1 TRIM2 DEC CLKI viltra_analog\n")


def cosim_control(vvp):
    """The control's RTL in Icarus, behind bridges of set delay and edge.

    EN is the plain inverse of PD on the always-on supply, so it is a kit
    inverter here as in the macro. The co-simulator sets its outputs only once
    the transient starts, so the bridge would hold EN low through the operating
    point.
    """
    inputs = ["CLKI", "RST_N", "PD", "START", "DEC"]
    outputs = ["EN_RTL", "LAUNCH", "PRE", *SEL_BITS, *SEG_BITS, *CODE_BITS, "DONE", "READY"]
    digital_in = " ".join(f"d_{node}" for node in inputs)
    digital_out = " ".join(f"d_{node}" for node in outputs)
    return (f"AIN [{' '.join(inputs)}] [{digital_in}] to_logic\n"
            f".model to_logic adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=10p fall_delay=10p)\n"
            f"ACTRL [{digital_in}] [{digital_out}] control\n"
            f'.model control d_cosim simulation="ivlng" sim_args=["{Path(vvp).name}"] delay=10p\n'
            f"AOUT [{digital_out}] [{' '.join(outputs)}] to_analog\n"
            f".model to_analog dac_bridge(out_low=0 out_high={{vdd}} out_undef={{vdd/2}} "
            f"input_load=1f t_rise=100p t_fall=100p)\n"
            "XEN EN PD vdd 0 sg13g2_inv_1\n")


# ------------------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------------------

def bias_deck(temp, trim, enabled=True, vdd=None):
    """Bias core alone, whose operating point seeds the macro's."""
    return "".join([f"* viltra bias point, trim {trim}{'' if enabled else ', PD'}\n", header(temp, vdd), netlist(),
                    f'.include "{os.path.expandvars(KIT_CELLS)}"\n',
                    f"XTEN en vbench 0 {'sg13g2_tiehi' if enabled else 'sg13g2_tielo'}\n",
                    trim_inputs(trim), "XBIAS vdd 0 en TRIM0 TRIM1 TRIM2 vbp vbpc viltra_bias\n",
                    ".control\nop\nprint all\n.endc\n.end\n"])


_NODE = re.compile(r"^([a-z][\w.]*) = ([-+0-9.e]+)$", re.M)


def bias_point(log):
    """Node voltages of the bias deck's operating point, named as inside viltra_analog."""
    found = {name: float(value) for name, value in _NODE.findall(log) if not name.endswith("#branch")}
    if not {"vbp", "vbpc"} <= found.keys():
        raise measure.MeasureError("the bias operating point printed no VBP or VBPC")
    point = {name: value for name, value in found.items() if name.startswith("xbias.")}
    point |= {"vbp": found["vbp"], "vbpc": found["vbpc"]}
    return point


def idle_nodesets(point, vdd, levels, driven=(), loaded=(), macro="xanalog"):
    """A starting guess for every node of the analog half, idle.

    levels {name: bool} gives the level of every input of viltra_analog (EN,
    LAUNCH, PRE, SEL, SEG, CLK and TRIM at least); the names in driven come from
    the bench through a kit inverter, and those in loaded drive one. The lines are idle with every ramp
    cleared, the tree passes the idle level of the taps through its three
    inversions, the comparator is precharged and holds "late", and the bias
    nodes come from the bias deck. In PD every node on VDDL is low, and VSSL
    and the ramps are guessed at mid-supply, near the balance of leakages where
    they float. PSP has no voltage limiting, so a node left at zero can throw
    the first Newton step far enough for a device to return nan.
    """
    high, low, middle = f"{vdd:.4g}", "0", f"{vdd - 0.5:.4g}"
    level = {name: high if on else low for name, on in levels.items()}
    inverse = {name: low if on else high for name, on in levels.items()}
    enabled = levels["EN"]
    rail = high if enabled else low
    ramp = low if enabled else f"{vdd / 2:.4g}"
    outer = macro.rpartition(".")[0] + "." if "." in macro else ""
    guess = {f"{'' if name in driven else outer}{name.lower()}": level[name] for name in levels}
    guess |= {f"{name.lower()}_drv": inverse[name] for name in driven}
    guess |= {f"{outer}clki": level["CLK"], f"{outer}dec": high if enabled else low}
    guess |= {f"{name.lower()}_load": inverse.get(name, low if enabled else high) for name in loaded}
    cells = {}

    # interface cells
    cells |= {"clkb": inverse["CLK"], "xbclk.net1": inverse["CLK"],
              "eni": level["EN"], "xben.net1": inverse["EN"], "xsw.enb": inverse["EN"],
              "prei": level["PRE"], "xbpre.net1": inverse["PRE"],
              "linein": inverse["LAUNCH"], "flush": inverse["LAUNCH"],
              "xsw.slow": inverse["LAUNCH"], "xsw.return": low, "xsw.rnor1": level["LAUNCH"],
              "xsw.rnor2": level["LAUNCH"] if enabled else low,
              "xdec.net4": low if enabled else high, "xdec.net2": low}

    # lines
    for line, count in (("xfine", 256), ("xcoarse", 8)):
        for cell in range(count):
            cells |= {f"{line}.xcell{cell}.source": high, f"{line}.xcell{cell}.ramp": ramp,
                      f"{line}.xcell{cell}.switch": ramp if enabled else high}
    # hold legs: VBN sits at 0.1 to 0.35 V over the corners when enabled (DC runs by hand)
    cells |= {f"{line}.{node}": value for line in ("xfine", "xcoarse")
              for node, value in (("hold_src", high), ("vbn", "0.25" if enabled else low))}
    cells |= {f"xfine.chain{cell}": rail for cell in range(256)}
    cells |= {f"t{tap}": rail for tap in range(256)}
    cells |= {f"xcoarse.stage{cell}": rail for cell in range(7)}
    cells |= {f"xfine.xcell{16 * segment - 1}.stop": low for segment in range(1, 16)}
    cells |= {"co": rail, "vddl": rail, "vssl": ramp}

    # tree levels 1 to 4 pass the high taps, a rebuffer inverts after levels 4 and 6
    for tree_level in range(1, 8):
        value = rail if tree_level <= 4 or tree_level >= 7 else low
        cells |= {f"xmux.n{tree_level}_{index}": value for index in range(256 >> tree_level)}
    cells |= {f"xmux.b4_{index}": low for index in range(16)}
    cells |= {f"xmux.b6_{index}": rail for index in range(4)}
    cells |= {"xmux.top": rail, "dly": low}
    for bit in range(8):
        on = levels[f"SEL{bit}"] and enabled
        cells |= {f"xmux.st{bit}": rail if on else low, f"xmux.sb{bit}": low if on else rail}

    # comparator precharged, latch on late
    cells |= {f"xsaff.{node}": rail for node in ("xd", "xdb", "pd", "pdb", "pqb")}
    cells |= {"q": rail, "qb": low, "xsaff.nqb": low, "xsaff.tail": middle if enabled else low,
              "xsaff.nq": middle if enabled else low}

    guess |= {f"{macro}.{name}": value for name, value in cells.items()}
    guess |= {f"{macro}.{name}": f"{value:.6g}" for name, value in point.items()}
    names = sorted(guess)
    return "".join(".nodeset " + " ".join(f"v({name})={guess[name]}" for name in names[start:start + 8]) + "\n"
                   for start in range(0, len(names), 8))


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

_INCLUDE = re.compile(r'^\.include\s+"?([^"\s]+)"?\s*$', re.I)


def _content_key(path):
    """A digest of a SPICE file without its comment lines: signoff's netlist of each bench names the bench."""
    lines = [line for line in path.read_bytes().splitlines() if not line.startswith(b"*")]
    return hashlib.sha256(b"\n".join(lines)).digest()


def deck_key(text, files=()):
    """A digest of a deck, of the files it includes and of the files copied beside it; comments do not count."""
    digest = hashlib.sha256()
    for line in text.splitlines():
        if line.startswith("*"):
            continue
        found = _INCLUDE.match(line)
        digest.update(_content_key(Path(found.group(1))) if found else line.encode())
    for path in files:
        digest.update(Path(path).name.encode() + hashlib.sha256(Path(path).read_bytes()).digest())
    return digest.hexdigest()


@contextmanager
def _held(path, stop=None):
    """An exclusive flock on path, polled so that stop can end the wait."""
    with open(path, "a") as handle:
        while True:
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                break
            except BlockingIOError:
                if stop is not None and stop.is_set():
                    raise Stopped("not started, its result is not wanted") from None
                time.sleep(0.5)
        yield


def run(folder, text, files=(), stop=None, priority=0):
    """Run one deck in a run slot, longest first by priority; see _run.

    Benches run the same decks, the trim search above all, so a deck whose
    text, included files and copied files match one that has already run in
    this build is not run again: its log is used. A run of the same deck still
    going in another bench is waited for.
    """
    CACHE_DIR.mkdir(parents=True, exist_ok=True)
    key = deck_key(text, files)
    with _held(CACHE_DIR / f"{key}.lock", stop):
        done = CACHE_DIR / f"{key}.log"
        if done.exists():
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "deck.sp").write_text(text)
            log = done.read_text()
            (folder / "ngspice.log").write_text(log)
            print(f"# {folder.name}: the same deck ran in {(CACHE_DIR / f'{key}.from').read_text().strip()}; "
                  "its log is used", flush=True)
            return log
        with slot(priority, stop):
            log = _run(folder, text, files, stop)
        (CACHE_DIR / f"{key}.from").write_text(f"{folder}\n")
        done.write_text(log)
        return log


def _run(folder, text, files=(), stop=None):
    """Run one deck in its own folder with copies of files; the log text, or an exception on any failure.

    stop is an optional threading.Event: once it is set, the run is killed and
    raises Stopped.
    """
    if stop is not None and stop.is_set():
        raise Stopped(f"{folder.name}: not started, its result is not wanted")
    folder.mkdir(parents=True, exist_ok=True)
    for path in files:
        shutil.copy(path, folder)
    (folder / "deck.sp").write_text(text)
    started = time.time()
    process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=subprocess.PIPE,
                               stderr=subprocess.PIPE, text=True)
    while True:
        try:
            stdout, stderr = process.communicate(timeout=5)
            break
        except subprocess.TimeoutExpired:
            stopped = stop is not None and stop.is_set()
            if stopped or time.time() - started > RUN_LIMIT_S:
                process.kill()
                process.communicate()
                if stopped:
                    raise Stopped(f"{folder.name}: stopped, its result is not wanted") from None
                raise RuntimeError(f"{folder.name}: ngspice ran past {RUN_LIMIT_S} s and was stopped") from None
    log = stdout + stderr
    (folder / "ngspice.log").write_text(log)
    bad = [line for line in log.splitlines()
           if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()]
    if process.returncode != 0 or bad:
        raise RuntimeError(f"{folder.name}: ngspice failed: {(bad or [f'exit {process.returncode}'])[0]}")
    cpu = [line.split("=")[-1].strip() for line in log.splitlines() if line.startswith("Total analysis time")]
    print(f"# {folder.name}: {time.time() - started:.0f} s wall, {cpu[-1] if cpu else '?'} s analysis", flush=True)
    return log


def corner_vdd(vdd=None):
    return float(os.environ["SIGNOFF_VDD"]) if vdd is None else vdd


def launch_deck(temp, trim, selected, point, vdd=None, step=None):
    """One launch through the lines with a fixed tap: the trim search's short bench.

    It starts from the operating point of the idle macro with CLK low, so the
    launch needs no settling time before it. The segments up to the selected
    tap's are enabled, as in a conversion step. The run lasts two periods, so
    that tap 95 still falls within it on a trim tap whose equivalent code lies
    far below the line's, as the check launch on tap 6 at ss does.
    """
    stop_ns = LAUNCH_NS + 2.0 * PERIOD_NS
    half = corner_vdd(vdd) / 2
    inputs = {"CLK": False, "EN": True, "LAUNCH": False, "PRE": False, **trim_levels(trim), **select_levels(selected)}
    options = LAUNCH_OPTIONS if step is None else REFERENCE_OPTIONS
    lines = [f"* viltra launch, trim {trim}, tap {selected}", header(temp, vdd), netlist(),
             f'.include "{os.path.expandvars(KIT_CELLS)}"\n', ANALOG,
             clock(LAUNCH_NS), level("EN", True), step_input("LAUNCH", LAUNCH_NS, True),
             driven("PRE", f"pwl(0 {{vdd}} {LAUNCH_NS}n {{vdd}} {LAUNCH_NS + 0.2}n 0 "
                           f"{LAUNCH_NS + 300}n 0 {LAUNCH_NS + 300.2}n {{vdd}})"),
             trim_inputs(trim), "".join(level(name, on) for name, on in select_levels(selected).items()),
             loads(["DEC"]), f".options {options}\n",
             idle_nodesets(point, corner_vdd(vdd), inputs, driven=inputs, loaded=["DEC"]),
             ".control\n",
             "save " + " ".join(f"v(xanalog.t{tap})" for tap in TAPS_FOR_TAU) + " v(xanalog.dly) v(clki)\n",
             f"tran 1n {stop_ns}n 0 {step or MAX_STEP_NS}n\n", "rusage all\n", "inventory\n"]
    window = f"td={LAUNCH_NS - 10}n"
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


def conversion_deck(temp, trim, vvp, point, first_after_wake=False, trtol=7):
    """RST_N released after the first rising CLK edge; START held early, so the conversion follows READY.

    A settled run holds PD low from the start, so it starts from the operating
    point of the running macro. A wake run starts from the operating point in
    PD, as after a long power-down, and releases PD just after a rising CLK
    edge, the latest point for the wait. RST_N is low from the start, so Icarus
    sees no falling edge of it, and the first rising CLK edge is what resets the
    control's flip-flops. START rises after PD falls, because PD clears a START
    that rose during PD. The run also gives the mean supply current of the
    analog half over the steps of the conversion. Back to back, a conversion
    takes 18 periods, two of them with the line idle, so that mean is the
    higher figure. trtol is the truncation-error factor: 7 keeps ngspice's
    default against the cut to 1 that the XSPICE bridges would make, and 1
    is that cut, which carried a conversion at ss past the flush where one at
    7 stopped (design notes, section 2.7).
    """
    first_rise_ns = 500.0
    wake_ns = first_rise_ns + 2 * PERIOD_NS + 50.0 if first_after_wake else 0.0
    stop_ns = wake_ns + first_rise_ns + 25.3 * PERIOD_NS
    vdd = corner_vdd()
    outputs = CODE_BITS + ["DONE", "READY"]
    levels = {"CLK": False, "EN": not first_after_wake, "LAUNCH": False, "PRE": False, "RST_N": False,
              "PD": first_after_wake, "START": False, **trim_levels(trim), **select_levels(0),
              **{name: False for name in outputs}}
    driven = ["CLK", "RST_N", "PD", "START", *trim_levels(trim)]
    lines = [f"* viltra conversion at {temp} C, trim {trim}{' after wake' if first_after_wake else ''}", header(temp),
             netlist(), f'.include "{os.path.expandvars(KIT_CELLS)}"\n', ANALOG, cosim_control(vvp),
             clock(first_rise_ns), step_input("RST_N", first_rise_ns + 200.0, True),
             step_input("PD", wake_ns, False) if first_after_wake else level("PD", False),
             step_input("START", wake_ns + first_rise_ns + 700.0, True), trim_inputs(trim), loads(outputs),
             f".options {CONVERSION_OPTIONS}\n", idle_nodesets(point, vdd, levels, driven=driven, loaded=outputs),
             ".control\n",
             "* XSPICE bridges would cut trtol from 7 to 1 and double the time steps\n", f"set xtrtol={trtol}\n",
             "save " + " ".join(f"v({node})" for node in outputs) + " v(LAUNCH) v(clki) v(xanalog.dly) i(Vdd)\n",
             f"tran 1n {stop_ns}n 0 {MAX_STEP_NS}n\n",
             f"meas tran first_launch when v(LAUNCH)={vdd / 2} rise=1\n",
             f"meas tran done_at when v(DONE)={vdd / 2} rise=1\n",
             "meas tran supply avg i(Vdd) from=$&first_launch to=$&done_at\n"]
    # each step's launch, deciding clock edge and MUX edge, for its margin
    for number in range(1, 9):
        lines += [f"meas tran launch{number} when v(LAUNCH)={vdd / 2} rise={number}\n",
                  f"meas tran clock{number} when v(clki)={vdd / 2} rise=1 td=$&launch{number}\n",
                  f"meas tran mux{number} when v(xanalog.dly)={vdd / 2} rise=1 td=$&launch{number}\n"]
    lines += [f"meas tran {bit.lower()} find v({bit}) at={stop_ns - 10}n\n" for bit in CODE_BITS]
    lines += ["rusage all\n", "inventory\n", ".endc\n.end\n"]
    return "".join(lines)


def step_deck(temp, trim, vvp, point, trial, bit, to_mux_edge=False, trtol=7):
    """One SAR step from the settled macro, ending at its decision.

    The control's RTL, set by the bench's wrapper to step `bit` of a conversion
    on trial code `trial`, launches at the first rising CLK edge. Until the
    wrapper's deposit at 1 ns the bridges give every output low, the level that
    the operating point assumes. The run ends 20 ns after the clock edge that
    decides the step. With to_mux_edge it goes on until the MUX output has
    risen, so that a late step has a margin too, or until just before LAUNCH
    would fall; it never reaches the flush.
    """
    vdd = corner_vdd()
    half = vdd / 2
    decide_ns = LAUNCH_NS + PERIOD_NS
    stop_ns = LAUNCH_NS + 1.5 * PERIOD_NS - 10.0 if to_mux_edge else decide_ns + 20.0
    outputs = CODE_BITS + ["DONE", "READY"]
    levels = {"CLK": False, "EN": True, "LAUNCH": False, "PRE": False, "RST_N": True, "PD": False,
              "START": False, **trim_levels(trim), **select_levels(0), **{name: False for name in outputs}}
    driven = ["CLK", "RST_N", "PD", "START", *trim_levels(trim)]
    control = cosim_control(vvp).replace("out_undef={vdd/2}", "out_undef=0")
    lines = [f"* viltra step {bit} on trial code {trial} at {temp} C, trim {trim}", header(temp), netlist(),
             f'.include "{os.path.expandvars(KIT_CELLS)}"\n', ANALOG, control,
             clock(LAUNCH_NS), level("RST_N", True), level("PD", False), level("START", False),
             trim_inputs(trim), loads(outputs), f".options {CONVERSION_OPTIONS}\n",
             idle_nodesets(point, vdd, levels, driven=driven, loaded=outputs),
             ".control\n", f"set xtrtol={trtol}\n",
             "save v(LAUNCH) v(clki) v(xanalog.dly) v(DEC)\n",
             f"stop when time > {decide_ns + 20.0}n when v(xanalog.dly) > {half}\n" if to_mux_edge else "",
             f"tran 1n {stop_ns}n 0 {MAX_STEP_NS}n\n",
             f"meas tran launch_at when v(LAUNCH)={half} rise=1\n",
             f"meas tran clock_at when v(clki)={half} rise=2\n",
             # a late step's MUX edge may come after the run's end, where a failed
             # measure would void the run
             f"meas tran mux_peak max v(xanalog.dly) from={LAUNCH_NS - 10.0}n\n",
             f"if mux_peak > {half}\n",
             f"meas tran mux_at when v(xanalog.dly)={half} rise=1 td={LAUNCH_NS - 10.0}n\n", "end\n",
             f"meas tran decision find v(DEC) at={decide_ns + 20.0}n\n",
             "rusage all\n", "inventory\n", ".endc\n.end\n"]
    return "".join(lines)


def build_step_control(folder, trial, bit):
    """The wrapper's Icarus image for one step, named for the deck to copy."""
    vvp = folder / f"step{bit}_{trial}.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "viltra_step", f"-Pviltra_step.TRIAL={trial}",
                    f"-Pviltra_step.BIT={bit}", "-o", str(vvp), str(ROOT / "rtl/viltra_ctrl.sv"),
                    str(ROOT / "benches/viltra_step.sv")], check=True)
    return vvp


def control_deck():
    """The control alone as kit cells behind its header, through one conversion.

    DEC alternates from step to step in place of the comparator. The mean
    supply current over the steps of the conversion is the control's share of
    the active power, which the co-simulated conversions leave out.
    """
    first_rise_ns = 500.0
    stop_ns = first_rise_ns + 25.3 * PERIOD_NS
    outputs = ["EN", "LAUNCH", "PRE", *SEL_BITS, *SEG_BITS, *CODE_BITS, "DONE", "READY"]
    vdd = corner_vdd()
    return "".join([
        "* viltra control as kit cells", header(27), netlist(), f'.include "{os.path.expandvars(KIT_CELLS)}"\n',
        f"XCTRL CLK RST_N PD START DEC {' '.join(outputs)} vdd 0 viltra_ctrl\n",
        clock(first_rise_ns), step_input("RST_N", first_rise_ns + 200.0, True), level("PD", False),
        step_input("START", first_rise_ns + 700.0, True),
        driven("DEC", f"pulse(0 {{vdd}} 0 1n 1n {2 * PERIOD_NS}n {4 * PERIOD_NS}n)"), loads(outputs),
        f".options {CONTROL_OPTIONS}\n", ".control\n", "save i(Vdd) v(LAUNCH) v(DONE)\n",
        f"tran 1n {stop_ns}n 0 {MAX_STEP_NS}n\n",
        f"meas tran first_launch when v(LAUNCH)={vdd / 2} rise=1\n",
        f"meas tran done_at when v(DONE)={vdd / 2} rise=1\n",
        "meas tran supply avg i(Vdd) from=$&first_launch to=$&done_at\n", "rusage all\n", ".endc\n.end\n"])


def code_of(log, vdd):
    found = measure.values(log)
    measure.need(found, "done_at")
    return measure.code_from_levels(measure.need(found, *[bit.lower() for bit in CODE_BITS]), vdd)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def build_control(folder):
    """The control's Icarus image, which each conversion run copies beside its deck.

    ngspice lowers the case of the path in the model line, so the deck names
    the copy alone.
    """
    vvp = folder / "ctrl.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(ROOT / "rtl/viltra_ctrl.sv")], check=True)
    return vvp


def operating_point(folder, temp, trim, enabled=True, vdd=None):
    """The bias deck's operating point for a run at this temperature, trim and supply."""
    name = f"bias_{temp:g}c_trim{trim}{'' if enabled else '_pd'}{'' if vdd is None else f'_{vdd:.2f}v'}"
    return bias_point(run(folder / name, bias_deck(temp, trim, enabled, vdd), priority=GATE_PRIORITY))


def launch_on_tap(folder, tap, point=None, temp=27, priority=SIDE_PRIORITY):
    """One launch on a trim tap: its equivalent code, τ and log."""
    point = point or operating_point(folder, temp, tap)
    name = f"launch_trim{tap}" if temp == 27 else f"launch_{temp:g}c_trim{tap}"
    log = run(folder / name, launch_deck(temp, tap, SELECTED_TAP, point), priority=priority)
    measured, tau = equivalent(log)
    return measured, tau, log


def trim_search(folder, point=None, checks=(), priority=SIDE_PRIORITY):
    """Launches on two taps; every tap's equivalent code follows from τ = a/I + b.

    The launches on the middle tap and two string steps above it give the cell
    delay and the delay of the coarse line and fixed path, each as a part that
    scales with 1/I and a part that does not. The tap nearest the target
    follows. The taps in checks are launched too, and the prediction's error on
    each is printed. point is the bias deck's operating point at 27 C on the
    middle tap, if already found.
    """
    taps = FIT_TAPS + tuple(tap for tap in checks if tap not in FIT_TAPS)
    with ThreadPoolExecutor(len(taps)) as pool:
        futures = {tap: pool.submit(launch_on_tap, folder, tap, point if tap == FIRST_TRIM else None,
                                    priority=priority)
                   for tap in taps}
        launches = {tap: future.result() for tap, future in futures.items()}
    fit = {tap: launches[tap][:2] for tap in FIT_TAPS}
    predicted = measure.predict_taps(fit, range(TRIM_TAPS), PERIOD_NS, GEOMETRIC_STEP, FIRST_TRIM)
    best = measure.nearest_tap(predicted, TARGET_CODE)
    for tap in FIT_TAPS[1:] + tuple(checks):
        print(f"eq_code_tap{tap} = {launches[tap][0]:.3f}")
    errors = {tap: predicted[tap] - launches[tap][0] for tap in checks}
    for tap, error in errors.items():
        print(f"trim_error_tap{tap}_lsb = {error:.3f}")
    if errors:
        print(f"trim_error_lsb = {max(abs(error) for error in errors.values()):.3f}")
    measured, tau, log = launches[FIRST_TRIM]
    offset = PERIOD_NS / tau - measured
    return best, measured, predicted[best], tau, offset, measure.run_cost(log), launches

#!/usr/bin/env python3
# ==============================================================================
# noise.py  Single-conversion noise estimate from .noise of the bias path
# ==============================================================================
"""ngspice has no periodic noise analysis and its devices are silent in a
transient, so this is an estimate. The current of one replica cell source, fed
from the bias core with the lines as its gate load, is taken through .noise from
1 kHz to 10 MHz and averaged over one line traversal. It is referred to degrees
through the count of the trim search's chosen tap and a code gain measured in
the same bench, from launches at 0 and 100 C on that tap at the corner's own
supply. The replica's own source noise counts in full, although the cells of a
traversal average theirs."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import viltra_measure as measure  # noqa: E402
from viltra_decks import (KIT_CELLS, SELECTED_TAP, SIDE_PRIORITY, equivalent, header, launch_deck,  # noqa: E402
                          operating_point, run, trim_inputs, trim_search)

TRAVERSAL_S = 1e-6
SENSE_GAIN = 1e6
TAPS = " ".join(f"T{tap}" for tap in range(256))
SEGMENTS = " ".join(["flush"] * 15)


def nodesets(point, vdd):
    """The bias deck's operating point and the idle lines as a starting guess.

    Without it the operating point of .noise failed in gmin and source stepping.
    """
    high = f"{vdd:.4g}"
    guess = {name: f"{value:.6g}" for name, value in point.items()}
    for line, count in (("xfine", 256), ("xcoarse", 8)):
        for cell in range(count):
            guess |= {f"{line}.xcell{cell}.source": high, f"{line}.xcell{cell}.ramp": "0",
                      f"{line}.xcell{cell}.switch": "0"}
    guess |= {f"xfine.chain{cell}": high for cell in range(256)} | {f"t{tap}": high for tap in range(256)}
    guess |= {f"xcoarse.stage{cell}": high for cell in range(7)} | {"co": high}
    names = sorted(guess)
    return "".join(".nodeset " + " ".join(f"v({name})={guess[name]}" for name in names[start:start + 8]) + "\n"
                   for start in range(0, len(names), 8))


def noise_deck(trim, point):
    return "".join([
        "* viltra noise of the cell current\n", header(27),
        f'.include "{os.environ["SIGNOFF_NETLIST"]}"\n', f'.include "{os.path.expandvars(KIT_CELLS)}"\n',
        ".options sparse\n", nodesets(point, float(os.environ["SIGNOFF_VDD"])),
        "XTEN en vbench 0 sg13g2_tiehi\nXTIN linein vbench 0 sg13g2_tiehi\n",
        "XTFL flush vbench 0 sg13g2_tiehi\n", trim_inputs(trim),
        "XBIAS vdd 0 en TRIM0 TRIM1 TRIM2 vbp vbpc viltra_bias\n",
        "XCOARSE vdd vdd 0 0 vbp vbpc flush linein co viltra_coarse_line\n",
        f"XFINE vdd vdd 0 0 vbp vbpc flush co {SEGMENTS} {TAPS} viltra_fine_line\n",
        "XWVBP vbp 0 cparasitic c=1p\nXWVBPC vbpc 0 cparasitic c=1p\n",
        "* replica cell source into the switching threshold\n",
        "XREPU mid vbp vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u\n",
        "XREPC drain vbpc mid vdd sg13_lv_pmos w=1u l=0.25u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u\n",
        "VSENSE drain half 0\nVHALF half 0 {vdd/2}\n",
        "HSENSE sense 0 VSENSE 1e6\n",
        "* .noise needs an input source with an AC value; only the output noise is read\n",
        "VAC acin 0 dc 0 ac 1\n",
        ".control\n", "op\n", "let cell_current = i(VSENSE)\n", "print cell_current\n",
        "noise v(sense) VAC dec 20 1k 10meg\n", "setplot noise1\n",
        "wrdata spectrum.txt onoise_spectrum\n", ".endc\n.end\n"])


def spectrum(path):
    frequencies, densities = [], []
    for line in path.read_text().split("\n"):
        words = line.split()
        if len(words) >= 2:
            frequencies.append(float(words[0]))
            densities.append(float(words[1]))
    return frequencies, densities


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    trim, _, predicted, _, m_prime, _, _ = trim_search(folder)
    print(f"trim_tap = {trim}")

    def noise_run():
        return run(folder / "noise", noise_deck(trim, operating_point(folder, 27, trim)))

    def launch(temp):
        point = operating_point(folder, temp, trim)
        return equivalent(run(folder / f"launch_{temp}c", launch_deck(temp, trim, SELECTED_TAP, point),
                                  priority=SIDE_PRIORITY))[0]

    # noise run and gain launches side by side
    with ThreadPoolExecutor(1 + len(measure.GAIN_TEMPS_C)) as pool:
        noise = pool.submit(noise_run)
        launches = {temp: pool.submit(launch, temp) for temp in measure.GAIN_TEMPS_C}
        log = noise.result()
        codes = {temp: future.result() for temp, future in launches.items()}

    current, = measure.need(measure.values(log), "cell_current")
    frequencies, densities = spectrum(folder / "noise" / "spectrum.txt")
    relative = measure.averaged_noise_rms(frequencies, densities, TRAVERSAL_S) / (abs(current) * SENSE_GAIN)
    count = predicted + m_prime
    gain = measure.code_gain(codes)
    print(f"cell_current_ua = {abs(current) * 1e6:.4f}")
    print(f"current_noise_rel = {relative:.4e}")
    print(f"count_27c = {count:.2f}")
    for temp, code in codes.items():
        print(f"eq_code_{temp}c = {code:.3f}")
    print(f"gain_lsb_per_c = {gain:.4f}")
    print(f"# first-order gain {measure.first_order_gain(count):.4f} LSB/C, for comparison only")
    print(f"rms_c = {measure.noise_in_degrees(relative, count, gain):.5f}")


if __name__ == "__main__":
    main()

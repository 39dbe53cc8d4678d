#!/usr/bin/env python3
# ==============================================================================
# logic_figures.py  Sum the testbench figures of the RTL and gate runs
# ==============================================================================

import re
import sys

NAMES = ("failures", "reset_unknowns")


def figures(path):
    text = open(path).read()
    found = {}
    for name in NAMES:
        values = re.findall(rf"^{name} = (\d+)$", text, re.M)
        if len(values) != 1:
            raise SystemExit(f"logic_figures: {path} has {len(values)} lines '{name} = N'")
        found[name] = int(values[0])
    for line in re.findall(r"^FAIL.*$", text, re.M):
        print(f"# {path}: {line}")
    return found


runs = [figures(path) for path in sys.argv[1:]]
if not runs:
    raise SystemExit("logic_figures: no log given")
for name in NAMES:
    print(f"{name} = {sum(run[name] for run in runs)}")

# ==============================================================================
# top_wiring.py   Capacitance that the top cell adds to leaf nets
# ==============================================================================
# Extracts the four leaves and the flat macro with signoff extract (make gds
# first) and prints, for the bias lines, the mode lines and the loop's inner
# nodes, each net's whole capacitance in the leaves, in the macro, and the
# difference, which is the top cell's wiring.

import collections
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LEAVES = ["bias_tree", "core", "mode_ctrl", "pad_network"]

# leaf port nets of the macro, named as in the schematic's scopebuffer_open
BIAS = ["ib_tail1", "ib_tail2", "ib_ref2", "ib_pcas", "ib_sink", "ib_ncas", "ib_gmt", "ib_nt", "ib_hold",
        "ib_soft", "ib_timer"]
MODE = ["run", "stop", "osw_soft", "osw", "oswb", "bsw"]
INNER = ["n1", "n2", "nt"]

# a timer unit's MIM, 25 um square at 2 fF/um2, and the units on each ramp
UNIT_FF = 25 * 25 * 2.0
RAMPS   = {"ib_soft": 1, "ib_timer": 2}


def extract(config, cell):
    subprocess.run(["signoff", "extract", config, cell], cwd=ROOT, check=True, stdout=subprocess.DEVNULL)
    return os.path.join(ROOT, "build", "extracted", f"{cell}.spice")


def capacitance(path):
    """fF on each net, every capacitor counted on both of its nets."""
    total = collections.Counter()
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) >= 4 and words[0][0] in "Cc":
                value = float(words[3]) * 1e15
                total[words[1]] += value
                total[words[2]] += value
    if not total:
        raise SystemExit(f"top_wiring: no capacitor in {path}")
    return total


def main():
    leaves = collections.Counter()
    for leaf in LEAVES:
        found = capacitance(extract(f"signoff/{leaf}.toml", leaf))
        for net in BIAS + MODE:
            leaves[net] += found.get(net, 0.0)
        if leaf == "core":
            for net in INNER:
                leaves[net] = found[net]
    macro = capacitance(extract("signoff/macro.toml", "scopebuffer"))
    names = {net: f"xopen_{net}" for net in BIAS + MODE}
    names.update({net: f"xopen_xcore_{net}" for net in INNER})

    print(f"{'net':10s} {'leaves fF':>10s} {'macro fF':>10s} {'added fF':>10s}")
    failed = False
    for net in BIAS + MODE + INNER:
        if names[net] not in macro:
            print(f"error: {names[net]} is not in the macro's extraction", file=sys.stderr)
            failed = True
            continue
        added = macro[names[net]] - leaves[net]
        print(f"{net:10s} {leaves[net]:10.2f} {macro[names[net]]:10.2f} {added:10.2f}")
    for net, units in RAMPS.items():
        if names[net] in macro:
            share = (macro[names[net]] - leaves[net]) / (units * UNIT_FF) * 100
            print(f"{net} added {share:.2f}% of its ramp's {units * UNIT_FF:.0f} fF MIM")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

"""p and n capacitance of each differential node of a drawn block, from its extracted netlist.

    python3 layout/pncap.py [--limit PCT] CELL ...
    python3 layout/pncap.py --signoff CELL      a command bench: reads $SIGNOFF_NETLIST

Reads build/extracted/CELL.spice (signoff extract) and the pairs that the layout script
wrote to build/gds/CELL.wires.json. A net's capacitance is every extracted capacitor on it,
coupling ones included. Prints worst_diff_pct, and exits 1 if a pair differs by more than
PCT percent of the larger.
"""
import argparse
import json
import os
import sys
from collections import defaultdict


def net_caps(path):
    caps = defaultdict(float)
    with open(path) as f:
        for line in f:
            word = line.split()
            if not word or word[0][0] not in "cC":
                continue
            if len(word) < 4:
                raise ValueError(f"{path}: unparsed capacitor line: {line.strip()}")
            value = float(word[3])
            for net in word[1:3]:
                caps[net] += value
    return caps


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--limit", type=float)
    ap.add_argument("--signoff", action="store_true", help="one cell, from $SIGNOFF_NETLIST")
    ap.add_argument("--extracted", default="build/extracted")
    ap.add_argument("--gds", default="build/gds")
    ap.add_argument("cells", nargs="+")
    args = ap.parse_args()
    worst = 0.0
    print(f"{'cell':12} {'p':6} {'n':6} {'p fF':>8} {'n fF':>8} {'diff %':>7}")
    if args.signoff and (len(args.cells) != 1 or "SIGNOFF_NETLIST" not in os.environ):
        raise SystemExit("pncap --signoff: one cell, run by signoff (SIGNOFF_NETLIST set)")
    for cell in args.cells:
        caps = net_caps(os.environ["SIGNOFF_NETLIST"] if args.signoff else f"{args.extracted}/{cell}.spice")
        with open(f"{args.gds}/{cell}.wires.json") as f:
            pairs = json.load(f)["pairs"]
        if not pairs:
            print(f"{cell:12} (no differential nodes)")
            continue
        for p, n in pairs:
            if p not in caps or n not in caps:
                raise SystemExit(f"{cell}: {p} or {n} has no extracted capacitance")
            cp, cn = caps[p] * 1e15, caps[n] * 1e15
            diff = 100 * abs(cp - cn) / max(cp, cn)
            worst = max(worst, diff)
            print(f"{cell:12} {p:6} {n:6} {cp:8.2f} {cn:8.2f} {diff:7.1f}")
    print(f"worst_diff_pct = {worst:.2f}")
    return 1 if args.limit is not None and worst > args.limit else 0


if __name__ == "__main__":
    sys.exit(main())

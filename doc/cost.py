"""Each bench's time in a whole sign-off, from its run folders: the design notes' cost table.

    python3 doc/cost.py [--runs build/signoff] [--cores 8]

A run folder is spec/BENCH/CASE under a configuration's folder, or under a planted fault's
faults/FAULT/run/ (faults/clean-spec/run/ holds the clean reruns of the faults' rows). Its
time runs from the first to the last change of its files. Each run is one single-threaded
ngspice or command, and signoff gives it a core of its own, so that time is its CPU time.
The other checks (DRC, LVS, extraction, lock) are taken from report.json, whose seconds
are wall time. A configuration with no report.json, or a run folder with no file, is an
error. Prints a markdown table of CPU-minutes by bench and corner, and the sums.
"""
import argparse
import json
import os
import sys

CORNERS = ("tt_27", "ss_1v08_m20", "ss_1v08_85", "ff_1v32_m20")
SPEC_CHECKS = ("spec", "faults")


def run_seconds(d):
    times = []
    for root, _, files in os.walk(d):
        times += [os.path.getmtime(os.path.join(root, f)) for f in files]
    if not times:
        raise SystemExit(f"cost: {d} holds no file")
    return max(times) - min(times)


def corner_of(case):
    for c in CORNERS:
        if case == c or case.startswith(c + "_"):
            return c
    raise SystemExit(f"cost: run {case} names no corner")


def spec_runs(spec_dir):
    """{bench: {corner: (runs, seconds)}} under one spec/ folder."""
    out = {}
    if not os.path.isdir(spec_dir):
        return out
    for bench in sorted(os.listdir(spec_dir)):
        bdir = os.path.join(spec_dir, bench)
        if not os.path.isdir(bdir):
            continue
        for case in sorted(os.listdir(bdir)):
            cdir = os.path.join(bdir, case)
            if os.path.isdir(cdir):
                n, s = out.setdefault(bench, {}).get(corner_of(case), (0, 0.0))
                out[bench][corner_of(case)] = (n + 1, s + run_seconds(cdir))
    return out


def rows_of(runs):
    rows, total = [], 0.0
    for conf in sorted(os.listdir(runs)):
        cdir = os.path.join(runs, conf)
        rpath = os.path.join(cdir, "report.json")
        # flow runs and the p/n report's extractions (seconds each, no report) are not configurations
        if not os.path.isdir(cdir) or conf.endswith(".sim") or ".extract." in conf:
            continue
        if not os.path.exists(rpath):
            raise SystemExit(f"cost: no {rpath}")
        with open(rpath) as f:
            checks = json.load(f)["checks"]
        parts = [("", os.path.join(cdir, "spec"))]
        fdir = os.path.join(cdir, "faults")
        if os.path.isdir(fdir):
            parts += [(f"fault {f}: ", os.path.join(fdir, f, "run", "spec")) for f in sorted(os.listdir(fdir))]
        for label, sdir in parts:
            for bench, by_corner in spec_runs(sdir).items():
                cells = [by_corner.get(c) for c in CORNERS]
                minutes = sum(s for _, s in by_corner.values()) / 60
                total += minutes
                rows.append((conf, label + bench, cells, minutes))
        for name, chk in checks.items():
            if name not in SPEC_CHECKS and name != "lock" and chk.get("seconds"):
                minutes = chk["seconds"] / 60
                total += minutes
                rows.append((conf, name, [None] * len(CORNERS), minutes))
    return rows, total


def table(rows, total, cores):
    out = ["| Configuration | Bench or check | " + " | ".join(CORNERS) + " | CPU-min |",
           "|---" * (len(CORNERS) + 3) + "|"]
    for conf, bench, cells, minutes in rows:
        shown = [f"{s / 60:.2f} ({n})" if n else "" for n, s in (c or (0, 0.0) for c in cells)]
        out.append(f"| {conf} | {bench} | " + " | ".join(shown) + f" | {minutes:.1f} |")
    out.append(f"| all | | " + " | " * (len(CORNERS) - 1) + f" | {total:.1f} |")
    return "\n".join(out) + f"\n\n{total:.1f} CPU-minutes in all; {total / cores:.1f} minutes on {cores} cores at best."


def main(argv):
    ap = argparse.ArgumentParser()
    ap.add_argument("--runs", default="build/signoff")
    ap.add_argument("--cores", type=int, default=8)
    a = ap.parse_args(argv)
    rows, total = rows_of(a.runs)
    print(table(rows, total, a.cores))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

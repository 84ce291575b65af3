"""The datasheet's plots, from the raw files and logs that `signoff sim` leaves.

    python3 doc/plots.py [--runs build/plots | --signoff build/signoff/aitrx] [--out doc] [--no-model]

RUNS holds one `signoff sim --out` folder a bench (`make plots` makes them):
  RUNS/hyst   hyst at tt_27, ss_1v08_85, ff_1v32_m20   -> OUT/hyst_loop.png
  RUNS/rx     rx at tt_27 and ss_1v08_85, 1 Gb/s, 50 um -> OUT/rx_waves.png
  RUNS/model  model at tt_27                             -> OUT/model_delay.png
Each run's files are in RUNS/BENCH/spec/BENCH/CORNER[_PARAMETERS]/; with --signoff,
the same benches from one `signoff run` (DIR/spec/BENCH/CORNER...). Every plot's
title names its bench, corners and the commit read from git. A missing or
unreadable run is an error; --no-model leaves the model plot out, and says so.
"""
import argparse
import glob
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from aitrx import prbs  # noqa: E402
from aitrx.measure import MeasureError, hyst_figures, read_meta, read_raw, signal  # noqa: E402

HYST_CORNERS = ["tt_27", "ss_1v08_85", "ff_1v32_m20"]
RX_CORNERS = ["tt_27", "ss_1v08_85"]
MODEL_CORNERS = ["tt_27"]
RUN = "signoff sim"                      # the run that made the plots, for the captions
SPACINGS = [("25", 25.0), ("31p5", 31.5), ("42", 42.0), ("50", 50.0)]
TR_SPACINGS = [("25", 25.0), ("50", 50.0)]
# 600 x 400 px
SIZE = (6.0, 4.0)
DPI = 100
# rx window: bits 19 to 33, after the lead-in (bits 0 to 7): a pair of ones, an
# isolated one and zero, and a run of four
WINDOW_START = 19
WINDOW_BITS = 15


class PlotError(Exception):
    pass


def commit():
    """Short hash of HEAD, marked when sources differ from it (the PNGs aside)."""
    try:
        h = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, check=True,
                           capture_output=True, text=True).stdout.strip()
        dirty = subprocess.run(["git", "diff", "--quiet", "HEAD", "--", ".", ":(exclude)doc/*.png"],
                               cwd=ROOT).returncode
    except (OSError, subprocess.CalledProcessError) as e:
        raise PlotError(f"git: {e}") from e
    if not h:
        raise PlotError("git gave no commit")
    return h + ("+uncommitted" if dirty else "")


def run_dir(runs, bench, corner, params=()):
    """The one run folder of BENCH at CORNER; params: (name, integer value) that its
    name may carry, in order, as signoff sim writes them (spacing_um_50 or _50.0)."""
    if isinstance(runs, tuple):            # ("signoff", DIR): one signoff run's folder
        base = os.path.join(runs[1], "spec", bench)
    else:
        base = os.path.join(runs, bench, "spec", bench)
    pat = re.escape(corner) + "".join(rf"(_{re.escape(n)}_{v}(\.0+)?)?" for n, v in params) + "$"
    hits = [d for d in glob.glob(os.path.join(base, corner + "*"))
            if os.path.isdir(d) and re.match(pat, os.path.basename(d))]
    if len(hits) != 1:
        raise PlotError(f"{base}: {len(hits)} run folders for {corner}")
    return hits[0]


def netlist_note(d):
    """What the run simulated extracted (the macro, or which drawn blocks), from its cells.spice."""
    try:
        with open(os.path.join(d, "cells.spice")) as f:
            text = f.read()
    except OSError as e:
        raise PlotError(f"cannot read {d}/cells.spice: {e}") from e
    if "* aitrx_rx, extracted" in text:
        return "the macro extracted"
    drawn = ("aitrx_term", "aitrx_bias", "aitrx_pa1", "aitrx_pa2", "aitrx_comp", "aitrx_buf")
    ext = [b for b in drawn if f"* {b}, extracted" in text]
    if len(ext) == len(drawn):
        return "six blocks extracted"
    return "extracted: " + ", ".join(ext) if ext else "schematic"


def caption(fig, text):
    fig.text(0.01, 0.005, text, fontsize=6.5, color="0.3", ha="left", va="bottom")


def save(fig, path):
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    print(f"plots: wrote {path} ({os.path.getsize(path) // 1024} kB)")


# ---------------------------------------------------------------- (a) hysteresis loop

def plot_hyst(runs, out, rev):
    fig, ax = plt.subplots(figsize=SIZE)
    notes = set()
    for corner, color in zip(HYST_CORNERS, ["C0", "C3", "C2"]):
        d = run_dir(runs, "hyst", corner)
        notes.add(netlist_note(d))
        raw = read_raw(os.path.join(d, "hyst.raw"))
        t = signal(raw, "time")
        vin = (signal(raw, "v(coilp)") - signal(raw, "v(coiln)")) * 1e3
        rxd = signal(raw, "v(rxd)")
        k = int(np.argmax(vin))
        if k == 0 or k == len(vin) - 1:
            raise PlotError(f"{d}: the ramp has no turning point")
        meta = read_meta(os.path.join(d, "hyst.meta"))
        h = hyst_figures(t, vin / 1e3, rxd, meta["vdd"])
        tag = f"{corner}: {h['trip_lo_mv']:.1f} / +{h['trip_hi_mv']:.1f} mV"
        ax.plot(vin[:k + 1], rxd[:k + 1], color=color, lw=1.2, label=f"{tag}, up")
        ax.plot(vin[k:], rxd[k:], color=color, lw=1.2, ls="--", label=f"{tag}, down")
    ax.set_xlabel("receiver input v(coilp) - v(coiln) [mV]")
    ax.set_ylabel("rxd [V]")
    ax.set_xlim(-40, 40)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=6.5, loc="center left", title="trips (aitrx.measure)", title_fontsize=6.5)
    ax.set_title("Hysteresis loop: slow ramp, both directions", fontsize=10)
    caption(fig, f"hyst bench, {RUN} at {', '.join(HYST_CORNERS)}; {', '.join(sorted(notes))}; "
                 f"commit {rev}")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    save(fig, os.path.join(out, "hyst_loop.png"))


# ---------------------------------------------------------------- (b) rx waveforms

def plot_rx(runs, out, rev):
    fig, axes = plt.subplots(3, len(RX_CORNERS), figsize=(6.4, 4.4), sharex=True, sharey="row")
    notes = set()
    for col, corner in enumerate(RX_CORNERS):
        d = run_dir(runs, "rx", corner, (("ibias_ua", 50), ("rate_gbps", 1), ("spacing_um", 50)))
        notes.add(netlist_note(d))
        meta = read_meta(os.path.join(d, "rx.meta"))
        if meta.get("rate_gbps") != 1:
            raise PlotError(f"{d}: rate_gbps is {meta.get('rate_gbps')}, not 1")
        raw = read_raw(os.path.join(d, "rx.raw"))
        t = signal(raw, "time")
        ui, t0 = meta["ui"], meta["t0"]
        if WINDOW_START < prbs.LEAD_IN:
            raise PlotError("the rx window starts inside the lead-in")
        ta = t0 + WINDOW_START * ui
        tb = ta + WINDOW_BITS * ui
        m = (t >= ta) & (t <= tb)
        if np.count_nonzero(m) < 10 or t[-1] < tb:
            raise PlotError(f"{d}: rx.raw does not cover {ta * 1e9:.0f} to {tb * 1e9:.0f} ns")
        tn = (t[m] - t0) / ui
        vin = (signal(raw, "v(coilp)") - signal(raw, "v(coiln)"))[m] * 1e3
        vcmp = (signal(raw, "v(xdut.p2p)") - signal(raw, "v(xdut.p2n)"))[m] * 1e3
        rxd = signal(raw, "v(rxd)")[m]
        bits = list(prbs.bench_bits()[WINDOW_START:WINDOW_START + WINDOW_BITS])
        axes[0, col].plot(tn, vin, color="C0", lw=0.9)
        axes[1, col].plot(tn, vcmp, color="C1", lw=0.9)
        axes[2, col].step(WINDOW_START + np.arange(WINDOW_BITS + 1), [b * meta["vdd"] for b in bits + bits[-1:]],
                          where="post", color="0.7", lw=0.9, label="Tx data")
        axes[2, col].plot(tn, rxd, color="C2", lw=0.9, label="rxd")
        axes[0, col].set_title(f"{corner}, vdd {meta['vdd']:g} V", fontsize=9)
        axes[2, col].set_xlabel("time [bits of the PRBS, 1 ns]", fontsize=8)
    axes[0, 0].set_ylabel("coil [mV]", fontsize=8)
    axes[1, 0].set_ylabel("comparator in [mV]", fontsize=8)
    axes[2, 0].set_ylabel("rxd [V]", fontsize=8)
    axes[2, 0].legend(fontsize=6.5, loc="upper right")
    for ax in axes.flat:
        ax.grid(alpha=0.3)
        ax.tick_params(labelsize=7)
    caption(fig, f"rx bench at 1.0 Gb/s and 50 um, {RUN} at {', '.join(RX_CORNERS)}; "
                 f"{', '.join(sorted(notes))}; commit {rev}.\n"
                 f"Tx data drawn at its own time (scaled to vdd); rxd follows it by the receiver's delay.")
    fig.tight_layout(rect=(0, 0.05, 1, 1), h_pad=0.3, w_pad=0.5)
    save(fig, os.path.join(out, "rx_waves.png"))


# ---------------------------------------------------------------- (c) model delay

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def read_figures(d):
    """name = number lines of a run's logs: command.log (a command bench's output),
    run.log (a deck's) and post.log (a post script's); a name printed with two
    different values is refused."""
    found = {}
    logs = [os.path.join(d, n) for n in ("command.log", "run.log", "post.log")
            if os.path.exists(os.path.join(d, n))]
    if not logs:
        raise PlotError(f"{d}: no command.log, run.log or post.log")
    for p in logs:
        with open(p, errors="replace") as f:
            for line in f:
                mt = FIGURE.match(line)
                if not mt:
                    continue
                try:
                    v = float(mt.group(2))
                except ValueError:
                    continue
                name = mt.group(1)
                if name in found and found[name] != v:
                    raise PlotError(f"{d}: {name} printed as {found[name]} and {v}")
                found[name] = v
    return found


def model_delays(runs, corner="tt_27"):
    """{'model': [(spacing_um, ps)], 'tr': [(spacing_um, ps)]} from the model bench's logs."""
    d = run_dir(runs, "model", corner)
    fig = read_figures(d)
    model, tr, missing = [], [], []
    for tag, s in SPACINGS:
        name = f"delay_model_ps_{tag}um"
        if name in fig:
            model.append((s, fig[name]))
        else:
            missing.append(name)
    for tag, s in TR_SPACINGS:
        name = f"delay_tr_ps_{tag}um"
        if name in fig:
            tr.append((s, fig[name]))
        else:
            missing.append(name)
    if missing:
        raise PlotError(f"{d}: not printed: {', '.join(missing)}")
    for _, v in model + tr:
        if not v > 0:
            raise PlotError(f"{d}: a delay of {v} ps")
    return {"model": model, "tr": tr, "dir": d}


def plot_model(runs, out, rev):
    fig, ax = plt.subplots(figsize=SIZE)
    for i, corner in enumerate(MODEL_CORNERS):
        md = model_delays(runs, corner)
        xs, ys = zip(*md["model"])
        ax.plot(xs, ys, "o-", color=f"C{i}", label=f"model, {corner}")
        xt, yt = zip(*md["tr"])
        ax.plot(xt, yt, "s", color=f"C{i}", ms=7, mfc="none", mew=1.5,
                label=f"transistors, {corner}")
    ax.set_xlabel("coil spacing [um]")
    ax.set_ylabel("delay, pulse peak to rxd at vdd/2 [ps]")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=6.5, ncol=2)
    ax.set_title("Delay against spacing: the Verilog-A model and the transistors", fontsize=10)
    caption(fig, f"model bench, {RUN} at {', '.join(MODEL_CORNERS)}; 32 PRBS-7 bits (8 lead-in); "
                 f"commit {rev}")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    save(fig, os.path.join(out, "model_delay.png"))


def main(argv):
    ap = argparse.ArgumentParser(description="The datasheet's plots from signoff sim runs.")
    ap.add_argument("--runs", default=os.path.join(ROOT, "build", "plots"))
    ap.add_argument("--signoff", metavar="DIR",
                    help="read every bench from one signoff run's folder (build/signoff/aitrx)")
    ap.add_argument("--out", default=os.path.join(ROOT, "doc"))
    ap.add_argument("--no-model", action="store_true",
                    help="leave out the model's delay plot (the model bench is not built yet)")
    ap.add_argument("--commit", help="the commit that the runs were made at, when it is not this "
                                     "tree's HEAD (a clean clone's sign-off)")
    a = ap.parse_args(argv[1:])
    global RUN, MODEL_CORNERS
    runs = a.runs
    if a.signoff:
        runs, RUN = ("signoff", a.signoff), "signoff run"
        MODEL_CORNERS = ["tt_27", "ss_1v08_m20", "ss_1v08_85", "ff_1v32_m20"]
    try:
        rev = a.commit or commit()
        plot_hyst(runs, a.out, rev)
        plot_rx(runs, a.out, rev)
        if a.no_model:
            print("plots: model_delay.png left out (--no-model)")
        else:
            plot_model(runs, a.out, rev)
    except (PlotError, MeasureError, KeyError) as e:
        print(f"plots: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

"""The results tables of the datasheet and the README, from one sign-off run.

    python3 doc/results.py --run "TEXT" [--runs build/signoff] FILE...

Reads each configuration's spec/values.csv under --runs (aitrx, aitrx_schematic and the
drawn blocks' own) and the rows of signoff/*.toml, and writes the table between the lines
"<!-- results: begin -->" and "<!-- results: end -->" of each FILE. Every row at every
corner, the worst value of a corner where a row has several (mismatch samples, 'at'
points), and the netlist it ran on. Between "<!-- model: begin -->" and
"<!-- model: end -->", where a FILE has them, it writes the model bench's fit and
figures at each corner, from that bench's command.log. TEXT names the run. A row with
no value reads "not measured"; a FILE without the results markers, or a model table
with a figure missing, is an error.
"""
import argparse
import csv
import os
import sys
import tomllib

CORNERS = ("tt_27", "ss_1v08_m20", "ss_1v08_85", "ff_1v32_m20")
CONFIGS = ("aitrx", "aitrx_schematic", "aitrx_rx", "aitrx_term", "aitrx_bias", "aitrx_pa1",
           "aitrx_pa2", "aitrx_comp", "aitrx_buf", "aitrx_inj")
BEGIN, END = "<!-- results: begin -->", "<!-- results: end -->"
MBEGIN, MEND = "<!-- model: begin -->", "<!-- model: end -->"
# the model table: (label, figure, scale, format)
MODEL_FIGURES = (
    ("trips at the input, transistors, mV", ("trip_hi_tr_mv", "trip_lo_tr_mv"), 1, "{:+.1f} / {:+.1f}"),
    ("trips at the input, model, mV", ("trip_hi_mv", "trip_lo_mv"), 1, "{:+.1f} / {:+.1f}"),
    ("hysteresis of the model, mV", ("hysteresis_mv",), 1, "{:.1f}"),
    ("a1, a2", ("fit_a1", "fit_a2"), 1, "{:.2f}, {:.2f}"),
    ("PA1 boost zero / pole, MHz", ("fit_fz1", "fit_fb1"), 1e-6, "{:.0f} / {:.0f}"),
    ("PA1 poles, GHz", ("fit_fp1", "fit_fq1"), 1e-9, "{:.2f}, {:.1f}"),
    ("PA2 boost zero / pole, MHz", ("fit_fz2", "fit_fb2"), 1e-6, "{:.0f} / {:.0f}"),
    ("fit error PA1 / PA2, % rms", ("fit_err_pa1_pct", "fit_err_pa2_pct"), 1, "{:.1f} / {:.1f}"),
    ("block run: input peak to comparator / rxd, ps", ("cmp_delay_block_ps", "rxd_delay_block_ps"), 1,
     "{:.0f} / {:.0f}"),
    ("latch tl / buffer tb, ps", ("tl_ps", "tb_ps"), 1, "{:.0f} / {:.0f}"),
    ("Tx model's error, % of the drive's peak", ("tx_fit_err_pct",), 1, "{:.1f}"),
    ("delay at 50 um, model / transistors, ps", ("delay_model_ps_50um", "delay_tr_ps_50um"), 1, "{:.0f} / {:.0f}"),
    ("delay_error_pct", ("delay_error_pct",), 1, "{:.1f}"),
    ("delay at 25 um, model / transistors, ps", ("delay_model_ps_25um", "delay_tr_ps_25um"), 1, "{:.0f} / {:.0f}"),
    ("delay_error_25um_pct", ("delay_error_25um_pct",), 1, "{:.1f}"),
    ("model delay at 31.5 / 42 um, ps", ("delay_model_ps_31p5um", "delay_model_ps_42um"), 1, "{:.0f} / {:.0f}"),
    ("PRBS-15 errors at 25 / 31.5 / 42 / 50 um", ("prbs15_errors_25um", "prbs15_errors_31p5um",
                                                  "prbs15_errors_42um", "prbs15_errors_50um"), 1,
     "{:.0f} / {:.0f} / {:.0f} / {:.0f}"),
    ("bench CPU time, min", ("cpu_s",), 1 / 60, "{:.1f}"),
)
# what each bench simulates: the receiver's benches run the macro aitrx_rx extracted
# whole (C only), the wiring between blocks included; the block configurations, the
# block alone extracted
NETLIST = {
    "model.prbs15_errors": "model",
    "model": "model against extracted",
    "model.hysteresis_mv": "model, fitted on extracted",
    "tb_selftest": "RTL (Icarus)",
    "flow": "routed (ORFS)",
    "density": "drawn wires, schematic currents",
    "preamp_ac": "bias, PA1, injector and PA2 extracted alone, wire estimates",
}
NETLIST_DEFAULT = "aitrx_rx, extracted"


def rows_of(path):
    """[[spec]] rows of a configuration and of what it includes."""
    with open(path, "rb") as f:
        cfg = tomllib.load(f)
    rows = []
    inc = cfg.get("include")
    for p in ([inc] if isinstance(inc, str) else inc or []):
        rows += rows_of(p)
    return rows + cfg.get("spec", [])


def values_of(path):
    with open(path, newline="") as f:
        return list(csv.DictReader(f))


def worst(row, vals):
    if "max" in row:
        return max(vals)
    return min(vals)


def fmt(v):
    a = abs(v)
    if a == int(a) and a < 1e6:
        return f"{v:.0f}"
    return f"{v:.4g}" if a < 1000 else f"{v:.0f}"


def limit(row):
    lo, hi = row.get("min"), row.get("max")
    if lo is not None and hi is not None:
        return f"{fmt(lo)} to {fmt(hi)}"
    return f"at most {fmt(hi)}" if hi is not None else f"at least {fmt(lo)}"


def meets(row, v):
    return (row.get("min") is None or v >= row["min"]) and (row.get("max") is None or v <= row["max"])


def table(runs):
    out = ["| Row | Limit | Unit | " + " | ".join(CORNERS) + " | Netlist | Status |",
           "|---" * (len(CORNERS) + 5) + "|"]
    for conf in CONFIGS:
        vpath = os.path.join(runs, conf, "spec", "values.csv")
        if not os.path.exists(vpath):
            raise SystemExit(f"results: no {vpath}")
        vals = values_of(vpath)
        for row in rows_of(os.path.join("signoff", f"{conf}.toml")):
            got = {}
            for v in vals:
                if v["row"] == row["name"] and v["value"] not in ("", "nan"):
                    c = v["where"].split()[0].rstrip(",")
                    got.setdefault(c, []).append(float(v["value"]))
            cells, ok = [], True
            for c in CORNERS:
                if c in got:
                    w = worst(row, got[c])
                    ok &= meets(row, w)
                    cells.append(fmt(w))
                else:
                    cells.append("")
            bench = row["figure"].split(".")[0]
            net = NETLIST.get(row["figure"], NETLIST.get(bench, NETLIST_DEFAULT))
            if conf == "aitrx_schematic":
                net = "schematic"
            elif conf != "aitrx":
                net = f"{conf}, extracted"
            status = "not measured" if not got else "met" if ok else "missed"
            if row.get("stretch"):
                status += " (stretch)"
            name = row["name"] if conf == "aitrx" else f"{conf}: {row['name']}"
            out.append(f"| {name} | {limit(row)} | {row.get('unit', '')} | "
                       + " | ".join(cells) + f" | {net} | {status} |")
    return "\n".join(out)


def model_table(runs):
    figs = {}
    for c in CORNERS:
        p = os.path.join(runs, "aitrx", "spec", "model", c, "command.log")
        if not os.path.exists(p):
            raise SystemExit(f"results: no {p}")
        f = {}
        with open(p) as fh:
            for line in fh:
                parts = line.split(" = ")
                if len(parts) == 2:
                    try:
                        f[parts[0].strip()] = float(parts[1])
                    except ValueError:
                        pass
        figs[c] = f
    out = ["| Figure | " + " | ".join(CORNERS) + " |", "|---" * (len(CORNERS) + 1) + "|"]
    for label, names, scale, form in MODEL_FIGURES:
        cells = []
        for c in CORNERS:
            missing = [n for n in names if n not in figs[c]]
            if missing:
                raise SystemExit(f"results: model at {c}: no {', '.join(missing)}")
            cells.append(form.format(*(figs[c][n] * scale for n in names)))
        out.append(f"| {label} | " + " | ".join(cells) + " |")
    return "\n".join(out)


def main(argv):
    ap = argparse.ArgumentParser()
    ap.add_argument("--run", required=True)
    ap.add_argument("--runs", default="build/signoff")
    ap.add_argument("files", nargs="+")
    a = ap.parse_args(argv)
    note = f"Generated by doc/results.py from {a.run}; do not edit by hand."
    text = f"{BEGIN}\n{note}\n\n{table(a.runs)}\n{END}"
    for p in a.files:
        with open(p) as f:
            s = f.read()
        if BEGIN not in s or END not in s:
            raise SystemExit(f"results: {p} has no results markers")
        s = s[:s.index(BEGIN)] + text + s[s.index(END) + len(END):]
        if MBEGIN in s and MEND in s:
            mtext = f"{MBEGIN}\n{note}\n\n{model_table(a.runs)}\n{MEND}"
            s = s[:s.index(MBEGIN)] + mtext + s[s.index(MEND) + len(MEND):]
        with open(p, "w") as f:
            f.write(s)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

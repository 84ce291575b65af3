"""DC current density of the drawn blocks' wires and vias, against the kit's limits.

    python3 -m aitrx.density      a command bench of signoff (SIGNOFF_DIR, SIGNOFF_HEADER,
                                  SIGNOFF_CORNER set), from the project root

The layout script writes build/gds/CELL.wires.json: every Metal1 stub, Metal2 track,
Metal3 spine and Via1/Via2 array with its width or via count and the schematic devices
whose current it carries (instance, share). The macro's file (aitrx_rx) holds the supply
wiring between blocks, up to TopMetal2, and names each device's block: (cell, instance,
share). We take each device's current from the
receiver's schematic at rest at the corner, once with the comparator held in each state
(each judged on its own), with 55 uA of bias (the
largest it is signed off at); the extraction is C only, so the extracted receiver has
the same currents. Limits are the kit's DC current density (technology LEF): Metal1
1 mA/um, Metal2 to Metal5 2 mA/um, TopMetal1 15 and TopMetal2 16 mA/um; 0.4 mA a via
up to Via4, 1.4 mA a TopVia1 and 10 mA a TopVia2.

Prints, for each net and layer, the wire or via array nearest its limit (its width or
via count and its current), then "worst_ratio = x": the largest current over its limit
on the supplies and tails (vdd, vss, tl, s1, s2, ptop), the nets the layout sizes for
current. Signal nets are printed and marked, not judged.
Refused, with a non-zero exit: no wires file, a device with no current from ngspice, an
ngspice failure.
"""
import glob
import json
import os
import re
import subprocess
import sys
from collections import defaultdict

from .measure import MeasureError

# the blocks' instances in cells/aitrx_rx.spice
INSTANCE = {"aitrx_term": "xterm", "aitrx_bias": "xbias", "aitrx_pa1": "xpa1", "aitrx_pa2": "xpa2",
            "aitrx_inj": "xinj", "aitrx_comp": "xcmp", "aitrx_buf": "xbuf"}
LIMIT_MA_PER_UM = {"Metal1": 1.0, "Metal2": 2.0, "Metal3": 2.0, "Metal4": 2.0, "Metal5": 2.0,
                   "TopMetal1": 15.0, "TopMetal2": 16.0}
LIMIT_MA_PER_VIA = {"Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4, "TopVia1": 1.4, "TopVia2": 10.0}
# supplies and tails: the nets whose wires the layout sizes for current; the others are printed
JUDGED = {"vdd", "vss", "tl", "s1", "s2", "ptop"}
IBIAS_UA = 55


def read_wires(paths):
    cells = {}
    for path in paths:
        with open(path) as f:
            data = json.load(f)
        cells[data["cell"]] = data["wires"]
    if not cells:
        raise MeasureError("no wires file: run make layout first")
    return cells


def load(cell, entry):
    """A wire's load as ((cell, instance), share): (instance, share) in its own cell, or
    (cell, instance, share) in a block of the macro."""
    if len(entry) == 3:
        return (entry[0], entry[1]), entry[2]
    return (cell, entry[0]), entry[1]


def devices(cells):
    """Every (cell, instance) whose current a wire carries, sorted."""
    return sorted({load(cell, x)[0] for cell, wires in cells.items() for w in wires for x in w["loads"]})


def op_deck(devs, kinds, header, root, state):
    """state +1 or -1: the comparator started high or low by an .ic and left 3 ns to settle
    with no input, so its latch holds that state (a symmetric latch's operating point is
    otherwise its metastable one). Currents are read at the end."""
    high, low = ("{vdd-0.2}", "{vdd-0.87}") if state > 0 else ("{vdd-0.87}", "{vdd-0.2}")
    lines = [f"* current density: the receiver at rest, comparator state {state:+d}",
             f".include {header}"]
    for path in sorted(glob.glob(os.path.join(root, "cells", "aitrx_*.spice"))):
        lines.append(f".include {path}")
    lines += ["vdd vdd 0 {vdd}",
              f"ib vdd ibias {IBIAS_UA}u",
              "xrx coilp coiln rxd ibias vdd 0 0 0 0 0 0 0 0 vdd 0 aitrx_rx",
              f".ic v(xrx.cp)={high} v(xrx.cn)={low}"]
    probes = []
    for cell, inst in devs:
        path = f"xrx.{INSTANCE[cell]}.{inst}"
        kind = kinds[(cell, inst)]
        probes.append(f"@n.{path}.nr1[ibody]" if kind == "rppd" else f"@n.{path}.n{kind}[ids]")
    lines += [".control", "set num_threads=1", "save " + " ".join(probes), "tran 10p 3n",
              "let last = length(time) - 1"]
    for k, ((cell, inst), probe) in enumerate(zip(devs, probes)):
        lines += [f"let i{k} = abs({probe}[last])", f'echo "current {cell} {inst} $&i{k}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def device_kinds(devs, root):
    """Each device's model from its cell's schematic: rppd, sg13_lv_nmos or sg13_lv_pmos."""
    kinds = {}
    for cell, inst in devs:
        # a device inside a subcircuit is named by its path (xbp4.xns): its line holds the last part
        leaf = inst.split(".")[-1]
        with open(os.path.join(root, "cells", f"{cell}.spice")) as f:
            for line in f:
                word = line.split()
                if word and word[0].lower() == leaf.lower():
                    model = next((m for m in word if m in ("rppd", "sg13_lv_nmos", "sg13_lv_pmos")), None)
                    if model:
                        kinds[(cell, inst)] = model
        if (cell, inst) not in kinds:
            raise MeasureError(f"{cell}: no device {inst} in its schematic")
    return kinds


def parse_currents(text, devs):
    cur = {}
    for m in re.finditer(r"^current (\S+) (\S+) (\S+)\s*$", text, re.M):
        try:
            cur[(m.group(1), m.group(2))] = float(m.group(3)) * 1e3     # mA
        except ValueError:
            raise MeasureError(f"unparsed current: {m.group(0)}") from None
    missing = [d for d in devs if d not in cur]
    if missing:
        raise MeasureError(f"no operating-point current for {missing[:3]}")
    return cur


def judge(cells, cur):
    """Per (cell, net, layer): the wire or via array nearest its limit (size, current, ratio);
    and the worst over the judged nets."""
    table = {}
    worst = (0.0, None)
    for cell, wires in cells.items():
        for w in wires:
            i = sum(share * cur[dev] for dev, share in (load(cell, x) for x in w["loads"]))
            checks = []
            if w["layer"]:
                checks.append((w["layer"], w["width"], i / w["width"] / LIMIT_MA_PER_UM[w["layer"]]))
            if w["via"]:
                checks.append((w["via"], w["vias"], i / w["vias"] / LIMIT_MA_PER_VIA[w["via"]]))
            for layer, size, ratio in checks:
                key = (cell, w["net"], layer)
                if key not in table or ratio > table[key][2]:
                    table[key] = (size, i, ratio)
                if w["net"] in JUDGED and ratio > worst[0]:
                    worst = (ratio, (cell, w["net"], layer, size, i, w["at"]))
    return table, worst


def main():
    root = os.getcwd()
    run = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    if not run or not header:
        raise SystemExit("aitrx.density: run me from signoff (SIGNOFF_DIR, SIGNOFF_HEADER unset)")
    try:
        cells = read_wires(sorted(glob.glob(os.path.join(root, "build", "gds", "*.wires.json"))))
        devs = devices(cells)
        kinds = device_kinds(devs, root)
        table, worst = {}, (0.0, None)
        for state in (1, -1):
            name = f"density_{'high' if state > 0 else 'low'}"
            deck = os.path.join(run, f"{name}.sp")
            with open(deck, "w") as f:
                f.write(op_deck(devs, kinds, header, root, state))
            done = subprocess.run(["ngspice", "-b", deck], cwd=run, capture_output=True, text=True, timeout=600)
            with open(os.path.join(run, f"{name}.log"), "w") as f:
                f.write(done.stdout + done.stderr)
            if done.returncode != 0 or re.search(r"^Error", done.stdout + done.stderr, re.M):
                raise MeasureError(f"ngspice failed on {deck} (see {name}.log)")
            part, bad = judge(cells, parse_currents(done.stdout, devs))
            for key, row in part.items():
                if key not in table or row[2] > table[key][2]:
                    table[key] = row
            worst = max(worst, bad, key=lambda w: w[0])
    except (MeasureError, OSError, KeyError, ValueError) as e:
        print(f"aitrx.density: {e}", file=sys.stderr)
        return 1
    print(f"{'cell':11} {'net':6} {'layer':9} {'width':>11} {'mA':>7} {'of limit':>8}")
    for (cell, net, layer), (size, i, ratio) in sorted(table.items()):
        if i > 0:
            unit = "vias" if "Via" in layer else "um"
            mark = "" if net in JUDGED else "  (not judged)"
            print(f"{cell:11} {net:6} {layer:9} {size:6g} {unit:4} {i:7.3f} {100 * ratio:7.0f}%{mark}")
    ratio, where = worst
    if where:
        print(f"worst: {where[0]} {where[1]} {where[2]} ({where[3]:g}) carries {where[4]:.3f} mA at {where[5]}")
    print(f"worst_ratio = {ratio:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

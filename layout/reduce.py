"""The macro's extracted netlist with the injector's parallel fingers merged.

    python3 layout/reduce.py IN OUT

IN is Magic's flat extraction of aitrx_rx (signoff extract). Magic gives every finger its
own instance, and the injector's 62 unit cells make three quarters of the macro's MOS, idle
in every bench but the self-test. Fingers of the injector with the same nets, model, w and
l become one instance with m = their count, their junction areas and perimeters averaged
(a finger read with drain and source the other way round is turned first), so the totals
are Magic's. Devices whose every terminal is one net are dropped, as LVS drops them.
Every capacitor, resistor and every other block's device is kept as extracted.
"""
import re
import sys
from collections import OrderedDict

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
INJECTOR = re.compile(r"^(xinj_|inj_)|^test_en$")
UNIT = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def value(text):
    m = re.fullmatch(r"([-+0-9.eE]+?)([fpnum]?)", text)
    if not m:
        raise ValueError(f"unparsed value {text}")
    return float(m.group(1)) * UNIT[m.group(2)]


def reduce(lines):
    out, groups = [], OrderedDict()
    kept = dropped = merged = 0
    for line in lines:
        word = line.split()
        if not word or word[0][0] not in "xX":
            out.append(line.rstrip("\n"))
            continue
        model = next((w for w in word if w in MOS or w in ("cap_cmim", "rppd")), None)
        if model is None:
            raise ValueError(f"unknown device: {line.strip()}")
        at = word.index(model)
        nets = word[1:at]
        if len(set(nets)) == 1:
            dropped += 1
            continue
        if model not in MOS or not any(INJECTOR.search(n) for n in nets):
            out.append(line.rstrip("\n"))
            kept += 1
            continue
        params = OrderedDict(w.split("=", 1) for w in word[at + 1:])
        d, g, s, b = nets
        if s < d:
            d, s = s, d
            params["ad"], params["as"] = params["as"], params["ad"]
            params["pd"], params["ps"] = params["ps"], params["pd"]
        key = (model, d, g, s, b, params["w"], params["l"])
        if key in groups:
            merged += 1
        else:
            groups[key] = (len(out), word[0], [])
            out.append(None)
        groups[key][2].append(params)
    for (model, d, g, s, b, w, l), (slot, name, fingers) in groups.items():
        k = len(fingers)
        params = OrderedDict(fingers[0])
        for p in ("ad", "as", "pd", "ps"):
            params[p] = f"{sum(value(f[p]) for f in fingers) / k:.6g}"
        params["m"] = str(k)
        out[slot] = " ".join([name, d, g, s, b, model] + [f"{p}={v}" for p, v in params.items()])
    return out, kept, dropped, merged, len(groups)


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: reduce.py IN OUT")
    with open(sys.argv[1]) as f:
        out, kept, dropped, merged, groups = reduce(f.readlines())
    out.insert(0, f"* reduced by layout/reduce.py from {sys.argv[1]}")
    with open(sys.argv[2], "w") as f:
        f.write("\n".join(out) + "\n")
    print(f"{sys.argv[2]}: {kept} devices kept, {groups} injector MOS from {groups + merged} fingers, "
          f"{dropped} shorted dummies dropped")


if __name__ == "__main__":
    main()

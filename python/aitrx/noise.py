"""Shares of the front end's output noise, from the fe_noise bench.

    python3 -m aitrx.noise [DIR]

DIR defaults to $SIGNOFF_DIR. It holds fe_noise_terms.txt (the deck's `print all`
of ngspice's integrated-noise plot: `onoise_total_DEVICE = value`, V rms over the
band, one line per device and per noise term of each device) and cells.spice (the
netlists that ran, schematic or extracted). The terms add up to ngspice's total
and are used; a device's own line is used only where it has no terms (for the
kit's OSDI devices it reads 4 to 10% above the sum of its terms). A name listed
twice (the OSDI flicker term, once as zero) adds in power. Each device's power is given to a
group: the coil's series loss, the termination, PA1's pair, PA1's loads, the rest of
PA1 (degeneration, cascode, tail), PA2, and the rest (bias, injector). PA1's devices
are told apart by their nets in aitrx_pa1, so extracted netlists with renumbered
devices sort as the schematic does. Figures are printed as "name = value" in
percent of the output noise power over the band. Exits non-zero on a missing or
unparsed file, a device of PA1 not found in its netlist, or groups that do not add
up to ngspice's total within 2%.
"""
import os
import sys

PREFIX = "onoise_total"
GROUPS = ["coil", "term", "pa1_pair", "pa1_load", "pa1_rest", "pa2", "rest"]


class NoiseError(Exception):
    pass


def read_terms(path):
    """{device or term: V rms} and ngspice's onoise_total from a `print all` listing."""
    total = None
    terms = {}
    try:
        f = open(path)
    except OSError as e:
        raise NoiseError(f"cannot read {path}: {e}") from e
    with f:
        for line in f:
            line = line.strip()
            if not line:
                continue
            if " = " not in line:
                raise NoiseError(f"{path}: unparsed line {line!r}")
            name, val = line.rsplit(" = ", 1)
            name = name.strip().lower()
            try:
                v = float(val)
            except ValueError as e:
                raise NoiseError(f"{path}: unparsed value in {line!r}") from e
            if name == PREFIX:
                total = v
            elif name.startswith(PREFIX + "_"):
                key = name[len(PREFIX) + 1:]
                terms[key] = (terms.get(key, 0.0) ** 2 + v * v) ** 0.5
    if total is None or not terms:
        raise NoiseError(f"{path}: no {PREFIX} lines")
    return total, terms


def devices(terms):
    """{device: power in V2}: the sum of its terms' powers (names that extend the
    device's name by '_'), or its own line's where it has none."""
    names = set(terms)

    def owner(n):
        parts = n.split("_")
        for k in range(1, len(parts)):
            head = "_".join(parts[:k])
            if head in names:
                return head
        return None

    power = {}
    has_terms = set()
    for n in names:
        o = owner(n)
        if o is None:
            power.setdefault(n, 0.0)
            continue
        has_terms.add(o)
        if any(m != n and m.startswith(n + "_") for m in names):
            continue
        power[o] = power.get(o, 0.0) + terms[n] ** 2
    for n in power:
        if n not in has_terms:
            power[n] = terms[n] ** 2
    return power


def read_subckt(path, name):
    """{instance: (nodes, model)} of one .subckt in a SPICE file, lowercase."""
    try:
        with open(path) as f:
            lines = f.read().lower().splitlines()
    except OSError as e:
        raise NoiseError(f"cannot read {path}: {e}") from e
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    body = None
    for line in joined:
        tok = line.split()
        if not tok:
            continue
        if tok[0] == ".subckt" and len(tok) > 1 and tok[1] == name:
            body = {}
            continue
        if body is None:
            continue
        if tok[0] == ".ends":
            return body
        if tok[0].startswith("*"):
            continue
        pos = [t for t in tok[1:] if "=" not in t]
        if len(pos) < 2:
            raise NoiseError(f"{path}: unparsed line in {name}: {line!r}")
        body[tok[0]] = (pos[:-1], pos[-1])
    raise NoiseError(f"{path}: no subckt {name}")


def pa1_role(nodes, model):
    """pair, load or rest, from the nets of a device in aitrx_pa1."""
    if model == "rppd":
        return "pa1_load" if "vdd" in nodes[:2] else "pa1_rest"
    if model.startswith("sg13_lv_") and len(nodes) >= 4:
        return "pa1_pair" if nodes[1] in ("inp", "inn") else "pa1_rest"
    return "pa1_rest"


def group(device, pa1):
    """The group of an ngspice noise device name such as n.xpa1.x9.nr1 or rrx."""
    parts = device.split(".")
    if len(parts) < 3:
        return "coil" if device == "rrx" else "rest"
    block = parts[1]
    if block == "xterm":
        return "term"
    if block == "xpa2":
        return "pa2"
    if block != "xpa1":
        return "rest"
    inst = parts[2]
    if len(parts) == 3:
        return "pa1_rest"
    if inst not in pa1:
        raise NoiseError(f"{device}: instance {inst} not in aitrx_pa1")
    return pa1_role(*pa1[inst])


def shares(total, devs, pa1):
    power = {g: 0.0 for g in GROUPS}
    for d, p in devs.items():
        power[group(d, pa1)] += p
    s = sum(power.values())
    if total <= 0 or abs(s - total * total) > 0.02 * total * total:
        raise NoiseError(f"device powers add to {s:.4g} V2, ngspice's total is {total * total:.4g} V2")
    return {f"share_{g}_pct": 100.0 * power[g] / s for g in GROUPS}


def main(argv):
    d = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not d:
        print("aitrx.noise: no folder and no SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        total, terms = read_terms(os.path.join(d, "fe_noise_terms.txt"))
        pa1 = read_subckt(os.path.join(d, "cells.spice"), "aitrx_pa1")
        fig = shares(total, devices(terms), pa1)
    except NoiseError as e:
        print(f"aitrx.noise: {e}", file=sys.stderr)
        return 1
    for k, v in fig.items():
        print(f"{k} = {v:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

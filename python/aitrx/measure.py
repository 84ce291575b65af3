"""Measurements of the aitrx benches, from ngspice raw files.

    python3 -m aitrx.measure rx   [DIR]   bit errors, delay, width spread, supply, energy
    python3 -m aitrx.measure hyst [DIR]   trip points, hysteresis, offset, hold margin
    python3 -m aitrx.measure wake [DIR]   woken bits, vbn's settling

DIR defaults to $SIGNOFF_DIR, the run folder that signoff gives a post script.
DIR holds the bench's raw file (rx.raw, hyst.raw, wake.raw) and its meta file
(lines of name=value that the deck echoes). Figures are printed as
"name = value". A measurement that cannot be made raises MeasureError and the
command exits non-zero: a truncated file, a missing signal, a pattern that the
meta file does not name, fewer bits compared than the pattern judges, a pulse
with no output crossing (delay, width), trip points in the wrong order or
outside the ramp's slow windows. A missed pulse is a bit error, not a refusal: the
bit errors are printed before delay and width refuse.
"""
import os
import struct
import sys

import numpy as np

from . import prbs


class MeasureError(Exception):
    pass


# ---------------------------------------------------------------- raw files

def read_raw(path):
    """Read an ngspice raw file (binary or ascii, real, one plot) into {name: array}."""
    try:
        with open(path, "rb") as f:
            data = f.read()
    except OSError as e:
        raise MeasureError(f"cannot read {path}: {e}") from e
    header = {}
    names = []
    pos = 0
    mode = None
    while True:
        end = data.find(b"\n", pos)
        if end < 0:
            raise MeasureError(f"{path}: header ends early")
        line = data[pos:end].decode("latin-1").rstrip("\r")
        pos = end + 1
        if line.startswith("Binary:"):
            mode = "binary"
            break
        if line.startswith("Values:"):
            mode = "ascii"
            break
        if line.startswith("Variables:"):
            nvar = int(header.get("No. Variables", "0"))
            for _ in range(nvar):
                end = data.find(b"\n", pos)
                if end < 0:
                    raise MeasureError(f"{path}: variable list ends early")
                parts = data[pos:end].decode("latin-1").split()
                pos = end + 1
                if len(parts) < 3:
                    raise MeasureError(f"{path}: unreadable variable line {parts}")
                names.append(parts[1].lower())
            continue
        if ":" in line:
            key, val = line.split(":", 1)
            header[key.strip()] = val.strip()
    if "complex" in header.get("Flags", ""):
        raise MeasureError(f"{path}: complex data is not read here")
    try:
        nvar = int(header["No. Variables"])
        npts = int(header["No. Points"])
    except (KeyError, ValueError) as e:
        raise MeasureError(f"{path}: header lacks variable or point count") from e
    if nvar != len(names) or nvar == 0 or npts == 0:
        raise MeasureError(f"{path}: {len(names)} variables listed, {nvar} declared, {npts} points")
    if mode == "binary":
        need = 8 * nvar * npts
        body = data[pos:pos + need]
        if len(body) < need:
            raise MeasureError(f"{path}: truncated, {len(body)} of {need} data bytes")
        arr = np.frombuffer(body, dtype="<f8").reshape(npts, nvar)
    elif mode == "ascii":
        tokens = data[pos:].decode("latin-1").split()
        vals = []
        i = 0
        for _ in range(npts):
            if i + nvar + 1 > len(tokens):
                raise MeasureError(f"{path}: truncated, {len(vals)} of {npts} points")
            vals.append([float(x.split(",")[0]) for x in tokens[i + 1:i + 1 + nvar]])
            i += nvar + 1
        arr = np.array(vals)
    else:
        raise MeasureError(f"{path}: no data section")
    out = {n: arr[:, j].copy() for j, n in enumerate(names)}
    t = out.get("time")
    if t is not None and np.any(np.diff(t) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return out


def read_meta(path):
    meta = {}
    try:
        with open(path) as f:
            for line in f:
                line = line.strip()
                if not line:
                    continue
                if "=" not in line:
                    raise MeasureError(f"{path}: unparsed line {line!r}")
                k, v = line.split("=", 1)
                meta[k.strip()] = float(v)
    except OSError as e:
        raise MeasureError(f"cannot read {path}: {e}") from e
    return meta


def signal(raw, *names):
    for n in names:
        if n.lower() in raw:
            return raw[n.lower()]
    raise MeasureError(f"none of {names} in the raw file")


# ---------------------------------------------------------------- crossings

def crossings(t, v, level):
    """Times and directions (+1 rising, -1 falling) where v crosses level, interpolated."""
    above = v > level
    idx = np.nonzero(above[1:] != above[:-1])[0]
    times = []
    dirs = []
    for i in idx:
        v0, v1 = v[i], v[i + 1]
        f = (level - v0) / (v1 - v0) if v1 != v0 else 0.0
        times.append(t[i] + f * (t[i + 1] - t[i]))
        dirs.append(1 if v1 > v0 else -1)
    return np.array(times), np.array(dirs, dtype=int)


def interp(t, v, at):
    return float(np.interp(at, t, v))


# ---------------------------------------------------------------- rx

def data_edges(bits, t0, ui, idle=0):
    """(bit index, time, direction) of each data transition; bit k starts at t0 + k*ui."""
    edges = []
    prev = idle
    for k, b in enumerate(bits):
        if b != prev:
            edges.append((k, t0 + k * ui, 1 if b > prev else -1))
        prev = b
    return edges


def latency(ct, cd, edges, ui, lead):
    """Data edge to the first rxd crossing of its sign, the median over the lead-in's
    edges; ui/2, with a note, when none crossed."""
    lats = []
    for k, te, d in edges:
        if k >= lead:
            break
        nxt = [x for x, dd in zip(ct, cd) if x > te and dd == d and x < te + 3 * ui]
        if nxt:
            lats.append(nxt[0] - te)
    if lats:
        return float(np.median(lats)), []
    return 0.5 * ui, ["no output crossing in the lead-in: latency taken as ui/2"]


def bit_errors(t, rxd, bits, t0, ui, th, lat, first, last):
    """rxd at the centres of bits first to last - 1, delayed by the latency, against
    the bits; and rxd's crossings of th between each sample point and the one before,
    beyond the one crossing that a change of the sampled level needs. Such an extra
    crossing (a runt between two samples, a double toggle at an edge) counts as a bit
    error too. Returns (sampled errors, extra crossings, bits compared); bits past the
    run's end are not compared."""
    k = np.arange(first - 1, last)
    ts = t0 + (k + 0.5) * ui + lat
    k, ts = k[ts <= t[-1]], ts[ts <= t[-1]]
    got = (np.interp(ts, t, rxd) > th).astype(int)
    judged = k >= first
    sampled = int(np.sum(got[judged] != np.asarray(bits)[k[judged]]))
    ct, _ = crossings(t, rxd, th)
    n = np.searchsorted(ct, ts[1:], "right") - np.searchsorted(ct, ts[:-1], "right")
    extra = int(np.sum(np.maximum(0, n - np.abs(np.diff(got)))))
    return sampled, extra, int(np.sum(judged))


def rx_figures(t, vin, rxd, bits, t0, ui, vdd, lead=prbs.LEAD_IN, judged=prbs.JUDGED,
               ivdd=None, rate_gbps=None, vcmp_in=None, vcmp_out=None, first_may_hold=False):
    """Figures of one rx run. bits: lead-in then judged bits; rxd should follow them.
    vcmp_in, vcmp_out: the comparator's differential input and output, for the stage
    arrivals (largest over the judged edges, from the coil pulse's peak).
    first_may_hold: the first judged edge may find rxd already at its new level (a woken
    comparator holds either state until the first transition); it is then not timed."""
    if len(bits) < lead + judged:
        raise MeasureError("fewer bits than lead-in plus judged")
    th = vdd / 2
    ct, cd = crossings(t, rxd, th)
    edges = data_edges(bits, t0, ui)
    lat, notes = latency(ct, cd, edges, ui, lead)
    sampled, extra, compared = bit_errors(t, rxd, bits, t0, ui, th, lat, lead, lead + judged)
    if compared < judged:
        raise MeasureError(f"only {compared} of {judged} bits could be compared")
    fig = {"bit_errors": sampled + extra, "sampled_errors": sampled, "extra_crossings": extra,
           "latency_ps": lat * 1e12}
    # supply over the judged bits
    t_a, t_b = t0 + lead * ui, t0 + (lead + judged) * ui
    if ivdd is not None:
        m = (t >= t_a) & (t <= t_b)
        # trapezoidal mean of the current drawn from the supply
        tt, ii = t[m], ivdd[m]
        i_avg = float(np.sum(0.5 * (ii[1:] + ii[:-1]) * np.diff(tt)) / (tt[-1] - tt[0]))
        fig["supply_ma"] = i_avg * 1e3
        if rate_gbps:
            fig["energy_pj_per_bit"] = vdd * i_avg * 1e3 / rate_gbps
    # per-edge pulse peak and its output crossing (judged edges only)
    judged_edges = [(k, te, d) for k, te, d in edges if lead <= k < lead + judged]
    peaks = []
    delays = {1: [], -1: []}
    cross_of = []
    peak_at = []
    for k, te, d in judged_edges:
        m = (t >= te) & (t <= te + ui)
        if not np.any(m):
            raise MeasureError(f"no samples after the edge of bit {k}")
        seg = d * vin[m]
        j = int(np.argmax(seg))
        tp = t[m][j]
        peak_at.append(tp)
        peaks.append((d, float(seg[j])))
        hit = [x for x, dd in zip(ct, cd) if dd == d and te < x <= te + lat + ui / 2]
        cross_of.append(hit[0] if hit else None)
        if hit:
            delays[d].append(hit[0] - tp)
    pos = [p for d, p in peaks if d > 0]
    neg = [p for d, p in peaks if d < 0]
    if pos and neg:
        fig["pulse_min_mv"] = min(min(pos), min(neg)) * 1e3
    if first_may_hold and judged_edges and cross_of[0] is None:
        k, te, d = judged_edges[0]
        if (interp(t, rxd, te) > th) == (d > 0):
            notes = notes + [f"rxd was already at the level of bit {k}'s edge: that edge is not timed"]
            judged_edges, cross_of, peak_at = judged_edges[1:], cross_of[1:], peak_at[1:]
    missing = [k for (k, _, _), c in zip(judged_edges, cross_of) if c is None]
    fig["_notes"] = notes
    if missing:
        fig["_refused"] = (f"{len(missing)} pulses with no output crossing (bits {missing[:8]}): "
                           "delay and width are not measured")
        return fig
    fig["delay_rise_ps"] = max(delays[1]) * 1e12
    fig["delay_fall_ps"] = max(delays[-1]) * 1e12
    fig["delay_ps"] = max(fig["delay_rise_ps"], fig["delay_fall_ps"])
    fig["delay_mean_ps"] = float(np.mean(delays[1] + delays[-1])) * 1e12
    if vcmp_in is not None and vcmp_out is not None:
        oct_, ocd = crossings(t, vcmp_out, 0.0)
        pa2, cmp_ = [], []
        for (k, te, d), c, tp in zip(judged_edges, cross_of, peak_at):
            m = (t >= te) & (t <= te + ui)
            pa2.append(t[m][int(np.argmax(d * vcmp_in[m]))] - tp)
            hit = [x for x, dd in zip(oct_, ocd) if dd == d and te < x <= c]
            if not hit:
                raise MeasureError(f"bit {k}: rxd crossed with no comparator crossing before it")
            cmp_.append(hit[-1] - tp)
        fig["arrival_pa2_ps"] = max(pa2) * 1e12
        fig["arrival_cmp_ps"] = max(cmp_) * 1e12
    # width spread: each run between two judged edges, width minus n*ui
    dev = []
    for (k1, _, _), (k2, _, _), c1, c2 in zip(judged_edges, judged_edges[1:], cross_of, cross_of[1:]):
        dev.append((c2 - c1) - (k2 - k1) * ui)
    fig["width_spread_ps"] = (max(dev) - min(dev)) * 1e12
    return fig


def rx_pattern(meta):
    """The rx deck's bits (lead-in first) and judged count, from the pattern its meta file
    names: the whole PRBS-7 period (127), or the mismatch bench's shorter pattern (33). The
    deck's bit count must be the pattern's."""
    pattern = meta.get("pattern")
    if pattern == prbs.JUDGED:
        bits = prbs.bench_bits()
    elif pattern == prbs.SHORT_JUDGED:
        bits = prbs.short_bits()
    else:
        raise MeasureError(f"the meta file names no known pattern (pattern = {pattern})")
    if meta.get("nbits") != len(bits):
        raise MeasureError(f"pattern {pattern:g} has {len(bits)} bits, the deck ran {meta.get('nbits')}")
    return bits, int(pattern)


# ---------------------------------------------------------------- wake

def wake_figures(t, vin, rxd, en, vbn, bits, t0, ui, vdd, t_off, t_on, vcmp_in=None, vcmp_out=None):
    """Figures of one wake run: the woken bits as rx_figures judges them, sampled with the
    lead-in's (steady) latency, and vbn's settling from en rising to within 1% of its value
    before en fell. bits: one a slot from t0, the woken ones from prbs.WAKE_FIRST on. The
    comparator wakes in either state, so the first woken edge is timed only where it
    moves rxd."""
    first = prbs.WAKE_FIRST
    if t[-1] < t0 + (first + prbs.WAKE_BITS) * ui:
        raise MeasureError(f"the run ends at {t[-1] * 1e9:.1f} ns, before the last woken bit")
    ec, ed = crossings(t, en, vdd / 2)
    if len(ec) != 2 or list(ed) != [-1, 1] or abs(ec[0] - t_off) > ui or abs(ec[1] - t_on) > ui:
        raise MeasureError(f"en does not fall near {t_off * 1e9:.1f} ns and rise near {t_on * 1e9:.1f} ns")
    steady = interp(t, vbn, ec[0] - 0.5e-9)
    w = (t >= ec[1]) & (t <= t0 + first * ui)
    away = np.nonzero(np.abs(vbn[w] - steady) > 0.01 * abs(steady))[0]
    notes = []
    if len(away) and away[-1] == np.count_nonzero(w) - 1:
        notes.append("vbn not within 1% of its steady value by the first woken bit")
    fig = {"vbn_settle_ns": ((t[w][away[-1]] if len(away) else ec[1]) - ec[1]) * 1e9}
    woken = rx_figures(t, vin, rxd, bits, t0, ui, vdd, lead=first, judged=len(bits) - first,
                       vcmp_in=vcmp_in, vcmp_out=vcmp_out, first_may_hold=True)
    woken["_notes"] = notes + woken.get("_notes", [])
    fig.update(woken)
    return fig


# ---------------------------------------------------------------- hyst

# a trip must fall this long after its slow window opens, so that no fast ramp before
# the window leads it
WINDOW_SETTLE = 5e-9


def hyst_figures(t, vin, rxd, vdd, windows=None, ordered=True):
    """Trip points from a slow ramp up and down (either order), read at the receiver input.
    windows: ((t_up0, t_up1), (t_dn0, t_dn1)), the ramp's slow spans; a rising output
    crossing must fall in the first, a falling one in the second, each at least
    WINDOW_SETTLE after it opens. ordered=False reads a high trip below the low one as a
    negative hysteresis (a model with none) instead of refusing it."""
    ct, cd = crossings(t, rxd, vdd / 2)
    ups = [x for x, d in zip(ct, cd) if d > 0]
    downs = [x for x, d in zip(ct, cd) if d < 0]
    if len(ups) != 1 or len(downs) != 1:
        raise MeasureError(f"expected one rising and one falling output crossing, "
                           f"got {len(ups)} and {len(downs)}")
    if windows is not None:
        for name, x, (w0, w1) in (("rising", ups[0], windows[0]), ("falling", downs[0], windows[1])):
            if not w0 + WINDOW_SETTLE <= x <= w1:
                raise MeasureError(f"the {name} output crossing at {x * 1e9:.1f} ns is outside its slow "
                                   f"window, {(w0 + WINDOW_SETTLE) * 1e9:.1f} to {w1 * 1e9:.1f} ns")
    hi = interp(t, vin, ups[0])
    lo = interp(t, vin, downs[0])
    if ordered and not hi > lo:
        raise MeasureError(f"trip points in the wrong order: high {hi * 1e3:.2f} mV, "
                           f"low {lo * 1e3:.2f} mV")
    return {
        "trip_hi_mv": hi * 1e3,
        "trip_lo_mv": lo * 1e3,
        "hysteresis_mv": (hi - lo) * 1e3,
        "offset_mv": (hi + lo) / 2 * 1e3,
        "hold_margin_mv": min(hi, -lo) * 1e3,
    }


# ---------------------------------------------------------------- selftest

LSB_MV = 3.0


def selftest_figures(code_rise, code_fall, hyst_ramp_mv, lsb_mv=LSB_MV):
    """Self-test hysteresis from the two trip codes against the ramp-measured one."""
    for c in (code_rise, code_fall):
        if not (0 <= c <= 31) or int(c) != c:
            raise MeasureError(f"code {c} is not a 5-bit code")
    hyst_st = (code_rise + code_fall - 1) * lsb_mv
    return {
        "code_rise": int(code_rise),
        "code_fall": int(code_fall),
        "hyst_selftest_mv": hyst_st,
        "hyst_ramp_mv": hyst_ramp_mv,
        "hyst_error_lsb": abs(hyst_st - hyst_ramp_mv) / lsb_mv,
    }


# ---------------------------------------------------------------- command line

def print_figures(fig):
    for k, v in fig.items():
        if k.startswith("_"):
            continue
        if isinstance(v, (int, np.integer)):
            print(f"{k} = {int(v)}")
        else:
            print(f"{k} = {v:.4f}")


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in ("rx", "hyst", "wake"):
        print(__doc__, file=sys.stderr)
        return 2
    bench = argv[1]
    d = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", "")
    if not d:
        print("measure: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        meta = read_meta(os.path.join(d, f"{bench}.meta"))
        raw = read_raw(os.path.join(d, f"{bench}.raw"))
        t = signal(raw, "time")
        vin = signal(raw, "v(coilp)") - signal(raw, "v(coiln)")
        rxd = signal(raw, "v(rxd)")
        if bench == "rx":
            ivdd = -signal(raw, "i(vdd)", "vdd#branch")
            vci = signal(raw, "v(xdut.p2p)") - signal(raw, "v(xdut.p2n)")
            vco = signal(raw, "v(xdut.cp)") - signal(raw, "v(xdut.cn)")
            bits, judged = rx_pattern(meta)
            fig = rx_figures(t, vin, rxd, bits, meta["t0"], meta["ui"], meta["vdd"], judged=judged,
                             ivdd=ivdd, rate_gbps=meta["rate_gbps"], vcmp_in=vci, vcmp_out=vco)
            floor = meta.get("pulse_floor_mv", 0.0)
            if floor > 0 and not fig.get("pulse_min_mv", 0.0) >= floor:
                raise MeasureError(f"the smallest judged pulse, {fig.get('pulse_min_mv', 0.0):.2f} mV, "
                                   f"is below the run's floor of {floor:g} mV")
        elif bench == "wake":
            vci = signal(raw, "v(xdut.p2p)") - signal(raw, "v(xdut.p2n)")
            vco = signal(raw, "v(xdut.cp)") - signal(raw, "v(xdut.cn)")
            fig = wake_figures(t, vin, rxd, signal(raw, "v(en)"), signal(raw, "v(xdut.vbn)"),
                               prbs.wake_bits(), meta["t0"], meta["ui"], meta["vdd"], meta["t_off"],
                               meta["t_on"], vcmp_in=vci, vcmp_out=vco)
        else:
            fig = hyst_figures(t, vin, rxd, meta["vdd"], windows=((meta["t_up0"], meta["t_up1"]),
                                                                   (meta["t_dn0"], meta["t_dn1"])))
    except (MeasureError, KeyError) as e:
        print(f"measure {bench}: refused: {e}", file=sys.stderr)
        return 1
    for n in fig.get("_notes", []):
        print(f"note: {n}")
    print_figures(fig)
    if "_refused" in fig:
        # the bit errors stand; delay and width are left unprinted, so their rows
        # read as not measured and fail (review finding R8)
        print(f"note: measure {bench}: refused: {fig['_refused']}")
        print(f"measure {bench}: refused: {fig['_refused']}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

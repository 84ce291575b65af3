"""The model bench: fits the Verilog-A model at one corner, then judges it.

    python3 -m aitrx.model      a command bench of signoff (SIGNOFF_DIR, SIGNOFF_HEADER,
                                SIGNOFF_NETLIST and SIGNOFF_CORNER set), from the project root

Each step is an ngspice run in SIGNOFF_DIR on the corner's header and cells.
The fit:
  1. model_ac: the receiver's AC -> each preamplifier's gain, boost zero and pole,
     two poles and right-half-plane zero; its DC sweep -> each one's output limit;
     the input admittance -> rin, cin; the common modes.
  2. hyst.sp, the hysteresis row's deck: the trip points at the input; times a1 a2, at
     the comparator's input.
  3. hyst.sp on the model: the model's own trips and hysteresis (hysteresis_mv). A model
     whose hysteresis lies outside the specification's window is judged no further: the
     bench prints the fit and says so, and the rows below read as not measured. So a
     planted fault that moves the trips costs steps 1 to 3 alone.
  4. model_latch: the transistor comparator and buffer on the fitted front end's pulses
     through PA2's load rppd, at the chain's 50 and 25 um amplitudes at the comparator's
     input; the model comparator alone (model_cmp) on the same inputs, tl bisected to the
     transistors' mean delay from the input's peak to the comparator's output crossing
     zero, then tb to rxd at vdd/2.
  5. model_tx: the transistor Tx on a short pattern; the Tx model (tx_model.inc) fitted
     to its coil drive, least squares (model_txfit at each step).
The judgement, on cases that the fit did not see:
  6. rx, 8 + 24 bits at 50 and 25 um, on the transistors, and at the four spacings with the
     model in place of their aitrx_rx (k found by the bench's own probe: the same pulse):
     the delay error at 50 um (delay_error_pct) and at 25 um (delay_error_25um_pct).
  7. model_prbs15: the model on a 2^15-1 PRBS at the four spacings in one run, driven by the
     Tx model, with the k60 that the rx bench's probe found on the model: bit errors.
Figures are printed as "name = value". A failed run, fit or trip measurement exits 1;
a delay that aitrx.measure refuses (a pulse with no output crossing) is left out,
with a note, so that its row reads as not measured.
"""
import os
import re
import subprocess
import sys
import tomllib

import numpy as np
from scipy.optimize import least_squares

from . import measure, prbs

SPACINGS = (25, 31.5, 42, 50)             # the PRBS-15's
SHORT_JUDGED = 24                         # judged bits of the short rx runs (R10: cost)
LATCH_BITS = prbs.bench_bits()[:prbs.LEAD_IN] + [1, 0, 1, 1, 0, 0, 1, 1, 1, 0, 0, 0]
PRBS15_OPTIONS = ".option reltol=1e-3"   # bit errors only: halves the run (R10)
CMP_GRID = 5e-12                          # model_cmp's input PWL: model_latch's largest step
FLIPS_BACK = "flips back"               # cmp_delays: the model latch flipped back between two edges
TL_RANGE = (10e-12, 2e-9)         # bisection bounds of tl and tb: nothing here is faster than 10 ps
LIMITS = "signoff/aitrx.limits.toml"      # the hysteresis window, from the specification's row
TOP = "$ROOT/cells/aitrx_rx.spice"        # the receiver's top, carried by the netlist

RUN_TIMEOUT = 900                         # s, one ngspice run; the PRBS-15 takes about 170

OSDI_KIT = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")


class BenchError(Exception):
    pass


# ---------------------------------------------------------------- ngspice runs

class Runner:
    def __init__(self, root, rundir, header, netlist):
        self.root, self.dir, self.header, self.netlist = root, rundir, header, netlist
        self.pdk = os.environ["PDK_ROOT"]

    def compile_model(self):
        osdi = os.path.join(self.dir, "aitrx_rx.osdi")
        r = subprocess.run(["openvaf", os.path.join(self.root, "model", "aitrx_rx.va"),
                            "-o", osdi], capture_output=True, text=True)
        if r.returncode != 0 or not os.path.exists(osdi):
            raise BenchError("openvaf failed:\n" + r.stdout + r.stderr)
        kit = os.path.join(self.pdk, "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
        with open(os.path.join(self.dir, ".spiceinit"), "w") as f:
            f.write("set num_threads=1\n")
            for m in OSDI_KIT:
                f.write(f"osdi {kit}/{m}.osdi\n")
            f.write("osdi aitrx_rx.osdi\n")

    def run(self, name, body, after=(), cells=True, subst=(), last=(), header=True):
        """Write run_NAME.sp (title, cells, body less its title line, AFTER lines,
        header, LAST lines) and run it; return the log. body: a deck path under the
        root; subst: (old, new) pairs applied to its text first. A deck with no kit
        device may go without the header's model libraries (header=False)."""
        with open(os.path.join(self.root, body)) as f:
            lines = f.read().splitlines()[1:]
        text = "\n".join(l for l in lines if l.strip().lower() != ".end")
        for old, new in subst:
            if old not in text:
                raise BenchError(f"{body} has no '{old}'")
            text = text.replace(old, new)
        if cells:
            # the netlist carries the receiver, extracted, as signoff gives it to its own decks
            text = "\n".join(l for l in text.splitlines() if l.strip() != f".include {TOP}")
        text = text.replace("$ROOT", self.root).replace("$PDK_ROOT", self.pdk)
        deck = [f"* model bench, step {name}: {body} at {os.environ.get('SIGNOFF_CORNER', '?')}"]
        if cells:
            deck.append(f".include {self.netlist}")
        head = [f".include {self.header}"] if header else self.corner_lines()
        deck += [text, *after, *head, *last, ".end", ""]
        path = os.path.join(self.dir, f"run_{name}.sp")
        with open(path, "w") as f:
            f.write("\n".join(deck))
        try:
            r = subprocess.run(["ngspice", "-b", os.path.basename(path)], cwd=self.dir,
                               capture_output=True, text=True, timeout=RUN_TIMEOUT)
        except subprocess.TimeoutExpired as e:
            raise BenchError(f"ngspice ran past {RUN_TIMEOUT} s in step {name}") from e
        log = r.stdout + r.stderr
        with open(os.path.join(self.dir, f"run_{name}.log"), "w") as f:
            f.write(log)
        if r.returncode != 0 or re.search(r"^\s*(Error|error):", log, re.M) \
                or "simulation(s) aborted" in log or "Timestep too small" in log:
            raise BenchError(f"ngspice failed in step {name} (run_{name}.log):\n"
                             + "\n".join(log.splitlines()[-15:]))
        return log

    def corner_lines(self):
        """The header's .param, .temp and .option lines, without its model libraries."""
        with open(self.header) as f:
            lines = [l.strip() for l in f if re.match(r"\.(param|temp|option)\b", l.strip(), re.I)]
        if not any(re.match(r"\.param\s+vdd_tx\b", l) for l in lines):
            raise BenchError(f"{self.header} sets no vdd_tx")
        return lines

    def path(self, name):
        return os.path.join(self.dir, name)


def echoed(log, name):
    m = re.findall(rf"^{re.escape(name)} = ([-+0-9.eE]+)\s*$", log, re.M)
    if not m:
        raise BenchError(f"no '{name} = ' in the log")
    return float(m[-1])


# ---------------------------------------------------------------- step 1: AC fit

def stage(p, s):
    """a (1 + s/wz)(1 - s/wr) / ((1 + s/wb)(1 + s/wp)(1 + s/wq)), frequencies in Hz."""
    a, fz, fb, fp, fq, fr = p
    w = 2 * np.pi
    return (a * (1 + s / (w * fz)) * (1 - s / (w * fr))
            / ((1 + s / (w * fb)) * (1 + s / (w * fp)) * (1 + s / (w * fq))))


STAGE_KEYS = ("a", "fz", "fb", "fp", "fq", "fr")
STAGE_LO = (0.1, 1e6, 1e6, 1e8, 1e8, 1e9)       # fit bounds: gain, then Hz
STAGE_HI = (100, 1e11, 1e11, 1e12, 1e12, 1e12)


def fit_stage(f, h, p0, fmax=10e9):
    """Least squares on the complex response, relative, up to fmax; parameters in log."""
    m = f <= fmax
    s = 2j * np.pi * f[m]

    def res(lp):
        e = (stage(np.exp(lp), s) - h[m]) / np.abs(h[m])
        return np.concatenate([e.real, e.imag])

    r = least_squares(res, np.log(p0), bounds=(np.log(STAGE_LO), np.log(STAGE_HI)))
    if not r.success:
        raise BenchError("the AC fit did not converge")
    return np.exp(r.x), float(np.sqrt(np.mean(r.fun ** 2)))


def fit_limit(x, y, a):
    """vl of y = vl tanh(a x / vl), least squares."""
    def res(lv):
        vl = np.exp(lv[0])
        return vl * np.tanh(a * x / vl) - y
    r = least_squares(res, [np.log(np.max(np.abs(y)))])
    if not r.success:
        raise BenchError("the limit fit did not converge")
    return float(np.exp(r.x[0]))


def fit_ac(runner):
    log = runner.run("ac", "benches/model_ac.sp")
    d = np.loadtxt(runner.path("model_ac.txt"), skiprows=1)
    f = d[:, 0]
    h1, h2, y = d[:, 1] + 1j * d[:, 2], d[:, 3] + 1j * d[:, 4], d[:, 5] + 1j * d[:, 6]
    p1, e1 = fit_stage(f, h1, [abs(h1[0]), 1e8, 2e8, 2e9, 3e9, 1e10])
    p2, e2 = fit_stage(f, h2, [abs(h2[0]), 4e8, 6e8, 3e9, 1e10, 1e11])
    dc = np.loadtxt(runner.path("model_dc.txt"), skiprows=1)
    vi, v1, v2 = dc[:, 1], dc[:, 2], dc[:, 3]
    k1g = int(np.argmin(abs(f - 1e9)))
    fe = {"rin": 1 / y[0].real, "cin": y[k1g].imag / (2 * np.pi * f[k1g]),
          "vcm": echoed(log, "vcm_v"), "vcm2": echoed(log, "cm2_v")}
    for i, p in ((1, p1), (2, p2)):
        for k, v in zip(STAGE_KEYS, p):
            fe[f"{k}{i}"] = float(v)
    fe["vl1"] = fit_limit(vi, v1, fe["a1"])
    fe["vl2"] = fit_limit(v1, v2, fe["a2"])
    cmp_op = {k: echoed(log, k) for k in ("cmp_state_v", "cmp_cm_v")}
    return fe, cmp_op, {"fit_err_pa1_pct": 100 * e1, "fit_err_pa2_pct": 100 * e2}


# ---------------------------------------------------------------- transistors

def trips(runner, body, tag, subst=(), cells=True, after=(), ordered=True):
    """Trip points from a ramp deck on the top it includes (the model's, through subst);
    ordered as measure.hyst_figures takes it."""
    runner.run(tag, body, after, cells=cells, subst=subst)
    raw = measure.read_raw(runner.path("hyst.raw"))
    meta = measure.read_meta(runner.path("hyst.meta"))
    os.replace(runner.path("hyst.raw"), runner.path(f"{tag}.raw"))
    vin = measure.signal(raw, "v(coilp)") - measure.signal(raw, "v(coiln)")
    return measure.hyst_figures(measure.signal(raw, "time"), vin, measure.signal(raw, "v(rxd)"),
                                meta["vdd"], ordered=ordered)


def short_bits():
    return prbs.bench_bits()[:prbs.LEAD_IN + SHORT_JUDGED]


def rx_run(runner, tag, spacing, model=None, k60=None):
    """The rx bench on the short pattern at one spacing: on the transistors, or with the
    model (its two .model cards) in place of their aitrx_rx; with the bench's own k probe,
    or with k60 given. Its figures and k60."""
    after = [f".param nbits = {prbs.LEAD_IN + SHORT_JUDGED}", f".param spacing_um = {spacing:g}"]
    if k60 is not None:
        after.append(f".param k60_given = {k60:.6g}")
    subst = ()
    if model is not None:
        after = [*model, *after]
        subst = [(TOP, "$ROOT/model/aitrx_rx_model.spice")]
    log = runner.run(tag, "benches/rx.sp", after, cells=model is None, subst=subst)
    raw = measure.read_raw(runner.path("rx.raw"))
    os.replace(runner.path("rx.raw"), runner.path(f"{tag}.raw"))
    meta = measure.read_meta(runner.path("rx.meta"))
    t = measure.signal(raw, "time")
    vin = measure.signal(raw, "v(coilp)") - measure.signal(raw, "v(coiln)")
    fig = measure.rx_figures(t, vin, measure.signal(raw, "v(rxd)"), short_bits(), meta["t0"],
                             meta["ui"], meta["vdd"], judged=SHORT_JUDGED)
    return fig, echoed(log, "k60")


# ---------------------------------------------------------------- the Tx model

TX_BITS = [1, 1, 1, 0, 0, 1, 0, 1, 1, 0]         # runs of 1 to 3 bits, both edge signs
TX_KEYS = ("isp", "isn", "vk", "cout", "t_rise", "t_fall", "d_rise", "d_fall")
TX_START = (3.5e-3, 4.3e-3, 0.37, 39e-15, 17e-12, 24e-12, 28e-12, 31e-12)   # the tt_27 fit
TX_LO = (0.5e-3, 0.5e-3, 0.02, 1e-15, 5e-12, 5e-12, -50e-12, -50e-12)
TX_HI = (50e-3, 50e-3, 2.0, 1e-12, 300e-12, 300e-12, 150e-12, 150e-12)
TX_UNITS = {"isp": ("ma", 1e-3), "isn": ("ma", 1e-3), "vk": ("v", 1), "cout": ("ff", 1e-15),
            "t_rise": ("ps", 1e-12), "t_fall": ("ps", 1e-12), "d_rise": ("ps", 1e-12),
            "d_fall": ("ps", 1e-12)}
TX_LOG = 6                                        # the first six fitted in log, delays as they are


def tx_drive(path):
    """t and the coil's drive v(txo) - v(txl) from a wrdata file of model_tx or model_txfit."""
    d = np.loadtxt(path, skiprows=1)
    return d[:, 0], d[:, 1] - d[:, 2]


def tx_cards(p):
    p = dict(zip(TX_KEYS, p))
    return [".model dsrc d_source(input_file=\"tx_bits.txt\")",
            f".model dacb dac_bridge(out_low=0 out_high=1 t_rise={p['t_rise']:.6g} "
            f"t_fall={p['t_fall']:.6g})",
            f".param isp = {p['isp']:.6g} isn = {p['isn']:.6g} vk = {p['vk']:.6g} "
            f"cout = {p['cout']:.6g}"]


def write_tx_bits(runner, bits, p, about):
    p = dict(zip(TX_KEYS, p))
    with open(runner.path("tx_bits.txt"), "w") as f:
        f.write(prbs.dsource_text(bits, about, p["d_rise"], p["d_fall"]))


def fit_tx(runner):
    """The Tx model's driver fitted to the transistor Tx on TX_BITS, least squares on the
    coil's drive: (parameters, rms error over the drive's peak)."""
    with open(runner.path("tx_bits.inc"), "w") as f:
        f.write(prbs.pwl_include(TX_BITS, "the Tx model's fit pattern"))
    runner.run("tx", "benches/model_tx.sp", cells=False)
    t_ref, v_ref = tx_drive(runner.path("model_tx.txt"))
    t_end = t_ref[-1]
    grid = np.arange(prbs.T0_UI * 1e-9 - 0.2e-9, t_end, 2e-12)
    ref = np.interp(grid, t_ref, v_ref)
    peak = float(np.max(np.abs(ref)))

    def unpack(x):
        return np.concatenate([np.exp(x[:TX_LOG]), x[TX_LOG:]])

    def residual(x):
        p = unpack(x)
        write_tx_bits(runner, TX_BITS, p, "the Tx model's fit pattern")
        runner.run("txfit", "benches/model_txfit.sp", [*tx_cards(p), f".csparam tstopc = {t_end:.6e}"],
                   cells=False, header=False)
        t, v = tx_drive(runner.path("model_txfit.txt"))
        return (np.interp(grid, t, v) - ref) / peak

    x0 = np.concatenate([np.log(TX_START[:TX_LOG]), TX_START[TX_LOG:]])
    lo = np.concatenate([np.log(TX_LO[:TX_LOG]), TX_LO[TX_LOG:]])
    hi = np.concatenate([np.log(TX_HI[:TX_LOG]), TX_HI[TX_LOG:]])
    scale = np.concatenate([np.ones(TX_LOG), np.full(len(TX_KEYS) - TX_LOG, 10e-12)])
    r = least_squares(residual, x0, bounds=(lo, hi), x_scale=scale, diff_step=1e-3,
                      ftol=1e-3, xtol=1e-3, max_nfev=200)
    if r.status <= 0:
        raise BenchError("the Tx model's fit did not converge")
    return unpack(r.x), float(np.sqrt(np.mean(r.fun ** 2)))


# ---------------------------------------------------------------- models and the latch fit

def model_cards(fe, cmp):
    fel = " ".join(f"{k}={v:.6g}" for k, v in fe.items())
    cml = " ".join(f"{k}={v:.6g}" for k, v in cmp.items())
    return [f".model aitrx_fe aitrx_fe_va {fel}", f".model aitrx_cmp aitrx_cmp_va {cml}"]


def first_after(ct, cd, d, t_from, t_to):
    hit = [x for x, dd in zip(ct, cd) if dd == d and t_from < x < t_to]
    return hit[0] if hit else None


def latch_block(runner, fe):
    """The transistor comparator and buffer on the fitted front end's pulses through PA2's
    load rppd (model_latch.sp), at the chain's 50 and 25 um amplitudes: the run's time, meta, and
    for each chain the comparator's differential input and output and rxd. The front end
    goes without PA2's output pole (the lower of fp2 and fq2), which the rppd and the
    comparator's own input make there; PA2's drain capacitance is the part left out."""
    with open(runner.path("latch_bits.inc"), "w") as f:
        f.write(prbs.pwl_include(LATCH_BITS, "the latch fit's pattern"))
    out_pole = min(("fp2", "fq2"), key=lambda k: fe[k])
    runner.run("latch_block", "benches/model_latch.sp",
               [model_cards(dict(fe, **{out_pole: STAGE_HI[3]}), {})[0]])
    raw = measure.read_raw(runner.path("model_latch.raw"))
    meta = measure.read_meta(runner.path("model_latch.meta"))
    chains = []
    for i in (1, 2):
        vc = measure.signal(raw, f"v(i{i}p)") - measure.signal(raw, f"v(i{i}n)")
        vco = measure.signal(raw, f"v(cp{i})") - measure.signal(raw, f"v(cn{i})")
        chains.append((vc, vco, measure.signal(raw, f"v(rxd{i})")))
    return measure.signal(raw, "time"), meta, chains


def block_edges(t, chains, meta, notes):
    """For each chain and data edge (chain, te, tp, d_cmp, d_rxd, sign): from the peak tp of
    the comparator's input to its output crossing zero and to rxd at vdd/2, each the first of
    the edge's sign after the data edge te (before tp too, for a comparator that flips early).
    An edge with no such crossings is left out, with a note; none at all is an error."""
    ui, t0, vdd = meta["ui"], meta["t0"], meta["vdd"]
    out = []
    for i, (vc, vco, rxd) in enumerate(chains):
        rt, rd = measure.crossings(t, rxd, vdd / 2)
        ot, od = measure.crossings(t, vco, 0.0)
        for k, te, d in measure.data_edges(LATCH_BITS, t0, ui):
            m = (t >= te) & (t <= te + ui)
            tp = t[m][int(np.argmax(d * vc[m]))]
            tr = first_after(rt, rd, d, te, tp + 2 * ui)
            to = first_after(ot, od, d, te, tp + 2 * ui)
            if tr is not None and to is not None:
                out.append((i, te, tp, to - tp, tr - tp, d))
            else:
                notes.append(f"model_latch, chain {i + 1}, edge of bit {k}: no comparator or rxd "
                             "crossing of its sign on the transistors; the latch is fitted on the rest")
    if not out:
        raise BenchError("no edge crossed in model_latch: no latch fit")
    return out


def cmp_delays(runner, cmp, vcm2, t, chains, edges, vdd):
    """The model comparator alone on the comparator inputs that model_latch recorded: the
    mean delays (to q = 0, to rxd at vdd/2) over the edges, as block_edges measures them,
    None if one is missed, or FLIPS_BACK if q crosses more than once, or with the wrong sign,
    between one edge and the next (a latch too fast, flipped back by the undershoot after a
    large pulse). The inputs are resampled on a 5 ps grid: on the recorded
    time points, ngspice's transient stalled just short of a PWL corner (model_latch's
    own steps are 5 ps at most, so the grid loses nothing)."""
    grid = np.arange(0.0, t[-1], CMP_GRID)
    pwl = [f"vd{i + 1} d{i + 1} 0 pwl(" + " ".join(f"{a:.4e} {b:.6e}" for a, b in
                                                   zip(grid, np.interp(grid, t, vc))) + ")"
           for i, (vc, _, _) in enumerate(chains)]
    runner.run("latch", "benches/model_cmp.sp", [
        model_cards({}, cmp)[1], *pwl, f".param vcm2 = {vcm2:.6g}", f".csparam tstopc = {grid[-1]:.6e}"],
        cells=False, header=False)
    raw = measure.read_raw(runner.path("model_cmp.raw"))
    tt = measure.signal(raw, "time")
    cross = []
    for i in (1, 2):
        cross.append((measure.crossings(tt, measure.signal(raw, f"v(cp{i})")
                                        - measure.signal(raw, f"v(cn{i})"), 0.0),
                      measure.crossings(tt, measure.signal(raw, f"v(rxd{i})"), vdd / 2)))
    for i, ((ot, od), _) in enumerate(cross):
        mine = sorted((e for e in edges if e[0] == i), key=lambda e: e[1])
        for e, end in zip(mine, [e[1] for e in mine[1:]] + [tt[-1]]):
            signs = [sg for x, sg in zip(ot, od) if e[1] <= x < end]
            if not signs:
                return None
            if len(signs) > 1 or signs[0] != e[5]:
                return FLIPS_BACK
    dq, dr = [], []
    for i, te, tp, _, _, d in edges:
        (ot, od), (rt, rd) = cross[i]
        to = first_after(ot, od, d, te, tt[-1])
        tr = first_after(rt, rd, d, te, tt[-1])
        if to is None or tr is None:
            return None
        dq.append(to - tp)
        dr.append(tr - tp)
    return float(np.mean(dq)), float(np.mean(dr))


def bisect_log(lo, hi, too_slow, steps=10):
    """Bisection in log: too_slow(x) is True when x overshoots the target."""
    a, b = np.log(lo), np.log(hi)
    for _ in range(steps):                 # 10 steps over 10 ps to 2 ns: to 0.5%
        mid = 0.5 * (a + b)
        if too_slow(float(np.exp(mid))):
            b = mid
        else:
            a = mid
    return float(np.exp(0.5 * (a + b)))


def fit_latch(runner, cmp, vcm2, t, chains, edges, vdd):
    """tl to the transistors' comparator delay (input peak to its output crossing zero),
    then tb to their rxd delay (input peak to rxd at vdd/2), both means over every edge of
    both amplitudes in model_latch. A latch that flips back counts as too fast, one that
    misses an edge as too slow."""
    want_q = float(np.mean([e[3] for e in edges]))
    want_r = float(np.mean([e[4] for e in edges]))

    def too_slow(tl, tb, k, want):
        d = cmp_delays(runner, dict(cmp, tl=tl, tb=tb), vcm2, t, chains, edges, vdd)
        if d is FLIPS_BACK:
            return False
        return d is None or d[k] > want

    tb0 = TL_RANGE[0]
    tl = bisect_log(*TL_RANGE, lambda x: too_slow(x, tb0, 0, want_q))
    tb = bisect_log(*TL_RANGE, lambda x: too_slow(tl, x, 1, want_r))
    return tl, tb, want_q, want_r


def prbs15(n):
    """n bits of the Fibonacci LFSR x^15 + x^14 + 1, seed all ones, from stage 15."""
    s = [1] * 15
    out = []
    for _ in range(n):
        out.append(s[14])
        s = [s[14] ^ s[13]] + s[:14]
    return out


def prbs15_errors(t, rxd, bits, t0, ui, vdd, notes):
    """Bit errors over the judged bits, as aitrx.measure counts them for the rx bench."""
    ct, cd = measure.crossings(t, rxd, vdd / 2)
    lat, lat_notes = measure.latency(ct, cd, measure.data_edges(bits[:prbs.LEAD_IN], t0, ui),
                                     ui, prbs.LEAD_IN)
    notes += lat_notes
    n = len(bits) - prbs.LEAD_IN
    sampled, extra, compared = measure.bit_errors(t, rxd, bits, t0, ui, vdd / 2, lat,
                                                  prbs.LEAD_IN, len(bits))
    if compared < n:
        raise BenchError(f"only {compared} of {n} bits could be compared")
    return sampled + extra


def delay_or_note(fig, what, notes):
    """The run's delay, or None with a note when its measure refused it."""
    if "_refused" in fig:
        notes.append(f"{what}: {fig['_refused']}; its delay figures are not printed")
        return None
    return fig["delay_ps"]


def hysteresis_window(root):
    with open(os.path.join(root, LIMITS), "rb") as f:
        rows = {r["name"]: r for r in tomllib.load(f).get("spec", [])}
    try:
        return rows["hysteresis"]["min"], rows["hysteresis"]["max"]
    except KeyError as e:
        raise BenchError(f"{LIMITS} has no hysteresis window") from e


def prbs15_run(runner, model, tx, bits, notes):
    """The model on bits at the four spacings, driven by the Tx model: errors at each."""
    with open(runner.path("tx_bits.txt"), "w") as f:
        f.write(prbs.dsource_text(bits, "the rx bench's lead-in, then PRBS-15 x^15+x^14+1, "
                                        "seed all ones", tx[-2], tx[-1]))
    runner.run("prbs15", "benches/model_prbs15.sp", [*model, *tx_cards(tx),
               f".param nbits = {len(bits)}"], cells=False, last=[PRBS15_OPTIONS], header=False)
    raw = measure.read_raw(runner.path("model_prbs15.raw"))
    meta = measure.read_meta(runner.path("model_prbs15.meta"))
    t = measure.signal(raw, "time")
    return {sp: prbs15_errors(t, measure.signal(raw, f"v(rxd_{sp:g})".replace(".", "p")), bits,
                              meta["t0"], meta["ui"], meta["vdd"], notes)
            for sp in SPACINGS}


def main():
    root = os.getcwd()
    try:
        env = [os.environ[k] for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")]
    except KeyError as e:
        print(f"model: {e} is not set: run me as signoff's command bench", file=sys.stderr)
        return 2
    runner = Runner(root, *env)
    fig, fe, notes = {}, {}, []
    try:
        runner.compile_model()
        window = hysteresis_window(root)

        # 1, 2: front end and trips
        fe, cmp_op, errs = fit_ac(runner)
        fig.update(errs)
        tr = trips(runner, "benches/hyst.sp", "trips")
        gain = fe["a1"] * fe["a2"]
        if abs(cmp_op["cmp_state_v"]) < 0.3:
            notes.append(f"model_ac: the comparator sat at {cmp_op['cmp_state_v']:.3f} V, not "
                         "latched, at the operating point: PA2 is fitted on it as it is")
        cmp = {"vhi": tr["trip_hi_mv"] * 1e-3 * gain, "vlo": tr["trip_lo_mv"] * 1e-3 * gain,
               "vcmo": cmp_op["cmp_cm_v"]}
        fig["trip_hi_tr_mv"], fig["trip_lo_tr_mv"] = tr["trip_hi_mv"], tr["trip_lo_mv"]

        # 3: the model's own hysteresis; the latch's time constants do not move slow trips.
        # A model fitted on transistors with no hysteresis may read its trips in either
        # order: that is a hysteresis of about zero, outside the window below
        model_top = [(TOP, "$ROOT/model/aitrx_rx_model.spice")]
        mh = trips(runner, "benches/hyst.sp", "hyst_model", subst=model_top, cells=False,
                   after=model_cards(fe, cmp), ordered=False)
        fig["trip_hi_mv"], fig["trip_lo_mv"] = mh["trip_hi_mv"], mh["trip_lo_mv"]
        fig["hysteresis_mv"] = mh["hysteresis_mv"]
        if not window[0] <= mh["hysteresis_mv"] <= window[1]:
            notes.append(f"the fitted model's hysteresis, {mh['hysteresis_mv']:.2f} mV, lies outside "
                         f"the specification's {window[0]:g} to {window[1]:g} mV: the model is not "
                         "judged further, and its delay and PRBS-15 rows are not measured")
            return 0

        # 4: the latch and the buffer from their block run
        t, meta, chains = latch_block(runner, fe)
        edges = block_edges(t, chains, meta, notes)
        cmp["vsw"] = float(max(np.max(np.abs(vco[t > meta["t0"]])) for _, vco, _ in chains))
        cmp["tl"], cmp["tb"], dq, dr = fit_latch(runner, cmp, fe["vcm2"], t, chains, edges,
                                                 meta["vdd"])
        fig["cmp_delay_block_ps"], fig["rxd_delay_block_ps"] = dq * 1e12, dr * 1e12
        fig["tl_ps"], fig["tb_ps"] = cmp["tl"] * 1e12, cmp["tb"] * 1e12

        # 5: the Tx model
        tx, fig["tx_fit_err_pct"] = fit_tx(runner)
        fig["tx_fit_err_pct"] *= 100
        for name, v in zip(TX_KEYS, tx):
            fig[f"tx_{name}_{TX_UNITS[name][0]}"] = float(v) / TX_UNITS[name][1]

        # 6: delay, transistors against the model, at 50 and 25 um; the model alone at the
        # PRBS-15's other spacings, for the datasheet's curve
        model = model_cards(fe, cmp)
        k, d_tr = {}, {}
        for sp in (50, 25):
            f, k["tr"] = rx_run(runner, f"rx_{sp}um", sp, k60=k.get("tr"))
            fig[f"bit_errors_tr_{sp}um"] = f["bit_errors"]
            d_tr[sp] = delay_or_note(f, f"transistors at {sp} um", notes)
        for sp in sorted(SPACINGS, reverse=True):
            tag = f"{sp:g}um".replace(".", "p")
            f, k["model"] = rx_run(runner, f"model_{tag}", sp, model=model, k60=k.get("model"))
            fig[f"bit_errors_model_{tag}"] = f["bit_errors"]
            d_mo = delay_or_note(f, f"model at {sp:g} um", notes)
            if d_mo is not None:
                fig[f"delay_model_ps_{tag}"] = d_mo
            if sp in d_tr and d_tr[sp] is not None:
                fig[f"delay_tr_ps_{tag}"] = d_tr[sp]
                if d_mo is not None:
                    name = "delay_error_pct" if sp == 50 else f"delay_error_{tag}_pct"
                    fig[name] = 100 * abs(d_mo / d_tr[sp] - 1)
        fig["k60_tr"], fig["k60_model"] = k["tr"], k["model"]

        # 7: a 2^15-1 PRBS on the model, with the k60 that the rx bench's probe found on it
        bits15 = prbs.bench_bits()[:prbs.LEAD_IN] + prbs15(2 ** 15 - 1)
        errors = prbs15_run(runner, [*model, f".param k60 = {k['model']:.6g}"], tx, bits15, notes)
        for sp, n in errors.items():
            fig[f"prbs15_errors_{sp:g}um".replace(".", "p")] = n
        fig["prbs15_errors"] = sum(errors.values())
    except (BenchError, measure.MeasureError, KeyError, OSError) as e:
        print(f"model: failed: {e}", file=sys.stderr)
        return 1
    finally:
        ct = os.times()
        fig["cpu_s"] = ct.user + ct.system + ct.children_user + ct.children_system
        for k, v in sorted(fe.items()):
            print(f"fit_{k} = {v:.6g}")
        for n in notes:
            print(f"note: model: {n}")
        measure.print_figures(fig)
    return 0


if __name__ == "__main__":
    sys.exit(main())

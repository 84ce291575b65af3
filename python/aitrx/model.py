"""The model bench: fits the Verilog-A model at one corner, then judges it.

    python3 -m aitrx.model      a command bench of signoff (SIGNOFF_DIR, SIGNOFF_HEADER,
                                SIGNOFF_NETLIST and SIGNOFF_CORNER set), from the project root

Each step is an ngspice run in SIGNOFF_DIR on the corner's header and cells:
  1. model_ac: the receiver's AC -> each preamplifier's gain, boost zero and pole,
     two poles and right-half-plane zero; its DC sweep -> each one's output limit;
     the input admittance -> rin, cin; the common modes.
  2. hyst, ramps of 500 ns: the trip points at the input; times a1 a2, at the
     comparator's input.
  3. rx, 8 + 40 bits at 50 um: the transistors' delay, k60, PA2's output.
  4. the latch's tl and the buffer's tb: the model comparator on PA2's output of
     step 3 over the lead-in's two edges, bisected to the transistors' delays there
     from PA2's peak: tl to the comparator's output crossing zero, then tb to rxd at
     vdd/2.
  5. rx, 8 + 40 bits at 25 um, on the transistors.
  6. the rx bench itself with the model in place of the transistors (k60 found as
     the bench finds it: the same 60 mV pulse), on the bits of 3 at 50, 42, 31.5
     and 25 um: the model's delay; its error against 3 (delay_error_pct) and 5
     (delay_error_25um_pct, no refit).
  7. model_prbs15: the model on a 2^15-1 PRBS at the four spacings in one run, with
     the k60 that the rx bench's probe found on it: bit errors.
Figures are printed as "name = value". A failed run, fit or trip measurement exits 1;
a delay that aitrx.measure refuses (a pulse with no output crossing) is left out,
with a note, so that its row reads as not measured.
"""
import os
import re
import subprocess
import sys

import numpy as np
from scipy.optimize import least_squares

from . import measure, prbs

SPACINGS = (25, 31.5, 42, 50)
SHORT_JUDGED = 40                 # judged bits of the short rx runs (R10: cost)
HYST_TRAMP = "500n"               # 0.32 mV/ns: under 0.2 mV of trip error at 0.5 ns
PRBS15_OPTIONS = ".option reltol=1e-3"   # bit errors only: halves the run (R10)
TL_RANGE = (10e-12, 2e-9)         # bisection bounds of tl and tb: nothing here is faster than 10 ps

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

    def run(self, name, body, after=(), cells=True, subst=(), last=()):
        """Write run_NAME.sp (title, cells, body less its title line, AFTER lines,
        header, LAST lines) and run it; return the log. body: a deck path under the
        root; subst: (old, new) pairs applied to its text first."""
        with open(os.path.join(self.root, body)) as f:
            lines = f.read().splitlines()[1:]
        text = "\n".join(l for l in lines if l.strip().lower() != ".end")
        for old, new in subst:
            if old not in text:
                raise BenchError(f"{body} has no '{old}'")
            text = text.replace(old, new)
        text = text.replace("$ROOT", self.root).replace("$PDK_ROOT", self.pdk)
        deck = [f"* model bench, step {name}: {body} at {os.environ.get('SIGNOFF_CORNER', '?')}"]
        if cells:
            deck.append(f".include {self.netlist}")
        deck += [text, *after, f".include {self.header}", *last, ".end", ""]
        path = os.path.join(self.dir, f"run_{name}.sp")
        with open(path, "w") as f:
            f.write("\n".join(deck))
        r = subprocess.run(["ngspice", "-b", os.path.basename(path)], cwd=self.dir,
                           capture_output=True, text=True)
        log = r.stdout + r.stderr
        with open(os.path.join(self.dir, f"run_{name}.log"), "w") as f:
            f.write(log)
        if r.returncode != 0 or re.search(r"^\s*(Error|error):", log, re.M) \
                or "simulation(s) aborted" in log or "Timestep too small" in log:
            raise BenchError(f"ngspice failed in step {name} (run_{name}.log):\n"
                             + "\n".join(log.splitlines()[-15:]))
        return log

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


# ---------------------------------------------------------------- steps 2, 3, 5: transistors

def trips(runner):
    runner.run("hyst", "benches/hyst.sp", [f".param tramp = {HYST_TRAMP}"])
    raw = measure.read_raw(runner.path("hyst.raw"))
    meta = measure.read_meta(runner.path("hyst.meta"))
    vin = measure.signal(raw, "v(coilp)") - measure.signal(raw, "v(coiln)")
    return measure.hyst_figures(measure.signal(raw, "time"), vin, measure.signal(raw, "v(rxd)"),
                                meta["vdd"])


def short_bits():
    return prbs.bench_bits()[:prbs.LEAD_IN + SHORT_JUDGED]


def tr_rx(runner, spacing):
    tag = f"rx_{spacing:g}um".replace(".", "p")
    log = runner.run(tag, "benches/rx.sp", [f".param nbits = {prbs.LEAD_IN + SHORT_JUDGED}",
                                            f".param spacing_um = {spacing:g}"])
    raw = measure.read_raw(runner.path("rx.raw"))
    os.replace(runner.path("rx.raw"), runner.path(f"{tag}.raw"))
    meta = measure.read_meta(runner.path("rx.meta"))
    t = measure.signal(raw, "time")
    vin = measure.signal(raw, "v(coilp)") - measure.signal(raw, "v(coiln)")
    vc = measure.signal(raw, "v(xdut.p2p)") - measure.signal(raw, "v(xdut.p2n)")
    rxd = measure.signal(raw, "v(rxd)")
    fig = measure.rx_figures(t, vin, rxd, short_bits(), meta["t0"], meta["ui"], meta["vdd"],
                             judged=SHORT_JUDGED)
    vco = measure.signal(raw, "v(xdut.cp)") - measure.signal(raw, "v(xdut.cn)")
    fig["cmp_swing_v"] = float(np.max(np.abs(vco)))
    return fig, echoed(log, "k60"), (t, vc, vco, rxd, meta)


# ---------------------------------------------------------------- models and the latch fit

def model_cards(fe, cmp):
    fel = " ".join(f"{k}={v:.6g}" for k, v in fe.items())
    cml = " ".join(f"{k}={v:.6g}" for k, v in cmp.items())
    return [f".model aitrx_fe aitrx_fe_va {fel}", f".model aitrx_cmp aitrx_cmp_va {cml}"]


def first_after(ct, cd, d, t_from, t_to):
    hit = [x for x, dd in zip(ct, cd) if dd == d and t_from < x < t_to]
    return hit[0] if hit else None


def lead_edges(t, vc, vco, rxd, meta, bits, notes):
    """Lead-in edges (te, tp, d_cmp, d_rxd, sign): from PA2's output peak tp to the
    comparator's output crossing zero and to rxd at vdd/2, each the first of the
    edge's sign after the data edge te (before tp too, for a comparator that flips
    early). An edge with no such crossings is left out, with a note; none at all is
    an error."""
    ui, t0, vdd = meta["ui"], meta["t0"], meta["vdd"]
    rt, rd = measure.crossings(t, rxd, vdd / 2)
    ot, od = measure.crossings(t, vco, 0.0)
    out = []
    for k, te, d in measure.data_edges(bits, t0, ui):
        if k >= prbs.LEAD_IN:
            break
        m = (t >= te) & (t <= te + ui)
        tp = t[m][int(np.argmax(d * vc[m]))]
        tr = first_after(rt, rd, d, te, tp + 2 * ui)
        to = first_after(ot, od, d, te, tp + 2 * ui)
        if tr is not None and to is not None:
            out.append((te, tp, to - tp, tr - tp, d))
        else:
            notes.append(f"lead-in edge of bit {k}: no comparator or rxd crossing of its "
                         "sign on the transistors; the latch is fitted on the other edges")
    if not out:
        raise BenchError("no lead-in edge crossed on the transistors: no latch fit")
    return out


def cmp_delays(runner, cmp, vcm2, t, vc, tend, edges, vdd):
    """The model comparator alone on PA2's differential output vc up to tend: the
    mean delays (to q = 0, to rxd at vdd/2) over the edges, as lead_edges measures
    them, or None if one is missed."""
    m = t <= tend
    pts = " ".join(f"{a:.6e} {b:.6e}" for a, b in zip(t[m], vc[m]))
    runner.run("latch", "benches/model_cmp.sp", [
        model_cards({}, cmp)[1],
        f"vd dp 0 pwl({pts})",
        f".param vcm2 = {vcm2:.6g}",
        f".csparam tstopc = {tend:.6e}",
    ])
    raw = measure.read_raw(runner.path("model_cmp.raw"))
    tt = measure.signal(raw, "time")
    rt, rd = measure.crossings(tt, measure.signal(raw, "v(rxd)"), vdd / 2)
    ot, od = measure.crossings(tt, measure.signal(raw, "v(cp)") - measure.signal(raw, "v(cn)"), 0.0)
    dq, dr = [], []
    for te, tp, _, _, d in edges:
        to = first_after(ot, od, d, te, tend)
        tr = first_after(rt, rd, d, te, tend)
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


def fit_latch(runner, cmp, vcm2, wave, bits, notes):
    """tl to the transistors' comparator delay (PA2's peak to cp - cn = 0), then tb to
    their rxd delay (PA2's peak to rxd at vdd/2), both means over the lead-in edges."""
    t, vc, vco, rxd, meta = wave
    edges = lead_edges(t, vc, vco, rxd, meta, bits, notes)
    want_q = float(np.mean([e[2] for e in edges]))
    want_r = float(np.mean([e[3] for e in edges]))
    tend = meta["t0"] + prbs.LEAD_IN * meta["ui"]

    def run(tl, tb):
        return cmp_delays(runner, dict(cmp, tl=tl, tb=tb), vcm2, t, vc, tend, edges, meta["vdd"])

    tb0 = TL_RANGE[0]
    tl = bisect_log(*TL_RANGE, lambda x: (run(x, tb0) or (np.inf, np.inf))[0] > want_q)
    tb = bisect_log(*TL_RANGE, lambda x: (run(tl, x) or (np.inf, np.inf))[1] > want_r)
    return tl, tb, want_q, want_r


def model_rx(runner, tag, fe, cmp, spacing, nbits):
    """The rx bench itself with the model in place of the transistors' aitrx_rx."""
    subst = [("$ROOT/cells/aitrx_rx.spice", "$ROOT/model/aitrx_rx_model.spice")]
    after = [*model_cards(fe, cmp), f".param spacing_um = {spacing:g}", f".param nbits = {nbits}"]
    log = runner.run(tag, "benches/rx.sp", after, cells=False, subst=subst)
    raw = measure.read_raw(runner.path("rx.raw"))
    os.replace(runner.path("rx.raw"), runner.path(f"{tag}.raw"))
    return raw, measure.read_meta(runner.path("rx.meta")), log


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
    errors, compared = measure.bit_errors(t, rxd, bits, t0, ui, vdd / 2, lat, prbs.LEAD_IN,
                                          len(bits))
    if compared < n:
        raise BenchError(f"only {compared} of {n} bits could be compared")
    return errors


def delay_or_note(fig, what, notes):
    """The run's delay, or None with a note when its measure refused it."""
    if "_refused" in fig:
        notes.append(f"{what}: {fig['_refused']}; its delay figures are not printed")
        return None
    return fig["delay_ps"]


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
        # 1, 2: front end and trips
        fe, cmp_op, errs = fit_ac(runner)
        fig.update(errs)
        tr = trips(runner)
        gain = fe["a1"] * fe["a2"]
        if abs(cmp_op["cmp_state_v"]) < 0.3:
            notes.append(f"model_ac: the comparator sat at {cmp_op['cmp_state_v']:.3f} V, not "
                         "latched, at the operating point: PA2 is fitted on it as it is")
        cmp = {"vhi": tr["trip_hi_mv"] * 1e-3 * gain, "vlo": tr["trip_lo_mv"] * 1e-3 * gain,
               "vcmo": cmp_op["cmp_cm_v"]}
        fig["trip_hi_mv"], fig["trip_lo_mv"] = tr["trip_hi_mv"], tr["trip_lo_mv"]
        # 3, 4: transistors at 50 um, and the latch's time constant on their PA2 output
        bits = short_bits()
        tr50, k60, wave = tr_rx(runner, 50)
        cmp["vsw"] = tr50["cmp_swing_v"]         # the latch's output swing, as the pulses drive it
        cmp["tl"], cmp["tb"], dq, dr = fit_latch(runner, cmp, fe["vcm2"], wave, bits, notes)
        fig["cmp_delay_lead_ps"], fig["rxd_delay_lead_ps"] = dq * 1e12, dr * 1e12
        fig["tl_ps"], fig["tb_ps"] = cmp["tl"] * 1e12, cmp["tb"] * 1e12
        # 5: transistors at 25 um
        tr25, _, _ = tr_rx(runner, 25)
        fig["bit_errors_tr_50um"], fig["bit_errors_tr_25um"] = tr50["bit_errors"], tr25["bit_errors"]
        d_tr = {50: delay_or_note(tr50, "transistors at 50 um", notes),
                25: delay_or_note(tr25, "transistors at 25 um", notes)}
        # 6: the model in the rx bench, on the bits of step 3
        d_model = {}
        for sp in SPACINGS:
            tag = f"model_{sp:g}um".replace(".", "p")
            raw, meta, log = model_rx(runner, tag, fe, cmp, sp, nbits=len(bits))
            t = measure.signal(raw, "time")
            vin = measure.signal(raw, "v(coilp)") - measure.signal(raw, "v(coiln)")
            mf = measure.rx_figures(t, vin, measure.signal(raw, "v(rxd)"), bits, meta["t0"],
                                    meta["ui"], meta["vdd"], judged=SHORT_JUDGED)
            d_model[sp] = delay_or_note(mf, f"model at {sp:g} um", notes)
            if sp == 50:
                fig["k60_model"], fig["k60_tr"] = echoed(log, "k60"), k60
        for sp in (50, 25):
            if d_tr[sp] is not None:
                fig[f"delay_tr_ps_{sp}um"] = d_tr[sp]
        for sp in SPACINGS:
            if d_model[sp] is not None:
                fig[f"delay_model_ps_{sp:g}um".replace(".", "p")] = d_model[sp]
        # the rows: |model / transistors - 1| at 50 um, and at 25 um with no refit
        for sp, name in ((50, "delay_error_pct"), (25, "delay_error_25um_pct")):
            if d_tr[sp] is not None and d_model[sp] is not None:
                fig[name] = 100 * abs(d_model[sp] / d_tr[sp] - 1)
        # 7: a 2^15-1 PRBS on the model, with the k60 that the rx bench's probe found on it
        bits15 = bits[:prbs.LEAD_IN] + prbs15(2 ** 15 - 1)
        with open(runner.path("prbs15.txt"), "w") as f:
            f.write(prbs.dsource_text(bits15, "the rx bench's lead-in, then PRBS-15 "
                                              "x^15+x^14+1, seed all ones"))
        runner.run("prbs15", "benches/model_prbs15.sp",
                   [*model_cards(fe, cmp), f".param k60 = {fig['k60_model']:.6g}",
                    f".param nbits = {len(bits15)}"], cells=False, last=[PRBS15_OPTIONS])
        raw = measure.read_raw(runner.path("model_prbs15.raw"))
        meta = measure.read_meta(runner.path("model_prbs15.meta"))
        t = measure.signal(raw, "time")
        total = 0
        for sp in SPACINGS:
            tag = f"{sp:g}um".replace(".", "p")
            n = prbs15_errors(t, measure.signal(raw, f"v(rxd_{tag[:-2]})"), bits15, meta["t0"],
                              meta["ui"], meta["vdd"], notes)
            fig[f"prbs15_errors_{tag}"] = n
            total += n
        fig["prbs15_errors"] = total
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

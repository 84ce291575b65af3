"""Settling of the receiver's bias, from the vbn_settle bench.

    python3 -m aitrx.settle [DIR]

DIR defaults to $SIGNOFF_DIR and holds vbn_settle.raw and vbn_settle.meta (event
times t_on, t_rise, t_fall, t_ten, t_fire, t_end, and gm_id, a tail unit's gm/Id
in 1/V). Figures, "name = value":

  vbn_v, vcm_v               settled values, over the 10 ns before the first data edge
  vbn_settle_startup_ns      from the bench current's switch-on until vbn stays
  vcm_settle_startup_ns      within 1% of its settled value (vcm likewise)
  vbn_tol_mv                 1% of the tails' current as a step on vbn: 0.01 / gm_id
  vbn_kick_mv                largest excursion of vbn after a data pulse that flips
                             the comparator (both signs), from its settled value
  vbn_settle_kick_ns         from that pulse's peak at the coil until vbn stays within vbn_tol_mv
  vbn_kick_ten_mv            the same for test_en's rising edge (from the edge)
  vbn_settle_ten_ns
  vbn_kick_fire_mv           the same for a code-31 injector fire (from its start,
  vbn_settle_fire_ns         while inj_fire is high)

Each window ends 1 ns before the next event. A settling time of 0 means vbn never
left the band. Refused, with a non-zero exit:
vbn drifting by more than a tenth of the tolerance before the first edge, an event
whose window ends with vbn still outside the band, a pulse or fire that did not flip
rxd, a missing signal or a truncated file.
"""
import os
import sys

import numpy as np

from .measure import MeasureError, read_meta, read_raw, signal


def settle_time(t, v, target, tol, t_from, t_to):
    """Time after t_from at which v is within tol of target for good, up to t_to.
    0 if it never leaves; refused if it is still outside at t_to."""
    m = (t >= t_from) & (t <= t_to)
    tt, err = t[m], np.abs(v[m] - target)
    if len(tt) < 2:
        raise MeasureError(f"no samples between {t_from:.4g} and {t_to:.4g} s")
    if err[-1] > tol:
        raise MeasureError(f"still {err[-1] * 1e3:.3f} mV from its settled value at "
                           f"{t_to * 1e9:.1f} ns (band {tol * 1e3:.3f} mV)")
    out = np.nonzero(err > tol)[0]
    if len(out) == 0:
        return 0.0
    i = out[-1]
    # interpolate the last exit from the band
    e0, e1 = err[i], err[i + 1]
    f = (e0 - tol) / (e0 - e1) if e0 != e1 else 0.0
    return tt[i] + f * (tt[i + 1] - tt[i]) - t_from


def settled(t, v, t_end, span, tol):
    """Mean over [t_end - span, t_end]; refused if it drifts by more than tol / 10."""
    m = (t >= t_end - span) & (t <= t_end)
    if np.count_nonzero(m) < 2:
        raise MeasureError(f"no samples before {t_end * 1e9:.1f} ns")
    seg = v[m]
    if seg.max() - seg.min() > tol / 10:
        raise MeasureError(f"not settled before {t_end * 1e9:.1f} ns: "
                           f"{(seg.max() - seg.min()) * 1e3:.3f} mV over the last {span * 1e9:.0f} ns")
    return float(seg.mean())


def rxd_at(t, rxd, at, vdd):
    return 1 if float(np.interp(at, t, rxd)) > vdd / 2 else 0


def settle_figures(t, vbn, vcm, vin, rxd, meta):
    gm_id = meta["gm_id"]
    if not gm_id > 0:
        raise MeasureError(f"gm/Id of {gm_id} from the fixture")
    tol = 0.01 / gm_id
    vdd = meta["vdd"]
    t_on, t_rise, t_fall = meta["t_on"], meta["t_rise"], meta["t_fall"]
    t_ten, t_fire, t_end = meta["t_ten"], meta["t_fire"], meta["t_end"]
    span = 10e-9
    guard = 1e-9     # each window ends this long before the next event
    vbn0 = settled(t, vbn, t_rise - guard, span, tol)
    vcm0 = settled(t, vcm, t_rise - guard, span, 0.01 * abs(np.interp(t_rise, t, vcm)))
    fig = {"vbn_v": vbn0, "vcm_v": vcm0, "vbn_tol_mv": tol * 1e3}
    fig["vbn_settle_startup_ns"] = settle_time(t, vbn, vbn0, 0.01 * vbn0, t_on, t_rise) * 1e9
    fig["vcm_settle_startup_ns"] = settle_time(t, vcm, vcm0, 0.01 * vcm0, t_on, t_rise) * 1e9
    # data pulses: each window runs to the next event; the comparator must follow
    kicks, settles = [], []
    for name, ta, tb, sign, want in (("rising", t_rise, t_fall, 1, 1),
                                     ("falling", t_fall, t_ten, -1, 0)):
        if rxd_at(t, rxd, tb - guard, vdd) != want:
            raise MeasureError(f"the {name} data pulse did not flip rxd")
        m = (t >= ta) & (t <= ta + 1e-9)
        tp = t[m][int(np.argmax(sign * vin[m]))]
        w = (t >= ta) & (t <= tb - guard)
        kicks.append(float(np.max(np.abs(vbn[w] - vbn0))))
        settles.append(settle_time(t, vbn, vbn0, tol, tp, tb - guard))
    fig["vbn_kick_mv"] = max(kicks) * 1e3
    fig["vbn_settle_kick_ns"] = max(settles) * 1e9
    # test mode: test_en's edge, then a fire, each against the value before it
    vbn1 = settled(t, vbn, t_ten - guard, span, tol)
    w = (t >= t_ten) & (t <= t_fire - guard)
    fig["vbn_kick_ten_mv"] = float(np.max(np.abs(vbn[w] - vbn1))) * 1e3
    fig["vbn_settle_ten_ns"] = settle_time(t, vbn, vbn1, tol, t_ten, t_fire - guard) * 1e9
    vbn2 = settled(t, vbn, t_fire - guard, span, tol)
    if rxd_at(t, rxd, t_end - guard, vdd) != 1:
        raise MeasureError("the code-31 fire did not flip rxd high")
    w = (t >= t_fire) & (t <= t_end - guard)
    fig["vbn_kick_fire_mv"] = float(np.max(np.abs(vbn[w] - vbn2))) * 1e3
    fig["vbn_settle_fire_ns"] = settle_time(t, vbn, vbn2, tol, t_fire, t_end - guard) * 1e9
    return fig


def main(argv):
    d = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "")
    if not d:
        print("aitrx.settle: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        meta = read_meta(os.path.join(d, "vbn_settle.meta"))
        raw = read_raw(os.path.join(d, "vbn_settle.raw"))
        t = signal(raw, "time")
        vin = signal(raw, "v(coilp)") - signal(raw, "v(coiln)")
        fig = settle_figures(t, signal(raw, "v(xdut.vbn)"), signal(raw, "v(xdut.vcm)"), vin,
                             signal(raw, "v(rxd)"), meta)
    except (MeasureError, KeyError) as e:
        print(f"aitrx.settle: refused: {e}", file=sys.stderr)
        return 1
    for k, v in fig.items():
        print(f"{k} = {v:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

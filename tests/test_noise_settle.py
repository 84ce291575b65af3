"""The fe_noise and vbn_settle post scripts and the plot script's figure reader,
on synthetic inputs with known answers, and their refusals."""
import importlib.util
import os

import numpy as np
import pytest

from aitrx import noise, settle
from aitrx.measure import MeasureError

PA1 = """* aitrx_pa1, extracted by Magic
.subckt aitrx_pa1 inp inn outp outn vbn vdd vss
X0 d1 inp s1 vss sg13_lv_nmos ad=1p w=10u l=0.3u
X1 d2 inn s2 vss sg13_lv_nmos ad=1p w=10u l=0.3u
X2 vdd outn vss rppd l=6.66u w=2u b=0
X3 outp vdd vss rppd l=6.66u w=2u b=0
X4 s1 tl vss rppd l=2.25u w=4u b=0
X5 tl vbn vss vss sg13_lv_nmos ad=1p w=4u l=0.5u
+ pre_layout=0
.ends aitrx_pa1
"""

# (device, term, V rms); squares: pair 4 + 4, loads 1 + 1, degeneration 0.5, tail 0.5,
# PA2 2, termination 1, coil 1: 15 in all
TERMS = [
    ("n.xpa1.x0.nsg13_lv_nmos", "idid", 2.0),
    ("n.xpa1.x1.nsg13_lv_nmos", "idid", 2.0),
    ("n.xpa1.x2.nr1", "body thermal noise", 1.0),
    ("n.xpa1.x3.nr1", "body thermal noise", 1.0),
    ("n.xpa1.x4.nr1", "body thermal noise", 0.5 ** 0.5),
    ("n.xpa1.x5.nsg13_lv_nmos", "idid", 0.5 ** 0.5),
    ("n.xpa2.x9.nr1", "body thermal noise", 2 ** 0.5),
    ("n.xterm.xrp.nr1", "body thermal noise", 1.0),
    ("rrx", "thermal", 1.0),
]


def write_terms(path, total, extra=""):
    with open(path, "w") as f:
        f.write(f"onoise_total = {total}\n")
        f.write(f"inoise_total = {total / 7}\n")
        for dev, term, v in TERMS:
            # the device's own line reads high, as the kit's OSDI devices do; it is not used
            f.write(f"onoise_total_{dev} = {v * 1.05}\n")
            f.write(f"onoise_total_{dev}_{term} = {v}\n")
        # the OSDI flicker term, listed twice, once as zero
        f.write("onoise_total_n.xpa1.x0.nsg13_lv_nmos_flicker = 0\n")
        f.write("onoise_total_n.xpa1.x0.nsg13_lv_nmos_flicker = 0\n")
        f.write(extra)


def noise_dir(tmp_path, total=15 ** 0.5, extra=""):
    write_terms(tmp_path / "fe_noise_terms.txt", total, extra)
    (tmp_path / "cells.spice").write_text(PA1)
    return str(tmp_path)


def test_noise_shares_by_nets(tmp_path, capsys):
    assert noise.main(["x", noise_dir(tmp_path)]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    got = {k: float(v) for k, v in out.items()}
    assert got["share_pa1_pair_pct"] == pytest.approx(800 / 15, rel=1e-3)
    assert got["share_pa1_load_pct"] == pytest.approx(200 / 15, rel=1e-3)
    assert got["share_pa1_rest_pct"] == pytest.approx(100 / 15, rel=1e-3)
    assert got["share_pa2_pct"] == pytest.approx(200 / 15, rel=1e-3)
    assert got["share_term_pct"] == pytest.approx(100 / 15, rel=1e-3)
    assert got["share_coil_pct"] == pytest.approx(100 / 15, rel=1e-3)
    assert sum(got.values()) == pytest.approx(100, rel=1e-3)


def test_noise_refuses_a_total_that_does_not_add_up(tmp_path):
    assert noise.main(["x", noise_dir(tmp_path, total=3.0)]) == 1


def test_noise_refuses_an_unparsed_line(tmp_path):
    assert noise.main(["x", noise_dir(tmp_path, extra="Error: no such vector\n")]) == 1


def test_noise_refuses_a_pa1_device_not_in_its_netlist(tmp_path):
    d = noise_dir(tmp_path, total=16 ** 0.5, extra="onoise_total_n.xpa1.x77.nr1_body thermal noise = 1.0\n")
    assert noise.main(["x", d]) == 1


# ---------------------------------------------------------------- settle

META = {"vdd": 1.2, "gm_id": 10.0, "t_on": 0.0, "t_rise": 200e-9, "t_fall": 215e-9,
        "t_ten": 230e-9, "t_fire": 330e-9, "t_end": 410e-9}


def synthetic_bias(ten_tau=5e-9, kick=2e-3):
    """vbn: an exponential start-up (tau 8 ns to 0.5 V), a kick of 2 mV decaying with
    0.2 ns after each data pulse, test_en's decaying with ten_tau, the fire's with 2 ns."""
    t = np.arange(0, 410e-9, 5e-12)
    vbn = 0.5 * (1 - np.exp(-t / 8e-9))
    vcm = 0.65 * (1 - np.exp(-t / 12e-9))
    vin = np.zeros_like(t)
    rxd = np.zeros_like(t)
    for te, sign in ((200e-9, 1), (215e-9, -1)):
        m = t >= te
        vin[m] += sign * 0.08 * np.exp(-(t[m] - te) / 50e-12) * (1 - np.exp(-(t[m] - te) / 10e-12))
    tp = {}
    for te, sign in ((200e-9, 1), (215e-9, -1)):
        w = (t >= te) & (t <= te + 1e-9)
        tp[te] = t[w][np.argmax(sign * vin[w])]
    for te in (200e-9, 215e-9):
        m = t >= tp[te]
        vbn[m] += kick * np.exp(-(t[m] - tp[te]) / 0.2e-9)
    m = t >= 230e-9
    vbn[m] += 3e-3 * np.exp(-(t[m] - 230e-9) / ten_tau)
    m = t >= 330e-9
    vbn[m] -= 2e-3 * np.exp(-(t[m] - 330e-9) / 2e-9)
    rxd[(t > 200.3e-9) & (t < 215.3e-9)] = 1.2
    rxd[t > 330.5e-9] = 1.2
    return t, vbn, vcm, vin, rxd


def test_settle_known_times():
    t, vbn, vcm, vin, rxd = synthetic_bias()
    fig = settle.settle_figures(t, vbn, vcm, vin, rxd, META)
    assert fig["vbn_tol_mv"] == pytest.approx(1.0)
    assert fig["vbn_settle_startup_ns"] == pytest.approx(8 * np.log(100), rel=0.01)
    assert fig["vcm_settle_startup_ns"] == pytest.approx(12 * np.log(100), rel=0.01)
    assert fig["vbn_kick_mv"] == pytest.approx(2.0, rel=0.01)
    assert fig["vbn_settle_kick_ns"] == pytest.approx(0.2 * np.log(2), rel=0.05)
    assert fig["vbn_settle_ten_ns"] == pytest.approx(5 * np.log(3), rel=0.01)
    assert fig["vbn_settle_fire_ns"] == pytest.approx(2 * np.log(2), rel=0.02)


def test_settle_zero_when_vbn_never_leaves_the_band():
    t, vbn, vcm, vin, rxd = synthetic_bias(kick=0.5e-3)
    fig = settle.settle_figures(t, vbn, vcm, vin, rxd, META)
    assert fig["vbn_settle_kick_ns"] == 0.0


def test_settle_refuses_a_kick_still_outside_at_the_window_end():
    t, vbn, vcm, vin, rxd = synthetic_bias(ten_tau=200e-9)
    with pytest.raises(MeasureError):
        settle.settle_figures(t, vbn, vcm, vin, rxd, META)


def test_settle_refuses_a_pulse_that_did_not_flip_rxd():
    t, vbn, vcm, vin, rxd = synthetic_bias()
    rxd[(t > 200.3e-9) & (t < 215.3e-9)] = 0
    with pytest.raises(MeasureError):
        settle.settle_figures(t, vbn, vcm, vin, rxd, META)


# ---------------------------------------------------------------- plots

def load_plots():
    path = os.path.join(os.path.dirname(__file__), "..", "doc", "plots.py")
    spec = importlib.util.spec_from_file_location("plots", path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def model_run(tmp_path, lines):
    d = tmp_path / "model" / "spec" / "model" / "tt_27"
    d.mkdir(parents=True)
    # a command bench's output, as signoff sim leaves it
    (d / "command.log").write_text("\n".join(lines) + "\n")
    return str(tmp_path)


def test_plots_reads_the_model_delays(tmp_path):
    plots = load_plots()
    runs = model_run(tmp_path, ["delay_model_ps_25um = 250", "delay_model_ps_31p5um = 262",
                                "delay_model_ps_42um = 275", "delay_model_ps_50um = 282",
                                "delay_tr_ps_50um = 281.7", "delay_tr_ps_25um = 259.5",
                                "note: anything else"])
    md = plots.model_delays(runs)
    assert md["model"] == [(25.0, 250.0), (31.5, 262.0), (42.0, 275.0), (50.0, 282.0)]
    assert md["tr"] == [(25.0, 259.5), (50.0, 281.7)]


def test_plots_refuses_a_missing_model_delay(tmp_path):
    plots = load_plots()
    runs = model_run(tmp_path, ["delay_model_ps_25um = 250", "delay_tr_ps_50um = 281.7"])
    with pytest.raises(plots.PlotError):
        plots.model_delays(runs)


def test_plots_refuses_a_missing_model_run(tmp_path):
    plots = load_plots()
    with pytest.raises(plots.PlotError):
        plots.model_delays(str(tmp_path))

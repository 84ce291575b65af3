"""The model bench's own arithmetic: its PRBS-15, its error count, its fits.

Synthetic data with known answers; no simulation.
"""
import os

import numpy as np
import pytest

from aitrx import model, prbs

VDD = 1.2
UI = 1e-9
T0 = prbs.T0_UI * UI


def test_prbs15_is_maximal():
    bits = model.prbs15(2 * (2 ** 15 - 1))
    n = 2 ** 15 - 1
    assert bits[:n] == bits[n:]                 # period 2^15 - 1
    assert sum(bits[:n]) == 2 ** 14             # one more one than zeros
    assert bits[:15] == [1] * 15                # seed all ones: the lead-in starts high


def rxd_of(bits, flip=(), latency=0.4e-9, dt=10e-12):
    t = np.arange(0, T0 + (len(bits) + 3) * UI, dt)
    rxd = np.zeros_like(t)
    for k, b in enumerate(bits):
        b ^= 1 if k in flip else 0
        rxd[t >= T0 + k * UI + latency] = b * VDD
    return t, rxd


def bits15(n):
    return prbs.bench_bits()[:prbs.LEAD_IN] + model.prbs15(n)


def test_prbs15_errors_counts_flipped_bits():
    bits = bits15(500)
    t, rxd = rxd_of(bits, flip=(20, 21, 300))
    assert model.prbs15_errors(t, rxd, bits, T0, UI, VDD, []) == 3
    t, rxd = rxd_of(bits)
    assert model.prbs15_errors(t, rxd, bits, T0, UI, VDD, []) == 0


def test_prbs15_errors_counts_a_runt():
    bits = bits15(300)
    t, rxd = rxd_of(bits)
    k = next(k for k in range(prbs.LEAD_IN + 50, len(bits)) if bits[k] == bits[k - 1])
    tc = T0 + k * UI + 0.4e-9
    rxd[(t >= tc - 50e-12) & (t < tc + 50e-12)] = VDD * (1 - bits[k])
    assert model.prbs15_errors(t, rxd, bits, T0, UI, VDD, []) == 2


def test_prbs15_errors_refuses_a_short_run():
    bits = bits15(100)
    t, rxd = rxd_of(bits)
    with pytest.raises(model.BenchError):
        model.prbs15_errors(t[: len(t) // 2], rxd[: len(t) // 2], bits, T0, UI, VDD, [])


def test_prbs15_errors_counts_a_dead_output():
    bits = bits15(100)
    t, _ = rxd_of(bits)
    notes = []
    n = model.prbs15_errors(t, np.zeros_like(t), bits, T0, UI, VDD, notes)
    assert n == sum(bits[prbs.LEAD_IN:]) and notes


def test_stage_fit_recovers_its_parameters():
    p = [2.1, 1.1e8, 2.0e8, 1.3e9, 8e9, 9e9]
    f = np.logspace(7, np.log10(2e10), 67)
    h = model.stage(p, 2j * np.pi * f)
    got, err = model.fit_stage(f, h, [2.0, 1e8, 3e8, 2e9, 3e9, 1e10])
    assert err < 1e-3
    np.testing.assert_allclose(got[:4], p[:4], rtol=0.02)


def test_limit_fit():
    x = np.linspace(-0.3, 0.3, 121)
    y = 0.6 * np.tanh(2.0 * x / 0.6)
    assert model.fit_limit(x, y, 2.0) == pytest.approx(0.6, rel=1e-3)


def test_hysteresis_window_from_the_locked_row():
    root = os.path.join(os.path.dirname(__file__), "..")
    assert model.hysteresis_window(root) == (24, 50)


def test_hysteresis_window_refuses_a_file_without_the_row(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / model.LIMITS).write_text('[[spec]]\nname = "delay"\nmax = 450\n')
    with pytest.raises(model.BenchError):
        model.hysteresis_window(str(tmp_path))


def latch_waves(cmp_lag, rxd_lag, dead=()):
    """A chain's comparator input (a pulse peaking 100 ps after each data edge), output and
    rxd, crossing cmp_lag and rxd_lag after that peak; the edges in dead never cross."""
    bits = model.LATCH_BITS
    t = np.arange(0, T0 + (len(bits) + 1) * UI, 2e-12)
    vc, vco, rxd = np.zeros_like(t), np.full_like(t, -0.6), np.zeros_like(t)
    for k, te, d in model.measure.data_edges(bits, T0, UI):
        vc += d * 0.2 * np.exp(-((t - te - 100e-12) / 40e-12) ** 2)
        if k not in dead:
            vco[t >= te + 100e-12 + cmp_lag] = 0.6 * d
            rxd[t >= te + 100e-12 + rxd_lag] = VDD * (d > 0)
    return t, (vc, vco, rxd)


def test_block_edges_read_the_delays_from_the_input_peak():
    t, chain = latch_waves(30e-12, 130e-12)
    meta = {"ui": UI, "t0": T0, "vdd": VDD}
    notes = []
    edges = model.block_edges(t, [chain, chain], meta, notes)
    n = len(model.measure.data_edges(model.LATCH_BITS, T0, UI))
    assert len(edges) == 2 * n and not notes
    assert all(abs(e[3] - 30e-12) < 3e-12 and abs(e[4] - 130e-12) < 3e-12 for e in edges)


def test_block_edges_leave_out_an_edge_that_never_crossed():
    dead_edge = model.measure.data_edges(model.LATCH_BITS, T0, UI)[-1][0]
    t, chain = latch_waves(30e-12, 130e-12, dead=(dead_edge,))
    meta = {"ui": UI, "t0": T0, "vdd": VDD}
    notes = []
    edges = model.block_edges(t, [chain], meta, notes)
    assert len(edges) == len(model.measure.data_edges(model.LATCH_BITS, T0, UI)) - 1
    assert len(notes) == 1


def test_block_edges_refuse_a_run_where_nothing_crossed():
    t, (vc, _, _) = latch_waves(30e-12, 130e-12)
    meta = {"ui": UI, "t0": T0, "vdd": VDD}
    with pytest.raises(model.BenchError):
        model.block_edges(t, [(vc, np.zeros_like(t), np.zeros_like(t))], meta, [])


@pytest.mark.parametrize("rise, fall", [(30e-12, 10e-12), (10e-12, 30e-12)])
def test_dsource_edges_move_by_their_own_delay(rise, fall):
    bits = [1, 1, 0, 1, 0]
    lines = [l.split() for l in prbs.dsource_text(bits, "test", rise, fall).splitlines()
             if l and not l.startswith("*")]
    times = {s: [float(t) for t, v in lines[1:] if v == s] for s in ("1s", "0s")}
    base = lambda k: (prbs.T0_UI + k) * 1e-9 - prbs.EDGE / 2
    assert times["1s"] == pytest.approx([base(0) + rise, base(3) + rise])
    assert times["0s"] == pytest.approx([base(2) + fall, base(4) + fall])

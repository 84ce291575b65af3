"""The model bench's own arithmetic: its PRBS-15, its error count, its fits.

Synthetic data with known answers; no simulation.
"""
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

"""The link model: coil inductances, series resistance and the Neumann sum."""
import math

import pytest

from aitrx import coil, prbs


def test_rx_coil_inductance_from_the_current_sheet_formula():
    # the plan quotes about 5.6 nH for the 500 um two-turn Rx coil
    assert coil.rx_l() == pytest.approx(5.6e-9, rel=0.02)


def test_tx_coil_inductance_on_its_mean_side():
    assert coil.tx_l() == pytest.approx(11e-9, rel=0.03)


def test_series_r_gives_q_of_five_at_one_gigahertz():
    l = coil.rx_l()
    assert 2 * math.pi * 1e9 * l / coil.series_r(l) == pytest.approx(5.0)


def test_parallel_segments_match_the_textbook_formula():
    # two equal parallel filaments of length l at distance d, facing each other:
    # M = mu0 l / (2 pi) * (asinh(l/d) - sqrt(1 + d^2/l^2) + d/l)
    l, d = 500e-6, 50e-6
    ref = coil.MU0 * l / (2 * math.pi) * (math.asinh(l / d) - math.sqrt(1 + (d / l) ** 2) + d / l)
    m = coil.segment_m(((0, 0), (l, 0)), ((0, d), (l, d)))
    assert m == pytest.approx(ref, rel=1e-9)


def test_perpendicular_segments_do_not_couple():
    assert coil.segment_m(((0, 0), (1e-4, 0)), ((0, 1e-5), (0, 2e-4))) == 0.0


def test_coupling_falls_with_spacing():
    ms = [coil.mutual(x * 1e-6) for x in coil.SPACINGS_UM]
    assert all(a > b for a, b in zip(ms, ms[1:]))
    assert coil.m_ratio(50.0) == pytest.approx(1.0)


def test_prbs7_has_period_127_and_balanced_ones():
    seq = prbs.prbs7(254)
    assert seq[:127] == seq[127:]
    assert sum(seq[:127]) == 64
    assert prbs.prbs7(7) == [1] * 7

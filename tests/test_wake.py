"""The wake bench's measurement: woken bits sampled with the steady latency, vbn's settling."""
import numpy as np
import pytest

from aitrx import measure, prbs

VDD = 1.2
UI = 1e-9
T0 = prbs.T0_UI * UI
DT = 2e-12
T_OFF = T0 + prbs.WAKE_OFF * UI
T_ON = T0 + prbs.WAKE_ON * UI
VBN = 0.5


def synthetic_wake(steady=350e-12, woken=350e-12, tau_vbn=10e-9, en_edges=True, woke_high=False,
                   deaf_first=False):
    """Pulses at every data edge, an rxd that follows the lead-in after `steady` and the
    woken bits after `woken`, en low from T_OFF to T_ON, and vbn rising back to VBN with
    time constant tau_vbn once en rises. woke_high: rxd rises 10 ns after en does, with no
    data. deaf_first: rxd misses the first woken edge and follows from the second on."""
    bits = prbs.wake_bits()
    t = np.arange(0, T0 + (len(bits) + 2) * UI, DT)
    vin = np.zeros_like(t)
    rxd = np.zeros_like(t)
    level = 0
    for k, te, d in measure.data_edges(bits, T0, UI):
        m = t >= te
        vin[m] += d * 0.06 * np.exp(-(t[m] - te) / 150e-12) * (1 - np.exp(-(t[m] - te) / 20e-12))
        lat = steady if k < prbs.WAKE_FIRST else woken
        if deaf_first and k == prbs.WAKE_FIRST:
            continue
        rxd[t >= te + lat] = VDD * (1 if d > 0 else 0)
    if woke_high:
        rxd[(t >= T_ON + 10e-9) & (t < T0 + prbs.WAKE_FIRST * UI + woken)] = VDD
    en = np.full_like(t, VDD)
    if en_edges:
        en[(t >= T_OFF) & (t < T_ON)] = 0.0
    vbn = np.where(t < T_OFF, VBN, 0.0)
    on = t >= T_ON
    vbn[on] = VBN * (1 - np.exp(-(t[on] - T_ON) / tau_vbn))
    return t, vin, rxd, en, vbn, bits


def figures(t, vin, rxd, en, vbn, bits):
    return measure.wake_figures(t, vin, rxd, en, vbn, bits, T0, UI, VDD, T_OFF, T_ON)


def test_woken_bits_with_the_steady_latency_have_no_errors():
    fig = figures(*synthetic_wake())
    assert fig["bit_errors"] == 0
    assert "_refused" not in fig
    # pulse peak 43 ps after each edge, rxd 350 ps after it
    assert 290 < fig["delay_ps"] < 320
    assert abs(fig["latency_ps"] - 350) < 2 * DT * 1e12
    # 1% of the final value: tau * ln(100)
    assert abs(fig["vbn_settle_ns"] - 10 * np.log(100)) < 0.01


@pytest.mark.parametrize("steady, woken", [(350e-12, 900e-12), (900e-12, 350e-12)])
def test_woken_bits_late_or_early_against_the_steady_latency_are_errors(steady, woken):
    t, vin, rxd, en, vbn, bits = synthetic_wake(steady=steady, woken=woken)
    fig = figures(t, vin, rxd, en, vbn, bits)
    transitions = len([e for e in measure.data_edges(bits, T0, UI) if e[0] >= prbs.WAKE_FIRST])
    assert fig["bit_errors"] >= transitions - 1
    assert abs(fig["latency_ps"] - steady * 1e12) < 2 * DT * 1e12


def test_a_slow_wake_reads_as_a_long_delay():
    fig = figures(*synthetic_wake(woken=600e-12))
    assert 540 < fig["delay_ps"] < 570


def test_vbn_that_has_not_settled_by_the_first_woken_bit_is_noted():
    fig = figures(*synthetic_wake(tau_vbn=40e-9))
    assert any("not within 1%" in n for n in fig["_notes"])
    assert abs(fig["vbn_settle_ns"] - (prbs.WAKE_FIRST - prbs.WAKE_ON) * UI * 1e9) < 0.01


def test_an_en_that_never_falls_is_refused():
    with pytest.raises(measure.MeasureError):
        figures(*synthetic_wake(en_edges=False))


def test_a_run_that_ends_before_the_last_woken_bit_is_refused():
    t, vin, rxd, en, vbn, bits = synthetic_wake()
    keep = t < T0 + (prbs.WAKE_FIRST + 10) * UI
    with pytest.raises(measure.MeasureError):
        figures(t[keep], vin[keep], rxd[keep], en[keep], vbn[keep], bits)


def test_wake_bits_start_with_a_transition_after_a_quiet_wake():
    bits = prbs.wake_bits()
    assert len(bits) == prbs.WAKE_FIRST + prbs.WAKE_BITS
    assert bits[prbs.WAKE_FIRST] == 1
    assert not any(bits[prbs.LEAD_IN:prbs.WAKE_FIRST])


def test_a_comparator_that_woke_high_is_timed_from_the_second_woken_edge():
    fig = figures(*synthetic_wake(woke_high=True))
    assert fig["bit_errors"] == 0
    assert "_refused" not in fig
    assert any("not timed" in n for n in fig["_notes"])
    assert 290 < fig["delay_ps"] < 320


def test_a_first_woken_edge_that_rxd_misses_is_an_error_and_refused():
    fig = figures(*synthetic_wake(deaf_first=True))
    assert fig["bit_errors"] >= 1
    assert "_refused" in fig

"""The specification's own check of the measurements, and the review's cases.

Synthetic waveforms with known answers: a PRBS with a known number of flipped
bits, ramps with known trip points in both orders, a truncated raw file, and
trip points on one side of zero (review finding R7).
"""
import struct

import numpy as np
import pytest

from aitrx import measure, prbs

VDD = 1.2
UI = 1e-9
T0 = prbs.T0_UI * UI
DT = 2e-12


def synthetic_rx(flip=(), latency=350e-12, width_skew=0.0, drop_pulses=(), bits=None):
    """Input pulses at each data edge and an rxd that follows the data after a latency.

    flip: bit indices that rxd gets wrong. width_skew: rising outputs come this much late.
    drop_pulses: bit indices whose input pulse is left out (rxd ignores that too).
    bits: the rx bench's PRBS-7 unless given.
    """
    bits = prbs.bench_bits() if bits is None else bits
    n = len(bits)
    t = np.arange(0, T0 + (n + 3) * UI, DT)
    vin = np.zeros_like(t)
    for k, te, d in measure.data_edges(bits, T0, UI):
        if k in drop_pulses:
            continue
        m = t >= te
        vin[m] += d * 0.06 * np.exp(-(t[m] - te) / 150e-12) * (1 - np.exp(-(t[m] - te) / 20e-12))
    rx_bits = [b ^ (1 if k in flip else 0) for k, b in enumerate(bits)]
    rxd = np.zeros_like(t)
    level = 0
    for k, b in enumerate(rx_bits):
        if b != level:
            tc = T0 + k * UI + latency + (width_skew if b > level else 0.0)
            rxd[t >= tc] = VDD * b
            level = b
    return t, vin, rxd, bits


def test_clean_prbs_has_no_errors_and_known_delay():
    t, vin, rxd, bits = synthetic_rx()
    fig = measure.rx_figures(t, vin, rxd, bits, T0, UI, VDD)
    assert fig["bit_errors"] == 0
    assert "_refused" not in fig
    # pulse peak at about 20*ln(150/20 + 1) ps = 43 ps after the edge
    assert 290 < fig["delay_ps"] < 340
    assert fig["width_spread_ps"] < 2 * DT * 1e12 + 1e-6


def comparator_waves(t, vin, rxd, cmp_lag):
    """A comparator input that is the coil pulse delayed 40 ps, and an output that
    crosses zero cmp_lag before rxd does."""
    vci = np.interp(t - 40e-12, t, vin)
    vco = np.interp(t + cmp_lag, t, rxd) - VDD / 2
    return vci, vco


def test_stage_arrivals_from_the_comparator_nodes():
    t, vin, rxd, bits = synthetic_rx()
    vci, vco = comparator_waves(t, vin, rxd, 100e-12)
    fig = measure.rx_figures(t, vin, rxd, bits, T0, UI, VDD, vcmp_in=vci, vcmp_out=vco)
    assert abs(fig["arrival_pa2_ps"] - 40) < 2 * DT * 1e12 + 1e-6
    assert abs(fig["arrival_cmp_ps"] - (fig["delay_ps"] - 100)) < 2 * DT * 1e12 + 1e-6


def test_an_output_edge_with_no_comparator_crossing_is_refused():
    t, vin, rxd, bits = synthetic_rx()
    vci, _ = comparator_waves(t, vin, rxd, 100e-12)
    with pytest.raises(measure.MeasureError):
        measure.rx_figures(t, vin, rxd, bits, T0, UI, VDD, vcmp_in=vci, vcmp_out=np.ones_like(t))


def test_prbs_with_three_flipped_bits_counts_three():
    t, vin, rxd, bits = synthetic_rx(flip=(20, 61, 100))
    fig = measure.rx_figures(t, vin, rxd, bits, T0, UI, VDD)
    assert fig["bit_errors"] == 3


def add_pulse(t, rxd, t_from, t_to, level):
    out = rxd.copy()
    out[(t >= t_from) & (t < t_to)] = level
    return out


def steady_bit(bits):
    """A judged bit that repeats the bit before it: no data edge ends there."""
    return next(k for k in range(prbs.LEAD_IN + 5, len(bits)) if bits[k] == bits[k - 1])


def test_a_runt_between_two_sample_points_counts():
    # 80 ps of the wrong level where no edge is due: both samples around it are right
    t, vin, rxd, bits = synthetic_rx()
    k = steady_bit(bits)
    tc = T0 + k * UI + 350e-12
    runt = add_pulse(t, rxd, tc - 40e-12, tc + 40e-12, VDD * (1 - bits[k]))
    fig = measure.rx_figures(t, vin, runt, bits, T0, UI, VDD)
    assert fig["sampled_errors"] == 0
    assert fig["extra_crossings"] == 2
    assert fig["bit_errors"] == 2


def test_a_double_toggle_at_an_edge_counts():
    # the output crosses, falls back and crosses again within one bit: two extra crossings
    t, vin, rxd, bits = synthetic_rx()
    k = next(k for k, _, d in measure.data_edges(bits, T0, UI) if k >= prbs.LEAD_IN + 5 and d > 0)
    tc = T0 + k * UI + 350e-12
    toggled = add_pulse(t, rxd, tc + 50e-12, tc + 120e-12, 0.0)
    fig = measure.rx_figures(t, vin, toggled, bits, T0, UI, VDD)
    assert fig["sampled_errors"] == 0
    assert fig["bit_errors"] == 2


def test_a_runt_that_stays_under_mid_supply_is_no_error():
    t, vin, rxd, bits = synthetic_rx()
    k = steady_bit(bits)
    tc = T0 + k * UI + 350e-12
    level = VDD * bits[k] + (0.4 * VDD if bits[k] == 0 else -0.4 * VDD)
    fig = measure.rx_figures(t, vin, add_pulse(t, rxd, tc - 40e-12, tc + 40e-12, level),
                             bits, T0, UI, VDD)
    assert fig["bit_errors"] == 0


def test_flipped_bits_refuse_delay_where_a_crossing_is_missing():
    # flipping the first bit of a run moves that edge's output crossing one bit later
    bits = prbs.bench_bits()
    edges = [k for k, _, _ in measure.data_edges(bits, T0, UI) if k >= prbs.LEAD_IN]
    k = edges[3]
    t, vin, rxd, _ = synthetic_rx(flip=(k,))
    fig = measure.rx_figures(t, vin, rxd, bits, T0, UI, VDD)
    assert fig["bit_errors"] >= 1
    assert "_refused" in fig and "delay_ps" not in fig


def test_missed_pulse_is_an_error_not_a_refusal_of_the_count():
    bits = prbs.bench_bits()
    edges = [k for k, _, _ in measure.data_edges(bits, T0, UI) if k >= prbs.LEAD_IN]
    k1, k2 = edges[10], edges[11]
    t, vin, rxd, _ = synthetic_rx(flip=tuple(range(k1, k2)), drop_pulses=(k1,))
    fig = measure.rx_figures(t, vin, rxd, bits, T0, UI, VDD)
    assert fig["bit_errors"] == k2 - k1
    assert "_refused" in fig


def test_width_spread_is_twice_the_rise_fall_skew():
    t, vin, rxd, bits = synthetic_rx(width_skew=20e-12)
    fig = measure.rx_figures(t, vin, rxd, bits, T0, UI, VDD)
    assert fig["bit_errors"] == 0
    assert fig["width_spread_ps"] == pytest.approx(40, abs=2 * DT * 1e12 + 0.5)


def test_fewer_than_127_bits_are_refused():
    t, vin, rxd, bits = synthetic_rx()
    m = t < T0 + 100 * UI
    with pytest.raises(measure.MeasureError):
        measure.rx_figures(t[m], vin[m], rxd[m], bits, T0, UI, VDD)


def test_the_short_pattern_is_a_window_of_the_period_with_its_longest_runs():
    bits = prbs.short_bits()
    period = prbs.prbs7(prbs.JUDGED)
    judged = bits[prbs.LEAD_IN:]
    assert bits[:prbs.LEAD_IN] == prbs.bench_bits()[:prbs.LEAD_IN]
    assert len(judged) == prbs.SHORT_JUDGED
    assert judged == (period * 2)[prbs.SHORT_START:prbs.SHORT_START + prbs.SHORT_JUDGED]
    text = "".join(map(str, judged))
    assert "1" * 7 in text and "0" * 6 in text and "0101010" in text


@pytest.mark.parametrize("pattern,judged", [(127, 127), (33, 33)])
def test_the_meta_file_names_the_pattern(pattern, judged):
    bits = prbs.bench_bits() if pattern == 127 else prbs.short_bits()
    got, n = measure.rx_pattern({"pattern": pattern, "nbits": len(bits)})
    assert got == bits and n == judged


@pytest.mark.parametrize("meta", [{"pattern": 64, "nbits": 72}, {"nbits": 135},
                                  {"pattern": 33, "nbits": 135}, {"pattern": 127, "nbits": 41}])
def test_an_unknown_pattern_or_a_wrong_bit_count_is_refused(meta):
    with pytest.raises(measure.MeasureError):
        measure.rx_pattern(meta)


def write_rx_run(path, pattern, floor_mv):
    bits = prbs.bench_bits() if pattern == 127 else prbs.short_bits()
    t, vin, rxd, bits = synthetic_rx(bits=bits)
    vci, vco = comparator_waves(t, vin, rxd, 100e-12)
    write_raw(path / "rx.raw", ["time", "v(coilp)", "v(coiln)", "v(rxd)", "i(vdd)", "v(xdut.p2p)",
                                "v(xdut.p2n)", "v(xdut.cp)", "v(xdut.cn)"],
              [t, vin / 2, -vin / 2, rxd, -2e-3 * np.ones_like(t), vci / 2, -vci / 2, vco / 2, -vco / 2])
    (path / "rx.meta").write_text(f"ui={UI}\nt0={T0}\nvdd={VDD}\nrate_gbps=1\npattern={pattern}\n"
                                  f"nbits={len(bits)}\npulse_floor_mv={floor_mv}\n")
    return measure.rx_figures(t, vin, rxd, bits, T0, UI, VDD, judged=len(bits) - prbs.LEAD_IN)


@pytest.mark.parametrize("pattern", [127, 33])
def test_a_run_below_its_pulse_floor_is_refused(tmp_path, capsys, pattern):
    least = write_rx_run(tmp_path, pattern, 0)["pulse_min_mv"]
    assert measure.main(["measure", "rx", str(tmp_path)]) == 0
    assert "bit_errors = 0" in capsys.readouterr().out
    write_rx_run(tmp_path, pattern, least - 0.1)
    assert measure.main(["measure", "rx", str(tmp_path)]) == 0
    write_rx_run(tmp_path, pattern, least + 0.1)
    assert measure.main(["measure", "rx", str(tmp_path)]) != 0
    assert "below the run's floor" in capsys.readouterr().err


def ramp(trip_hi, trip_lo, up_first=True, n=4001, amp=0.08):
    """A triangular ramp and the output of an ideal hysteresis comparator."""
    half = np.linspace(-amp, amp, n)
    vin = np.concatenate([half, half[::-1]]) if up_first else np.concatenate([half[::-1], half])
    t = np.arange(len(vin)) * 1e-9
    state = 0 if up_first else 1
    out = np.zeros_like(vin)
    for i, v in enumerate(vin):
        if state == 0 and v >= trip_hi:
            state = 1
        elif state == 1 and v <= trip_lo:
            state = 0
        out[i] = VDD * state
    return t, vin, out


@pytest.mark.parametrize("up_first", [True, False])
def test_ramp_with_known_trip_points_in_both_orders(up_first):
    t, vin, rxd = ramp(0.019, -0.013, up_first=up_first)
    fig = measure.hyst_figures(t, vin, rxd, VDD)
    step = 0.16 / 4000 * 1e3
    assert fig["trip_hi_mv"] == pytest.approx(19, abs=step)
    assert fig["trip_lo_mv"] == pytest.approx(-13, abs=step)
    assert fig["hysteresis_mv"] == pytest.approx(32, abs=2 * step)
    assert fig["offset_mv"] == pytest.approx(3, abs=step)
    assert fig["hold_margin_mv"] == pytest.approx(13, abs=step)


def test_hold_margin_is_signed_when_both_trips_lie_above_zero():
    # review finding R7: offset +20 mV, hysteresis 32 mV puts the trips at +4 and +36 mV
    t, vin, rxd = ramp(0.036, 0.004)
    fig = measure.hyst_figures(t, vin, rxd, VDD)
    assert fig["hold_margin_mv"] == pytest.approx(-4, abs=0.05)
    assert fig["hold_margin_mv"] < 3


def test_trip_points_in_the_wrong_order_are_refused():
    # an output that goes high on the way down and low on the way up: an inverted
    # comparator, or input and output swapped; never a hysteresis
    t, vin, rxd = ramp(0.019, -0.013)
    with pytest.raises(measure.MeasureError):
        measure.hyst_figures(t, vin, VDD - rxd, VDD)


def test_trips_inside_the_slow_windows_are_read():
    # up from 0 to 4 us, down from 4 to 8 us (1 ns a point): trips at 2474.5 and 6326.5 ns
    t, vin, rxd = ramp(0.019, -0.013)
    fig = measure.hyst_figures(t, vin, rxd, VDD, windows=((2.0e-6, 3.0e-6), (6.0e-6, 7.0e-6)))
    assert fig["trip_hi_mv"] == pytest.approx(19, abs=0.05)


@pytest.mark.parametrize("windows", [((2.6e-6, 3.0e-6), (6.0e-6, 7.0e-6)),     # rising trip before its window
                                     ((2.0e-6, 3.0e-6), (6.0e-6, 6.3e-6)),     # falling trip after its window
                                     ((2.4715e-6, 3.0e-6), (6.0e-6, 7.0e-6))])  # within its window's first 5 ns
def test_a_trip_outside_its_slow_window_is_refused(windows):
    t, vin, rxd = ramp(0.019, -0.013)
    with pytest.raises(measure.MeasureError):
        measure.hyst_figures(t, vin, rxd, VDD, windows=windows)


def test_a_ramp_that_never_trips_is_refused():
    t, vin, _ = ramp(0.019, -0.013)
    with pytest.raises(measure.MeasureError):
        measure.hyst_figures(t, vin, np.zeros_like(vin), VDD)


def write_raw(path, names, cols, binary=True, cut=0):
    npts = len(cols[0])
    head = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {npts}", "Variables:"]
    for i, n in enumerate(names):
        head.append(f"\t{i}\t{n}\t{'time' if i == 0 else 'voltage'}")
    arr = np.column_stack(cols)
    if binary:
        body = arr.astype("<f8").tobytes()
        data = ("\n".join(head) + "\nBinary:\n").encode() + body
    else:
        lines = []
        for i, row in enumerate(arr):
            lines.append(f"{i}\t{row[0]:.12e}")
            lines.extend(f"\t{x:.12e}" for x in row[1:])
        data = ("\n".join(head) + "\nValues:\n" + "\n".join(lines) + "\n").encode()
    if cut:
        data = data[:-cut]
    path.write_bytes(data)


@pytest.mark.parametrize("binary", [True, False])
def test_raw_file_round_trip(tmp_path, binary):
    t = np.linspace(0, 1e-9, 11)
    write_raw(tmp_path / "a.raw", ["time", "v(rxd)"], [t, 2 * t], binary=binary)
    raw = measure.read_raw(tmp_path / "a.raw")
    assert np.allclose(raw["v(rxd)"], 2 * t)


@pytest.mark.parametrize("binary", [True, False])
def test_truncated_raw_file_fails(tmp_path, binary):
    t = np.linspace(0, 1e-9, 11)
    write_raw(tmp_path / "a.raw", ["time", "v(rxd)"], [t, 2 * t], binary=binary, cut=40)
    with pytest.raises(measure.MeasureError):
        measure.read_raw(tmp_path / "a.raw")


def test_truncated_raw_file_fails_the_command(tmp_path, capsys):
    t, vin, rxd = ramp(0.019, -0.013)
    write_raw(tmp_path / "hyst.raw", ["time", "v(coilp)", "v(coiln)", "v(rxd)"],
              [t, vin / 2, -vin / 2, rxd], cut=1000)
    (tmp_path / "hyst.meta").write_text("vdd=1.2\n")
    assert measure.main(["measure", "hyst", str(tmp_path)]) != 0
    assert "refused" in capsys.readouterr().err


def test_whole_hyst_command_on_a_good_file(tmp_path, capsys):
    t, vin, rxd = ramp(0.019, -0.013)
    write_raw(tmp_path / "hyst.raw", ["time", "v(coilp)", "v(coiln)", "v(rxd)"],
              [t, vin / 2, -vin / 2, rxd])
    (tmp_path / "hyst.meta").write_text("vdd=1.2\nt_up0=0\nt_up1=4.1e-6\nt_dn0=4.1e-6\nt_dn1=8.2e-6\n")
    assert measure.main(["measure", "hyst", str(tmp_path)]) == 0
    assert "hysteresis_mv = 32" in capsys.readouterr().out


def test_unparsed_meta_line_fails(tmp_path):
    (tmp_path / "hyst.meta").write_text("vdd 1.2\n")
    with pytest.raises(measure.MeasureError):
        measure.read_meta(tmp_path / "hyst.meta")


def test_selftest_hysteresis_from_codes():
    fig = measure.selftest_figures(6, 6, 32.0)
    assert fig["hyst_selftest_mv"] == 33.0
    assert fig["hyst_error_lsb"] == pytest.approx(1 / 3)
    with pytest.raises(measure.MeasureError):
        measure.selftest_figures(32, 6, 32.0)


def test_unordered_trips_read_as_a_negative_hysteresis_when_asked():
    # a model with no hysteresis: up at -0.35 mV, down at -0.30 mV
    t, vin, _ = ramp(0.019, -0.013)
    half = len(vin) // 2
    rxd = np.zeros_like(vin)
    rxd[np.argmax(vin[:half] >= -0.00035):half + np.argmax(vin[half:] <= -0.0003)] = VDD
    with pytest.raises(measure.MeasureError):
        measure.hyst_figures(t, vin, rxd, VDD)
    fig = measure.hyst_figures(t, vin, rxd, VDD, ordered=False)
    assert fig["hysteresis_mv"] < 0

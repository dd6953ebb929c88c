"""Edge-train measurement tests"""

import numpy as np
import pytest

from hingeramp import measure


def square_wave(period, count, start=0.0, duty=0.5, high=1.8, samples=200, odd_extra=0.0):
    """A clock with known rising edges, sampled finely, and those edges."""
    edges = []
    t = start
    for index in range(count):
        edges.append(t)
        t += period + (odd_extra if index % 2 == 0 else -odd_extra)
    edges = np.array(edges)
    time = np.linspace(0.0, edges[-1] + period, samples * (count + 1))
    value = np.zeros_like(time)
    for edge in edges:
        value[(time >= edge) & (time < edge + duty * period)] = high
    return time, value, edges


def test_crossings_find_rising_edges():
    time, value, edges = square_wave(1e-7, 12, start=3e-8)
    found = measure.crossings(time, value, 0.9)
    assert found.size == edges.size
    step = time[1] - time[0]
    assert np.all(np.abs(found - edges) < step)


def test_crossings_falling_are_half_a_period_later():
    time, value, edges = square_wave(1e-7, 12, start=3e-8, duty=0.3)
    falling = measure.crossings(time, value, 0.9, rising=False)
    assert np.allclose(falling[:5] - edges[:5], 3e-8, atol=2 * (time[1] - time[0]))


def test_frequency_known_answer():
    edges = 1e-6 + np.arange(20) / 6.0e6
    assert measure.frequency(edges) == pytest.approx(6.0e6, rel=1e-9)


def test_frequency_skips_first_edges():
    # first two edges are far apart, as at start-up; they must not count
    edges = np.concatenate(([0.0, 0.5e-6], 0.6e-6 + np.arange(11) / 12e6))
    assert measure.frequency(edges) == pytest.approx(12e6, rel=1e-9)


def test_frequency_uses_even_period_count():
    # alternate periods of 90 and 110 ns; an odd count would bias the answer
    periods = np.tile([90e-9, 110e-9], 6)
    edges = np.concatenate(([0.0], np.cumsum(periods)))
    edges = edges[:12]
    assert measure.frequency(edges, skip=0) == pytest.approx(1e7, rel=1e-9)


def test_frequency_too_few_edges():
    with pytest.raises(measure.TooFewEdges, match="too few edges"):
        measure.frequency([1e-6, 2e-6, 3e-6, 4e-6])


def test_frequency_rejects_unordered_edges():
    with pytest.raises(measure.MeasurementError):
        measure.frequency([1e-6, 3e-6, 2e-6, 4e-6, 5e-6, 6e-6])


def test_odd_even_difference_sign():
    _, _, edges = square_wave(100e-9, 20, odd_extra=1e-9)
    assert measure.odd_even_difference(edges, skip=0) == pytest.approx(2e-9, rel=1e-6)
    assert measure.odd_even_difference(edges, skip=1) == pytest.approx(-2e-9, rel=1e-6)


def test_line_deviation_known_bow():
    vtune = np.linspace(0.1, 1.0, 7)
    freq = 14.0 * vtune
    freq[3] += 0.2
    deviation, slope, _ = measure.line_deviation(vtune, freq)
    assert 0.1 < deviation <= 0.2
    assert slope == pytest.approx(14.0, rel=0.02)


def test_line_deviation_picks_worst_in_either_order():
    vtune = np.linspace(0.1, 1.0, 6)
    low = 14.0 * vtune
    low[1] -= 0.3
    low[4] += 0.1
    high = 14.0 * vtune
    high[1] -= 0.1
    high[4] += 0.3
    first, _, _ = measure.line_deviation(vtune, low)
    second, _, _ = measure.line_deviation(vtune, high)
    assert first == pytest.approx(second, rel=1e-9)
    assert measure.line_deviation(vtune[::-1], low[::-1])[0] == pytest.approx(first, rel=1e-9)


def test_line_deviation_of_a_line_is_zero():
    vtune = np.linspace(0.1, 1.0, 6)
    assert measure.line_deviation(vtune, 3.0 - 14.0 * vtune)[0] < 1e-12


def test_line_deviation_rejects_bad_input():
    with pytest.raises(measure.MeasurementError):
        measure.line_deviation([0.1, 0.2], [1.0, 2.0])
    with pytest.raises(measure.MeasurementError):
        measure.line_deviation([0.1, 0.2, 0.3], [1.0, float("nan"), 3.0])
    with pytest.raises(measure.MeasurementError):
        measure.line_deviation([0.2, 0.2, 0.2], [1.0, 2.0, 3.0])


def test_two_point_gain_sign_and_order():
    assert measure.two_point_gain(0.3, 4.2e6, 0.7, 9.8e6) == pytest.approx(14e6)
    assert measure.two_point_gain(0.7, 9.8e6, 0.3, 4.2e6) == pytest.approx(14e6)
    assert measure.two_point_gain(0.3, 9.8e6, 0.7, 4.2e6) == pytest.approx(-14e6)


def test_two_point_gain_rejects_equal_points():
    with pytest.raises(measure.MeasurementError):
        measure.two_point_gain(0.5, 1.0, 0.5, 2.0)


def test_shift_percent_worst_in_both_orders():
    assert measure.shift_percent([6.0, 6.06, 5.97]) == pytest.approx(1.5)
    assert measure.shift_percent([6.0, 5.97, 6.06]) == pytest.approx(1.5)
    assert measure.shift_percent([6.06, 6.0], reference=6.0) == pytest.approx(1.0)


def test_shift_percent_rejects_garbage():
    with pytest.raises(measure.MeasurementError):
        measure.shift_percent([6.0])
    with pytest.raises(measure.MeasurementError):
        measure.shift_percent([6.0, float("inf")])


def test_crossings_reject_garbled_waveform():
    with pytest.raises(measure.MeasurementError):
        measure.crossings([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.5)
    with pytest.raises(measure.MeasurementError):
        measure.crossings([0.0, 1.0], [0.0], 0.5)


def test_read_wrdata_checks_columns(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("0 0.1 0 0.2\n1e-9 0.3 1e-9 0.4\n")
    time, vectors = measure.read_wrdata(path, ["clk", "out"])
    assert time[1] == pytest.approx(1e-9)
    assert vectors["out"][1] == pytest.approx(0.4)
    with pytest.raises(measure.MeasurementError, match="columns"):
        measure.read_wrdata(path, ["clk"])


def test_read_wrdata_missing_or_garbled(tmp_path):
    with pytest.raises(measure.MeasurementError):
        measure.read_wrdata(tmp_path / "absent.txt", ["clk"])
    path = tmp_path / "garbled.txt"
    path.write_text("0 abc\n1 2\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_wrdata(path, ["clk"])


def chirp_edges(f_start, f_end, count):
    """Edges of a clock whose frequency moves linearly with edge number."""
    frequencies = np.linspace(f_start, f_end, count - 1)
    return np.concatenate(([0.0], np.cumsum(1.0 / frequencies)))


def test_drift_percent_known_chirp():
    # 2 + 16 edges; each half holds 8 periods of a linear frequency ramp
    edges = chirp_edges(6.0e6, 6.3e6, 19)
    usable = edges[2:]
    first = 8 / (usable[8] - usable[0])
    second = 8 / (usable[16] - usable[8])
    assert measure.drift_percent(edges) == pytest.approx(100 * (second / first - 1), rel=1e-9)
    assert measure.drift_percent(edges) == pytest.approx(2.5, abs=0.3)


def test_drift_percent_steady_clock_is_zero():
    edges = np.arange(30) / 6.0e6
    assert measure.drift_percent(edges) == pytest.approx(0.0, abs=1e-9)


def test_drift_percent_sign():
    rising = chirp_edges(6.0e6, 6.3e6, 19)
    falling = chirp_edges(6.3e6, 6.0e6, 19)
    assert measure.drift_percent(rising) > 0
    assert measure.drift_percent(falling) < 0


def test_drift_percent_too_few_edges():
    with pytest.raises(measure.TooFewEdges, match="too few edges"):
        measure.drift_percent(np.arange(6) / 6.0e6)


def test_drift_percent_garbled_edges():
    edges = chirp_edges(6.0e6, 6.3e6, 19)
    edges[10] = edges[9]
    with pytest.raises(measure.MeasurementError):
        measure.drift_percent(edges)


def falling_period_edges(period, count, ratio):
    """Edges whose period is multiplied by ratio each period."""
    periods = period * ratio ** np.arange(count - 1)
    return np.concatenate(([0.0], np.cumsum(periods)))


def test_settled_frequency_known_answer():
    edges = 1e-6 + np.arange(40) / 6.0e6
    tolerance = measure.relative_tolerance(0.001)
    assert measure.settled_frequency(edges, tolerance) == pytest.approx(6.0e6, rel=1e-12)


def test_settled_frequency_is_not_off_by_two():
    # one CLK edge a period: neither the half nor the double frequency
    edges = np.arange(41) * 100e-9
    found = measure.settled_frequency(edges, measure.relative_tolerance(0.001), skip=0)
    assert found == pytest.approx(10e6, rel=1e-12)


def test_settled_frequency_refuses_a_chirp():
    # period falling 1% a period, as at ss and -40 C at the top of the range (R12)
    edges = falling_period_edges(1 / 14.9e6, 20, 0.99)
    with pytest.raises(measure.Unsettled) as caught:
        measure.settled_frequency(edges, measure.relative_tolerance(0.001))
    assert caught.value.second_hz > caught.value.first_hz
    assert "unsettled" in str(caught.value)


def test_settled_frequency_halves_in_order():
    slowing = falling_period_edges(1 / 12e6, 20, 1.01)
    with pytest.raises(measure.Unsettled) as caught:
        measure.settled_frequency(slowing, measure.relative_tolerance(0.001))
    assert caught.value.first_hz > caught.value.second_hz


def test_settled_frequency_takes_the_latest_window():
    # 12 periods settling from 20% fast, then 40 steady periods at 12 MHz
    start = 1 / 12e6 * (1 - 0.2 * np.exp(-np.arange(12) / 3))
    periods = np.concatenate((start, np.full(40, 1 / 12e6)))
    edges = np.concatenate(([0.0], np.cumsum(periods)))
    tolerance = measure.relative_tolerance(0.001)
    with pytest.raises(measure.Unsettled):
        measure.settled_frequency(edges, tolerance)
    latest = measure.settled_frequency(edges, tolerance, window_s=2e-6)
    assert latest == pytest.approx(12e6, rel=1e-9)


def test_settled_window_has_a_multiple_of_four_periods():
    edges = np.arange(23) / 6e6
    window = measure.settled_window(edges, skip=2)
    assert (window.size - 1) % 4 == 0
    assert window[-1] == edges[-1]


def test_margin_tolerance_scales_with_distance_from_the_limit():
    tolerance = measure.margin_tolerance(12e6, 0.1)
    assert tolerance(13e6) == pytest.approx(0.1e6)
    assert tolerance(11e6) == pytest.approx(0.1e6)
    # halves 40 kHz apart: settled at 13 MHz, not at 12.2 MHz
    for centre, settled in [(13e6, True), (12.2e6, False)]:
        first, second = centre - 20e3, centre + 20e3
        half = np.concatenate((np.arange(21) / first, 20 / first + np.arange(1, 21) / second))
        if settled:
            assert measure.settled_frequency(half, tolerance, skip=0) == pytest.approx(centre, rel=1e-4)
        else:
            with pytest.raises(measure.Unsettled):
                measure.settled_frequency(half, tolerance, skip=0)


def test_settled_frequency_refuses_garbled_or_missing_edges():
    tolerance = measure.relative_tolerance(0.001)
    with pytest.raises(measure.TooFewEdges):
        measure.settled_frequency(np.arange(9) / 6e6, tolerance)
    with pytest.raises(measure.TooFewEdges):
        measure.settled_frequency([], tolerance)
    swapped = np.arange(30) / 6e6
    swapped[[10, 11]] = swapped[[11, 10]]
    with pytest.raises(measure.MeasurementError):
        measure.settled_frequency(swapped, tolerance)
    broken = np.arange(30) / 6e6
    broken[5] = np.nan
    with pytest.raises(measure.MeasurementError):
        measure.settled_frequency(broken, tolerance)
    with pytest.raises(measure.MeasurementError):
        measure.settled_frequency(np.ones((5, 6)), tolerance)
    with pytest.raises(measure.MeasurementError):
        measure.relative_tolerance(0.0)


# clock pulses and the divided clock
def clock_edges(period, high, count, start=0.0):
    rises = start + period * np.arange(count)
    return rises, rises + high


def test_pulses_known_high_and_low_times():
    rises, falls = clock_edges(100e-9, 30e-9, 6)
    highs, lows = measure.pulses(rises, falls)
    assert highs == pytest.approx(np.full(6, 30e-9))
    assert lows == pytest.approx(np.full(5, 70e-9))


def test_pulses_drop_a_fall_before_the_first_rise():
    rises, falls = clock_edges(100e-9, 30e-9, 6, start=100e-9)
    highs, lows = measure.pulses(rises, np.concatenate([[20e-9], falls]))
    assert highs[0] == pytest.approx(30e-9)
    assert lows[0] == pytest.approx(70e-9)


def test_pulses_reject_edges_out_of_order():
    rises, falls = clock_edges(100e-9, 30e-9, 6)
    falls[3] = rises[4] + 1e-9
    with pytest.raises(measure.MeasurementError):
        measure.pulses(rises, falls)


def test_pulses_reject_too_few_or_garbled_edges():
    with pytest.raises(measure.TooFewEdges):
        measure.pulses([0.0], [1e-9])
    with pytest.raises(measure.MeasurementError):
        measure.pulses([0.0, np.nan, 2e-9], [0.5e-9, 1.5e-9, 2.5e-9])


def test_duty_percent_known_answers():
    assert measure.duty_percent(*clock_edges(100e-9, 50e-9, 10)) == pytest.approx(50.0)
    assert measure.duty_percent(*clock_edges(100e-9, 33e-9, 10)) == pytest.approx(33.0)


def test_duty_percent_sees_a_skew_of_either_sign():
    rises, falls = clock_edges(200e-9, 100e-9, 10)
    assert measure.duty_percent(rises, falls + 1e-9) == pytest.approx(50.5)
    assert measure.duty_percent(rises, falls - 1e-9) == pytest.approx(49.5)


def test_periods_to_follow_counts_raw_edges_to_the_divided_mode():
    raw = 100e-9 * np.arange(40)
    # undivided to edge 10, then two raw edges of transition, then divided
    clock = np.concatenate([raw[:11], raw[13::2]]) + 2e-9
    assert measure.periods_to_follow(clock, raw, 9.5 * 100e-9, raw[-1] + 1e-9, 2, 5e-9) == 3


def test_periods_to_follow_back_to_undivided():
    raw = 100e-9 * np.arange(40)
    clock = np.concatenate([raw[:20:2], raw[24:]]) + 2e-9
    assert measure.periods_to_follow(clock, raw, 19.5 * 100e-9, raw[-1] + 1e-9, 1, 5e-9) == 5


def test_periods_to_follow_refuses_a_clock_that_never_divides():
    raw = 100e-9 * np.arange(40)
    with pytest.raises(measure.Unfollowed):
        measure.periods_to_follow(raw + 2e-9, raw, 9.5e-7, raw[-1] + 1e-9, 2, 5e-9)


def test_periods_to_follow_ignores_a_clock_too_late():
    raw = 100e-9 * np.arange(20)
    with pytest.raises(measure.Unfollowed):
        measure.periods_to_follow(raw + 20e-9, raw, 0.5e-7, raw[-1] + 1e-9, 1, 5e-9)

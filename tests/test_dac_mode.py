"""DAC-mode post-processing tests on synthetic records"""

import numpy as np
import pytest

from hingeramp import dac_off, measure, post

STEP = 0.25e-9


def square(time, rises, high, edge=1e-9):
    """Pulses of the given high time with linear 1 ns edges, so crossings fall exactly on the
    given times whatever the sampling."""
    if len(rises) == 0:
        return np.zeros_like(time)
    corners, levels = [], []
    for rise in rises:
        corners += [rise - edge / 2, rise + edge / 2, rise + high - edge / 2, rise + high + edge / 2]
        levels += [0.0, 1.0, 1.0, 0.0]
    return np.interp(time, corners, levels, left=0.0, right=0.0)


def edges_between(first, stop, period):
    return np.arange(first, stop, period)


def write_dac_record(path, rises, stop, ack_at=(), dacsel=1.8, enable=0.2e-6, vdd=1.8, name="dac_mode",
                     divided=False):
    """A DAC-mode record in wrdata layout: CLKR rises at the given times and CLK with it, or
    high for one raw period in two if divided; FCW_ACK toggles at ack_at."""
    time = np.arange(0.0, stop, STEP)
    clock = vdd * square(time, rises, 20e-9)
    clk = clock
    if divided:
        clk = np.zeros_like(time)
        for rise, fall in zip(rises[0::2], rises[1::2]):
            clk = np.maximum(clk, vdd * square(time, [rise], fall - rise))
    ack = np.zeros_like(time)
    for moment in ack_at:
        ack = np.where(time >= moment, 1.0 - ack, ack)
    columns = {
        "clk": clk, "out": np.full_like(time, 0.9), "x": np.full_like(time, 0.4),
        "vm": np.full_like(time, 0.92), "en": np.where(time >= enable, vdd, 0.0),
        "vtune": np.zeros_like(time), "vdd": np.full_like(time, vdd), "clkr": clock,
        "fcw_ack": vdd * ack, "dacsel": np.full_like(time, dacsel),
    }
    data = np.column_stack([array for name in post.DAC_RECORD for array in (time, columns[name])])
    np.savetxt(path, data)


def figures(text):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in text.splitlines() if " = " in line)}


def test_words_taken_sees_both_directions():
    time = np.arange(0.0, 4e-6, STEP)
    ack = np.where((time >= 1e-6) & (time < 3e-6), 1.8, 0.0)
    vectors = {"vdd": np.full_like(time, 1.8), "fcw_ack": ack}
    taken = post.words_taken(time, vectors, 0.2e-6)
    assert taken == pytest.approx([1e-6, 3e-6], abs=1e-9)


def test_segment_needs_a_whole_pattern():
    edges = np.arange(0.0, 3e-6, 1 / 6e6)
    with pytest.raises(measure.MeasurementError):
        post.segment(edges, 0.0, 3e-6, post.SETTLED, multiple=6, skip=2)
    assert post.segment(edges, 0.0, 3e-6, post.SETTLED, multiple=8, skip=2) == pytest.approx(6e6, rel=1e-6)


def test_dac_mode_known_answer(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    rises = np.concatenate([edges_between(0.9e-6, 3.05e-6, 1 / 6e6), edges_between(3.1e-6, 6.5e-6, 1 / 17e6)])
    write_dac_record(tmp_path / "dac_mode.txt", rises, 6.5e-6, ack_at=[3.0e-6])
    assert post.main(["post", "dac_mode"]) == 0
    said = figures(capsys.readouterr().out)
    assert said["t_first_us"] == pytest.approx(0.7, abs=1e-3)
    assert said["f_top_mhz"] == pytest.approx(17.0, rel=1e-3)


def test_dac_mode_fails_without_a_word_taken(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_dac_record(tmp_path / "dac_mode.txt", edges_between(0.9e-6, 6.5e-6, 1 / 6e6), 6.5e-6)
    assert post.main(["post", "dac_mode"]) == 1
    assert "0 words taken" in capsys.readouterr().err


def test_dac_mode_fails_outside_dac_mode(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_dac_record(tmp_path / "dac_mode.txt", edges_between(0.9e-6, 6.5e-6, 1 / 6e6), 6.5e-6,
                     ack_at=[3e-6], dacsel=0.0)
    assert post.main(["post", "dac_mode"]) == 1
    assert "left DAC mode" in capsys.readouterr().err


def test_dac_mode_stall_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_dac_record(tmp_path / "dac_mode.txt", [], 6.5e-6, ack_at=[3e-6])
    assert post.main(["post", "dac_mode"]) == 1
    assert "stalled" in capsys.readouterr().err


@pytest.mark.parametrize("placed, alone, shift", [(6.0, 6.003, -0.04998), (6.003, 6.0, 0.05)])
def test_dac_off_difference_in_both_orders(placed, alone, shift):
    assert dac_off.difference_percent(placed, alone) == pytest.approx(shift, abs=1e-4)


def test_dac_off_fails_without_signoff(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert dac_off.main() == 2


def test_step_periods_known_answer_up_and_down():
    before = np.arange(1e-6, 1e-6 + 10 / 6e6, 1 / 6e6)
    rates = [6.9e6, 7.08e6, 7.095e6] + [7.1e6] * 8
    after = before[-1] + np.cumsum([1 / rate for rate in rates])
    edges = np.concatenate([before, after])
    assert post.step_periods(edges, 1e-6, 6e6, 7.1e6) == 3
    down = [6.2e6, 6.02e6, 6.004e6] + [6.0e6] * 8
    base = np.arange(1e-6, 1e-6 + 10 / 7.1e6, 1 / 7.1e6)
    edges = np.concatenate([base, base[-1] + np.cumsum([1 / rate for rate in down])])
    assert post.step_periods(edges, 1e-6, 7.1e6, 6e6) == 3


def test_step_periods_fails_without_a_step_or_a_settled_end():
    edges = np.arange(1e-6, 3e-6, 1 / 6e6)
    with pytest.raises(measure.MeasurementError, match="never passed half"):
        post.step_periods(edges, 1e-6, 6e6, 7.1e6)
    edges = np.concatenate([edges, edges[-1] + np.cumsum([1 / 6.9e6, 1 / 7.0e6])])
    with pytest.raises(measure.MeasurementError, match="still outside"):
        post.step_periods(edges, 1e-6, 6e6, 7.1e6)


def modulator_edges(half, low, high, final):
    """Edges of the four words: k + 1/2 to 6 us, k to 10.5 us, k + 1 to 15 us, then the step."""
    edges = []
    moment = 0.9e-6
    for until, frequency in ((6.0e-6, half), (10.5e-6, low), (15.0e-6, high), (18e-6, final)):
        while moment < until:
            edges.append(moment)
            moment += 1 / frequency
    return np.array(edges)


@pytest.mark.parametrize("fraction", [0.05, -0.05])
def test_dac_modulator_fraction_in_both_directions(tmp_path, monkeypatch, capsys, fraction):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    # a wide LSB keeps the record's 0.25 ns sampling out of the fraction
    low, high = 6.0e6, 6.3e6
    half = 0.5 * (low + high) + fraction * (high - low)
    rises = modulator_edges(half, low, high, 7.08e6)
    write_dac_record(tmp_path / "dac_modulator.txt", rises, 18e-6, ack_at=[6e-6, 10.5e-6, 15e-6],
                     divided=True)
    assert post.main(["post", "dac_modulator"]) == 0
    said = figures(capsys.readouterr().out)
    assert said["fraction_lsb"] == pytest.approx(fraction, abs=0.01)
    assert said["lsb_khz"] == pytest.approx(300, rel=0.01)
    assert said["step_periods"] == 1
    assert said["duty_pct"] == pytest.approx(50.0, abs=0.2)


def test_dac_modulator_fails_on_a_missing_load(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    rises = modulator_edges(6.0084e6, 6.0e6, 6.0168e6, 7.08e6)
    write_dac_record(tmp_path / "dac_modulator.txt", rises, 18e-6, ack_at=[6e-6, 10.5e-6])
    assert post.main(["post", "dac_modulator"]) == 1
    assert "2 words taken" in capsys.readouterr().err

"""Bench post-processing tests on synthetic records"""

import numpy as np
import pytest

from hingeramp import measure, post


def write_record(path, period, stop, enable=0.2e-6, first_edge=0.6e-6, vdd=1.8):
    """An oscillator record in wrdata layout: CLK edges every period after first_edge."""
    time = np.arange(0.0, stop, 0.25e-9)
    phase = (time - first_edge) % period
    clk = np.where((time >= first_edge) & (phase < period / 2), vdd, 0.0)
    out = 0.9 + 0.2 * np.cos(2 * np.pi * np.clip(time - first_edge, 0, None) / period)
    columns = {
        "clk": clk, "out": out, "x": np.full_like(time, 0.4), "vm": np.full_like(time, 0.92),
        "en": np.where(time >= enable, vdd, 0.0), "vtune": np.full_like(time, 0.4286),
        "vdd": np.full_like(time, vdd),
    }
    data = np.column_stack([array for name in post.RECORD for array in (time, columns[name])])
    np.savetxt(path, data)


def test_oscillation_known_frequency(tmp_path):
    record = tmp_path / "osc6.txt"
    write_record(record, 1 / 6e6, 4e-6)
    result = post.oscillation(record, "test")
    assert result["f_mhz"] == pytest.approx(6.0, rel=1e-3)
    assert result["t_first_us"] == pytest.approx(0.4, abs=1e-3)
    assert result["vtune_v"] == pytest.approx(0.4286)


def test_oscillation_stall_gives_no_frequency(tmp_path, capsys):
    record = tmp_path / "osc6.txt"
    write_record(record, 1 / 6e6, 4e-6, first_edge=5e-6)
    result = post.oscillation(record, "test")
    assert "f_mhz" not in result
    assert "stalled" in capsys.readouterr().out


def test_oscillation_too_few_edges_is_not_a_stall(tmp_path, capsys):
    record = tmp_path / "span_low.txt"
    write_record(record, 1e-6, 4e-6, first_edge=0.9e-6)
    result = post.oscillation(record, "test")
    assert "f_mhz" not in result
    said = capsys.readouterr().out
    assert "too few edges" in said and "not a stall" in said


def test_oscillation_rejects_garbled_record(tmp_path):
    record = tmp_path / "osc6.txt"
    record.write_text("0 1 0 2\n1e-9 1 1e-9 2\n")
    with pytest.raises(measure.MeasurementError):
        post.oscillation(record, "test")


def test_main_fails_on_missing_record(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert post.main(["post", "osc6"]) == 1


def test_main_rejects_unknown_bench():
    assert post.main(["post", "nobench"]) == 2


def test_supply_shift_uses_middle_run_as_reference(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    for index, frequency in enumerate([5.97e6, 6.0e6, 6.06e6], start=1):
        write_record(tmp_path / f"supply_{index}.txt", 1 / frequency, 4e-6)
    assert post.main(["post", "supply"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(figures["shift_pct"]) == pytest.approx(1.5, rel=0.01)

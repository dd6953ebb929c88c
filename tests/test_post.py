"""Bench post-processing tests on synthetic records"""

import numpy as np
import pytest

from hingeramp import measure, phase_noise, post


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


def write_train(path, edges, stop, enable=0.2e-6, vdd=1.8, vtune=0.8571):
    """An oscillator record whose CLK rises at the given edges, high for a third of each period."""
    time = np.arange(0.0, stop, 0.25e-9)
    clk = np.zeros_like(time)
    periods = np.diff(np.append(edges, edges[-1] + (edges[-1] - edges[-2])))
    for edge, period in zip(edges, periods):
        clk[(time >= edge) & (time < edge + period / 3)] = vdd
    columns = {
        "clk": clk, "out": np.full_like(time, 1.2), "x": np.full_like(time, 0.4),
        "vm": np.full_like(time, 0.92), "en": np.where(time >= enable, vdd, 0.0),
        "vtune": np.full_like(time, vtune), "vdd": np.full_like(time, vdd),
    }
    data = np.column_stack([array for name in post.RECORD for array in (time, columns[name])])
    np.savetxt(path, data)


def chirp(first_edge, period, count, ratio):
    return first_edge + np.concatenate(([0.0], np.cumsum(period * ratio ** np.arange(count - 1))))


def figures(text):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in text.splitlines() if " = " in line)}


def test_oscillation_unsettled_gives_no_frequency(tmp_path, capsys):
    record = tmp_path / "span_top.txt"
    write_train(record, chirp(0.5e-6, 1 / 14.9e6, 24, 0.99), 2.2e-6)
    result = post.oscillation(record, "span at VTUNE 1.25 V", tolerance=post.SPAN_TOP)
    assert "f_mhz" not in result
    said = capsys.readouterr().out
    assert said.startswith("span at VTUNE 1.25 V: unsettled")
    assert "first half" in said and "second half" in said


def test_span_prints_no_top_figure_when_unsettled(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_train(tmp_path / "span_low.txt", 1e-6 + np.arange(14) * 1 / 0.6e6, 25e-6)
    write_train(tmp_path / "span_top.txt", chirp(0.5e-6, 1 / 14.9e6, 24, 0.99), 2.2e-6)
    assert post.main(["post", "span"]) == 0
    said = capsys.readouterr().out
    found = figures(said)
    assert "f_top_mhz" not in found
    assert found["f_low_mhz"] == pytest.approx(0.6, rel=1e-3)
    assert "unsettled" in said


def test_cmpbias_first_period_ratio_takes_the_worst_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    period = 1 / 12e6
    steady = 0.5e-6 + np.arange(30) * period
    runt = np.concatenate(([0.45e-6], steady))
    runt[1] = runt[0] + 0.6 * period
    runt[2:] = runt[1] + period * np.arange(1, runt.size - 1)
    for order in [(steady, runt), (runt, steady)]:
        write_train(tmp_path / "cmpbias_full.txt", order[0], 3.2e-6)
        write_train(tmp_path / "cmpbias_half.txt", order[1], 3.2e-6)
        assert post.main(["post", "cmpbias"]) == 0
        found = figures(capsys.readouterr().out)
        assert found["first_period_ratio"] == pytest.approx(0.6, rel=2e-3)
        assert found["shift_pct"] == pytest.approx(0.0, abs=1e-3)


def test_supply_fails_when_a_run_is_unsettled(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for index in (1, 2, 3):
        edges = 0.5e-6 + np.arange(24) / 6e6
        if index == 3:
            edges = chirp(0.5e-6, 1 / 6e6, 24, 0.998)
        write_train(tmp_path / f"supply_{index}.txt", edges, 4.6e-6)
    assert post.main(["post", "supply"]) == 1
    captured = capsys.readouterr()
    assert "supply run 3: unsettled" in captured.out
    assert "shift_pct" not in figures(captured.out)


def write_raw(path, values):
    """An ascii ngspice rawfile of one point with the named values."""
    lines = ["Title: test", "Plotname: Integrated Noise", "Flags: real", f"No. Variables: {len(values)}",
             "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\tv({name})\tvoltage" for index, name in enumerate(values)]
    lines.append("Values:")
    for index, value in enumerate(values.values()):
        lines.append(f"{' 0' if index == 0 else ''}\t{value:.15e}")
    path.write_text("\n".join(lines) + "\n")


MOSFET = "onoise_total.m.{}.{}.msky130_fd_pr__pfet_01v8"


def test_device_path_reads_every_form():
    assert post.device_path(MOSFET.format("xvtoi_i", "xmmin1")) == ["xvtoi_i", "xmmin1"]
    assert post.device_path(MOSFET.format("xvtoi_i", "xmmin1") + ".1overf") is None
    assert post.device_path("onoise_total_r.xvtoi_i.xr.rbody") == ["xvtoi_i", "xr"]
    assert post.device_path("onoise_total_r.xvtoi_i.xr.rhead") == ["xvtoi_i", "xr"]
    assert post.device_path("onoise_total_r.xvtoi_i.xr.rbody_thermal") is None
    assert post.device_path("onoise_total_rtune") == ["bench", "rtune"]
    assert post.device_path("onoise_total_rtune_1overf") is None
    assert post.device_path("onoise_total") is None
    assert post.device_path("inoise_total.m.xcore.x1.msky130_fd_pr__nfet_01v8") is None
    with pytest.raises(measure.MeasurementError):
        post.device_path("onoise_total.m.xcore.x1")


def test_noise_terms_drop_no_device():
    terms = {MOSFET.format("xvtoi_i", "xmmin1"): 3.0, MOSFET.format("xvtoi_i", "xmsc"): 4.0,
             "onoise_total_r.xvtoi_i.xr.rbody": 1.0, "onoise_total_r.xvtoi_i.xr.rhead": 2.0,
             "onoise_total_r.xvtoi_i.xr.rbody_thermal": 1.0, "onoise_total": 99.0}
    sums = post.noise_terms(terms, post.I1_GROUPS, "vtoi_other")
    assert sums["mirror"] == pytest.approx(9.0)
    assert sums["resistor"] == pytest.approx(5.0)
    assert sums["vtoi_other"] == pytest.approx(16.0)
    assert sum(sums.values()) == pytest.approx(30.0)



def test_resistor_array_counts_in_r_and_sink_resistors_do_not():
    terms = {"onoise_total_r.xvtoi_i.xr11.rbody": 1.0, "onoise_total_r.xvtoi_i.xr55.rbody": 2.0,
             "onoise_total_r.xvtoi_i.xrd1.rbody": 4.0, "onoise_total_r.xvtoi_i.xrno1.rbody": 8.0}
    sums = post.noise_terms(terms, post.I1_GROUPS, "vtoi_other")
    assert sums["resistor"] == pytest.approx(5.0)
    assert sums["divider"] == pytest.approx(16.0)
    assert sums["vtoi_other"] == pytest.approx(64.0)

def test_noise_estimate_uses_the_three_conversions(tmp_path):
    # 1 kHz bands: integrated rms a over the band is a density of a^2 / 1 kHz
    write_raw(tmp_path / "noise_op.txt", {"v(vdd)": 1.8, "i(vx_i)": 19.2e-6})
    write_raw(tmp_path / "noise_i1.txt", {"onoise_total": 1.0, MOSFET.format("xvtoi_i", "xmmi11"): 2e-11,
                                          "onoise_total_r.xvtoi_i.xr.rbody": 1e-11})
    write_raw(tmp_path / "noise_x.txt", {"onoise_total": 1.0, MOSFET.format("xcore", "x3"): 3e-7,
                                         MOSFET.format("xvtoi", "xmno1"): 4e-7})
    write_raw(tmp_path / "noise_packet.txt", {"onoise_total": 1e-4})
    terms, variance = post.noise_estimate(tmp_path)
    assert variance == pytest.approx(1e-8)
    assert terms["mirror"] == pytest.approx(phase_noise.from_current(4e-22 / 1e3, 19.2e-6, 12e6, 100e3))
    assert terms["resistor"] == pytest.approx(phase_noise.from_current(1e-22 / 1e3, 19.2e-6, 12e6, 100e3))
    assert terms["amplifier"] == pytest.approx(phase_noise.from_ground(9e-14 / 1e3, 0.4, 12e6, 100e3))
    assert terms["sink"] == pytest.approx(phase_noise.from_ground(16e-14 / 1e3, 0.4, 12e6, 100e3))
    assert terms["packet"] == pytest.approx(phase_noise.from_packet(1e-8, 0.4, 12e6, 100e3))
    assert terms["x_other"] == 0.0


def test_noise_fails_where_resistors_make_no_noise(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_raw(tmp_path / "noise_op.txt", {"v(vdd)": 1.8, "i(vx_i)": 19.2e-6})
    write_raw(tmp_path / "noise_i1.txt", {"onoise_total": 1.0, MOSFET.format("xvtoi_i", "xmmi11"): 2e-11})
    write_raw(tmp_path / "noise_x.txt", {"onoise_total": 1.0, MOSFET.format("xcore", "x3"): 3e-7})
    write_raw(tmp_path / "noise_packet.txt", {"onoise_total": 1e-4})
    assert post.main(["post", "noise"]) == 1
    assert "no noise" in capsys.readouterr().err


def test_linearity_says_every_unsettled_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for index in range(1, 7):
        frequency = 2e6 * index
        edges = 0.5e-6 + np.arange(24) / frequency
        if index in (2, 5):
            edges = chirp(0.5e-6, 1 / frequency, 24, 0.995)
        write_train(tmp_path / f"linearity_{index}.txt", edges, edges[-1] + 0.2e-6, vtune=frequency / 14e6)
    assert post.main(["post", "linearity"]) == 1
    captured = capsys.readouterr()
    assert "linearity run 2: unsettled" in captured.out
    assert "linearity run 5: unsettled" in captured.out
    assert "linearity run 1: unsettled" not in captured.out
    assert figures(captured.out) == {}


def test_linearity_of_a_settled_line(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for index in range(1, 7):
        frequency = 2e6 * index
        edges = 0.5e-6 + np.arange(24) / frequency
        write_train(tmp_path / f"linearity_{index}.txt", edges, edges[-1] + 0.2e-6, vtune=frequency / 14e6)
    assert post.main(["post", "linearity"]) == 0
    found = figures(capsys.readouterr().out)
    assert found["slope_mhz_v"] == pytest.approx(14.0, rel=1e-3)
    assert found["dev_mhz"] < 0.005


# divided clock
def square(time, rises, falls):
    """A 0/1.8 V clock from its rising and falling edge times."""
    level = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        level[(time >= rise) & (time < fall)] = 1.8
    return level


def write_divided(path, period, stop, extra_fall=0.0, enable=0.2e-6, first_edge=0.6e-6, div2=None):
    """A record with a raw clock of a third high and CLK divided, or following div2's modes."""
    time = np.arange(0.0, stop, 0.1e-9)
    raw = np.arange(first_edge, stop, period)
    clk_rises = raw[::2] + 1e-9
    clk_falls = raw[1::2] + 1e-9 + extra_fall
    columns = {
        "clk": square(time, clk_rises, clk_falls),
        "out": np.full_like(time, 1.0), "x": np.full_like(time, 0.4), "vm": np.full_like(time, 0.92),
        "en": np.where(time >= enable, 1.8, 0.0), "vtune": np.full_like(time, 0.4286),
        "vdd": np.full_like(time, 1.8), "clkr": square(time, raw, raw + period / 3),
    }
    names = post.RECORD + ["clkr"]
    data = np.column_stack([array for name in names for array in (time, columns[name])])
    np.savetxt(path, data)


def test_div2_duty_known_answer_and_skew(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_divided(tmp_path / "div2_mid.txt", 1 / 6e6, 3.8e-6)
    write_divided(tmp_path / "div2_top.txt", 1 / 16e6, 2.4e-6, extra_fall=0.5e-9)
    assert post.main(["post", "div2"]) == 0
    said = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(said["duty_mid_pct"]) == pytest.approx(50.0, abs=0.01)
    # half a nanosecond longer high time in a 125 ns divided period
    assert float(said["duty_top_pct"]) == pytest.approx(50.4, abs=0.01)
    assert float(said["duty_pct"]) == pytest.approx(50.4, abs=0.01)
    assert float(said["f_divided_mid_mhz"]) == pytest.approx(3.0, rel=1e-3)
    assert float(said["t_first_us"]) == pytest.approx(0.4, abs=2e-3)


def test_div2_fails_on_a_missing_run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_divided(tmp_path / "div2_mid.txt", 1 / 6e6, 3.8e-6)
    assert post.main(["post", "div2"]) == 1


def switched_clock(raw, period, changes, lag, runt=False):
    """CLK edges of a model divider that takes each DIV2 change at the lag-th raw edge after it."""
    rises, falls = [], []
    mode, pending, toggle = 1, [], False
    for edge in raw:
        for moment, step in list(pending):
            if edge > moment and np.sum((raw > moment) & (raw <= edge)) >= lag:
                pending.remove((moment, step))
                if runt and step == 1 and mode == 2:
                    # a runt: a 2 ns pulse half a period before the change takes effect
                    rises.append(edge - period / 2)
                    falls.append(edge - period / 2 + 2e-9)
                mode = step
        pending += [(moment, step) for moment, step in changes if moment < edge and moment >= edge - period]
        if mode == 1:
            rises.append(edge + 1e-9)
            falls.append(edge + period / 3 + 1e-9)
            toggle = False
        elif not toggle:
            rises.append(edge + 1e-9)
            falls.append(edge + period + 1e-9)
            toggle = True
        else:
            toggle = False
    return np.array(rises), np.array(falls)


def write_switch(path, runt=False):
    period = 85e-9
    stop = 13e-6
    time = np.arange(0.0, stop, 0.1e-9)
    raw = np.arange(0.6e-6, stop, period)
    reference = raw[10]
    changes, div2 = [], np.zeros_like(time)
    for k in range(16):
        moment = reference + period * (8 * (k + 1) + (k // 2) / 8)
        changes.append((moment, 2 if k % 2 == 0 else 1))
        div2[time >= moment] = 1.8 if k % 2 == 0 else 0.0
    rises, falls = switched_clock(raw, period, changes, lag=3, runt=runt)
    columns = {
        "clk": square(time, rises, falls), "out": np.full_like(time, 1.0), "x": np.full_like(time, 0.4),
        "vm": np.full_like(time, 0.92), "en": np.where(time >= 0.2e-6, 1.8, 0.0),
        "vtune": np.full_like(time, 0.8571), "vdd": np.full_like(time, 1.8),
        "clkr": square(time, raw, raw + period / 3), "div2": div2,
    }
    names = post.RECORD + ["clkr", "div2"]
    np.savetxt(path, np.column_stack([array for name in names for array in (time, columns[name])]))


def test_div2_switch_counts_periods_and_pulses(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_switch(tmp_path / "div2_switch.txt")
    assert post.main(["post", "div2_switch"]) == 0
    said = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(said["settle_periods"]) == 3
    assert float(said["pulse_margin_ns"]) == pytest.approx(0.0, abs=0.2)


def test_div2_switch_sees_a_runt(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_switch(tmp_path / "div2_switch.txt", runt=True)
    assert post.main(["post", "div2_switch"]) == 0
    said = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(said["pulse_margin_ns"]) < -20


def write_start(path, tau=0.2e-6, enable=0.5e-6, stop=4e-6):
    """A DAC start record in wrdata layout: I1, VGN and VCN rise exponentially after EN."""
    time = np.linspace(0.0, stop, 4001)
    rise = np.where(time < enable, 0.0, 1 - np.exp(-(time - enable) / tau))
    columns = {"i1": 10e-6 * rise, "en": np.where(time >= enable, 1.8, 0.0), "vgn": 0.72 * rise,
               "vcn": 0.97 * rise, "vreff": 0.4 + np.where(np.abs(time - 0.6e-6) < 0.01e-6, 0.3e-3, 0.0)}
    data = np.column_stack([array for name in post.START_COLUMNS for array in (time, columns[name])])
    np.savetxt(path, data)


def test_tdac_start_reads_the_settling_and_the_reference_kick(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_start(tmp_path / "tdac_start.txt")
    assert post.main(["post", "tdac_start"]) == 0
    found = figures(capsys.readouterr().out)
    assert found["i1_start_us"] == pytest.approx(0.2 * np.log(100), rel=0.01)
    assert found["vgn_start_us"] == pytest.approx(0.2 * np.log(100), rel=0.01)
    assert found["i1_final_ua"] == pytest.approx(10, rel=1e-3)
    assert found["vreff_kick_mv"] == pytest.approx(0.3, rel=1e-3)


def test_tdac_start_fails_on_a_record_that_has_not_settled(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_start(tmp_path / "tdac_start.txt", tau=1.5e-6)
    assert post.main(["post", "tdac_start"]) == 1


def test_tdac_start_fails_without_its_record(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "tdac_start"]) == 1

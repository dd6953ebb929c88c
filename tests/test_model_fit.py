"""Model fit tests on synthetic records and a known law"""

import numpy as np
import pytest

from hingeramp import model_fit

HEADER = "* tt\n.include models.spice\n.option seed=1\n.temp 27\n.param vdd=1.8\n"


def test_shifted_header_moves_supply_and_temperature():
    text = model_fit.shifted_header(HEADER, 1.71, 2.0)
    assert ".param vdd=1.71\n" in text
    assert ".temp 2\n" in text
    assert ".include models.spice" in text


def test_shifted_header_refuses_a_header_without_temperature():
    with pytest.raises(model_fit.FitError):
        model_fit.shifted_header(HEADER.replace(".temp 27\n", ""), 1.71, 27.0)


def test_fit_law_recovers_a_quadratic():
    vtune = np.arange(0.0, 1.2501, 0.01)
    current = 22e-6 * vtune + 0.1e-6 * vtune ** 2 + 80e-9
    gain, curve, offset, worst = model_fit.fit_law(vtune, current)
    assert gain == pytest.approx(22e-6, rel=1e-6)
    assert curve == pytest.approx(0.1e-6, rel=1e-4)
    assert offset == pytest.approx(80e-9, rel=1e-4)
    assert worst < 1e-15


def test_sensitivities_from_the_shifted_runs():
    """Supply raises I1 by 1 % across the two shifts, temperature raises the packet by 1 %."""
    packet = 1.65e-12
    runs = {"nominal": {"i1_6mhz": 10e-6, "packet": packet},
            "supply_low": {"i1_6mhz": 9.95e-6, "packet": packet},
            "supply_high": {"i1_6mhz": 10.05e-6, "packet": packet},
            "temp_low": {"i1_6mhz": 10e-6, "packet": packet / 1.005},
            "temp_high": {"i1_6mhz": 10e-6, "packet": packet * 1.005}}
    supply_per_v, temp_per_c = model_fit.sensitivities(runs)
    assert supply_per_v == pytest.approx(0.01 / (2 * model_fit.SUPPLY_STEP_V), rel=1e-6)
    assert temp_per_c == pytest.approx((1 / 1.005 - 1.005) / (2 * model_fit.TEMP_STEP_C), rel=1e-6)


def test_sensitivities_need_every_shift():
    runs = {"nominal": {"i1_6mhz": 10e-6, "packet": 1.65e-12}}
    with pytest.raises(KeyError):
        model_fit.sensitivities(runs)


def test_table_reads_named_columns(tmp_path):
    path = tmp_path / "law.txt"
    path.write_text(" v-sweep i(vx) \n 0.0 1e-7\n 0.5 1.1e-5\n")
    vtune, current = model_fit.table(path, ["v-sweep", "i(vx)"])
    assert list(vtune) == [0.0, 0.5]
    assert current[1] == pytest.approx(1.1e-5)


def test_table_refuses_a_missing_column(tmp_path):
    path = tmp_path / "law.txt"
    path.write_text(" v-sweep i(vx) \n 0.0 1e-7\n")
    with pytest.raises(model_fit.FitError):
        model_fit.table(path, ["v-sweep", "i(vout)"])


def test_table_refuses_a_value_that_is_not_finite(tmp_path):
    path = tmp_path / "law.txt"
    path.write_text(" v-sweep i(vx) \n 0.0 nan\n")
    with pytest.raises(model_fit.FitError):
        model_fit.table(path, ["v-sweep", "i(vx)"])


def test_model_runs_the_written_fit(tmp_path):
    """A fit written as fit.svh drives the model bench; its law is known."""
    parameters = {"I1_GAIN_A_V": 16e-6, "I1_CURVE_A_V2": 0.0, "I1_OFFSET_A": 0.0, "PACKET_C": 1.6e-12,
                  "TAP_TAU_S": 4.5e-6, "VDD_NOMINAL_V": 1.8, "TEMP_NOMINAL_C": 27.0, "SUPPLY_PER_V": 0.0,
                  "TEMP_PER_C": 0.0, "STARTUP_S": 0.6e-6, "DUTY": 0.33, "JITTER": 0.0}
    fit = tmp_path / "fit.svh"
    model_fit.write_fit(fit, "tt", parameters)
    result = model_fit.run_model(tmp_path / "model", fit, 1.8, 27.0)
    assert result["f_6mhz_hz"] == pytest.approx(10e6 * 0.4286, rel=1e-4)
    gain = ((result["count_high"] - result["count_low"]) * result["reference_hz"]
            / (result["window_cycles"] * 0.4))
    assert gain == pytest.approx(10e6, rel=2e-3)


def write_packet_record(path, openings, charge=1.65e-12, vdd=1.8):
    """A model_packet record: the ground side opens at each time, X side 1 ns later, then a packet."""
    time = np.arange(0.0, 250e-9, 0.05e-9)
    state = np.zeros_like(time, dtype=int)
    for moment in openings:
        state += time >= moment + 1e-9
    sga = np.zeros_like(time)
    sgb = np.zeros_like(time)
    sxa = np.zeros_like(time)
    sxb = np.zeros_like(time)
    phase = state % 2
    sxa[phase == 0] = vdd
    sxb[phase == 1] = vdd
    sgb[(phase == 0) & ~np.any([(time >= m) & (time < m + 5e-9) for m in openings], axis=0)] = vdd
    sga[(phase == 1) & ~np.any([(time >= m) & (time < m + 5e-9) for m in openings], axis=0)] = vdd
    current = np.zeros_like(time)
    for moment in openings:
        inside = (time >= moment + 5e-9) & (time < moment + 7e-9)
        current[inside] = -charge / 2e-9
    columns = [time, current, sxa, sxb, sga, sgb, np.zeros_like(time)]
    header = "time i(vx) v(sxa) v(sxb) v(sga) v(sgb) v(cmp)"
    np.savetxt(path, np.column_stack(columns), header=header, comments="")


def test_packet_charges_take_the_last_two_reversals(tmp_path):
    path = tmp_path / "model_packet.txt"
    write_packet_record(path, [51e-9, 101e-9, 151e-9, 201e-9])
    charges = model_fit.packet_charges(path)
    assert charges == pytest.approx([1.65e-12, 1.65e-12], rel=1e-3)


def test_packet_charges_refuse_a_missed_reversal(tmp_path):
    path = tmp_path / "model_packet.txt"
    write_packet_record(path, [51e-9, 101e-9, 151e-9])
    with pytest.raises(model_fit.FitError, match="comparator events"):
        model_fit.packet_charges(path)

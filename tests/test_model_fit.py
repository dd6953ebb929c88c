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

"""Tuning DAC linearity tests"""

import numpy as np
import pytest

from hingeramp import dac


def ideal():
    return np.full(63, 16.0), np.array([1.0, 2.0, 4.0, 8.0])


def test_ideal_units_are_linear():
    figures = dac.linearity(*ideal())
    assert figures["dnl_lsb"] == pytest.approx(0, abs=1e-12)
    assert figures["inl_lsb"] == pytest.approx(0, abs=1e-12)
    assert figures["monotonic"] == 1
    assert figures["lsb_current"] == pytest.approx(1.0)


def test_code_sums_follow_the_segments():
    current = dac.code_currents(*ideal())
    assert current[0] == 0
    assert current[17] == 17
    assert current[1023] == 1023


def test_low_msb_unit_shows_at_its_carry():
    thermometer, binary = ideal()
    thermometer[0] = 15.0
    figures = dac.linearity(thermometer, binary)
    assert figures["dnl_code"] == 16
    # code 15 to 16 does not step at all
    assert figures["dnl_lsb"] == pytest.approx(1.0)
    assert figures["monotonic"] == 0


def test_ramp_gives_inl():
    thermometer, binary = ideal()
    thermometer[:32] = 16.5
    thermometer[32:] = 15.5
    figures = dac.linearity(thermometer, binary)
    assert figures["inl_lsb"] > 7
    assert figures["monotonic"] == 1


def test_wrong_count_is_refused():
    with pytest.raises(ValueError):
        dac.linearity(np.ones(62), np.ones(4))


def test_printed_vector_is_read(tmp_path):
    path = tmp_path / "units.txt"
    path.write_text("                 * title\n-----\nIndex   therm\n-----\n0\t1.5e-07\t\n1\t2.5e-07\t\n")
    assert list(dac.read_printed(path)) == [1.5e-07, 2.5e-07]


def test_empty_print_is_refused(tmp_path):
    path = tmp_path / "units.txt"
    path.write_text("Index   therm\n")
    with pytest.raises(ValueError):
        dac.read_printed(path)

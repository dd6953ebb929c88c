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


def ideal_direct(scale=1.0):
    """Directly read codes of ideal units, every code's current times scale."""
    codes = {code for listed in dac.DIRECT_CODES for code in (listed - 1, listed)}
    return {code: code * scale for code in codes}


def test_direct_codes_of_ideal_units_are_linear():
    figures = dac.direct_linearity(*ideal(), ideal_direct())
    assert figures["direct_dnl_lsb"] == pytest.approx(0, abs=1e-12)
    assert figures["direct_inl_lsb"] == pytest.approx(0, abs=1e-12)
    assert figures["direct_monotonic"] == 1


def test_direct_carry_that_falls_short_shows():
    # code 32 reads half an LSB low against the sums, as a starved dumped unit would
    direct = ideal_direct()
    direct[32] -= 0.5
    figures = dac.direct_linearity(*ideal(), direct)
    assert figures["direct_dnl_code"] == 32
    assert figures["direct_dnl_lsb"] == pytest.approx(0.5)
    assert figures["direct_inl_lsb"] == pytest.approx(0.5)
    assert figures["direct_sum_error_code"] == 32


def test_direct_worst_is_picked_in_both_orders():
    low = ideal_direct()
    low[25] += 0.3
    low[512] += 0.8
    high = ideal_direct()
    high[25] += 0.8
    high[512] += 0.3
    assert dac.direct_linearity(*ideal(), low)["direct_inl_code"] == 512
    assert dac.direct_linearity(*ideal(), high)["direct_inl_code"] == 25
    assert dac.direct_linearity(*ideal(), low)["direct_inl_lsb"] == pytest.approx(0.8)


def test_direct_gain_error_is_inl_against_the_sums():
    # a direct reading 1 % high everywhere is about 10 LSB of INL at the top
    figures = dac.direct_linearity(*ideal(), ideal_direct(1.01))
    assert figures["direct_inl_code"] == 1023
    assert figures["direct_inl_lsb"] == pytest.approx(10.23)


def test_direct_step_down_is_not_monotonic():
    direct = ideal_direct()
    direct[32] = direct[31] - 0.1
    assert dac.direct_linearity(*ideal(), direct)["direct_monotonic"] == 0


def test_missing_direct_code_is_refused():
    direct = ideal_direct()
    del direct[511]
    with pytest.raises(ValueError):
        dac.direct_linearity(*ideal(), direct)


def test_direct_file_is_read(tmp_path):
    path = tmp_path / "direct.txt"
    path.write_text("* code and output current in A\n0 1.7E-10\n1 5.6998E-08\n")
    assert dac.read_direct(path) == {0: 1.7e-10, 1: 5.6998e-08}


def test_empty_or_garbled_direct_file_is_refused(tmp_path):
    path = tmp_path / "direct.txt"
    path.write_text("* code and output current in A\n")
    with pytest.raises(ValueError):
        dac.read_direct(path)
    path.write_text("1 5.6998E-08 extra\n")
    with pytest.raises(ValueError):
        dac.read_direct(path)


def start_record(tau=0.1e-6, final=10e-6, end=3e-6):
    time = np.linspace(0, end, 3001)
    value = np.where(time < 0.5e-6, 0.0, final * (1 - np.exp(-(time - 0.5e-6) / tau)))
    return time, value


def test_settling_time_of_an_exponential():
    # 1 % of the final value is reached ln(100) time constants after the start
    time, value = start_record()
    assert dac.settling_time(time, value, 0.5e-6, 0.01) == pytest.approx(0.1e-6 * np.log(100), rel=0.01)


def test_settling_time_counts_an_overshoot():
    time, value = start_record()
    # a 5 % bump from 1.0 to 1.2 us after the start must hold the figure to 1.2 us
    bump = (time > 1.5e-6) & (time < 1.7e-6)
    value = value + np.where(bump, 0.05 * 10e-6, 0.0)
    assert dac.settling_time(time, value, 0.5e-6, 0.01) == pytest.approx(1.2e-6, abs=0.01e-6)


def test_unsettled_record_is_refused():
    time, value = start_record(tau=1e-6)
    with pytest.raises(ValueError):
        dac.settling_time(time, value, 0.5e-6, 0.01)


def test_start_outside_the_record_is_refused():
    time, value = start_record()
    with pytest.raises(ValueError):
        dac.settling_time(time, value, 4e-6, 0.01)

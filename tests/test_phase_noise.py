"""Phase-noise conversion tests on known answers"""

import math

import pytest

from hingeramp import phase_noise

BOLTZMANN = 1.380649e-23


def test_packet_term_of_five_kt_over_c2():
    # 5 kT/C2 at 300 K on 2 pF is 1.035e-8 V^2; at 12 MHz and 100 kHz, -101.1 dBc/Hz
    variance = 5 * BOLTZMANN * 300.0 / 2e-12
    level = phase_noise.from_packet(variance, 0.4, 12e6, 100e3)
    assert level == pytest.approx(12e6 * variance / (0.16 * 1e10), rel=1e-12)
    assert phase_noise.dbc(level) == pytest.approx(-101.1, abs=0.1)


def test_current_term_known_answer():
    # S_I = 2 q I on 19.2 uA: 6.15e-24 A^2/Hz gives 12e6^2 * S / (2 * I^2 * 1e10)
    density = 2 * 1.602176634e-19 * 19.2e-6
    level = phase_noise.from_current(density, 19.2e-6, 12e6, 100e3)
    assert level == pytest.approx(1.44e14 * density / (2 * 19.2e-6 ** 2 * 1e10), rel=1e-12)
    assert phase_noise.dbc(level) == pytest.approx(-99.20, abs=0.01)


def test_ground_term_known_answer():
    # 100 nV/rtHz at X against 0.4 V: 1.44e14 * 1e-14 / (2 * 0.16 * 1e10) = 4.5e-10
    level = phase_noise.from_ground(1e-14, 0.4, 12e6, 100e3)
    assert level == pytest.approx(4.5e-10, rel=1e-12)
    assert phase_noise.dbc(level) == pytest.approx(-93.47, abs=0.01)


def test_terms_fall_as_one_over_offset_squared():
    for convert, value in [(phase_noise.from_current, 1e-24), (phase_noise.from_ground, 1e-16),
                           (phase_noise.from_packet, 1e-8)]:
        reference = 19.2e-6 if convert is phase_noise.from_current else 0.4
        near = convert(value, reference, 12e6, 100e3)
        far = convert(value, reference, 12e6, 1e6)
        assert near / far == pytest.approx(100.0, rel=1e-12)


def test_packet_term_is_not_a_white_phase_floor():
    # the accumulated term is about 35 dB above kT/C taken as white phase noise
    variance = 5 * BOLTZMANN * 300.0 / 2e-12
    accumulated = phase_noise.from_packet(variance, 0.4, 12e6, 100e3)
    white = variance / 0.16 / 12e6
    assert phase_noise.dbc(accumulated) - phase_noise.dbc(white) > 30


def test_conversions_refuse_bad_input():
    with pytest.raises(phase_noise.ConversionError):
        phase_noise.from_current(1e-24, 0.0, 12e6, 100e3)
    with pytest.raises(phase_noise.ConversionError):
        phase_noise.from_ground(-1e-16, 0.4, 12e6, 100e3)
    with pytest.raises(phase_noise.ConversionError):
        phase_noise.from_packet(float("nan"), 0.4, 12e6, 100e3)
    with pytest.raises(phase_noise.ConversionError):
        phase_noise.dbc(float("inf"))


def test_dbc_of_zero_is_minus_infinity():
    assert phase_noise.dbc(0.0) == -math.inf

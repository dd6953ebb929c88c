"""Phase-noise conversions

One-sided .noise densities to single-sideband phase noise L(fm), linear (not dB), for an
oscillator whose frequency is f0 = I1 / (2 C2 VREF). The formulas are the plan's (R16).
"""

import math


class ConversionError(ValueError):
    """A conversion was given a value it cannot use."""


def _positive(**values):
    for name, value in values.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ConversionError(f"{name} must be a positive finite number, not {value!r}")


def _density(name, value):
    if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
        raise ConversionError(f"{name} must be a finite density of zero or more, not {value!r}")


def from_current(density_a2_hz, current_a, carrier_hz, offset_hz):
    """Noise on I1: L = f0^2 S_I / (2 I1^2 fm^2)."""
    _density("density_a2_hz", density_a2_hz)
    _positive(current_a=current_a, carrier_hz=carrier_hz, offset_hz=offset_hz)
    return carrier_hz ** 2 * density_a2_hz / (2 * current_a ** 2 * offset_hz ** 2)


def from_ground(density_v2_hz, reference_v, carrier_hz, offset_hz):
    """Noise of X against VREFF: L = f0^2 S_X / (2 VREF^2 fm^2)."""
    _density("density_v2_hz", density_v2_hz)
    _positive(reference_v=reference_v, carrier_hz=carrier_hz, offset_hz=offset_hz)
    return carrier_hz ** 2 * density_v2_hz / (2 * reference_v ** 2 * offset_hz ** 2)


def from_packet(variance_v2, reference_v, carrier_hz, offset_hz):
    """Voltage frozen on C2 at each reversal: L = f0 sigma_v^2 / (VREF^2 fm^2).

    The sample enters two packets and is never returned, so its charge error accumulates
    in the phase as a random walk (1/fm^2), not as a white phase floor.
    """
    _density("variance_v2", variance_v2)
    _positive(reference_v=reference_v, carrier_hz=carrier_hz, offset_hz=offset_hz)
    return carrier_hz * variance_v2 / (reference_v ** 2 * offset_hz ** 2)


def dbc(value):
    """Linear L to dBc/Hz; zero gives minus infinity."""
    _density("value", value)
    return 10 * math.log10(value) if value > 0 else -math.inf

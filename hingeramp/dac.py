"""Tuning DAC linearity from unit currents"""

import numpy as np

THERMOMETER_UNITS = 63
BINARY_BITS = 4
CODES = 1024


def code_currents(thermometer, binary):
    """Current of every code 0..1023, a sum of its units: code = 16 T + B."""
    thermometer = np.asarray(thermometer, dtype=float)
    binary = np.asarray(binary, dtype=float)
    if thermometer.size != THERMOMETER_UNITS or binary.size != BINARY_BITS:
        raise ValueError(f"need {THERMOMETER_UNITS} thermometer and {BINARY_BITS} binary currents")
    thermometer_sums = np.concatenate(([0.0], np.cumsum(thermometer)))
    codes = np.arange(CODES)
    bits = (codes[:, None] >> np.arange(BINARY_BITS)) & 1
    return thermometer_sums[codes >> BINARY_BITS] + bits @ binary


def linearity(thermometer, binary):
    """DNL and INL in LSB against the line through codes 0 and 1023."""
    current = code_currents(thermometer, binary)
    lsb = (current[-1] - current[0]) / (CODES - 1)
    if not lsb > 0:
        raise ValueError("full scale is not above code 0")
    steps = np.diff(current)
    dnl = steps / lsb - 1
    inl = (current - current[0]) / lsb - np.arange(CODES)
    return {
        "dnl_lsb": float(np.max(np.abs(dnl))),
        "dnl_code": int(np.argmax(np.abs(dnl)) + 1),
        "inl_lsb": float(np.max(np.abs(inl))),
        "inl_code": int(np.argmax(np.abs(inl))),
        "monotonic": int(np.all(steps > 0)),
        "lsb_current": float(lsb),
    }


def read_printed(path):
    """Values of one vector from ngspice's 'print VECTOR > FILE'."""
    values = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0].isdigit():
            values.append(float(fields[1]))
    if not values:
        raise ValueError(f"{path.name} holds no values")
    return np.array(values)

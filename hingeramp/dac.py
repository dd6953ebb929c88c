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


# start: the final value is the record's last; the record must have held it this long
HOLD_S = 0.5e-6
FINAL_DRIFT_SHARE = 0.002


def settling_time(time, value, start, share):
    """Time from start until value stays within share of its final value for good.

    The final value is the last sample. The record must extend HOLD_S past the settling
    instant and drift by at most FINAL_DRIFT_SHARE over that hold, or the value has not settled.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 2 or value.shape != time.shape or np.any(np.diff(time) <= 0):
        raise ValueError("a waveform needs increasing time and one value a sample")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("the waveform holds a value that is not a finite number")
    if not time[0] <= start < time[-1]:
        raise ValueError("start lies outside the record")
    final = value[-1]
    if final == 0:
        raise ValueError("the final value is zero")
    held = time >= time[-1] - HOLD_S
    if np.max(np.abs(value[held] - final)) > FINAL_DRIFT_SHARE * abs(final):
        raise ValueError(f"still moving by more than {FINAL_DRIFT_SHARE:.1%} over the record's last {HOLD_S * 1e6:g} us")
    outside = np.nonzero((time >= start) & (np.abs(value - final) > share * abs(final)))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= time.size:
        raise ValueError("outside the band at the record's end")
    # interpolate to the band's edge between the last sample outside and the next
    edge = final + np.sign(value[last] - final) * share * abs(final)
    t0, t1, v0, v1 = time[last], time[last + 1], value[last], value[last + 1]
    settled = t0 + (edge - v0) * (t1 - t0) / (v1 - v0) if v1 != v0 else t1
    if settled > time[-1] - HOLD_S:
        raise ValueError(f"settles within the record's last {HOLD_S * 1e6:g} us")
    return float(settled - start)


# codes read directly at operating points, each with the code below it (M9)
DIRECT_CODES = (1, 25, 31, 32, 512, 1023)


def read_direct(path):
    """Codes and output currents from the bench's 'code current' lines."""
    codes, currents = [], []
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if len(fields) != 2:
            raise ValueError(f"{path.name}: cannot read '{line}'")
        codes.append(int(fields[0]))
        currents.append(float(fields[1]))
    if not codes:
        raise ValueError(f"{path.name} holds no codes")
    return dict(zip(codes, currents))


def direct_linearity(thermometer, binary, direct):
    """DNL and INL in LSB of the directly read codes, against the line of the unit sums."""
    sums = code_currents(thermometer, binary)
    lsb = (sums[-1] - sums[0]) / (CODES - 1)
    if not lsb > 0:
        raise ValueError("full scale is not above code 0")
    dnl, inl, error = {}, {}, {}
    for code in DIRECT_CODES:
        for needed in (code - 1, code):
            if needed not in direct or not np.isfinite(direct[needed]):
                raise ValueError(f"code {needed} was not read")
        dnl[code] = (direct[code] - direct[code - 1]) / lsb - 1
        inl[code] = (direct[code] - sums[0]) / lsb - code
        error[code] = (direct[code] - sums[code]) / lsb
    worst_dnl = max(dnl, key=lambda code: abs(dnl[code]))
    worst_inl = max(inl, key=lambda code: abs(inl[code]))
    worst_error = max(error, key=lambda code: abs(error[code]))
    return {
        "direct_dnl_lsb": float(abs(dnl[worst_dnl])),
        "direct_dnl_code": worst_dnl,
        "direct_inl_lsb": float(abs(inl[worst_inl])),
        "direct_inl_code": worst_inl,
        "direct_sum_error_lsb": float(abs(error[worst_error])),
        "direct_sum_error_code": worst_error,
        "direct_monotonic": int(all(direct[code] > direct[code - 1] for code in DIRECT_CODES)),
    }

"""Edge-train measurements"""

import numpy as np


class MeasurementError(ValueError):
    """Raised when a record cannot give the figure asked for."""


class TooFewEdges(MeasurementError):
    """The record ended before enough edges for a frequency."""


def _as_waveform(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or value.shape != time.shape:
        raise MeasurementError("time and value must be one-dimensional and of equal length")
    if time.size < 2:
        raise MeasurementError("a waveform needs at least two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("the waveform holds a value that is not a finite number")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time must increase from sample to sample")
    return time, value


def crossings(time, value, level, rising=True):
    """Times where value crosses level, interpolated linearly."""
    time, value = _as_waveform(time, value)
    above = value >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(edges, skip=2, min_periods=2):
    """Frequency from rising edges over an even number of periods after the first skip edges."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise MeasurementError("edges must be a one-dimensional list of times")
    if np.any(np.diff(edges) <= 0):
        raise MeasurementError("edge times must increase")
    usable = edges[skip:]
    periods = usable.size - 1
    periods -= periods % 2
    if periods < min_periods:
        raise TooFewEdges(f"too few edges: {edges.size} found, {skip + min_periods + 1} needed")
    return periods / (usable[periods] - usable[0])


class Unsettled(MeasurementError):
    """The two halves of the window disagree by more than the tolerance."""

    def __init__(self, first_hz, second_hz, allowed_hz):
        self.first_hz = first_hz
        self.second_hz = second_hz
        self.allowed_hz = allowed_hz
        super().__init__(
            f"unsettled: first half {first_hz / 1e6:.6g} MHz, second half {second_hz / 1e6:.6g} MHz, "
            f"{abs(second_hz - first_hz) / 1e3:.4g} kHz apart against {allowed_hz / 1e3:.4g} kHz allowed")


def relative_tolerance(share):
    """Halves may differ by this share of the frequency."""
    if not share > 0:
        raise MeasurementError("a tolerance must be positive")
    return lambda hz: share * hz


def margin_tolerance(limit_hz, share=0.1):
    """Halves may differ by this share of the distance from the row's limit."""
    if not share > 0:
        raise MeasurementError("a tolerance must be positive")
    return lambda hz: share * abs(hz - limit_hz)


def settled_window(edges, skip=2, window_s=None, min_periods=8, multiple=4):
    """The latest run of edges after skip, spanning at most window_s, in a multiple of `multiple` periods."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise MeasurementError("edges must be a one-dimensional list of times")
    if not np.all(np.isfinite(edges)):
        raise MeasurementError("an edge time is not a finite number")
    if np.any(np.diff(edges) <= 0):
        raise MeasurementError("edge times must increase")
    usable = edges[skip:]
    if window_s is not None and usable.size:
        usable = usable[usable >= usable[-1] - window_s * (1 + 1e-9)]
    # each half holds an even number of periods, so odd/even asymmetry cancels
    if multiple < 4 or multiple % 4:
        raise MeasurementError("a window's periods must come in a multiple of four")
    periods = usable.size - 1
    periods -= periods % multiple
    if periods < min_periods:
        raise TooFewEdges(f"too few edges for a settled window: {max(usable.size, 0)} in the window, "
                          f"{min_periods + 1} needed")
    return usable[usable.size - 1 - periods:]


def half_frequencies(window):
    """Frequencies over the whole window and over its first and second halves."""
    periods = window.size - 1
    half = periods // 2
    whole = periods / (window[-1] - window[0])
    first = half / (window[half] - window[0])
    second = half / (window[-1] - window[half])
    return whole, first, second


def settled_frequency(edges, tolerance, skip=2, window_s=None, min_periods=8, multiple=4):
    """Frequency over the latest window, only if its two halves agree within tolerance(frequency)."""
    window = settled_window(edges, skip, window_s, min_periods, multiple)
    whole, first, second = half_frequencies(window)
    allowed = tolerance(whole)
    if abs(second - first) > allowed:
        raise Unsettled(first, second, allowed)
    return whole


def drift_percent(edges, skip=2, window_s=None):
    """Frequency over the second half of the window against the first, in percent."""
    window = settled_window(edges, skip, window_s, min_periods=4)
    _, first, second = half_frequencies(window)
    return 100 * (second / first - 1)


def odd_even_difference(edges, skip=2, window_s=None):
    """Mean odd period less mean even period over the window, counted from the window's first edge."""
    window = settled_window(edges, skip, window_s, min_periods=4) if window_s is not None else None
    if window is None:
        edges = np.asarray(edges, dtype=float)
        window = edges[skip:]
    periods = np.diff(window)
    count = periods.size - periods.size % 2
    if count < 2:
        raise TooFewEdges(f"too few edges for an odd/even comparison: {len(edges)} found")
    periods = periods[:count]
    return float(np.mean(periods[0::2]) - np.mean(periods[1::2]))


def line_deviation(x, y):
    """Largest absolute deviation of y from its least-squares line against x, with slope and offset."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise MeasurementError("x and y must be one-dimensional and of equal length")
    if x.size < 3:
        raise MeasurementError("a line fit needs at least three points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasurementError("a point of the fit is not a finite number")
    if np.ptp(x) == 0:
        raise MeasurementError("the points of a line fit need distinct x values")
    slope, offset = np.polyfit(x, y, 1)
    deviation = np.max(np.abs(y - (slope * x + offset)))
    return float(deviation), float(slope), float(offset)


def two_point_gain(x1, y1, x2, y2):
    """Slope between two points, in the order given."""
    values = np.array([x1, y1, x2, y2], dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasurementError("a point of the gain is not a finite number")
    if x1 == x2:
        raise MeasurementError("the two points of a gain need distinct x values")
    return float((y2 - y1) / (x2 - x1))


def shift_percent(values, reference=None):
    """Largest spread of values as a percentage of the reference (default: the first value)."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise MeasurementError("a shift needs at least two values")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("a value of the shift is not a finite number")
    base = values[0] if reference is None else float(reference)
    if base <= 0:
        raise MeasurementError("the reference of a shift must be positive")
    return float(100.0 * (values.max() - values.min()) / base)


def read_wrdata(path, columns):
    """Read an ngspice wrdata file; return time and the named vectors in order."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if data.shape[1] != 2 * len(columns):
        raise MeasurementError(
            f"{path} has {data.shape[1]} columns, {2 * len(columns)} expected for {', '.join(columns)}")
    if data.shape[0] < 2:
        raise MeasurementError(f"{path} holds fewer than two samples")
    time = data[:, 0]
    return time, {name: data[:, 2 * i + 1] for i, name in enumerate(columns)}


def pulses(rises, falls):
    """High and low times of a clock, from its rising and falling crossings.

    Returns (highs, lows): each high runs from a rise to the next fall, each low from a fall
    to the next rise. Crossings must alternate.
    """
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    if rises.ndim != 1 or falls.ndim != 1:
        raise MeasurementError("edges must be one-dimensional lists of times")
    if not (np.all(np.isfinite(rises)) and np.all(np.isfinite(falls))):
        raise MeasurementError("an edge time is not a finite number")
    falls = falls[falls > rises[0]] if rises.size else falls
    count = min(rises.size, falls.size)
    if count < 2:
        raise TooFewEdges(f"too few edges for pulse times: {rises.size} rises, {falls.size} falls")
    rises, falls = rises[:count], falls[:count]
    if np.any(falls <= rises) or np.any(rises[1:] <= falls[:-1]):
        raise MeasurementError("rising and falling crossings do not alternate")
    return falls - rises, rises[1:] - falls[:-1]


def duty_percent(rises, falls):
    """High time over the period in percent, over the whole periods between the first and last rise."""
    highs, _ = pulses(rises, falls)
    rises = np.asarray(rises, dtype=float)
    periods = min(highs.size, rises.size - 1)
    if periods < 2:
        raise TooFewEdges("too few periods for a duty cycle")
    return float(100 * np.sum(highs[:periods]) / (rises[periods] - rises[0]))


def follows_every(clock_rises, raw_rises, step, tolerance):
    """Which raw rising edges a clock follows, as a boolean array over raw_rises.

    A raw edge is followed when the clock rises within tolerance after it. step is 1 for the
    raw clock passed through, 2 for the divided clock.
    """
    clock_rises = np.asarray(clock_rises, dtype=float)
    raw_rises = np.asarray(raw_rises, dtype=float)
    if step not in (1, 2):
        raise MeasurementError("step must be 1 (undivided) or 2 (divided)")
    if clock_rises.size == 0:
        return np.zeros(raw_rises.shape, dtype=bool)
    index = np.searchsorted(clock_rises, raw_rises)
    later = clock_rises[np.clip(index, 0, clock_rises.size - 1)] - raw_rises
    return (index < clock_rises.size) & (later >= 0) & (later <= tolerance)


def periods_to_follow(clock_rises, raw_rises, change, until, step, tolerance):
    """Raw periods from a DIV2 change until the clock follows its new mode to the next change.

    The mode holds from the first raw edge after change from which, up to until, the clock
    rises on every raw edge (step 1) or on every other one and on none between (step 2).
    Raises Unfollowed when it never does.
    """
    raw_rises = np.asarray(raw_rises, dtype=float)
    window = raw_rises[(raw_rises > change) & (raw_rises < until)]
    followed = follows_every(clock_rises, window, step, tolerance)
    for start in range(window.size):
        tail = followed[start:]
        if step == 1:
            good = bool(np.all(tail))
        else:
            good = tail.size >= 2 and any(
                bool(np.all(tail[phase::2]) and not np.any(tail[1 - phase::2])) for phase in (0, 1))
        if good and tail.size >= 2 * step:
            return start + 1
    raise Unfollowed(f"the clock never settles to the {'divided' if step == 2 else 'undivided'} "
                     f"mode between {change * 1e6:.4g} and {until * 1e6:.4g} us")


class Unfollowed(MeasurementError):
    """The clock does not take the mode asked for."""

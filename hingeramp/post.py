"""Bench post-processing: figures from the records that the decks write"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from hingeramp import dac, measure, phase_noise

RECORD = ["clk", "out", "x", "vm", "en", "vtune", "vdd"]


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise measure.MeasurementError("SIGNOFF_DIR is not set")
    return Path(folder)


def supply():
    value = os.environ.get("SIGNOFF_VDD")
    if value is None:
        raise measure.MeasurementError("SIGNOFF_VDD is not set")
    return float(value)


def report(name, value):
    print(f"{name} = {value:.6g}")


def enable_time(time, en):
    rises = measure.crossings(time, en, 0.5 * np.max(en))
    if rises.size == 0:
        raise measure.MeasurementError("EN never rises in the record")
    return rises[0]


# settling tolerances (R12, M5)
FUNCTION_SHARE = 0.001
SPAN_TOP_LIMIT_HZ = 12e6
SPAN_LOW_LIMIT_HZ = 1e6
SPAN_MARGIN_SHARE = 0.1
SETTLED = measure.relative_tolerance(FUNCTION_SHARE)
SPAN_TOP = measure.margin_tolerance(SPAN_TOP_LIMIT_HZ, SPAN_MARGIN_SHARE)
SPAN_LOW = measure.margin_tolerance(SPAN_LOW_LIMIT_HZ, SPAN_MARGIN_SHARE)
LINEARITY_LIMIT_HZ = 0.3e6

# windows: the latest part of each run, sized from the runs of today's circuit; None takes
# every edge after the first two
OSC6_WINDOW_S = 3.0e-6
SUPPLY_WINDOW_S = 2.0e-6
FAST_WINDOW_S = 1.0e-6
TOP_WINDOW_S = 1.0e-6


def unchecked(hz):
    """No settling test here: the bench judges its runs itself."""
    return float("inf")


def odd_even_percent(window):
    """Mean odd period less mean even period over a window, in percent of the mean period."""
    mean_period = (window[-1] - window[0]) / (window.size - 1)
    return 100 * measure.odd_even_difference(window, skip=0) / mean_period


def oscillation(path, label, extra=(), tolerance=SETTLED, window_s=None, min_periods=8, skip=2, multiple=4):
    """Figures of one oscillator run over its latest window; a frequency only where that window settled.

    A stall, a run that ended before enough edges and an unsettled window are each said apart,
    and none of them gives f_mhz.
    """
    time, vectors = measure.read_wrdata(path, RECORD + list(extra))
    start = enable_time(time, vectors["en"])
    running = time > start
    vdd = float(np.mean(vectors["vdd"][running]))
    edges = measure.crossings(time, vectors["clk"], vdd / 2)
    edges = edges[edges > start]
    result = {"time": time, "vectors": vectors, "edges": edges, "start": start,
              "vdd_v": vdd, "vtune_v": float(np.mean(vectors["vtune"][running]))}
    if edges.size == 0:
        print(f"{label}: stalled, no CLK edge after enable")
        return result
    result["t_first_us"] = (edges[0] - start) * 1e6
    result["x_min_v"] = float(vectors["x"][running].min())
    result["out_min_v"] = float(vectors["out"][running].min())
    if edges.size >= 2:
        result["shortest_period_s"] = float(np.min(np.diff(edges)))
    try:
        window = measure.settled_window(edges, skip=skip, window_s=window_s, min_periods=min_periods,
                                        multiple=multiple)
    except measure.TooFewEdges as error:
        print(f"{label}: {error} (the run ended first; this is not a stall)")
        return result
    result["window"] = window
    # shape figures hold in an unsettled window too; only the frequency is withheld
    result["drift_pct"] = measure.drift_percent(window, skip=0)
    result["odd_even_pct"] = odd_even_percent(window)
    peaks = []
    for begin, end in zip(window[:-1], window[1:]):
        inside = (time >= begin) & (time < end)
        peaks.append(vectors["out"][inside].max() - vectors["vm"][inside].mean())
    result["peak_margin_mv"] = 1e3 * min(peaks)
    try:
        frequency = measure.settled_frequency(window, tolerance, skip=0, min_periods=min_periods,
                                              multiple=multiple)
    except measure.Unsettled as error:
        result["unsettled"] = error
        print(f"{label}: {error}")
        return result
    result["f_mhz"] = frequency / 1e6
    return result


def integrate(value, time):
    return float(np.sum(0.5 * (value[1:] + value[:-1]) * np.diff(time)))


def required(result, name, label):
    if name not in result:
        raise measure.MeasurementError(f"{label}: no {name}, so the bench's figure cannot be formed")
    return result[name]


def osc6():
    result = oscillation(run_folder() / "osc6.txt", "osc6", window_s=OSC6_WINDOW_S)
    for name in ["f_mhz", "t_first_us", "peak_margin_mv", "x_min_v", "out_min_v", "odd_even_pct",
                 "drift_pct"]:
        if name in result:
            report(name, result[name])


def window_frequency(edges, begin, end):
    inside = edges[(edges >= begin) & (edges <= end)]
    return measure.frequency(inside, skip=0) / 1e6


def settle():
    result = oscillation(run_folder() / "settle.txt", "settle", extra=["tap"])
    edges, start = result["edges"], result["start"]
    time = result["time"]
    report("f_early_mhz", window_frequency(edges, start + 1.5e-6, start + 3.5e-6))
    report("f_late_mhz", window_frequency(edges, time[-1] - 4e-6, time[-1]))
    tap = result["vectors"]["tap"]
    before = np.interp(start - 0.05e-6, time, tap)
    after = time > start
    report("tap_kick_mv", 1e3 * float(np.max(np.abs(tap[after] - before))))
    report("tap_end_mv", 1e3 * float(tap[-1] - before))


def startlow():
    # At ff and -40 C the guard needs two long periods, about 0.9 us, before the first fast one,
    # and the 1.2 us run holds six fast periods: four are kept, under the margin rule.
    result = oscillation(run_folder() / "startlow.txt", "startlow", tolerance=SPAN_TOP, min_periods=4)
    for name in ["f_mhz", "t_first_us", "out_min_v"]:
        if name in result:
            report(name, result[name])


def span():
    folder = run_folder()
    # At ss the first edge comes 5.4 us after EN, at the end of OUT's ramp from its parked level,
    # and the 16 us run holds five more at 0.48 MHz: one edge is dropped and four periods kept.
    low = oscillation(folder / "span_low.txt", "span at VTUNE 0.04 V", tolerance=SPAN_LOW, min_periods=4,
                      skip=1)
    top = oscillation(folder / "span_top.txt", "span at VTUNE 1.25 V", tolerance=SPAN_TOP,
                      window_s=TOP_WINDOW_S)
    if "f_mhz" in low:
        report("f_low_mhz", low["f_mhz"])
    if "f_mhz" in top:
        report("f_top_mhz", top["f_mhz"])
        if "peak_margin_mv" in top:
            report("peak_margin_top_mv", top["peak_margin_mv"])


def spantop():
    result = oscillation(run_folder() / "spantop.txt", "spantop", tolerance=SPAN_TOP, window_s=TOP_WINDOW_S)
    if "f_mhz" in result:
        report("f_top_mhz", result["f_mhz"])


def frequencies_of(results):
    """Each run's settled frequency, reported under its name; fails after all are said if one is missing."""
    frequencies = []
    for name, label, result in results:
        if "f_mhz" in result:
            report(name, result["f_mhz"])
        frequencies.append(result.get("f_mhz"))
    missing = [label for (_, label, _), value in zip(results, frequencies) if value is None]
    if missing:
        raise measure.MeasurementError(f"no settled frequency from {', '.join(missing)}")
    return frequencies


def supply_sweep():
    folder = run_folder()
    results = [(name, f"supply run {index}",
                oscillation(folder / f"supply_{index}.txt", f"supply run {index}", window_s=SUPPLY_WINDOW_S))
               for index, name in enumerate(["f_1v62_mhz", "f_1v80_mhz", "f_1v98_mhz"], start=1)]
    frequencies = frequencies_of(results)
    report("shift_pct", measure.shift_percent(frequencies, reference=frequencies[1]))


def cmpbias():
    folder = run_folder()
    full = oscillation(folder / "cmpbias_full.txt", "cmpbias at 4 uA", window_s=FAST_WINDOW_S)
    half = oscillation(folder / "cmpbias_half.txt", "cmpbias at 2 uA", window_s=FAST_WINDOW_S)
    f_full, f_half = frequencies_of([("f_full_mhz", "cmpbias at 4 uA", full),
                                     ("f_half_mhz", "cmpbias at 2 uA", half)])
    report("shift_pct", measure.shift_percent([f_full, f_half]))
    if "peak_margin_mv" in half:
        report("peak_margin_half_mv", half["peak_margin_mv"])
    # shortest period from EN on, both runs, against each run's settled period (R11)
    ratios = [first_period_ratio(run, label) for run, label in
              [(full, "cmpbias at 4 uA"), (half, "cmpbias at 2 uA")]]
    report("first_period_ratio", min(ratios))


def first_period_ratio(result, label):
    """Shortest CLK period after EN over the settled period."""
    shortest = required(result, "shortest_period_s", label)
    return shortest * required(result, "f_mhz", label) * 1e6


def supply_power(result, label):
    """Frequency, supply current and power over a settled window of an oscillation with isup."""
    required(result, "f_mhz", label)
    edges = result["window"]
    time = result["time"]
    window = (time >= edges[0]) & (time <= edges[-1])
    current = -result["vectors"]["isup"][window]
    supply_voltage = supply()
    average = integrate(current, time[window]) / (time[window][-1] - time[window][0])
    report("f_mhz", result["f_mhz"])
    report("i_ua", average * 1e6)
    report("p_mw", average * supply_voltage * 1e3)


def power():
    supply_power(oscillation(run_folder() / "power.txt", "power", extra=["isup"], window_s=FAST_WINDOW_S), "power")


def linearity():
    # Each run counts once its halves agree within a tenth of the row's margin, the distance of
    # the deviation from its 0.3 MHz limit, as for the span ends: at ss the 2 MHz run still
    # carries the tap's kick (0.25% between halves) and would need about 15 us to settle to 0.1%.
    folder = run_folder()
    results = [oscillation(folder / f"linearity_{index}.txt", f"linearity run {index}", tolerance=unchecked)
               for index in range(1, 7)]
    missing = [f"linearity run {index}" for index, result in enumerate(results, start=1) if "f_mhz" not in result]
    if missing:
        raise measure.MeasurementError(f"no frequency from {', '.join(missing)}")
    tunes = [result["vtune_v"] for result in results]
    frequencies = [result["f_mhz"] for result in results]
    deviation, slope, offset = measure.line_deviation(tunes, frequencies)
    allowed_hz = SPAN_MARGIN_SHARE * abs(LINEARITY_LIMIT_HZ - deviation * 1e6)
    settled = True
    for index, result in enumerate(results, start=1):
        _, first, second = measure.half_frequencies(result["window"])
        if abs(second - first) > allowed_hz:
            print(f"linearity run {index}: {measure.Unsettled(first, second, allowed_hz)}")
            settled = False
    if not settled:
        raise measure.MeasurementError("a linearity run did not settle within a tenth of the row's margin")
    for index, frequency in enumerate(frequencies, start=1):
        report(f"f{index}_mhz", frequency)
    report("slope_mhz_v", slope)
    report("offset_mhz", offset)
    report("dev_mhz", deviation)


# divided clock (DIV2)
DUTY_WINDOW_S = 3.0e-6
SWITCH_CASES = 16
# a clock edge follows a raw one when it comes within this share of a raw period
FOLLOW_SHARE = 0.2


def clock_edges(time, vectors, name, start):
    level = float(np.mean(vectors["vdd"][time > start])) / 2
    rises = measure.crossings(time, vectors[name], level)
    falls = measure.crossings(time, vectors[name], level, rising=False)
    return rises[rises > start], falls[falls > start]


def divided(path, label, window_s, tolerance):
    """Duty of the divided CLK over the raw clock's latest settled window, and the first edge."""
    time, vectors = measure.read_wrdata(path, RECORD + ["clkr"])
    start = enable_time(time, vectors["en"])
    raw, _ = clock_edges(time, vectors, "clkr", start)
    rises, falls = clock_edges(time, vectors, "clk", start)
    if rises.size == 0:
        raise measure.MeasurementError(f"{label}: stalled, no CLK edge after enable")
    window = measure.settled_window(raw, skip=2, window_s=window_s)
    whole, first, second = measure.half_frequencies(window)
    if abs(second - first) > tolerance(whole):
        raise measure.Unsettled(first, second, tolerance(whole))
    inside = rises[(rises >= window[0]) & (rises <= window[-1] + 0.5 / whole)]
    return {"duty_pct": measure.duty_percent(inside, falls), "f_raw_mhz": whole / 1e6,
            "f_divided_mhz": measure.frequency(inside, skip=0) / 1e6,
            "t_first_us": (rises[0] - start) * 1e6}


def div2():
    folder = run_folder()
    try:
        middle = divided(folder / "div2_mid.txt", "div2 at the 6 MHz setting", DUTY_WINDOW_S, SETTLED)
        top = divided(folder / "div2_top.txt", "div2 at VTUNE 1.25 V", TOP_WINDOW_S, SPAN_TOP)
    except measure.Unsettled as error:
        raise measure.MeasurementError(f"div2: {error}") from error
    for name, result in (("mid", middle), ("top", top)):
        report(f"duty_{name}_pct", result["duty_pct"])
        report(f"f_raw_{name}_mhz", result["f_raw_mhz"])
        report(f"f_divided_{name}_mhz", result["f_divided_mhz"])
    worst = max((middle, top), key=lambda result: abs(result["duty_pct"] - 50))
    report("duty_pct", worst["duty_pct"])
    report("t_first_us", middle["t_first_us"])


def div2_switch():
    time, vectors = measure.read_wrdata(run_folder() / "div2_switch.txt", RECORD + ["clkr", "div2"])
    start = enable_time(time, vectors["en"])
    raw, raw_falls = clock_edges(time, vectors, "clkr", start)
    rises, falls = clock_edges(time, vectors, "clk", start)
    ups = measure.crossings(time, vectors["div2"], 0.9)
    downs = measure.crossings(time, vectors["div2"], 0.9, rising=False)
    changes = sorted([(moment, 2) for moment in ups] + [(moment, 1) for moment in downs])
    if len(changes) != SWITCH_CASES:
        raise measure.MeasurementError(f"div2_switch: {len(changes)} DIV2 changes, {SWITCH_CASES} expected")
    period = float(np.median(np.diff(raw)))
    tolerance = FOLLOW_SHARE * period
    worst = 0
    phases = set()
    for index, (moment, step) in enumerate(changes):
        until = changes[index + 1][0] if index + 1 < len(changes) else time[-1]
        count = measure.periods_to_follow(rises, raw, moment, until, step, tolerance)
        worst = max(worst, count)
        before = raw[raw < moment]
        phases.add((round(8 * (moment - before[-1]) / period) % 8, step))
    if len(phases) != SWITCH_CASES:
        raise measure.MeasurementError(f"div2_switch: the changes cover {len(phases)} of the "
                                       f"{SWITCH_CASES} phase and direction cases")
    # a runt is a pulse of either level shorter than the raw clock's shortest
    raw_highs, raw_lows = measure.pulses(raw, raw_falls)
    highs, lows = measure.pulses(rises, falls)
    margin = min(highs.min(), lows.min()) - min(raw_highs.min(), raw_lows.min())
    report("settle_periods", worst)
    report("shortest_high_ns", 1e9 * highs.min())
    report("shortest_low_ns", 1e9 * lows.min())
    report("raw_shortest_high_ns", 1e9 * raw_highs.min())
    report("pulse_margin_ns", 1e9 * margin)


def review_core():
    columns = ["vreff", "sxa", "sxb", "sga", "sgb"]
    result = oscillation(run_folder() / "review_core.txt", "review_core", extra=columns,
                         window_s=FAST_WINDOW_S)
    window = required(result, "window", "review_core")
    time, vectors = result["time"], result["vectors"]
    level = result["vdd_v"] / 2

    def openings(name):
        edges = measure.crossings(time, vectors[name], level, rising=False)
        return edges[(edges > window[0]) & (edges < window[-1])]

    # X is sampled where the ground-side switch opens; the X side opens after it
    ground = np.sort(np.concatenate([openings("sga"), openings("sgb")]))
    x_side = np.sort(np.concatenate([openings("sxa"), openings("sxb")]))
    if ground.size < 4:
        raise measure.MeasurementError("review_core: fewer than four reversals in the settled window")
    if x_side.size == 0:
        raise measure.MeasurementError("review_core: no X-side switch opens in the settled window")
    # lead of the ground side over the nearest X-side opening; negative if X opens first
    leads = [x_side[np.argmin(np.abs(x_side - moment))] - moment for moment in ground]
    error = np.interp(ground, time, vectors["x"] - vectors["vreff"])
    if "f_mhz" in result:
        report("f_mhz", result["f_mhz"])
    report("x_error_mv", 1e3 * float(np.max(np.abs(error))))
    report("x_error_spread_mv", 1e3 * float(np.ptp(error)))
    report("ground_lead_ns", 1e9 * float(np.min(leads)))
    for name in ("x_min_v", "out_min_v"):
        report(name, result[name])


def read_noise(path):
    """Integrated noise terms of an ascii ngspice rawfile: name to rms value."""
    try:
        lines = Path(path).read_text().splitlines()
        start = lines.index("Variables:")
        stop = next(i for i, line in enumerate(lines) if line.startswith("Values:"))
    except (OSError, ValueError, StopIteration) as error:
        raise measure.MeasurementError(f"cannot read noise terms from {path}: {error}") from error
    names = []
    for line in lines[start + 1:stop]:
        name = line.split()[1]
        names.append(name[2:-1] if name.startswith("v(") else name)
    values = [float(line.split()[-1]) for line in lines[stop + 1:] if line.strip()]
    if len(values) != len(names):
        raise measure.MeasurementError(f"{path}: {len(names)} names but {len(values)} values")
    return dict(zip(names, values))


def device_path(name):
    """Block and device of one integrated output-noise term, or None for a total or a part.

    A MOSFET reads onoise_total.m.BLOCK.DEVICE.MODEL and its parts add .id, .1overf, ...;
    a kit resistor reads onoise_total_r.BLOCK.DEVICE.rbody and .rhead, and its parts add
    _thermal or _1overf; a bench element reads onoise_total_NAME.
    """
    if name == "onoise_total" or not name.startswith("onoise_total"):
        return None
    rest = name[len("onoise_total"):]
    parts = rest[1:].split(".")
    if rest.startswith(".") and len(parts) in (4, 5):
        return parts[1:3] if len(parts) == 4 else None
    if rest.startswith("_") and len(parts) == 4:
        return None if "_" in parts[3] else parts[1:3]
    if rest.startswith("_") and len(parts) == 1:
        return None if parts[0].endswith(("_1overf", "_thermal")) else ["bench", parts[0]]
    raise measure.MeasurementError(f"noise: a term of unknown form, {name}")


def noise_terms(terms, groups, catch_all):
    """Sum of squared device terms by group; each group is (label, test on the instance path).

    A device that no group claims goes to catch_all, so none is dropped.
    """
    sums = {label: 0.0 for label, _ in groups}
    sums[catch_all] = 0.0
    for name, value in terms.items():
        path = device_path(name)
        if path is None:
            continue
        label = next((label for label, test in groups if test(path)), catch_all)
        sums[label] += value * value
    return sums


NOISE_BAND_HZ = 1000.0
OFFSET_HZ = 100e3
CARRIER_HZ = 12e6
REFERENCE_V = 0.4


def instance(block, *prefixes):
    return lambda path: path[0] == block and path[1].startswith(prefixes)


# I1 run: every device of the tuning path and its bias
# R is an array of strips XR11 ... XR55; the sink's degeneration resistors (XRN*) do not reach I1
I1_GROUPS = [("divider", instance("xvtoi_i", "xrd")),
             ("resistor", lambda path: path[0] == "xvtoi_i" and re.fullmatch(r"xr\d*", path[1]) is not None),
             ("mirror", instance("xvtoi_i", "xmm", "xmc")),
             ("ota", instance("xvtoi_i", "xmt", "xmip", "xmin", "xmld", "xmlo", "xmpass")),
             ("vtoi_bias", instance("xvtoi_i", "xmb")), ("bias", lambda path: path[0] == "xbias_i"),
             ("bench_i1", lambda path: path[0] == "bench")]

# X run: every device that reaches X; I1 itself is held apart, so its noise is not counted twice
SINK_DEVICES = ("xmms", "xmcs", "xmnd", "xmno", "xmnk", "xrnd", "xrno")
X_GROUPS = [("amplifier", lambda path: path[0] == "xcore"),
            ("sink", instance("xvtoi", *SINK_DEVICES)),
            ("sink_drive", lambda path: path[0] == "xvtoi"),
            ("reference_filter", lambda path: path == ["xbias", "xrf"]),
            ("reference_bias", lambda path: path[0] == "xbias"),
            ("output_blocks", lambda path: path[0] in ("xlift", "xloopcmp", "xoutbuf")),
            ("bench_x", lambda path: path[0] == "bench")]


def noise_estimate(folder):
    """Phase-noise terms at 100 kHz from 12 MHz, linear, from the records of benches/noise.sp.

    Returns the terms by label and the variance of the voltage left on C2.
    """
    current = read_noise(folder / "noise_i1.txt")
    ground = read_noise(folder / "noise_x.txt")
    packet = read_noise(folder / "noise_packet.txt")
    operating = read_noise(folder / "noise_op.txt")
    i1 = operating.get("i(vx_i)")
    if not i1 or i1 <= 0:
        raise measure.MeasurementError("noise: I1 is missing from the operating point")
    variance = packet.get("onoise_total")
    if variance is None or not variance > 0:
        raise measure.MeasurementError("noise: the packet run gives no total across C2")
    variance = variance ** 2

    terms = {}
    for label, power in noise_terms(current, I1_GROUPS, "vtoi_other").items():
        terms[label] = phase_noise.from_current(power / NOISE_BAND_HZ, i1, CARRIER_HZ, OFFSET_HZ)
    for label, power in noise_terms(ground, X_GROUPS, "x_other").items():
        terms[label] = phase_noise.from_ground(power / NOISE_BAND_HZ, REFERENCE_V, CARRIER_HZ, OFFSET_HZ)
    terms["packet"] = phase_noise.from_packet(variance, REFERENCE_V, CARRIER_HZ, OFFSET_HZ)
    return terms, variance


def noise():
    terms, variance = noise_estimate(run_folder())
    # poly resistors must make noise in the run, or the divider and R terms are false
    for label in ("divider", "resistor", "reference_filter"):
        if not terms[label] > 0:
            raise measure.MeasurementError(f"noise: the {label} term is zero, so the resistors made no noise")
    for name, value in terms.items():
        report(f"{name}_dbc", phase_noise.dbc(value) if value > 0 else -300.0)
    report("packet_variance_v2", variance)
    report("l100k_dbc", phase_noise.dbc(sum(terms.values())))


def tdac_dc():
    folder = run_folder()
    try:
        thermometer = dac.read_printed(folder / "tdac_therm.txt")
        binary = dac.read_printed(folder / "tdac_binary.txt")
        figures = dac.linearity(thermometer, binary)
        direct = dac.direct_linearity(thermometer, binary, dac.read_direct(folder / "tdac_direct.txt"))
    except (OSError, ValueError) as error:
        raise measure.MeasurementError(f"unit currents: {error}") from error
    report("dnl_lsb", figures["dnl_lsb"])
    report("dnl_code", figures["dnl_code"])
    report("inl_lsb", figures["inl_lsb"])
    report("inl_code", figures["inl_code"])
    report("monotonic", figures["monotonic"])
    report("lsb_na", figures["lsb_current"] * 1e9)
    for name, value in direct.items():
        report(name, value)


START_SHARE = 0.01
START_COLUMNS = ["i1", "en", "vgn", "vcn", "vreff"]


def tdac_start():
    time, vectors = measure.read_wrdata(run_folder() / "tdac_start.txt", START_COLUMNS)
    start = enable_time(time, vectors["en"])
    try:
        times = {name: dac.settling_time(time, vectors[name], start, START_SHARE) for name in ("i1", "vgn", "vcn")}
    except ValueError as error:
        raise measure.MeasurementError(f"start: {error}") from error
    before = np.interp(start, time, vectors["vreff"])
    after = time >= start
    report("i1_start_us", times["i1"] * 1e6)
    report("vgn_start_us", times["vgn"] * 1e6)
    report("vcn_start_us", times["vcn"] * 1e6)
    report("i1_final_ua", vectors["i1"][-1] * 1e6)
    report("vreff_kick_mv", float(np.max(np.abs(vectors["vreff"][after] - before))) * 1e3)


# DAC mode
DAC_RECORD = RECORD + ["clkr", "fcw_ack", "dacsel"]
DAC_TOP_LIMIT_HZ = 12e6
DAC_TOP = measure.margin_tolerance(DAC_TOP_LIMIT_HZ, SPAN_MARGIN_SHARE)
# periods that the code takes to reach the DAC after FCW_ACK (one DAC cycle, four raw
# periods) and to settle there
CODE_SETTLE_PERIODS = 8


def words_taken(time, vectors, start):
    """Times after enable at which FCW_ACK changes, each a word taken by the modulator."""
    level = float(np.mean(vectors["vdd"][time > start])) / 2
    changes = np.concatenate([measure.crossings(time, vectors["fcw_ack"], level),
                              measure.crossings(time, vectors["fcw_ack"], level, rising=False)])
    return np.sort(changes[changes > start])


def segment(edges, begin, end, tolerance, window_s=None, multiple=4, skip=CODE_SETTLE_PERIODS):
    """Settled frequency over the latest window of edges inside (begin, end), after skipping
    the first skip of them."""
    inside = edges[(edges > begin) & (edges < end)]
    return measure.settled_frequency(inside, tolerance, skip=skip, window_s=window_s, multiple=multiple)


def dac_record(name, words):
    """A DAC-mode run's record, enable time, CLKR edges and the times its words were taken.

    Fails on a stall, on a part that left DAC mode while enabled, and on a count of words
    taken other than words.
    """
    time, vectors = measure.read_wrdata(run_folder() / f"{name}.txt", DAC_RECORD)
    start = enable_time(time, vectors["en"])
    edges, _ = clock_edges(time, vectors, "clkr", start)
    if edges.size == 0:
        raise measure.MeasurementError(f"{name}: stalled, no CLKR edge after enable")
    dacsel = float(np.min(vectors["dacsel"][time > start]))
    if dacsel < 0.5 * float(np.mean(vectors["vdd"])):
        raise measure.MeasurementError(f"{name}: the part left DAC mode while enabled")
    taken = words_taken(time, vectors, start)
    if taken.size != words:
        raise measure.MeasurementError(f"{name}: {taken.size} words taken after enable, {words} expected")
    return time, vectors, start, edges, taken


def dac_mode():
    time, _, start, edges, taken = dac_record("dac_mode", 1)
    report("t_first_us", (edges[0] - start) * 1e6)
    try:
        report("f_top_mhz", segment(edges, taken[0], time[-1], DAC_TOP, window_s=TOP_WINDOW_S) / 1e6)
    except measure.MeasurementError as error:
        print(f"dac_mode at the top word: {error}")
    window = measure.settled_window(edges[edges > taken[0]], skip=CODE_SETTLE_PERIODS, window_s=TOP_WINDOW_S)
    report("odd_even_top_pct", odd_even_percent(window))


def dac_power():
    result = oscillation(run_folder() / "dac_power.txt", "dac_power", extra=["isup"], window_s=FAST_WINDOW_S)
    supply_power(result, "dac_power")


# first order at a half fraction alternates every DAC cycle of four raw periods
FIRST_ORDER_PATTERN_PERIODS = 8
STEP_SHARE = 0.001


def step_periods(edges, begin, before_hz, after_hz, share=STEP_SHARE):
    """Ordinal of the first period from which every period lies within share of after_hz,
    counting the first period after begin that is past half the step as the first."""
    edges = np.asarray(edges, dtype=float)
    edges = edges[edges > begin]
    if edges.size < 3:
        raise measure.MeasurementError("step: fewer than two periods after the word was taken")
    rates = 1 / np.diff(edges)
    past_half = np.nonzero(np.abs(rates - before_hz) > 0.5 * abs(after_hz - before_hz))[0]
    if past_half.size == 0:
        raise measure.MeasurementError("step: the frequency never passed half the step")
    outside = np.nonzero(np.abs(rates - after_hz) > share * after_hz)[0]
    last_outside = outside[-1] if outside.size else -1
    if last_outside >= rates.size - 1:
        raise measure.MeasurementError("step: the last period is still outside the band")
    return int(max(last_outside + 1, past_half[0]) - past_half[0] + 1)


def dac_modulator():
    time, vectors, start, edges, taken = dac_record("dac_modulator", 3)
    pattern = 2 * FIRST_ORDER_PATTERN_PERIODS

    def settled(begin, end, multiple, label):
        try:
            return segment(edges, begin, end, SETTLED, multiple=multiple)
        except measure.MeasurementError as error:
            raise measure.MeasurementError(f"dac_modulator at {label}: {error}") from error

    half = settled(start, taken[0], pattern, "k + 1/2")
    low = settled(taken[0], taken[1], pattern, "k")
    high = settled(taken[1], taken[2], pattern, "k + 1")
    final = settled(taken[2], time[-1], 4, "k + 65")
    report("f_half_mhz", half / 1e6)
    report("f_low_mhz", low / 1e6)
    report("f_high_mhz", high / 1e6)
    report("f_step_mhz", final / 1e6)
    report("lsb_khz", (high - low) / 1e3)
    report("fraction_lsb", (half - 0.5 * (low + high)) / (high - low))
    report("step_periods", step_periods(edges, taken[2], high, final))

    # odd and even periods at the integer word k, where the code stands still
    report("odd_even_pct", odd_even_percent(measure.settled_window(
        edges[(edges > taken[0]) & (edges < taken[1])], skip=CODE_SETTLE_PERIODS, multiple=pattern)))

    # divided CLK over the final word's window
    rises, falls = clock_edges(time, vectors, "clk", start)
    window = measure.settled_window(edges[edges > taken[2]], skip=CODE_SETTLE_PERIODS)
    inside = rises[(rises >= window[0]) & (rises <= window[-1])]
    report("duty_pct", measure.duty_percent(inside, falls))


BENCHES = {"osc6": osc6, "settle": settle, "span": span, "spantop": spantop, "supply": supply_sweep, "cmpbias": cmpbias,
           "power": power, "linearity": linearity, "div2": div2, "div2_switch": div2_switch, "review_core": review_core,
           "noise": noise, "startlow": startlow, "tdac_dc": tdac_dc,
           "tdac_start": tdac_start, "dac_mode": dac_mode,
           "dac_power": dac_power, "dac_modulator": dac_modulator}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m hingeramp.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[1]]()
    except measure.MeasurementError as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

"""Bench post-processing: figures from the records that the decks write"""

import os
import sys
from pathlib import Path

import numpy as np

from hingeramp import measure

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


def oscillation(path, label, extra=()):
    """Figures of one oscillator run; no frequency where it stalled or ended too early."""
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
    try:
        result["f_mhz"] = measure.frequency(edges) / 1e6
    except measure.TooFewEdges as error:
        print(f"{label}: {error} (the run ended first; this is not a stall)")
        return result
    result["x_min_v"] = float(vectors["x"][running].min())
    result["out_min_v"] = float(vectors["out"][running].min())
    peaks = []
    for begin, end in zip(edges[2:-1], edges[3:]):
        window = (time >= begin) & (time < end)
        peaks.append(vectors["out"][window].max() - vectors["vm"][window].mean())
    if peaks:
        result["peak_margin_mv"] = 1e3 * min(peaks)
    try:
        period = 1e-6 / result["f_mhz"]
        result["odd_even_pct"] = 100 * measure.odd_even_difference(edges) / period
    except measure.TooFewEdges:
        pass
    return result


def integrate(value, time):
    return float(np.sum(0.5 * (value[1:] + value[:-1]) * np.diff(time)))


def required(result, name, label):
    if name not in result:
        raise measure.MeasurementError(f"{label}: no {name}, so the bench's figure cannot be formed")
    return result[name]


def osc6():
    result = oscillation(run_folder() / "osc6.txt", "osc6")
    try:
        result["drift_pct"] = measure.drift_percent(result["edges"])
    except measure.TooFewEdges:
        pass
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
    result = oscillation(run_folder() / "startlow.txt", "startlow")
    for name in ["f_mhz", "t_first_us", "out_min_v"]:
        if name in result:
            report(name, result[name])


def span():
    folder = run_folder()
    low = oscillation(folder / "span_low.txt", "span at VTUNE = 0.04 V")
    top = oscillation(folder / "span_top.txt", "span at VTUNE = 1.25 V")
    if "f_mhz" in low:
        report("f_low_mhz", low["f_mhz"])
    if "f_mhz" in top:
        report("f_top_mhz", top["f_mhz"])
        if "peak_margin_mv" in top:
            report("peak_margin_top_mv", top["peak_margin_mv"])


def spantop():
    result = oscillation(run_folder() / "spantop.txt", "spantop")
    if "f_mhz" in result:
        report("f_top_mhz", result["f_mhz"])


def supply_sweep():
    folder = run_folder()
    frequencies = []
    for index, name in enumerate(["f_1v62_mhz", "f_1v80_mhz", "f_1v98_mhz"], start=1):
        result = oscillation(folder / f"supply_{index}.txt", f"supply run {index}")
        frequencies.append(required(result, "f_mhz", f"supply run {index}"))
        report(name, frequencies[-1])
    report("shift_pct", measure.shift_percent(frequencies, reference=frequencies[1]))


def cmpbias():
    folder = run_folder()
    full = oscillation(folder / "cmpbias_full.txt", "cmpbias at 4 uA")
    half = oscillation(folder / "cmpbias_half.txt", "cmpbias at 2 uA")
    f_full = required(full, "f_mhz", "cmpbias at 4 uA")
    f_half = required(half, "f_mhz", "cmpbias at 2 uA")
    report("f_full_mhz", f_full)
    report("f_half_mhz", f_half)
    report("shift_pct", measure.shift_percent([f_full, f_half]))
    if "peak_margin_mv" in half:
        report("peak_margin_half_mv", half["peak_margin_mv"])


def power():
    result = oscillation(run_folder() / "power.txt", "power", extra=["isup"])
    required(result, "f_mhz", "power")
    edges = result["edges"][2:]
    edges = edges[: edges.size - (edges.size - 1) % 2]
    time = result["time"]
    window = (time >= edges[0]) & (time <= edges[-1])
    current = -result["vectors"]["isup"][window]
    supply_voltage = supply()
    average = integrate(current, time[window]) / (time[window][-1] - time[window][0])
    report("f_mhz", result["f_mhz"])
    report("i_ua", average * 1e6)
    report("p_mw", average * supply_voltage * 1e3)


def linearity():
    folder = run_folder()
    tunes, frequencies = [], []
    for index in range(1, 7):
        result = oscillation(folder / f"linearity_{index}.txt", f"linearity run {index}")
        frequencies.append(required(result, "f_mhz", f"linearity run {index}"))
        tunes.append(result["vtune_v"])
        report(f"f{index}_mhz", frequencies[-1])
    deviation, slope, offset = measure.line_deviation(tunes, frequencies)
    report("slope_mhz_v", slope)
    report("offset_mhz", offset)
    report("dev_mhz", deviation)


def review_core():
    result = oscillation(run_folder() / "review_core.txt", "review_core", extra=["vreff", "sxa", "sxb"])
    required(result, "f_mhz", "review_core")
    time, vectors = result["time"], result["vectors"]
    settled = result["edges"][2]
    opening = []
    for name in ("sxa", "sxb"):
        edges = measure.crossings(time, vectors[name], result["vdd_v"] / 2, rising=False)
        opening.extend(edges[edges > settled])
    if len(opening) < 4:
        raise measure.MeasurementError("review_core: fewer than four reversals after settling")
    sample = np.array(sorted(opening)) - 0.5e-9
    error = np.interp(sample, time, vectors["x"] - vectors["vreff"])
    report("f_mhz", result["f_mhz"])
    report("x_error_mv", 1e3 * float(np.max(np.abs(error))))
    report("x_error_spread_mv", 1e3 * float(np.ptp(error)))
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


def noise_terms(terms, groups):
    """Sum of squared device terms by group; each group is (label, test on the instance path)."""
    sums = {label: 0.0 for label, _ in groups}
    for name, value in terms.items():
        # devices read onoise_total.m.X.Y.model, resistors onoise_total_r.X.Y.rbody; longer names are parts
        if name.startswith("onoise_total."):
            parts = name[len("onoise_total."):].split(".")
        elif name.startswith("onoise_total_"):
            parts = name[len("onoise_total_"):].split(".")
        else:
            continue
        if len(parts) != 4 or parts[3].endswith(("_1overf", "_thermal")):
            continue
        path = parts[1:3]
        for label, test in groups:
            if test(path):
                sums[label] += value * value
                break
    return sums


NOISE_BAND_HZ = 1000.0
OFFSET_HZ = 100e3
CARRIER_HZ = 12e6
BOLTZMANN = 1.380649e-23


def noise_estimate(folder, temperature):
    """Phase-noise terms at 100 kHz from 12 MHz, linear, from the records of benches/noise.sp."""
    current = read_noise(folder / "noise_i1.txt")
    ground = read_noise(folder / "noise_x.txt")
    operating = read_noise(folder / "noise_op.txt")
    i1 = operating.get("i(vx_i)")
    if not i1 or i1 <= 0:
        raise measure.MeasurementError("noise: I1 is missing from the operating point")

    # I1 terms: L = f0^2 S_I / (2 I1^2 fm^2)
    def vtoi(*prefixes):
        return lambda path: path[0] == "xvtoi_i" and path[1].startswith(prefixes)
    i1_groups = [("divider", vtoi("xrd")), ("resistor", lambda path: path == ["xvtoi_i", "xr"]),
                 ("mirror", vtoi("xmm", "xmc")), ("ota", vtoi("xmt", "xmip", "xmin", "xmld", "xmlo", "xmpass")),
                 ("vtoi_bias", vtoi("xmb")), ("bias", lambda path: path[0] == "xbias_i")]
    scale = CARRIER_HZ ** 2 / (2 * i1 ** 2 * OFFSET_HZ ** 2) / NOISE_BAND_HZ
    terms = {f"{label}_dbc": power * scale for label, power in noise_terms(current, i1_groups).items()}

    # virtual-ground terms: Q = 2 C2 VX, so L = f0^2 S_X / (2 VX^2 fm^2)
    x_groups = [("amplifier", lambda path: path[0] == "xcore"),
                ("reference_filter", lambda path: path == ["xbias", "xrf"])]
    scale = CARRIER_HZ ** 2 / (2 * 0.4 ** 2 * OFFSET_HZ ** 2) / NOISE_BAND_HZ
    terms.update({f"{label}_dbc": power * scale for label, power in noise_terms(ground, x_groups).items()})

    # packet kT/C: each sample enters two packets with opposite signs, so it adds a white phase floor
    jitter = np.sqrt(2 * BOLTZMANN * temperature * 2e-12) / i1
    terms["packet_dbc"] = (2 * np.pi * CARRIER_HZ) ** 2 * jitter ** 2 / CARRIER_HZ
    return terms


def noise():
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15
    terms = noise_estimate(run_folder(), temperature)
    for name, value in terms.items():
        report(name, 10 * np.log10(value) if value > 0 else -300.0)
    report("l100k_dbc", 10 * np.log10(sum(terms.values())))


BENCHES = {"osc6": osc6, "settle": settle, "span": span, "spantop": spantop, "supply": supply_sweep, "cmpbias": cmpbias,
           "power": power, "linearity": linearity, "review_core": review_core, "noise": noise, "startlow": startlow}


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

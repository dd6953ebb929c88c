"""Model fit: block runs, the fitted real-number model and the transistors

The command bench `model`. At the corner that signoff sets, through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, it simulates the amplifier's virtual-ground level and the core's packet
against X held at that level (benches/model_level.sp and model_packet.sp) at the corner and
at shifted supply and temperature, vtoi's tuning current over VTUNE with its tap pole at
the corner (model_vtoi.sp) and at the 6 MHz setting alone at the shifts (model_current.sp),
the noise estimate (benches/noise.sp) and the whole oscillator at
the 6 MHz setting (benches/osc6.sp) and at VTUNE = 1.25 V (benches/spantop.sp). It fits the
model's parameters, writes them as fit.svh, runs model/hingeramp.sv in Icarus, and prints
f_error_pct, top_error_pct and kvco_mhz_v. A transistor frequency counts only from a settled
window (post.oscillation); an unsettled top run gives no top_error_pct.
Every run has a folder of its own under $SIGNOFF_DIR and runs side by side with the others, one
ngspice thread each, at most RUNS_AT_ONCE at a time; any failed run exits non-zero.
"""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from hingeramp import measure, post

ROOT = Path(__file__).resolve().parent.parent
VTUNE_6MHZ = 0.4286
TESTER_LOW_V = 0.3
TESTER_HIGH_V = 0.7

# law fitted over the tuning range and a little beyond
FIT_LOW_V = 0.05
FIT_HIGH_V = 1.25

# shifts for the supply and temperature terms
SUPPLY_STEP_V = 0.09
TEMP_STEP_C = 25.0

# packet: comparator events at 100, 200, 300 and 400 ns in model_packet.sp; the last two, odd and
# even, each integrated from 1 ns before its ground-side switch opens to 44 ns after
REVERSALS = 4
REVERSAL_WINDOW_S = (-1e-9, 44e-9)

# Three at a time: run alone, as the planted fault c2_three_units runs it, three bring
# the bench near its longest run, spantop. In the rows' check signoff already keeps
# every core busy, so more would gain nothing there (doc/cpu_time.rst).
RUNS_AT_ONCE = 3


class FitError(RuntimeError):
    """A run failed or its record cannot be read."""


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD",
             "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise FitError(f"not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def inline(path):
    """Deck text with the project's own .include lines replaced by the files."""
    lines = []
    for line in Path(path).read_text().splitlines():
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match and (ROOT / match.group(1)).is_file():
            lines.append(inline(ROOT / match.group(1)))
        else:
            lines.append(line)
    return "\n".join(lines)


def shifted_header(text, vdd, temp):
    """The corner's header at another supply or temperature."""
    text, supplies = re.subn(r"^\.param vdd=\S+$", f".param vdd={vdd:.6g}", text, flags=re.MULTILINE)
    text, temps = re.subn(r"^\.temp \S+$", f".temp {temp:.6g}", text, flags=re.MULTILINE)
    if supplies != 1 or temps != 1:
        raise FitError("the header does not hold one .param vdd and one .temp line")
    return text


def simulate(folder, deck, header, netlist, params=""):
    """One ngspice run of a bench deck under a header, in a folder of its own."""
    folder.mkdir(parents=True, exist_ok=True)
    title, _, body = inline(ROOT / deck).partition("\n")
    # decks name the project's root as $ROOT, which signoff fills in for its own runs
    body = body.replace("$ROOT", str(ROOT))
    text = "\n".join([title, header, f".include {netlist}", params, body])
    (folder / "run.sp").write_text(text + "\n")
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    log_text = (folder / "run.log").read_text()
    if result.returncode != 0 or re.search(r"^\s*Error|simulation\(s\) aborted|Timestep too small",
                                           log_text, re.MULTILINE):
        raise FitError(f"ngspice failed in {folder} (exit {result.returncode}); see its run.log")


def table(path, names):
    """Named columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        header = Path(path).read_text().splitlines()[0].split()
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, IndexError, ValueError) as error:
        raise FitError(f"cannot read {path}: {error}") from error
    if data.shape[0] == 0 or data.shape[1] != len(header) or not np.all(np.isfinite(data)):
        raise FitError(f"{path}: {len(header)} names but data of shape {data.shape}, or a value not finite")
    missing = [name for name in names if name not in header]
    if missing:
        raise FitError(f"{path}: no column {', '.join(missing)}")
    return [data[:, header.index(name)] for name in names]


def blocks(folder, header, netlist, law=True):
    """Level, packet and tuning current at one supply and temperature.

    With law, the whole law over VTUNE and the tap pole as well; without, only the current at
    the 6 MHz setting, which is all that the supply and temperature terms take.
    """
    simulate(folder / "level", "benches/model_level.sp", header, netlist)
    vx, out = (float(column[0]) for column in table(folder / "level/model_level.txt", ["v(x)", "v(out)"]))
    if abs(out - 1.0) > 0.05:
        raise FitError(f"{folder}: the servo left OUT at {out:.4g} V instead of 1.0 V")
    held = f".param vx={vx:.9g}"

    simulate(folder / "packet", "benches/model_packet.sp", header, netlist, held)
    packets = packet_charges(folder / "packet/model_packet.txt")
    result = {"vx": vx, "packet": float(np.mean(packets)), "odd_even": float(packets[0] - packets[1])}

    if not law:
        simulate(folder / "current", "benches/model_current.sp", header, netlist, held)
        vtune, i1 = table(folder / "current/model_current.txt", ["v(vtune)", "i(vx)"])
        if abs(float(vtune[0]) - VTUNE_6MHZ) > 1e-6:
            raise FitError(f"{folder}: the current run sat at VTUNE = {float(vtune[0]):.6g} V")
        result["i1_6mhz"] = float(i1[0])
        return result

    simulate(folder / "vtoi", "benches/model_vtoi.sp", header, netlist, held)
    vtune, i1 = table(folder / "vtoi/model_vtoi.txt", ["v-sweep", "i(vx)"])
    frequency, magnitude = table(folder / "vtoi/model_tap.txt", ["frequency", "i1_ac"])
    corner = measure.crossings(frequency, magnitude, magnitude[0] / np.sqrt(2), rising=False)
    if corner.size == 0:
        raise FitError(f"{folder}: the tuning current never falls 3 dB below its low-frequency value")
    result.update({"vtune": vtune, "i1": i1, "tap_tau": 1 / (2 * np.pi * corner[0]),
                   "i1_6mhz": float(np.interp(VTUNE_6MHZ, vtune, i1))})
    return result


def packet_charges(path):
    """Charge of the last two reversals, each from the opening of its ground-side switch."""
    time, current, sga, sgb, sxa = table(path, ["time", "i(vx)", "v(sga)", "v(sgb)", "v(sxa)"])
    level = 0.5 * max(sga.max(), sgb.max())
    openings = np.sort(np.concatenate([measure.crossings(time, sga, level, rising=False),
                                       measure.crossings(time, sgb, level, rising=False)]))
    changes = measure.crossings(time, sxa, level, rising=True).size + measure.crossings(
        time, sxa, level, rising=False).size
    if openings.size != REVERSALS or changes != REVERSALS:
        raise FitError(f"{path}: the phase logic made {openings.size} ground-side openings and "
                       f"{changes} X-side changes for {REVERSALS} comparator events")
    packets = []
    for moment in openings[-2:]:
        inside = (time >= moment + REVERSAL_WINDOW_S[0]) & (time <= moment + REVERSAL_WINDOW_S[1])
        packets.append(abs(post.integrate(current[inside], time[inside])))
    return packets


def fit_law(vtune, i1):
    """I1 = G1 v + G2 v^2 + I0 over the fit range, least squares."""
    inside = (vtune >= FIT_LOW_V - 1e-9) & (vtune <= FIT_HIGH_V + 1e-9)
    curve, gain, offset = np.polyfit(vtune[inside], i1[inside], 2)
    worst = np.max(np.abs(np.polyval([curve, gain, offset], vtune[inside]) - i1[inside]))
    return gain, curve, offset, worst


def law_frequency(run):
    """I1 over the packet at the 6 MHz setting."""
    return run["i1_6mhz"] / run["packet"]


def sensitivities(runs):
    """Relative frequency change per volt of supply and per degree, from the shifted block runs."""
    f_nominal = law_frequency(runs["nominal"])
    supply_per_v = (law_frequency(runs["supply_high"])
                    - law_frequency(runs["supply_low"])) / (2 * SUPPLY_STEP_V * f_nominal)
    temp_per_c = (law_frequency(runs["temp_high"])
                  - law_frequency(runs["temp_low"])) / (2 * TEMP_STEP_C * f_nominal)
    return supply_per_v, temp_per_c


def transistor_oscillator(folder, header, netlist):
    """The whole oscillator at the 6 MHz setting, as the bench osc6 runs it.

    Returns the frequency in MHz from the settled window (None if unsettled), the start-up
    time and the duty over the window.
    """
    simulate(folder, "benches/osc6.sp", header, netlist)
    result = post.oscillation(folder / "osc6.txt", "osc6 in the model fit", window_s=post.OSC6_WINDOW_S)
    post.required(result, "t_first_us", "osc6 in the model fit")
    post.required(result, "window", "osc6 in the model fit")
    time, clk = result["time"], result["vectors"]["clk"]
    level = result["vdd_v"] / 2
    rises = result["window"]
    falls = measure.crossings(time, clk, level, rising=False)
    highs = [falls[falls > rise][0] - rise for rise in rises[:-1] if np.any(falls > rise)]
    duty = float(np.mean(highs)) * (rises.size - 1) / (rises[-1] - rises[0])
    return result.get("f_mhz"), result["t_first_us"] * 1e-6, duty


def transistor_top(folder, header, netlist):
    """The whole oscillator at VTUNE = 1.25 V, as the bench spantop runs it; None if unsettled."""
    simulate(folder, "benches/spantop.sp", header, netlist)
    result = post.oscillation(folder / "spantop.txt", "spantop in the model fit", window_s=post.TOP_WINDOW_S)
    return result.get("f_mhz")


def noise_jitter(folder, header, netlist):
    """Relative period jitter from the noise estimate at 12 MHz, taken as white FM."""
    simulate(folder, "benches/noise.sp", header, netlist)
    terms, _ = post.noise_estimate(folder)
    level = sum(terms.values())
    return float(np.sqrt(level * post.OFFSET_HZ ** 2 / post.CARRIER_HZ)), 10 * np.log10(level)


def write_fit(path, corner, parameters):
    lines = [f"// hingeramp model fit at corner {corner}",
             "// Generated by hingeramp/model_fit.py from the corner's block runs; do not edit.",
             "`define HINGERAMP_FIT #( \\"]
    items = [f"    .{name}({value:.9g})" for name, value in parameters.items()]
    lines.append(", \\\n".join(items) + " \\")
    lines.append(")")
    Path(path).write_text("\n".join(lines) + "\n")


def run_icarus(folder, bench, fit_folder, vdd, temp):
    """A bench of model/ around the model with a corner's fit.svh; its standard output."""
    folder.mkdir(parents=True, exist_ok=True)
    top = Path(bench).stem
    binary = folder / f"{top}.vvp"
    compile_result = subprocess.run(
        ["iverilog", "-g2012", "-o", str(binary), "-I", str(fit_folder), f"-P{top}.VDD_V={vdd}",
         f"-P{top}.TEMP_C={temp}", str(ROOT / "model/hingeramp.sv"), str(ROOT / bench)],
        cwd=folder, capture_output=True, text=True)
    if compile_result.returncode != 0:
        raise FitError(f"iverilog failed on {bench}: {compile_result.stderr.strip()}")
    run_result = subprocess.run(["vvp", "-n", str(binary)], cwd=folder, capture_output=True, text=True)
    log = folder / f"{top}.log"
    log.write_text(run_result.stdout + run_result.stderr)
    if run_result.returncode != 0:
        raise FitError(f"the run of {bench} failed; see {log}")
    return run_result.stdout


def run_model(folder, fit_path, vdd, temp):
    """The fitted model in Icarus: its frequency at 6 MHz and the tester's two-level gain."""
    output = run_icarus(folder, "model/model_tb.sv", fit_path.parent, vdd, temp)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", output, re.MULTILINE))
    try:
        return {name: float(figures[name]) for name in ["f_6mhz_hz", "f_top_hz", "count_low", "count_high",
                                                        "reference_hz", "window_cycles"]}
    except (KeyError, ValueError) as error:
        raise FitError(f"the model run printed no {error}; see {folder / 'model_tb.log'}") from error


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    corner = env["SIGNOFF_CORNER"]
    vdd = float(env["SIGNOFF_VDD"])
    temp = float(env["SIGNOFF_TEMP"])
    header_text = Path(env["SIGNOFF_HEADER"]).read_text()
    netlist = env["SIGNOFF_NETLIST"]

    # block runs at the corner and at shifted supply and temperature, and the transistors
    shifts = {"nominal": (vdd, temp), "supply_low": (vdd - SUPPLY_STEP_V, temp),
              "supply_high": (vdd + SUPPLY_STEP_V, temp), "temp_low": (vdd, temp - TEMP_STEP_C),
              "temp_high": (vdd, temp + TEMP_STEP_C)}
    with ThreadPoolExecutor(max_workers=RUNS_AT_ONCE) as pool:
        top_run = pool.submit(transistor_top, folder / "spantop", header_text, netlist)
        oscillator_run = pool.submit(transistor_oscillator, folder / "osc6", header_text, netlist)
        block_runs = {label: pool.submit(blocks, folder / f"blocks_{label}",
                                         shifted_header(header_text, *shift), netlist, law=label == "nominal")
                      for label, shift in shifts.items()}
        noise_run = pool.submit(noise_jitter, folder / "noise", header_text, netlist)
    runs = {label: run.result() for label, run in block_runs.items()}
    f_transistor_mhz, startup_s, duty = oscillator_run.result()
    f_top_transistor_mhz = top_run.result()
    jitter, l100k_dbc = noise_run.result()
    nominal = runs["nominal"]

    # law, tap and sensitivities
    gain, curve, offset, worst = fit_law(nominal["vtune"], nominal["i1"])
    f_nominal = law_frequency(nominal)
    supply_per_v, temp_per_c = sensitivities(runs)

    parameters = {"I1_GAIN_A_V": gain, "I1_CURVE_A_V2": curve, "I1_OFFSET_A": offset,
                  "PACKET_C": nominal["packet"], "TAP_TAU_S": nominal["tap_tau"],
                  "VDD_NOMINAL_V": vdd, "TEMP_NOMINAL_C": temp,
                  "SUPPLY_PER_V": supply_per_v, "TEMP_PER_C": temp_per_c,
                  "STARTUP_S": startup_s, "DUTY": duty, "JITTER": jitter}
    fit_path = folder / "model" / "fit.svh"
    fit_path.parent.mkdir(parents=True, exist_ok=True)
    write_fit(fit_path, corner, parameters)
    model = run_model(folder / "model", fit_path, vdd, temp)

    f_model_mhz = model["f_6mhz_hz"] / 1e6
    kvco = ((model["count_high"] - model["count_low"]) * model["reference_hz"]
            / (model["window_cycles"] * (TESTER_HIGH_V - TESTER_LOW_V)) / 1e6)

    post.report("vx_v", nominal["vx"])
    post.report("i1_gain_ua_v", gain * 1e6)
    post.report("i1_curve_ua_v2", curve * 1e6)
    post.report("i1_offset_na", offset * 1e9)
    post.report("law_fit_worst_na", worst * 1e9)
    post.report("packet_pc", nominal["packet"] * 1e12)
    post.report("packet_odd_even_fc", nominal["odd_even"] * 1e15)
    post.report("tap_tau_us", nominal["tap_tau"] * 1e6)
    post.report("supply_pct_v", supply_per_v * 100)
    post.report("temp_ppm_c", temp_per_c * 1e6)
    post.report("startup_us", startup_s * 1e6)
    post.report("duty", duty)
    post.report("l100k_dbc", l100k_dbc)
    post.report("jitter_ppm", jitter * 1e6)
    post.report("f_law_mhz", f_nominal / 1e6)
    post.report("f_model_mhz", f_model_mhz)
    # the model against settled transistors only (R12); no figure if they did not settle
    if f_transistor_mhz is not None:
        error_pct = 100 * (f_model_mhz - f_transistor_mhz) / f_transistor_mhz
        post.report("f_transistor_mhz", f_transistor_mhz)
        post.report("f_error_signed_pct", error_pct)
        post.report("f_error_pct", abs(error_pct))
    f_top_model_mhz = model["f_top_hz"] / 1e6
    post.report("f_top_model_mhz", f_top_model_mhz)
    if f_top_transistor_mhz is not None:
        post.report("f_top_transistor_mhz", f_top_transistor_mhz)
        post.report("top_error_pct", abs(100 * (f_top_model_mhz - f_top_transistor_mhz) / f_top_transistor_mhz))
    post.report("count_low", model["count_low"])
    post.report("count_high", model["count_high"])
    post.report("kvco_mhz_v", kvco)


if __name__ == "__main__":
    try:
        main()
    except (FitError, measure.MeasurementError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)

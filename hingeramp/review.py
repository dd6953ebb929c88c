"""Design-review runs against the plan's budgets"""

import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = "signoff/hingeramp.toml"
PENDING = Path("signoff/pending")

# bench, corner, figure, least, most, pending key, what the budget guards
BUDGETS = [
    ("review_vtoi", "ss", "vds_pass_v", 0.1, None, "review_d5_mirror", "pass device VDS at VR = 0.35 V, so the mirror input clears VR + 0.1 V (D5)"),
    ("review_switch", "ss", "ron_x_ohm", None, 1000, "review_d1_switch", "reversal switch at X at most 1 kohm (D1)"),
    ("review_switch", "ss", "ron_vss_ohm", None, 1000, "review_d1_switch", "reversal switch at VSS at most 1 kohm (D1)"),
    ("review_core", "tt", "x_error_mv", None, 2.0, "review_d6_x_error", "X within 2 mV of VREFF at each reversal (D6)"),
    ("review_core", "ss", "x_error_mv", None, 2.0, "review_d6_x_error", "X within 2 mV of VREFF at each reversal (D6)"),
    ("review_core", "ff", "x_error_mv", None, 2.0, "review_d6_x_error", "X within 2 mV of VREFF at each reversal (D6)"),
    ("csa_loop", "tt", "dc_gain_db", 50, None, "review_r3_gain", "amplifier DC gain with its real load on OUT (R3)"),
    ("csa_loop", "ss", "dc_gain_db", 50, None, "review_r3_gain", "amplifier DC gain with its real load on OUT (R3)"),
    ("csa_loop", "ff", "dc_gain_db", 50, None, "review_r3_gain", "amplifier DC gain with its real load on OUT (R3)"),
]

# benches that read device figures, which only the schematic names
SCHEMATIC = {"review_switch"}

FIGURE = re.compile(r"([A-Za-z0-9_]+)=([-+0-9.eE]+)")


def run_bench(bench, corners):
    """Run one bench through signoff at its corners and return the figures of each corner."""
    # nominal runs only: a bench with a mismatch row would otherwise run its samples instead
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners), "--samples", "0"]
    if bench in SCHEMATIC:
        command.append("--schematic")
    print(f"running {bench} at {', '.join(corners)}", flush=True)
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=3600)
    except (OSError, subprocess.TimeoutExpired) as error:
        print(f"  {bench} did not run: {error}", flush=True)
        return {}
    figures = {}
    for corner in corners:
        prefix = f"{bench} {corner}:"
        for line in done.stdout.splitlines():
            if line.startswith(prefix):
                figures[corner] = {name: float(value) for name, value in FIGURE.findall(line[len(prefix):])}
        if corner not in figures:
            print(f"  {bench} at {corner} printed no figures (exit {done.returncode})", flush=True)
            print("  " + "\n  ".join((done.stdout + done.stderr).strip().splitlines()[-5:]), flush=True)
    return figures


def pending_keys():
    if not PENDING.exists():
        return set()
    return {line.split()[0] for line in PENDING.read_text().splitlines() if line.strip() and not line.startswith("#")}


def budget_text(least, most):
    if least is not None and most is not None:
        return f"{least:g} to {most:g}" if least != most else f"exactly {least:g}"
    return f"at least {least:g}" if least is not None else f"at most {most:g}"


def main():
    listed = pending_keys()
    corners = {}
    for bench, corner, *_ in BUDGETS:
        corners.setdefault(bench, [])
        if corner not in corners[bench]:
            corners[bench].append(corner)

    # benches run side by side, each with its corners in one signoff call
    with ThreadPoolExecutor(max_workers=len(corners)) as pool:
        runs = {bench: pool.submit(run_bench, bench, bench_corners) for bench, bench_corners in corners.items()}
        results = {bench: run.result() for bench, run in runs.items()}

    failures = 0
    for bench, corner, figure, least, most, key, purpose in BUDGETS:
        figures = results[bench].get(corner, {})
        if figure not in figures:
            print(f"FAIL {bench} {corner} {figure}: no value ({purpose})")
            failures += 1
            continue
        value = figures[figure]
        met = (least is None or value >= least) and (most is None or value <= most)
        if met:
            state = "met"
        elif key in listed:
            state = f"missed, listed in signoff/pending as {key}"
        else:
            state = "MISSED and not listed in signoff/pending"
            failures += 1
        print(f"{bench} {corner} {figure} = {value:g} (budget {budget_text(least, most)}): {state}; {purpose}")
    print(f"{len(BUDGETS) - failures} passed, {failures} failed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())

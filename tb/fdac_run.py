"""Frequency-word modulator benches.

Runs the self-checking SystemVerilog bench, the cocotb bench and the Icarus
reset test of fdac in $SIGNOFF_DIR and prints three figures:

    fdac_bench_failures = N
    fdac_cocotb_failures = N
    fdac_reset_x_outputs = N

Missed cases are listed by name on stderr and in fdac_misses.txt. Exits
non-zero, printing no figure for it, when a simulation cannot run or its
result cannot be read: a check that cannot run is never a zero. The tools'
helpers are those of the controller's runner, run.py.
"""

import os
import re
import sys
from pathlib import Path

from run import BenchError, figure, require, run_cocotb, run_logged

TB = Path(__file__).resolve().parent
ROOT = TB.parent
RTL = ROOT / "rtl" / "fdac.sv"
COCOTB_TOP = "fdac_top"
COCOTB_MODULE = "fdac_cocotb"
SEED = 1


# self-checking SystemVerilog bench
def sv_bench(work):
    require("iverilog")
    require("vvp")
    image = work / "fdac_tb.vvp"
    run_logged(["iverilog", "-g2012", "-o", str(image), str(RTL), str(TB / "fdac_tb.sv")],
               work / "fdac_tb.compile.log", work)
    text = run_logged(["vvp", "-n", str(image)], work / "fdac_tb.log", work)
    failures = figure(text, "fdac_tb failures", "SystemVerilog bench")
    cases = re.findall(r"^case (\S+): (pass|MISS)", text, re.MULTILINE)
    if not cases:
        raise BenchError("SystemVerilog bench: no case ran")
    misses = [f"fdac_bench {name}" for name, verdict in cases if verdict == "MISS"]
    if failures == 0 and misses:
        raise BenchError("SystemVerilog bench: missed cases but no failures counted")
    return failures, misses


# cocotb bench
def cocotb_bench(work):
    return run_cocotb(work, [RTL, TB / f"{COCOTB_TOP}.sv"], COCOTB_TOP, COCOTB_MODULE, "fdac_cocotb")


# Icarus reset test
def reset_test(work):
    require("iverilog")
    require("vvp")
    image = work / "fdac_reset_tb.vvp"
    run_logged(["iverilog", "-g2012", "-o", str(image), str(RTL), str(TB / "fdac_reset_tb.sv")],
               work / "fdac_reset.compile.log", work)
    text = run_logged(["vvp", "-n", str(image)], work / "fdac_reset.log", work)
    return figure(text, "reset_x_outputs", "reset test")


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    work = Path(os.environ["SIGNOFF_DIR"]).resolve()
    work.mkdir(parents=True, exist_ok=True)

    figures = {}
    misses = []
    errors = []
    for name, bench in (("fdac_bench_failures", sv_bench), ("fdac_cocotb_failures", cocotb_bench)):
        try:
            count, missed = bench(work)
            figures[name] = count
            misses += missed
        except BenchError as error:
            errors.append(f"{name}: {error}")
    try:
        figures["fdac_reset_x_outputs"] = reset_test(work)
    except BenchError as error:
        errors.append(f"fdac_reset_x_outputs: {error}")

    (work / "fdac_misses.txt").write_text("".join(f"{miss}\n" for miss in misses))
    for miss in misses:
        print(f"missed: {miss}", file=sys.stderr)
    for error in errors:
        print(f"error: {error}", file=sys.stderr)
    for name in ("fdac_bench_failures", "fdac_cocotb_failures", "fdac_reset_x_outputs"):
        if name in figures:
            print(f"{name} = {figures[name]}")
    sys.stdout.flush()
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())

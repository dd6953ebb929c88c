"""Test-mode controller benches.

Runs the self-checking SystemVerilog bench, the cocotb bench and the Icarus
reset test in $SIGNOFF_DIR and prints three figures:

    bench_failures = N
    cocotb_failures = N
    reset_x_outputs = N

Missed cases are listed by name on stderr and in misses.txt. Exits non-zero,
printing no figure for it, when a simulation cannot run or its result cannot
be read: a check that cannot run is never a zero.
"""

import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

TB = Path(__file__).resolve().parent
ROOT = TB.parent
MODEL = ROOT / "model" / "hingeramp.sv"
RTL = ROOT / "rtl" / "tmc.sv"
COCOTB_TOP = "tmc_top"
COCOTB_MODULE = "tmc_cocotb"
SEED = 1


class BenchError(Exception):
    pass


def run_logged(command, log, cwd):
    """Run a tool, keep its output in log, fail on a non-zero exit."""
    with open(log, "w") as handle:
        completed = subprocess.run(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT)
    if completed.returncode != 0:
        raise BenchError(f"{command[0]} exited {completed.returncode}, see {log.name}")
    return log.read_text(errors="replace")


def figure(text, name, source):
    found = re.findall(rf"^{re.escape(name)} = (\d+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{source}: no single '{name} = N' line")
    return int(found[0])


def require(tool):
    if shutil.which(tool) is None:
        raise BenchError(f"{tool} is not on PATH")


# self-checking SystemVerilog bench
def sv_bench(work):
    require("iverilog")
    require("vvp")
    image = work / "tmc_tb.vvp"
    run_logged(["iverilog", "-g2012", "-o", str(image), str(MODEL), str(RTL), str(TB / "tmc_tb.sv")],
               work / "tmc_tb.compile.log", work)
    text = run_logged(["vvp", "-n", str(image)], work / "tmc_tb.log", work)
    failures = figure(text, "tmc_tb failures", "SystemVerilog bench")
    cases = re.findall(r"^case (\S+): (pass|MISS)", text, re.MULTILINE)
    if not cases:
        raise BenchError("SystemVerilog bench: no case ran")
    misses = [f"tmc_bench {name}" for name, verdict in cases if verdict == "MISS"]
    if failures == 0 and misses:
        raise BenchError("SystemVerilog bench: missed cases but no failures counted")
    return failures, misses


# cocotb bench
def run_cocotb(work, sources, top, module, name):
    """Build and run one cocotb bench in Icarus; failed cases and their names, each as 'name case'."""
    require("iverilog")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise BenchError(f"cocotb is not installed for {sys.executable}: {error}")

    declared = len(re.findall(r"^@cocotb\.test\(", (TB / f"{module}.py").read_text(), re.MULTILINE))
    build = work / f"{name}_build"
    results = work / f"{name}_results.xml"
    if results.exists():
        results.unlink()
    runner = get_runner("icarus")
    try:
        runner.build(
            sources=sources,
            hdl_toplevel=top,
            build_dir=build,
            build_args=["-g2012"],
            timescale=("1ns", "1ps"),
            always=True,
            log_file=work / f"{name}_build.log",
        )
        python_path = os.pathsep.join([str(TB)] + [p for p in [os.environ.get("PYTHONPATH")] if p])
        runner.test(
            test_module=module,
            hdl_toplevel=top,
            build_dir=build,
            test_dir=work,
            results_xml=str(results),
            seed=SEED,
            extra_env={"PYTHONPATH": python_path, "PYTHONDONTWRITEBYTECODE": "1"},
            log_file=work / f"{name}.log",
        )
    except (Exception, SystemExit) as error:
        raise BenchError(f"cocotb run failed: {error}")

    if not results.exists():
        raise BenchError("cocotb: no results file")
    ran = 0
    misses = []
    for case in ElementTree.parse(results).iter("testcase"):
        ran += 1
        if case.find("failure") is not None or case.find("error") is not None:
            misses.append(f"{name} {case.get('name')}")
    if ran != declared:
        raise BenchError(f"cocotb: {ran} of {declared} cases reported")
    return len(misses), misses


def cocotb_bench(work):
    return run_cocotb(work, [MODEL, RTL, TB / f"{COCOTB_TOP}.sv"], COCOTB_TOP, COCOTB_MODULE, "tmc_cocotb")


# Icarus reset test
def reset_test(work):
    require("iverilog")
    require("vvp")
    image = work / "tmc_reset_tb.vvp"
    run_logged(["iverilog", "-g2012", "-o", str(image), str(RTL), str(TB / "tmc_reset_tb.sv")],
               work / "tmc_reset.compile.log", work)
    text = run_logged(["vvp", "-n", str(image)], work / "tmc_reset.log", work)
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
    for name, bench in (("bench_failures", sv_bench), ("cocotb_failures", cocotb_bench)):
        try:
            count, missed = bench(work)
            figures[name] = count
            misses += missed
        except BenchError as error:
            errors.append(f"{name}: {error}")
    try:
        figures["reset_x_outputs"] = reset_test(work)
    except BenchError as error:
        errors.append(f"reset_x_outputs: {error}")

    (work / "misses.txt").write_text("".join(f"{miss}\n" for miss in misses))
    for miss in misses:
        print(f"missed: {miss}", file=sys.stderr)
    for error in errors:
        print(f"error: {error}", file=sys.stderr)
    for name in ("bench_failures", "cocotb_failures", "reset_x_outputs"):
        if name in figures:
            print(f"{name} = {figures[name]}")
    sys.stdout.flush()
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())

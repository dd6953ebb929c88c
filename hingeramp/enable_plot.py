"""Enable figure: OUT, X, VREFF and CLK before and after the clean enable

Usage: python -m hingeramp.enable_plot BEFORE AFTER OUTPUT.png
BEFORE and AFTER are enable.txt records of the enable bench, same corner, each from
`signoff sim records/enable.toml enable --corner tt` on the circuits to compare.
"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from hingeramp import measure

COLUMNS = ["clk", "out", "x", "vm", "en", "vtune", "vdd", "vreff"]


def load(path):
    time, vectors = measure.read_wrdata(path, COLUMNS)
    start = measure.crossings(time, vectors["en"], 0.5 * np.max(vectors["en"]))[0]
    edges = measure.crossings(time, vectors["clk"], 0.5 * vectors["vdd"][-1])
    edges = edges[edges > start]
    return time - start, vectors, edges - start


def first_periods(edges):
    """Shortest period after EN over the settled one, the mean of the last four."""
    periods = np.diff(edges)
    if periods.size < 6:
        raise measure.MeasurementError("fewer than seven CLK edges after EN")
    settled = float(np.mean(periods[-4:]))
    return periods, settled, float(periods.min()) / settled


def main(before, after, output):
    runs = [("before", before), ("after", after)]
    figure, axes = plt.subplots(3, 2, figsize=(8, 5.5), sharex=True, sharey="row")
    for column, (label, path) in enumerate(runs):
        time, vectors, edges = load(path)
        periods, settled, ratio = first_periods(edges)
        print(f"{label}: first edge {edges[0] * 1e6:.3f} us after EN; periods "
              + ", ".join(f"{p * 1e9:.1f}" for p in periods[:4])
              + f" ns; settled {settled * 1e9:.2f} ns; shortest over settled {ratio:.4f}")
        window = time < 1.6e-6
        microseconds = 1e6 * time[window]
        top, middle, bottom = axes[:, column]
        top.plot(microseconds, vectors["out"][window], label="OUT")
        top.plot(microseconds, vectors["vm"][window], "--", label="VM")
        top.set_title(f"{label}: shortest period {ratio:.3f} of settled", fontsize=9)
        middle.plot(microseconds, vectors["x"][window], label="X")
        middle.plot(microseconds, vectors["vreff"][window], label="VREFF")
        middle.set_ylim(0.1, 0.6)
        bottom.plot(microseconds, vectors["clk"][window], label="CLK")
        bottom.set_xlabel("time after EN (us)")
    for axis, unit in zip(axes[:, 0], ["V", "V", "V"]):
        axis.set_ylabel(unit)
    for axis in axes[:, 1]:
        axis.legend(loc="upper right", fontsize=7)
    for axis in axes.flat:
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    main(*sys.argv[1:])

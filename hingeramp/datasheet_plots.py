"""Datasheet plots from the model records and the model fit's runs

`make plots` runs this after `make model-records`. It reads records/model/*.csv and,
from the fit at tt in build/model, the whole oscillator's record at the 6 MHz setting
and the noise terms, and writes small PNG files in doc/.
"""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from hingeramp import measure, post

ROOT = Path(__file__).resolve().parent.parent
RECORDS = ROOT / "records/model"
FIT = ROOT / "build/model/spec/model/tt"
DOC = ROOT / "doc"
COLOURS = {"tt": "tab:blue", "ss": "tab:orange", "ff": "tab:green"}


def rows(name):
    with open(RECORDS / name) as handle:
        return list(csv.DictReader(line for line in handle if not line.startswith("#")))


def save(figure, name):
    figure.tight_layout()
    figure.savefig(DOC / name, dpi=80)
    plt.close(figure)
    print(f"wrote doc/{name}")


def law():
    table = rows("law.csv")
    vtune = np.array([float(row["vtune_v"]) for row in table])
    figure, axis = plt.subplots(figsize=(5, 3.4))
    for corner, colour in COLOURS.items():
        axis.plot(vtune, [float(row[f"f_{corner}_mhz"]) for row in table], label=corner, color=colour)
    axis.axhspan(1, 12, color="0.92", zorder=0, label="1 to 12 MHz")
    axis.set_xlabel("VTUNE (V)")
    axis.set_ylabel("frequency (MHz)")
    axis.set_title("Law of the fitted model", fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    save(figure, "law.png")


def conditions():
    table = rows("conditions.csv")
    figure, axes = plt.subplots(1, 2, figsize=(6.4, 3), sharey=False)
    for axis, condition, label in [(axes[0], "vdd_v", "VDD (V)"), (axes[1], "temp_c", "temperature (C)")]:
        for corner, colour in COLOURS.items():
            points = [(float(row["value"]), float(row["f_mhz"])) for row in table
                      if row["corner"] == corner and row["condition"] == condition]
            x, y = np.array(points).T
            axis.plot(x, 100 * (y / y.mean() - 1), marker="o", markersize=3, label=corner, color=colour)
        axis.set_xlabel(label)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("shift from the sweep's mean (%)")
    axes[0].legend(fontsize=7)
    figure.suptitle("6 MHz setting, fitted model", fontsize=9)
    save(figure, "conditions.png")


def startup():
    time, vectors = measure.read_wrdata(FIT / "osc6/osc6.txt", post.RECORD)
    start = post.enable_time(time, vectors["en"])
    shown = (time > start - 0.2e-6) & (time < start + 2.0e-6)
    t = (time[shown] - start) * 1e6
    figure, axes = plt.subplots(2, 1, figsize=(5.6, 3.4), sharex=True)
    axes[0].plot(t, vectors["out"][shown], label="OUT")
    axes[0].plot(t, vectors["x"][shown], label="X")
    axes[0].set_ylabel("V")
    axes[0].legend(loc="upper right", fontsize=7)
    axes[1].plot(t, vectors["en"][shown], label="EN", color="tab:gray", linestyle=":")
    axes[1].plot(t, vectors["clk"][shown], label="CLK", color="tab:green")
    axes[1].set_xlabel("time after EN (us)")
    axes[1].set_ylabel("V")
    axes[1].legend(loc="upper right", fontsize=7)
    figure.suptitle("Start-up at tt, 6 MHz setting, extracted core", fontsize=9)
    save(figure, "startup.png")


def noise_terms():
    terms, _ = post.noise_estimate(FIT / "noise")
    names = sorted((name for name in terms if terms[name] > 0), key=terms.get)
    levels = [10 * np.log10(terms[name]) for name in names]
    figure, axis = plt.subplots(figsize=(5, 3))
    floor = -160
    axis.barh([name.removesuffix("_dbc").replace("_", " ") for name in names],
              [level - floor for level in levels], left=floor, color="tab:blue")
    axis.set_xlim(floor, -85)
    axis.set_xlabel("L(100 kHz) at 12 MHz (dBc/Hz)")
    axis.set_title(f"Phase-noise terms at tt, total {10 * np.log10(sum(terms.values())):.1f} dBc/Hz",
                   fontsize=9)
    axis.grid(alpha=0.3, axis="x")
    save(figure, "noise_terms.png")


def main():
    law()
    conditions()
    startup()
    noise_terms()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, KeyError, ValueError, measure.MeasurementError) as error:
        print(f"datasheet plots: {error}", file=sys.stderr)
        sys.exit(1)

"""Plot of OUT and CLK from an osc6 record"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from hingeramp import measure
from hingeramp.post import RECORD


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m hingeramp.plot RECORD PNG", file=sys.stderr)
        return 2
    time, vectors = measure.read_wrdata(argv[1], RECORD)
    figure, axes = plt.subplots(2, 1, figsize=(6, 3.6), sharex=True)
    axes[0].plot(time * 1e6, vectors["out"], label="OUT")
    axes[0].plot(time * 1e6, vectors["vm"], label="VM", linestyle="--")
    axes[0].set_ylabel("V")
    axes[0].legend(loc="upper right", fontsize=7)
    axes[1].plot(time * 1e6, vectors["clk"], label="CLK", color="tab:green")
    axes[1].plot(time * 1e6, vectors["en"], label="EN", color="tab:gray", linestyle=":")
    axes[1].set_xlabel("time (us)")
    axes[1].set_ylabel("V")
    axes[1].legend(loc="upper right", fontsize=7)
    figure.tight_layout()
    figure.savefig(argv[2], dpi=80)
    print(f"wrote {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

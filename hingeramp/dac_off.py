"""DAC placed and off against the oscillator alone

The command bench `dac_off`. At the corner that signoff sets, through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, it runs the whole IP with the tuning DAC placed and off
(benches/dac_off.sp) and the oscillator alone (benches/osc6.sp) side by side, each in a
folder of its own, and prints both settled frequencies and their difference in percent.
Two decks rather than one: two free-running oscillators in one transient share every time
point, which made the run about twice as dear as the two apart.
"""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from hingeramp import measure, model_fit, post

RUNS = {"placed": ("benches/dac_off.sp", "dac_off.txt"), "alone": ("benches/osc6.sp", "osc6.txt")}


def difference_percent(placed_mhz, alone_mhz):
    """The placed DAC's effect on the frequency, in percent of the oscillator alone."""
    return 100 * (placed_mhz / alone_mhz - 1)


def run(folder, deck, record, header, netlist):
    model_fit.simulate(folder, deck, header, netlist)
    return post.oscillation(folder / record, f"dac_off, {folder.name}", window_s=post.OSC6_WINDOW_S)


def main():
    try:
        env = model_fit.environment()
    except model_fit.FitError as error:
        print(f"dac_off: {error}", file=sys.stderr)
        return 2
    folder = Path(env["SIGNOFF_DIR"])
    header = Path(env["SIGNOFF_HEADER"]).read_text()
    try:
        with ThreadPoolExecutor(max_workers=len(RUNS)) as pool:
            futures = {label: pool.submit(run, folder / label, deck, record, header, env["SIGNOFF_NETLIST"])
                       for label, (deck, record) in RUNS.items()}
            results = {label: future.result() for label, future in futures.items()}
        frequencies = post.frequencies_of([("f_placed_mhz", "the IP with the DAC placed", results["placed"]),
                                           ("f_alone_mhz", "the oscillator alone", results["alone"])])
    except (model_fit.FitError, measure.MeasurementError) as error:
        print(f"dac_off: {error}", file=sys.stderr)
        return 1
    post.report("shift_pct", difference_percent(*frequencies))
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Plot the CTLE-output eye of a lane run from its lane.dat."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import lane  # noqa: E402
import measure  # noqa: E402
from transmitter import prbs7  # noqa: E402


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, help="lane run folder holding lane.dat")
    parser.add_argument("output", type=Path)
    parser.add_argument("--title", required=True)
    parser.add_argument("--bit-rate", type=float, default=2e9)
    options = parser.parse_args(arguments)

    unit = 1.0 / options.bit_rate
    setup = lane.Setup("tt", 1.2, Path(), Path(), options.run, options.bit_rate)
    sent = prbs7(setup.stop_bits + 1, lane.SEED)
    table = measure.read_table(options.run / "lane.dat")
    time, ctle = table["time"], table["ctle"]
    eye = measure.eye(time, ctle, sent, lane.eye_indices(setup, sent), lambda index: index * unit, unit,
                      setup.latencies, lane.phase_grid(unit))

    # fold two UI with the best sampling instant in the middle
    centre = eye.lag * unit + eye.phase
    shown = time > setup.settle_bits * unit
    folded = np.mod(time[shown] - centre + unit, 2 * unit)
    values = ctle[shown] * 1e3
    breaks = np.nonzero(np.diff(folded) < 0)[0] + 1

    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=90)
    for segment_time, segment_value in zip(np.split(folded, breaks), np.split(values, breaks)):
        axes.plot(segment_time * 1e12, segment_value, color="tab:blue", linewidth=0.4, alpha=0.35)
    axes.axvline(unit * 1e12, color="grey", linewidth=0.6, linestyle="--")
    axes.set_xlim(0, 2 * unit * 1e12)
    axes.set_xlabel("time (ps)")
    axes.set_ylabel("CTLE output, differential (mV)")
    axes.set_title(f"{options.title}\ninner eye {eye.height * 1e3:.0f} mV at the dashed line", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(options.output)
    print(f"ctle_eye_mv = {eye.height * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

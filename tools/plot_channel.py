import argparse
import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

import channel_sim  # noqa: E402
from model import channel  # noqa: E402

OUTPUT = ROOT / "doc" / "img" / "channel_loss.png"


def main():
    parser = argparse.ArgumentParser(description="plot Sdd21 of the channel ladder against the scikit-rf line")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    arguments = parser.parse_args()

    with tempfile.TemporaryDirectory() as folder:
        frequencies, ladder = channel_sim.ac(folder, start=10e6, stop=3e9, points=300)
    model = channel.sdd21(frequencies)
    reference = channel.REFERENCE_FREQUENCY
    reference_db = 20 * np.log10(abs(channel.sdd21([reference])[0]))

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    axes.plot(frequencies / 1e9, 20 * np.log10(np.abs(model)), color="tab:blue", label="scikit-rf line")
    axes.plot(frequencies / 1e9, 20 * np.log10(np.abs(ladder)), color="tab:orange", linestyle="--",
              label="RLGC ladder (ngspice)")
    axes.plot([reference / 1e9], [reference_db], "o", color="black")
    axes.annotate(f"{reference_db:.1f} dB at 1 GHz", (reference / 1e9, reference_db),
                  xytext=(12, 10), textcoords="offset points")
    axes.set_xlim(0, 3)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("Sdd21 (dB)")
    axes.grid(True, alpha=0.4)
    axes.legend(loc="upper right")
    figure.tight_layout()
    figure.savefig(arguments.output)


if __name__ == "__main__":
    main()

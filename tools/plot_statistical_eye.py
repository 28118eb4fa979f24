"""Plot the statistical eye and its bathtub from the front-end tables of a model bench run."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import blocks, statistical  # noqa: E402
from model.build import front_end_eye  # noqa: E402
from model.defaults import BOOST_DEFAULT  # noqa: E402

CONTOURS = [-12, -9, -6, -3]


def plot(eye, title, output):
    phases = eye.phases_ps
    logs = np.log10(np.maximum(eye.ber, 1e-30)).T
    figure, axes = plt.subplots(2, 2, figsize=(5.4, 5), dpi=90,
                                gridspec_kw={"height_ratios": [2, 1], "width_ratios": [24, 1]})
    (top, scale), (bottom, unused) = axes
    unused.axis("off")
    shown = np.abs(eye.thresholds_mv) <= 1.15 * np.max(eye.main_mv)
    mesh = top.pcolormesh(phases, eye.thresholds_mv[shown], np.clip(logs[shown], -16, 0), cmap="viridis",
                          shading="auto")
    lines = top.contour(phases, eye.thresholds_mv[shown], logs[shown], levels=CONTOURS, colors="white",
                        linewidths=0.7)
    top.clabel(lines, fmt=lambda level: f"1e{int(level)}", fontsize=7)
    figure.colorbar(mesh, cax=scale, label="log10 BER")
    top.set_ylabel("threshold (mV)")
    top.set_title(f"{title}\nwidth {eye.width_ui():.3f} UI, height {eye.height_mv():.1f} mV at 1e-12", fontsize=9)

    bottom.semilogy(phases, np.maximum(eye.threshold_column(0.0), 1e-20), color="tab:blue")
    bottom.axhline(statistical.TARGET_BER, color="grey", linestyle="--", linewidth=0.7)
    bottom.set_ylim(1e-18, 1)
    bottom.set_xlabel("sampling phase from the pulse centre (ps)")
    bottom.set_ylabel("BER at 0 mV")
    bottom.grid(alpha=0.3)
    bottom.set_xlim(phases[0], phases[-1])
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, help="model bench run folder at tt, holding front_end/")
    parser.add_argument("folder", type=Path, help="folder for the PNG files")
    parser.add_argument("--label", required=True, help="the run that made the tables, for the titles")
    options = parser.parse_args(arguments)

    cases = [(2e9, False, BOOST_DEFAULT[2e9], "2g"), (1e9, True, 0, "1g")]
    for bit_rate, low_power, boost, name in cases:
        table = blocks.read_ac_table(options.run / "front_end" / blocks.front_end_file(boost, low_power))
        eye = front_end_eye(blocks.front_end_from_table(table, boost, low_power), bit_rate)
        mode = ", lp_mode" if low_power else ""
        plot(eye, f"{bit_rate / 1e9:g} Gb/s{mode}, boost {boost}, {options.label}",
             options.folder / f"statistical_eye_{name}_tt.png")
        print(f"eye_width_{name}_ui = {eye.width_ui():.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

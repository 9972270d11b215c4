import argparse
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from model import analysis  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Jitter transfer from the reference, for the datasheet.")
    parser.add_argument("points", help="operating_points.json that the model bench leaves in its run folder")
    parser.add_argument("--run", required=True, help="run named in the title, such as 'model bench, tt'")
    parser.add_argument("--out", default="doc/jitter_transfer.png")
    arguments = parser.parse_args()
    points = analysis.load_points(arguments.points)

    frequency = np.geomspace(10e3, 25e6, 600)
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=90)
    for ratio, found in sorted(points.items()):
        for point, style in ((min(found, key=lambda p: p["bandwidth"]), "--"),
                             (max(found, key=lambda p: p["bandwidth"]), "-")):
            transfer = analysis.jitter_transfer(point["kp"], point["ki"], point["g"], point["fraction"])
            level = 20 * np.log10(np.abs(analysis.response(transfer, frequency)))
            axes.semilogx(frequency, level, style,
                          label=f"N = {ratio}, {point['temperature']:g} C, fine {point['fine']}: "
                                f"{point['bandwidth'] / 1e6:.2f} MHz, {point['peaking']:.2f} dB")
    axes.axhline(1.5, color="grey", linewidth=0.8)
    axes.axhline(10 * np.log10(0.5), color="grey", linewidth=0.8, linestyle=":")
    axes.set_ylim(-30, 4)
    axes.set_xlabel("offset from the carrier (Hz)")
    axes.set_ylabel("|H| (dB)")
    axes.set_title(f"Jitter transfer from the reference\n(model, {arguments.run})", fontsize=8)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=6, loc="lower left")
    figure.tight_layout()
    figure.savefig(arguments.out, metadata={"Software": "scripts/plot_jitter_transfer.py"})
    print(f"scripts/plot_jitter_transfer.py wrote {arguments.out}")


if __name__ == "__main__":
    main()

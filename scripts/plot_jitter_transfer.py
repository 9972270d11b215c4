import argparse
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from model import analysis, jitter  # noqa: E402

# An example profile of a 50 MHz reference, in dBc/Hz, which stands in until the SoC's own is measured. It is
# not a measurement: pass the SoC's profile with --reference.
EXAMPLE_PROFILE = "1e3:-120,1e4:-135,1e5:-145,1e6:-150,1e8:-150"


def profile(text):
    """(offsets in Hz, L(f) in dBc/Hz) from 'offset:level,...' with rising offsets."""
    try:
        pairs = [tuple(float(value) for value in item.split(":")) for item in text.split(",")]
        offsets, levels = np.array([pair[0] for pair in pairs]), np.array([pair[1] for pair in pairs])
    except (ValueError, IndexError):
        raise SystemExit(f"unreadable reference profile {text!r}") from None
    if any(len(pair) != 2 for pair in pairs) or offsets.size < 2 or np.any(np.diff(offsets) <= 0):
        raise SystemExit(f"the reference profile {text!r} needs two or more offset:level pairs, offsets rising")
    return offsets, levels


def main():
    parser = argparse.ArgumentParser(description="Jitter transfer from the reference, for the datasheet.")
    parser.add_argument("points", help="operating_points.json that the model bench leaves in its run folder")
    parser.add_argument("--run", required=True, help="run named in the title, such as 'model bench, tt'")
    parser.add_argument("--reference", default=EXAMPLE_PROFILE,
                        help="reference L(f) as 'offset:dBc,...'; the default is an example profile")
    parser.add_argument("--reference-name", default="example reference profile, not measured")
    parser.add_argument("--out", default="doc/jitter_transfer.png")
    arguments = parser.parse_args()
    try:
        points = analysis.load_points(arguments.points)
    except analysis.FigureError as error:
        raise SystemExit(str(error)) from None
    offsets, levels = profile(arguments.reference)

    frequency = np.geomspace(10e3, 25e6, 600)
    figure, (axes, noise) = plt.subplots(2, 1, figsize=(6, 6.4), dpi=90)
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

    # REFERENCE NOISE AT THE OUTPUT
    # Each ratio takes its widest operating point, which passes the most reference noise.
    grid = np.geomspace(1e3, 25e6, 600)
    reference = jitter.on_grid(offsets, 10 ** (levels / 10), grid)
    noise.semilogx(grid, 10 * np.log10(reference), color="grey", label=arguments.reference_name)
    for ratio, found in sorted(points.items()):
        point = max(found, key=lambda p: p["bandwidth"])
        transfer = analysis.jitter_transfer(point["kp"], point["ki"], point["g"], point["fraction"])
        level = jitter.reference_at_output(grid, 10 * np.log10(reference), transfer, ratio)
        carrier = ratio * analysis.REFERENCE_HZ
        rms = jitter.integrated_jitter(grid, jitter.ssb_to_phase(level), carrier)
        noise.semilogx(grid, level, label=f"at {carrier / 1e9:.2f} GHz (N = {ratio}, {point['temperature']:g} C, "
                                          f"fine {point['fine']}): {rms * 1e12:.2f} ps rms, 10 kHz to 25 MHz")
    noise.set_xlabel("offset from the carrier (Hz)")
    noise.set_ylabel("L(f) (dBc/Hz)")
    noise.set_title("Reference noise carried to the output (model, reference noise only)", fontsize=8)
    noise.grid(True, which="both", linewidth=0.3)
    noise.legend(fontsize=6, loc="lower left")
    figure.tight_layout()
    figure.savefig(arguments.out, metadata={"Software": "scripts/plot_jitter_transfer.py"})
    print(f"scripts/plot_jitter_transfer.py wrote {arguments.out}")


if __name__ == "__main__":
    main()

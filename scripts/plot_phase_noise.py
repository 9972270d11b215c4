"""Draw the free-running DCO's phase noise by source from the numbers that a phase-noise run saved.

Usage: python3 scripts/plot_phase_noise.py RUN_FOLDER RUN_NAME [OUT_PNG]
RUN_FOLDER holds phase_noise.json and tuning_noise.json. RUN_NAME, printed on the plot, names the run and
whether the dco was the schematic or the extracted layout.
"""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import phase_noise  # noqa: E402


def main():
    if len(sys.argv) < 3:
        sys.exit(__doc__)
    run, name = Path(sys.argv[1]), sys.argv[2]
    out = Path(sys.argv[3] if len(sys.argv) > 3 else "doc/phase_noise.png")
    try:
        dco = json.loads((run / "phase_noise.json").read_text())
        tune = json.loads((run / "tuning_noise.json").read_text())
    except (OSError, ValueError) as error:
        sys.exit(f"no phase-noise results in {run}: {error}")

    offsets = phase_noise.OFFSETS
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for group in phase_noise.GROUPS:
        axes.semilogx(offsets, phase_noise.dco_noise(dco, offsets, group), linewidth=1, label=group)
    axes.semilogx(offsets, phase_noise.dco_noise(dco, offsets), "k", linewidth=2, label="DCO total")
    for node, style in (("vt", "--"), ("vc", ":")):
        level = phase_noise.to_dbc(phase_noise.tuning_level(tune, node, offsets))
        axes.semilogx(offsets, level, "k" + style, linewidth=1, label=f"{node} noise, open loop")
    corner = phase_noise.flicker_corner(dco)
    axes.axvline(corner, color="grey", linewidth=0.5)
    axes.set_xlabel("offset from the carrier (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_ylim(-170, -30)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="upper right")
    axes.set_title(f"Free-running DCO at {dco['carrier_hz'] / 1e9:.3f} GHz, estimate", fontsize=9)
    figure.text(0.01, 0.01, f"run {name}, coarse {dco['coarse']} fine {dco['fine']}, 1/f^3 corner "
                f"{corner / 1e3:.0f} kHz; drawn by scripts/plot_phase_noise.py", fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(out)
    print(f"scripts/plot_phase_noise.py wrote {out} from {run}")


if __name__ == "__main__":
    main()

import argparse
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from model import spur  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Sidebands of the locked loop's edge phase.")
    parser.add_argument("folder", help="model bench run folder holding spur_n16.npz and spur_n20.npz")
    parser.add_argument("--run", required=True, help="run named in the title, such as 'model bench, tt'")
    parser.add_argument("--out", default="doc/spur.png")
    arguments = parser.parse_args()

    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=90)
    for ratio in (20, 16):
        path = Path(arguments.folder) / f"spur_n{ratio}.npz"
        if not path.is_file():
            raise SystemExit(f"no edge phase at {path}")
        phases = np.load(path)
        for name in phases.files:
            offset, level = spur.sidebands(phases[name], ratio)
            label = name.replace("phase_", "").replace("minus", "-")
            axes.plot(offset / 1e6, level, linewidth=0.6, label=f"N = {ratio}, {label}")
    axes.axvline(50, color="grey", linewidth=0.8, linestyle=":")
    axes.axhline(-35, color="grey", linewidth=0.8)
    axes.set_xlim(0, 200)
    axes.set_ylim(-200, 0)
    axes.set_xlabel("offset from the carrier (MHz)")
    axes.set_ylabel("sideband (dBc)")
    axes.set_title(f"Edge-phase sidebands in lock\n(model, noiseless, {arguments.run})", fontsize=8)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=6, loc="upper right")
    figure.tight_layout()
    figure.savefig(arguments.out, metadata={"Software": "scripts/plot_spur.py"})
    print(f"scripts/plot_spur.py wrote {arguments.out}")


if __name__ == "__main__":
    main()

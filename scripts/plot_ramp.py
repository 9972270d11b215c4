import argparse
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Phase error of the loop over the temperature ramps.")
    parser.add_argument("folder", help="model bench run folder holding ramp_n16.npz and ramp_n20.npz")
    parser.add_argument("--run", required=True, help="run named in the title, such as 'model bench, tt'")
    parser.add_argument("--out", default="doc/ramp_phase.png")
    arguments = parser.parse_args()

    figure, panels = plt.subplots(2, 1, figsize=(6, 4.8), dpi=90, sharex=True)
    for axes, ratio in zip(panels, (20, 16)):
        path = Path(arguments.folder) / f"ramp_n{ratio}.npz"
        if not path.is_file():
            raise SystemExit(f"no ramp traces at {path}")
        traces = np.load(path)
        for kind in ("heating", "cooling", "reversing"):
            if kind not in traces:
                raise SystemExit(f"{path} holds no {kind} ramp")
            trace = traces[kind]
            axes.plot(trace[:, 1], trace[:, 2] * 1e12, linewidth=0.6, label=kind)
        for limit in (200, -200):
            axes.axhline(limit, color="grey", linewidth=0.8)
        axes.set_ylabel(f"N = {ratio}: error (ps)")
        axes.grid(True, linewidth=0.3)
        axes.legend(fontsize=7, loc="lower right")
    panels[-1].set_xlabel("temperature (C), 165 C in 10 ms")
    panels[0].set_title(f"Phase error over the temperature ramps\n(model, noiseless, {arguments.run})", fontsize=8)
    figure.tight_layout()
    figure.savefig(arguments.out, metadata={"Software": "scripts/plot_ramp.py"})
    print(f"scripts/plot_ramp.py wrote {arguments.out}")


if __name__ == "__main__":
    main()

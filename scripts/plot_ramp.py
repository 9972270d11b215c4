import argparse
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

PERIOD_MS = 20e-6
KINDS = ("heating", "cooling", "reversing", "turning")
LIMIT_PS = 200


def traces(folder, ratio):
    """One ratio's ramp traces from a model bench run, each kind checked."""
    path = Path(folder) / f"ramp_n{ratio}.npz"
    if not path.is_file():
        raise SystemExit(f"no ramp traces at {path}")
    found = np.load(path)
    for kind in KINDS:
        if kind not in found.files:
            raise SystemExit(f"{path} holds no {kind} ramp")
        if found[kind].ndim != 2 or found[kind].shape[0] < 2 or found[kind].shape[1] != 6:
            raise SystemExit(f"{path}: the {kind} trace is not rows of cycle, temperature, error, coarse, fine, lock")
    return {kind: found[kind] for kind in KINDS}


def main():
    parser = argparse.ArgumentParser(description="Phase error of the loop over the temperature ramps.")
    parser.add_argument("folder", help="model bench run folder holding ramp_n16.npz and ramp_n20.npz")
    parser.add_argument("--run", required=True, help="run named in the title, such as 'model bench, tt'")
    parser.add_argument("--out", default="doc/ramp_phase.png")
    arguments = parser.parse_args()

    figure, panels = plt.subplots(2, 2, figsize=(9, 4.8), dpi=90, sharex="col", sharey=True)
    for row, ratio in zip(panels, (20, 16)):
        found = traces(arguments.folder, ratio)

        # MONOTONIC RAMPS
        axes = row[0]
        for kind in KINDS[:3]:
            axes.plot(found[kind][:, 1], found[kind][:, 2] * 1e12, linewidth=0.6, label=kind)
        axes.set_ylabel(f"N = {ratio}: error (ps)")
        axes.legend(fontsize=7, loc="lower right")

        # RAMP THAT CHANGES DIRECTION
        axes = row[1]
        turning = found["turning"]
        time_ms = turning[:, 0] * PERIOD_MS
        axes.plot(time_ms, turning[:, 2] * 1e12, linewidth=0.6, color="tab:red", label="turning")
        degrees = axes.twinx()
        degrees.plot(time_ms, turning[:, 1], linewidth=0.8, color="grey", linestyle="--")
        degrees.set_ylabel("temperature (C)", fontsize=8)
        axes.legend(fontsize=7, loc="lower right")

        for axes in row:
            for limit in (LIMIT_PS, -LIMIT_PS):
                axes.axhline(limit, color="grey", linewidth=0.8)
            axes.grid(True, linewidth=0.3)
    panels[-1][0].set_xlabel("temperature (C), 165 C in 10 ms")
    panels[-1][1].set_xlabel("time (ms), same rate, turning at each waypoint")
    figure.suptitle(f"Phase error over the temperature ramps (model, noiseless, {arguments.run})", fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.out, metadata={"Software": "scripts/plot_ramp.py"})
    print(f"scripts/plot_ramp.py wrote {arguments.out}")


if __name__ == "__main__":
    main()

"""Draw the tuning curves and the typical-corner lock transient from the logs of a signoff run.

Usage: python3 scripts/plot_results.py RUN_FOLDER [OUT_FOLDER]
       python3 scripts/plot_results.py --settle SETTLE_LOG RUN_NAME [OUT_FOLDER]
RUN_FOLDER is the spec folder that signoff leaves (build/signoff/baftune/spec). The PNG files name it. The second
form draws the lock transient alone from one settle bench log.
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


class LogError(ValueError):
    pass


def table(text, heading, columns):
    """Rows of numbers under the first line that starts with heading, until the first line that isn't one."""
    lines = text.split("\n")
    start = next((index for index, line in enumerate(lines) if line.startswith(heading)), None)
    if start is None:
        raise LogError(f"no table headed '{heading}'")
    rows = []
    for line in lines[start + 1:]:
        words = line.split()
        if len(words) != columns or not all(re.fullmatch(r"[-+0-9.eE]+", word) for word in words):
            break
        rows.append([float(word) for word in words])
    if not rows:
        raise LogError(f"the table headed '{heading}' is empty")
    return rows


def band_edges(osc_log):
    """(coarse code, GHz at fine 0, GHz at fine 511) of the simulated bands in an osc bench log."""
    return [(row[0], row[2], row[3]) for row in table(Path(osc_log).read_text(), "coarse  vc_V", 7)]


def settling(settle_log):
    """(cycle, phase error in ps, fine code, lock, model's phase error in ps) of every reference cycle in a settle
    bench log, whose table holds cycle, fref, error, model, count, fine, lock, state and vt."""
    path = Path(settle_log)
    if not path.is_file():
        raise LogError(f"no settle bench log {path}")
    return [(row[0], row[2], row[5], row[6], row[3]) for row in table(path.read_text(), "cycle  fref", 9)]


def lock_transient(settle_log, run_name, out):
    cycles = settling(settle_log)
    figure, (error, fine) = plt.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=100)
    error.plot([c[0] for c in cycles], [c[1] for c in cycles], marker=".", label="settling run")
    error.plot([c[0] for c in cycles], [c[4] for c in cycles], linestyle="--", label="model")
    error.set(ylabel="phase error (ps)", title="Settling run at tt against the model's step response")
    error.legend(fontsize=7)
    fine.step([c[0] for c in cycles], [c[2] for c in cycles], where="post")
    locked = [c[0] for c in cycles if c[3]]
    if locked:
        fine.axvline(locked[0], color="grey", linewidth=0.5)
    fine.set(xlabel="reference cycle", ylabel="fine code")
    figure.text(0.01, 0.01, f"{run_name}: behavioural oscillator and dividers, other blocks transistors, "
                            f"extracted fine DAC; model on the same presets", fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(Path(out) / "lock_tt.png", metadata={"Software": "scripts/plot_results.py"})


def main():
    if len(sys.argv) < 2:
        sys.exit(__doc__)
    if sys.argv[1] == "--settle":
        if len(sys.argv) < 4:
            sys.exit(__doc__)
        try:
            lock_transient(sys.argv[2], sys.argv[3], sys.argv[4] if len(sys.argv) > 4 else "doc")
        except LogError as error:
            sys.exit(str(error))
        return
    run, out = Path(sys.argv[1]), Path(sys.argv[2] if len(sys.argv) > 2 else "doc")
    logs = sorted(run.glob("osc/*/osc.log"))
    if not logs:
        sys.exit(f"no osc logs under {run}")

    # TUNING CURVES
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for log in logs:
        edges = band_edges(log)
        line, = axes.plot([e[0] for e in edges], [e[1] for e in edges], label=log.parent.name.replace("_temp_", " "))
        axes.plot([e[0] for e in edges], [e[2] for e in edges], color=line.get_color(), linestyle="--")
    axes.axhline(0.8, color="grey", linewidth=0.5)
    axes.axhline(1.0, color="grey", linewidth=0.5)
    axes.set(xlabel="coarse code", ylabel="frequency (GHz)", title="Bands, fine code 0 (solid) and 511 (dashed), extracted dco")
    axes.legend(fontsize=7)
    figure.text(0.01, 0.01, f"osc bench logs in {run}", fontsize=6)
    figure.tight_layout()
    figure.savefig(out / "tuning_curves.png")

    # LOCK TRANSIENT
    lock_transient(run / "settle/tt/settle.log", f"settle bench log in {run}", out)


if __name__ == "__main__":
    main()

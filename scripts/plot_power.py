import argparse
import math
import re
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

BLOCKS = {"dco": "dco (ring and fine DAC)", "tdc": "tdc", "coarse": "coarse_dac", "out": "out_buffer",
          "divider": "divider", "bias": "bias"}
FIGURE = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$")


class PowerError(ValueError):
    pass


def block_power(path):
    """({block: mW}, total mW) from the figures that the cycles bench prints as name = number. The blocks must
    add up to the total within 1 %, because the probes carry every current of the top."""
    path = Path(path)
    if not path.is_file():
        raise PowerError(f"no cycles bench output at {path}")
    figures = {}
    for line in path.read_text().splitlines():
        found = FIGURE.match(line)
        if found and found.group(1).startswith("power_"):
            try:
                figures[found.group(1)] = float(found.group(2))
            except ValueError:
                raise PowerError(f"{path}: unreadable figure {line.strip()!r}") from None
    missing = [name for name in ["power_mw"] + [f"power_{block}_mw" for block in BLOCKS] if name not in figures]
    if missing:
        raise PowerError(f"{path} lacks {', '.join(missing)}")
    blocks = {block: figures[f"power_{block}_mw"] for block in BLOCKS}
    total = figures["power_mw"]
    if not all(math.isfinite(value) and value > 0 for value in [total, *blocks.values()]):
        raise PowerError(f"{path}: a power figure is not a positive number")
    if abs(sum(blocks.values()) - total) > 0.01 * total:
        raise PowerError(f"{path}: the blocks add up to {sum(blocks.values()):.3f} mW against {total:.3f} mW")
    return blocks, total


def main():
    parser = argparse.ArgumentParser(description="Power by block at 1.00 GHz from a cycles bench run.")
    parser.add_argument("output", help="the cycles bench's printed figures (command.log in its run folder)")
    parser.add_argument("--run", required=True, help="run named on the plot, such as 'cycles bench, tt'")
    parser.add_argument("--logic", type=float, help="the logic's power in mW, from the flow run")
    parser.add_argument("--logic-run", help="run that gave --logic, named on the plot")
    parser.add_argument("--out", default="doc/power.png")
    arguments = parser.parse_args()
    if arguments.logic is not None and not (arguments.logic > 0 and arguments.logic_run):
        parser.error("--logic needs a positive figure and --logic-run")
    try:
        blocks, total = block_power(arguments.output)
    except PowerError as error:
        raise SystemExit(str(error)) from None

    labels = [BLOCKS[block] for block in blocks]
    values = list(blocks.values())
    note = f"analog blocks: {arguments.run}, transistors, extracted dco"
    if arguments.logic is None:
        note += "; the logic is not included"
    else:
        labels.append("logic")
        values.append(arguments.logic)
        note += f"; logic: {arguments.logic_run}"

    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=90)
    order = sorted(range(len(values)), key=lambda index: values[index])
    axes.barh([labels[index] for index in order], [values[index] for index in order], color="tab:blue")
    for position, index in enumerate(order):
        axes.text(values[index], position, f" {values[index]:.3f}", va="center", fontsize=7)
    axes.set_xlim(0, max(values) * 1.25)
    axes.set_xlabel("power at 1.00 GHz (mW)")
    axes.set_title(f"Power by block, {sum(values):.2f} mW in all (analog top {total:.2f} mW)", fontsize=9)
    axes.grid(True, axis="x", linewidth=0.3)
    figure.text(0.01, 0.01, note, fontsize=6)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(arguments.out, metadata={"Software": "scripts/plot_power.py"})
    print(f"scripts/plot_power.py wrote {arguments.out}")


if __name__ == "__main__":
    main()

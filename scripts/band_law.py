"""The ring's law at consecutive coarse codes, each held in one run on the coarse DAC's stand-in.

Run with a signoff corner's environment, as a command bench sees it. The fine code stays at one code throughout,
so vt never moves, and each code is read over the end of a long hold. Prints each code's frequency and every
step against its two neighbours."""

import argparse
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from baftune import coarse, osc, spice  # noqa: E402
import osc as bench  # noqa: E402

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("first", type=int)
    parser.add_argument("last", type=int)
    parser.add_argument("--fine", type=int, default=256)
    parser.add_argument("--hold-ns", type=float, default=60.0)
    parser.add_argument("--settle-ns", type=float, default=20.0)
    parser.add_argument("--steps-per-period", type=int, default=200)
    parser.add_argument("--slowest-ghz", type=float, default=0.25)
    parser.add_argument("--fastest-ghz", type=float, default=0.3)
    options = parser.parse_args()
    corner = spice.environment()
    folder = Path(corner["dir"]) / f"band_law_{options.fine}"
    codes = list(range(options.first, options.last + 1))
    held = coarse.held_outputs(corner, folder, codes, "coarse_held", spice.preamble(corner))
    hold, settle = options.hold_ns * 1e-9, options.settle_ns * 1e-9
    # the first hold is the ring's start from its .ic state and is played twice
    played = [codes[0]] + codes
    schedule = [(0.0 if index == 0 else bench.START + index * hold, code) for index, code in enumerate(played)]
    step = 1 / (options.steps_per_period * options.fastest_ghz * 1e9)
    deck, windows = bench.oscillator_deck(corner, schedule, [options.fine] * len(played), "law.txt", hold - settle, step, held,
                                     settle=settle)
    spice.run(deck, folder, "law", minutes=60)
    data = spice.read_wrdata(folder / "law.txt", ["ckv", "current", "vc", "vt"])
    windows = windows[1:]
    frequency = osc.segment_frequencies(data["time"], data["ckv"], windows, corner["vdd"] / 2)
    vc = [osc.window_mean(data["time"], data["vc"], *window) for window in windows]
    print(f"corner {corner['corner']}, {corner['temp']:g} C, fine {options.fine}, holds of {options.hold_ns:g} ns read over the"
          f" last {options.hold_ns - options.settle_ns:g} ns, vc from the DAC's operating point")
    print("code  vc_V  f_GHz  step_kHz  step_against_neighbours_pct")
    steps = np.diff(frequency)
    for index, code in enumerate(codes):
        text = f"{code:4d}  {vc[index]:.5f}  {frequency[index] / 1e9:.7f}"
        if index < len(steps):
            text += f"  {steps[index] / 1e3:9.1f}"
        if 1 <= index < len(steps) - 1:
            text += f"  {100 * (steps[index] / (0.5 * (steps[index - 1] + steps[index + 1])) - 1):+.2f}"
        print(text)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu seconds {usage.ru_utime + usage.ru_stime:.0f}")


if __name__ == "__main__":
    main()

"""Bands read with the coarse DAC's stand-in against the transistor DAC, in the osc bench's own decks.

Run with a signoff corner's environment (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and the rest set as a
command bench sees them). Prints each band's frequency on both and their difference."""

import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from baftune import coarse, spice  # noqa: E402
import osc as bench  # noqa: E402

CODES = (0, 64, 127)
FINE = [0, 256, 511]
WINDOW = 12e-9             # four periods of the bottom band at tt
STEP = 8e-12               # 50 steps a period of the top band at tt


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    corner = spice.environment()
    folder = Path(corner["dir"]) / "stand_in"
    held = coarse.held_outputs(corner, folder, CODES, "coarse_held", spice.preamble(corner))
    print(f"corner {corner['corner']}, {corner['temp']:g} C, dco {spice.dco_view(corner['netlist'])}")
    print("coarse  fine  f_dac_GHz  f_stand_in_GHz  difference_pct  cpu_dac_s  cpu_stand_in_s")
    worst = 0.0
    for code in CODES:
        found, cpu = {}, {}
        for name, stand_in in (("dac", None), ("stand_in", held)):
            start = cpu_seconds()
            found[name] = bench.measure_band(corner, folder, code, FINE, f"{name}_{code}", WINDOW, STEP, stand_in)[0]
            cpu[name] = cpu_seconds() - start
        for fine in FINE:
            difference = 100 * (found["stand_in"][fine] / found["dac"][fine] - 1)
            worst = max(worst, abs(difference))
            print(f"{code:6d}  {fine:4d}  {found['dac'][fine] / 1e9:.6f}  {found['stand_in'][fine] / 1e9:.6f}"
                  f"  {difference:+.4f}  {cpu['dac']:.1f}  {cpu['stand_in']:.1f}")
    print(f"worst_difference_pct = {worst:.4f}")


if __name__ == "__main__":
    main()

import resource
import string
import sys
from pathlib import Path

import numpy as np

from baftune import coarse, osc, spice
from baftune.edges import MeasurementError
from model.characterise import at_temperature

DECK = Path(__file__).resolve().parent / "blocks" / "coarse_dac.sp"
ENDS = (-40.0, 125.0)
PROBE_A = 1e-6


def run_staircase(corner, folder, name, codes, probe=0.0):
    deck = string.Template(DECK.read_text()).substitute(
        preamble=spice.preamble(corner, stdcells=True), codes=coarse.code_sources(codes, corner["vdd"], prefix="d"),
        probe=f"{probe:g}", tran=coarse.transient(codes), reltol=f"{coarse.RELTOL:g}", waves=f"{name}.dat")
    spice.run(deck, folder, name, minutes=10)
    return spice.read_wrdata(Path(folder) / f"{name}.dat", ["vc", "current"])


def label(temperature):
    return f"m{-temperature:g}" if temperature < 0 else f"{temperature:g}"


def at_one_temperature(corner, folder, report):
    """Transfer, step uniformity and settling of every one-code move both ways at the corner's temperature."""
    codes = coarse.ramp_codes()
    name = f"ramp_{label(corner['temp'])}"
    data = run_staircase(corner, folder, name, codes)
    levels = coarse.hold_levels(data["time"], data["vc"], len(codes))
    up, down = levels[:coarse.CODES], levels[coarse.CODES - 1:2 * coarse.CODES - 1][::-1]
    times = coarse.settling_times(data["time"], data["vc"], codes)
    moves = coarse.excursions(data["time"], data["vc"], codes)
    single = np.abs(np.diff(codes)) == 1
    full = np.abs(np.diff(codes)) == coarse.CODES - 1
    worst = int(np.argmax(np.where(single, times, -1)))
    step, at = osc.worst_step(up)
    steps = -np.diff(up)
    lsb = (up[0] - up[-1]) / (coarse.CODES - 1)
    supply = coarse.hold_levels(data["time"], -data["current"], len(codes))
    report(f"{corner['temp']:g} C: vc {up[0]:.4f} / {up[64]:.4f} / {up[-1]:.4f} V at codes 0 / 64 / 127, "
           f"steps {1e3 * steps.min():.3f} to {1e3 * steps.max():.3f} mV, worst step {step:+.3f} % against its "
           f"neighbours (codes {at} to {at + 1}), up and down apart by {100 * np.max(np.abs(up - down)) / lsb:.3f} % "
           f"of a step, slowest one-code move {codes[worst]} to {codes[worst + 1]} in {times[worst]:.2f} ns")
    return {"vc_code0_v": up[0], "vc_code64_v": up[64], "vc_code127_v": up[-1],
            "step_min_mv": 1e3 * steps.min(), "step_max_mv": 1e3 * steps.max(),
            "monotonic": float(np.all(steps > 0)), "vc_step_pct": abs(step),
            "hysteresis_pct": 100 * np.max(np.abs(up - down)) / lsb,
            "settle_code_ns": float(times[single].max()),
            "settle_full_up_ns": float(times[full][0]), "settle_full_down_ns": float(times[full][1]),
            "glitch_code_mv": 1e3 * float(moves[single].max()),
            "power_mw": 1e3 * corner["vdd"] * float(supply.max())}, up


def output_resistance(corner, folder, up):
    codes = list(range(coarse.CODES))
    data = run_staircase(corner, folder, "probe", codes, PROBE_A)
    probed = coarse.hold_levels(data["time"], data["vc"], len(codes))
    return (probed - up) / PROBE_A


def main():
    corner = spice.environment()
    folder = Path(corner["dir"]) / "coarse_dac"
    log = open(Path(corner["dir"]) / "coarse_dac.log", "w")

    def report(text):
        log.write(text + "\n")
        log.flush()

    temperatures = [corner["temp"]] + [t for t in ENDS if t != corner["temp"]]
    found = {}
    for temperature in temperatures:
        at = corner if temperature == corner["temp"] else at_temperature(corner, temperature, folder)
        found[temperature], up = at_one_temperature(at, folder, report)
        if temperature == corner["temp"]:
            rout = output_resistance(corner, folder, up)
            report(f"output resistance {rout.min():.0f} to {rout.max():.0f} ohm, worst at code {int(np.argmax(rout))}")

    used = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    report(f"cpu seconds {sum(usage.ru_utime + usage.ru_stime for usage in used):.1f} (bench and ngspice)")
    own = found[corner["temp"]]
    for key in ("vc_code0_v", "vc_code64_v", "vc_code127_v", "step_min_mv", "step_max_mv", "monotonic",
                "settle_full_up_ns", "settle_full_down_ns", "glitch_code_mv", "power_mw"):
        print(f"{key} = {own[key]:.4g}")
    print(f"rout_code64_ohm = {rout[64]:.0f}")
    print(f"rout_max_ohm = {rout.max():.0f}")
    for temperature in temperatures:
        for key in ("vc_step_pct", "settle_code_ns", "hysteresis_pct"):
            print(f"{key}_{label(temperature)} = {found[temperature][key]:.3f}")
    print(f"vc_step_pct = {max(f['vc_step_pct'] for f in found.values()):.3f}")
    print(f"settle_code_ns = {max(f['settle_code_ns'] for f in found.values()):.3f}")
    print(f"cpu_minutes = {sum(usage.ru_utime + usage.ru_stime for usage in used) / 60:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasurementError, OSError, ValueError) as error:
        print(f"coarse DAC bench failed: {error}", file=sys.stderr)
        sys.exit(1)

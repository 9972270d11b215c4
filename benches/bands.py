import resource
import sys
from pathlib import Path

import numpy as np

from baftune import osc, spice
from baftune.edges import BandTableError, MeasurementError
from model import calibrate, characterise, run
from model.calibrate import CalibrationError
from model.plant import PERIOD, Tables

RATIO = 20
STARTS = 8
CYCLES = int(run.LOCK_LIMIT_S / PERIOD)
REGION = 6                 # bands either side of the target band
IDEAL_STEP = (np.array([0.0, 1e-12]), np.array([0.0, 1.0]))
COARSE_STEP_LIMIT_PCT = 50  # a broken unit or switch, far beyond the spread of a working string


def cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return sum(usage.ru_utime + usage.ru_stime for usage in used)


def coarse_check(vc, report, found):
    """Reject a coarse DAC whose vc does not fall with the code or that has a step far off its neighbours.
    The step calibration measures the band steps next to the preset band alone, so a broken step elsewhere
    would otherwise reach the loop only when the tracker hands over across it."""
    vc = np.asarray(vc, float)
    try:
        deviation, at = osc.worst_step(vc)
    except MeasurementError:
        if vc.size < 4 or not np.all(np.isfinite(vc)):
            raise
        # Steps that run both ways have no mean of neighbours, so each is held against the mean step.
        steps = -np.diff(vc)
        ratios = steps / ((vc[0] - vc[-1]) / steps.size) - 1
        at = int(np.argmax(np.abs(ratios)))
        deviation = 100 * ratios[at]
    found["coarse_step_pct"] = abs(deviation)
    report(f"worst vc step against its neighbours {deviation:+.2f} % (codes {at} to {at + 1})")
    if np.any(np.diff(vc) >= 0):
        raise BandTableError(f"vc does not fall from coarse {int(np.argmax(np.diff(vc) >= 0))} to the next code")
    if abs(deviation) > COARSE_STEP_LIMIT_PCT:
        raise BandTableError(f"the vc step from coarse {at} to {at + 1} is {deviation:+.0f} % against its "
                             f"neighbours, beyond {COARSE_STEP_LIMIT_PCT} %")


def measure(corner, folder, report, found):
    """Tables at the corner's own temperature: every band from the coarse DAC at DC and the oscillator
    around the target. Both DACs are taken as settled at once, which the lock time hardly feels."""
    vc = characterise.coarse_vc(corner, folder, "coarse_dc")
    coarse_check(vc, report, found)
    vt = np.array(characterise.loop_runs.fine_dac_dc(corner, folder, list(range(512))))
    anchors = characterise.sweep(corner, folder, "anchors", [(c, 256) for c in characterise.ANCHORS],
                                 characterise.ANCHOR_NS)
    band = characterise.band_for(anchors, vc, run.TARGETS[RATIO])
    codes = sorted({int(c) for c in np.clip(np.linspace(band - REGION, band + REGION, 4).round(), 0, 127)} | {band})
    segments = [(c, f) for c in codes for f in (characterise.FINE_SCAN if c == band else (256,))]
    points = anchors + characterise.sweep(corner, folder, "region", segments)
    for p in points:
        report(f"coarse {p['coarse']:3.0f} fine {p['fine']:3.0f}: {p['f'] / 1e9:.5f} GHz, vc {p['vc']:.4f} V, "
               f"vt {p['vt']:.4f} V")
    steps = np.diff(vc)
    report(f"vc {vc[0]:.4f} to {vc[-1]:.4f} V, step {-steps.max() * 1e3:.2f} to {-steps.min() * 1e3:.2f} mV")
    line = characterise.tdc(corner, folder, report)
    grid = characterise.band_grid(points, vc, vt)
    return Tables(corner["corner"], [corner["temp"]], grid[None], line["tap"], line["ckr_delay"], IDEAL_STEP,
                  IDEAL_STEP, zero_s=line["zero"], sign_taps=line["sign_taps"])


def lock_misses(tables, temperature, report):
    """Seeded starts at the corner's temperature whose bands fail the calibration's limits or that do not lock
    from its presets within the lock limit, and the worst time from the preset start."""
    times = []
    for start in run.starts(RATIO, STARTS):
        shifted = tables.shifted(start["scale"])
        try:
            presets = calibrate.estimate(shifted, RATIO, temperature)
        except CalibrationError as error:
            report(f"start {start['seed']}: calibration fails, {error}")
            times.append(None)
            continue
        loop = run.from_presets(shifted, RATIO, presets, temperature, start["phase_s"], start["seed"])
        found = run.lock_cycles(loop, CYCLES)
        times.append(None if found is None else found * PERIOD)
        report(f"start {start['seed']}: band offset {100 * (start['scale'] - 1):+.2f} %, phase "
               f"{start['phase_s'] * 1e9:+.2f} ns -> "
               + ("no lock" if found is None else f"lock after {found * PERIOD * 1e6:.2f} us")
               + f" on coarse {loop.logic.coarse}, fine {loop.logic.fine}")
    return times


def outcomes(build, temperature, report):
    """Lock times of the seeded starts on the tables that build gives.
    A table that fails its own checks is a fault of the circuit measured, not of the run, so every start
    counts as a miss and the bench still gives its figures."""
    try:
        tables = build()
    except BandTableError as error:
        report(f"band table rejected, every start counts as a miss: {error}")
        return [None] * STARTS
    return lock_misses(tables, temperature, report)


def figures(times):
    """lock_misses and the worst preset lock time in us, a miss counting as the lock limit."""
    return {"lock_misses": sum(time is None for time in times),
            "preset_lock_us": max(CYCLES * PERIOD if time is None else time for time in times) * 1e6}


def main():
    corner = spice.environment()
    folder = Path(corner["dir"])
    folder.mkdir(parents=True, exist_ok=True)
    log = open(folder / "bands.log", "w")

    def report(text):
        log.write(text + "\n")
        log.flush()

    report(f"corner {corner['corner']}, {corner['temp']} C, N = {RATIO}, model calibrated on the tables and started "
           "from its presets")
    checked = {}
    times = outcomes(lambda: measure(corner, folder, report, checked), corner["temp"], report)
    found = figures(times)
    print(f"coarse_step_pct = {checked['coarse_step_pct']:.3f}")
    print(f"lock_misses = {found['lock_misses']}")
    print(f"preset_lock_us = {found['preset_lock_us']:.3f}")
    print(f"cpu_minutes = {cpu_seconds() / 60:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasurementError, OSError) as error:
        print(f"bands bench failed: {error}", file=sys.stderr)
        sys.exit(1)

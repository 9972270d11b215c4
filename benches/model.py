import resource
import sys
import time
from pathlib import Path

from baftune import spice
from baftune.edges import MeasurementError
from model import analysis, calibrate, characterise, jitter, phase_noise, ramp, run, spur
from model.calibrate import CalibrationError
from model.plant import PlantError, TablesError

# Errors of a model part: its figures are left out and the rest of the bench goes on
MODEL_ERRORS = (analysis.FigureError, CalibrationError, PlantError, TablesError, run.RunError)


def cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return sum(usage.ru_utime + usage.ru_stime for usage in used)


def main():
    corner = spice.environment()
    folder = Path(corner["dir"])
    folder.mkdir(parents=True, exist_ok=True)
    log = open(folder / "model.log", "w")

    def report(text):
        log.write(text + "\n")
        log.flush()

    report(f"corner {corner['corner']}, vdd {corner['vdd']} V, {corner['temp']} C, dco "
           f"{spice.dco_view(corner['netlist'])}; every figure below is a model figure")
    figures, missing = {}, []
    began = cpu_seconds()

    def part(name, work):
        start = cpu_seconds()
        try:
            found = work()
        except MODEL_ERRORS as error:
            report(f"{name}: no figures, {error}")
            print(f"model bench, {name}: {error}", file=sys.stderr)
            missing.append(name)
            return None
        report(f"{name}: {cpu_seconds() - start:.0f} s CPU")
        return found

    # TABLES
    tables = characterise.tables(corner, folder / "tables", report)
    tables.save(folder / "tables.npz")
    temperature = corner["temp"]
    report(f"tables: {cpu_seconds() - began:.0f} s CPU, tap {tables.tap_s * 1e12:.2f} ps at {temperature:g} C")

    # PHASE NOISE
    noise = {}
    for ratio in run.RATIOS:
        presets = part(f"presets N = {ratio}", lambda: calibrate.estimate(tables, ratio, temperature))
        if presets is None:
            continue
        where = folder / f"phase_noise_n{ratio}"
        coarse, fine = presets["coarse_preset"], presets["fine_preset"]
        report(f"phase noise N = {ratio} at coarse {coarse}, fine {fine}")
        dco = phase_noise.dco_phase_noise(corner, where, coarse, fine, run.TARGETS[ratio], report)
        tune = phase_noise.tuning_noise(corner, where, coarse, fine, dco, report)
        noise[ratio] = phase_noise.estimate(dco, tune)
    report(f"phase noise: {cpu_seconds() - began:.0f} s CPU so far")

    # LOOP FIGURES
    if calibrate.has_calibration():
        figures.update(part("lock time", lambda: run.lock_figures(tables, log=report)) or {})
    else:
        report("lock time: no figures, the logic twin holds no calibration states yet")
        missing.append("lock time")
    points = part("operating points", lambda: analysis.all_operating_points(tables, log=report))
    if points:
        analysis.save_points(folder, points)
        figures.update(part("bandwidth and peaking", lambda: analysis.figures(tables, points=points, log=report))
                       or {})
        if len(noise) == len(run.RATIOS):
            figures.update(part("jitter", lambda: jitter.figures(tables, noise, points=points, log=report)) or {})
    figures.update(part("ramps", lambda: ramp.figures(tables, folder=folder, log=report)) or {})
    figures.update(part("spur", lambda: spur.figures(tables, folder=folder, log=report)) or {})
    figures.update(part("handover", lambda: spur.handover_figures(tables, log=report)) or {})

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    report(f"parts without figures: {', '.join(missing) or 'none'}")
    print(f"cpu_minutes = {cpu_seconds() / 60:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasurementError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)

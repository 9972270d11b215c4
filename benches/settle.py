"""Settling run of the closed loop at the corner that signoff gives."""

import sys
import time
from pathlib import Path

import numpy as np

# The project's root goes first, so that the model package wins over the model bench beside this script.
sys.path.insert(0, str(Path(__file__).resolve().parent / "loop"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import characterise  # noqa: E402
from baftune import edges, loop, spice  # noqa: E402
from model import calibrate  # noqa: E402
from model import characterise as model_runs  # noqa: E402
from model import logic as twin  # noqa: E402
from model import run as model_loop  # noqa: E402
from model.plant import FINE_CODES, Tables, TablesError  # noqa: E402

Q = characterise.Q

MAX_CYCLES = 70
HELD_CYCLES = 10          # lock held before the run counts down to its stop
AFTER_CYCLES = 5          # so the ten cycles that settled() judges start with the lock held five
STEP_PS = -150.0          # fref - fdiv against the TDC's zero, so fdiv starts late
SHELL_NAMES = {"coarse_preset": "COARSE", "fine_preset": "FINE", "taps_per_period": "TAPS", "step_up": "STEP_UP",
               "step_down": "STEP_DOWN"}
MAX_STEP_PS = 200
SETUP_CYCLES = 104
ANCHOR_NS = 30
PERIOD_NS = 20.0


def main():
    corner, folder, report = characterise.open_bench("settle")
    started = time.time()

    found = characterise.characterise_loop(corner, folder, report)
    tables, presets = model_presets(corner, folder, found, report)
    figures = settling_run(corner, folder, found, tables, presets, report)
    report(f"total CPU {characterise.cpu_seconds():.0f} s, wall {time.time() - started:.0f} s")

    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"tap_ps = {found['tdc']['tap'] * 1e12:.2f}")
    print(f"fine_gain_khz = {found['fine_hz'] / 1e3:.2f}")
    print(f"cpu_minutes = {characterise.cpu_seconds() / 60:.1f}")


def model_presets(corner, folder, found, report):
    """The loop model's tables from this bench's own runs at the corner (one temperature), and the presets
    that the model's calibration leaves on them."""
    codes, tdc = found["codes"], found["tdc"]
    band = codes["band"][0]["coarse"]
    points = [p for p in codes["sweep"] if p["coarse"] != band] + codes["band"]
    vc = model_runs.coarse_vc(corner, folder, "coarse_dc")
    vt = np.interp(np.arange(FINE_CODES), [p["fine"] for p in codes["points"]], [p["vt"] for p in codes["points"]])
    try:
        grid = model_runs.band_grid(points, vc, vt)
        boundary = int(np.clip(8 * round(codes["coarse"] / 8), 8, 120))
        steps = model_runs.settling(corner, folder, boundary, report)
        # the step's time axis can start a rounding error after 0, which Tables refuses
        steps = {name: (time - time[0], fraction) for name, (time, fraction) in steps.items()}
        tables = Tables(corner["corner"], [corner["temp"]], grid[None], tdc["tap"], tdc["ckr_delay"],
                        steps["fine"], steps["coarse"], zero_s=tdc["zero"])
        presets = calibrate.calibrate(tables, characterise.RATIO, source="tables")
    except (TablesError, calibrate.CalibrationError) as failure:
        raise loop.LoopError(f"model calibration: {failure}") from None
    report("model presets (" + presets["source"] + "): " + ", ".join(
        f"{name} {presets[name]}" for name in ("coarse_preset", "fine_preset", "taps_per_period", "fine_gain",
                                                "step_up", "step_down")))
    unwritten = [name for name, address in calibrate.GAIN_NAMES.items() if presets[name] != twin.RESET[address]]
    if unwritten:
        raise loop.LoopError(f"the bench shell writes no gain words, but the model's {', '.join(unwritten)} "
                             f"differ from their reset values")
    return tables, presets


def model_lock_cycle(tables, presets, step, report):
    """The model's lock cycle from the same start, for the log alone."""
    trace = model_loop.trace(model_loop.from_presets(tables, characterise.RATIO, presets, tables.temperatures[0],
                                                     phase_s=step), MAX_CYCLES)
    locked = np.flatnonzero(trace["lock"] == 1)
    if locked.size == 0:
        report(f"the model sets no lock within {MAX_CYCLES} cycles")
    else:
        report(f"the model sets lock at cycle {locked[0]}")


def cycles_run(stopped, logged, lock_flags):
    """Reference cycles that the settling run ran. A run stopped by the shell's done ends on the logged cycle
    that raised it, which must close HELD_CYCLES + AFTER_CYCLES cycles of lock in a row. A run that was not
    stopped, or stopped only in the cycle after the last one measured, ran MAX_CYCLES."""
    if not stopped or logged > MAX_CYCLES:
        return MAX_CYCLES
    count = HELD_CYCLES + AFTER_CYCLES
    if logged < count or not np.all(np.asarray(lock_flags[logged - count:logged]) == 1):
        raise loop.LoopError(f"the run stopped after {logged} logged cycles, which do not end in {count} cycles "
                             f"of lock within {MAX_CYCLES}")
    return logged


def settling_run(corner, folder, found, tables, presets, report):
    """The closed loop from the model's presets with a phase step; figures by name."""
    folder = Path(folder)
    vdd = corner["vdd"]
    period = 1.0 / characterise.TARGET_HZ
    codes, tdc, fref_delay = found["codes"], found["tdc"], found["fref_delay"]
    coarse, fine = presets["coarse_preset"], presets["fine_preset"]
    band, delays, vc_gain = codes["band"], codes["delays"], codes["vc_gain"]
    if coarse != band[0]["coarse"]:
        report(f"the model's band {coarse} is not the bench's {band[0]['coarse']}, so it is swept for the fit")
        band, delays = characterise.band_sweep(corner, folder, coarse, "band_model", report)
    vt, f = zip(*sorted((p["vt"], p["f"]) for p in band))
    vt_gain = np.polyfit(vt, f, 1)[0]
    fdiv_ramp = delays["fdiv_rise"] / 0.6
    model_lock_cycle(tables, presets, STEP_PS * 1e-12, report)

    tuning = characterise.tuning_point(corner, folder, coarse, fine)
    vt_preset = tuning[characterise.vt_node(corner)]
    report(f"operating point: vt {vt_preset:.5f} V, vc {tuning['vc']:.5f} V, "
           f"oscillator {np.interp(vt_preset, vt, f) / 1e9:.6f} GHz")
    dac_include, dac = spice.fine_dac(corner["netlist"], folder)
    shell = {SHELL_NAMES[name]: presets[name] for name in SHELL_NAMES}
    shell.update({f"FINE_GAIN{k}": gain for k, gain in enumerate(presets["fine_gain"])})
    characterise.compile_shell(folder, **shell, RATIO20=1, START_TRACK=0, SETUP_CYCLES=SETUP_CYCLES,
                               LOG_CYCLES=MAX_CYCLES + 2, DONE_CYCLES=HELD_CYCLES + AFTER_CYCLES)
    code_names = characterise.CODE_NAMES + ["mode"]
    fields = dict(
        preamble=spice.preamble(corner, stdcells=True), q=" ".join(Q), q_d=" ".join(f"{n}_d" for n in Q),
        code_resistors=characterise.code_resistors(code_names), setup_pulses=SETUP_CYCLES + 4,
        vc_weight=f"{vc_gain / vt_gain:.6g}", vc_preset=f"{tuning['vc']:.6f}",
        vt_points=" ".join(f"{v:.6f}" for v in vt), f_points=" ".join(f"{x / characterise.RATIO:.6e}" for x in f),
        fdiv_delay=f"{max(delays['fdiv'], 1e-12) * 1e12:.1f}p", fdiv_ramp=f"{fdiv_ramp * 1e12:.1f}p",
        dac_include=dac_include, dac=dac, half=f"{vdd / 2:.4g}")

    # FIRST PASS
    # Up to the first reference edge the run depends on nothing that the TDC does, so a pass without the
    # TDC gives the divider edges that the reference is placed against.
    ties = "\n".join(f"r{n} {n} vss 1k" for n in Q + ["up", "dn", "ckr"])
    deck = characterise.template("settle.sp", waves="first.dat", tdc="vfref fref 0 0\n" + ties,
                                 tran=f".tran 1p {ANCHOR_NS + 25}n 0 {MAX_STEP_PS}p", **fields)
    spice.run(deck, folder, "settle_first")
    first = spice.read_wrdata(folder / "first.dat", ["fref", "fdiv", "vt", "vc", "ckr", "done"])
    fdiv = edges.crossings(first["time"], first["fdiv"], vdd / 2)
    anchor = fdiv[fdiv > ANCHOR_NS * 1e-9]
    if anchor.size < 1:
        raise edges.MeasurementError(f"no fdiv edge after {ANCHOR_NS} ns in the first pass")
    start = characterise.reference_start(anchor[0], tdc, fref_delay, STEP_PS * 1e-12)
    report(f"first pass: fdiv edge at {anchor[0] * 1e9:.4f} ns, first fref source edge at {start * 1e9:.4f} ns")

    # SETTLING RUN
    # The deck stops once the shell raises done, a fixed count of cycles after the loop's own lock has held,
    # and runs to MAX_CYCLES when it never does.
    before = characterise.cpu_seconds()
    tdc_block = "\n".join([
        characterise.fref_source(start, MAX_CYCLES + 1, PERIOD_NS * 1e-9, vdd),
        "rfref fref_drive fref_in 500",
        "Xfref_buffer fref fref_in vdd vss sg13g2_buf_4",
        "rckv ckv vss 1k",
        f"Xtdc vdd vss fref fdiv ckv mode {' '.join(Q)} up dn ckr tdc",
        "\n".join(f"C{n} {n} vss 5f" for n in Q + ["up", "dn", "ckr"])])
    stop_ns = start * 1e9 + MAX_CYCLES * PERIOD_NS + 6
    deck = characterise.template("settle.sp", waves="settling.dat", tdc=tdc_block,
                                 tran=f".tran 1p {stop_ns:.3f}n 0 {MAX_STEP_PS}p", **fields)
    # A guard against a hung run, under the bench's own hour: the transient takes about 30 minutes beside
    # seven other runs with the one-string coarse DAC.
    spice.run(deck, folder, "settling", minutes=52)
    report(f"settling run CPU {characterise.cpu_seconds() - before:.0f} s")

    # MEASUREMENT
    cycles = loop.read_cycle_log(folder / "loop_cycles.log")
    data = spice.read_wrdata(folder / "settling.dat", ["fref", "fdiv", "vt", "vc", "ckr", "done"])
    stopped = bool(np.max(data["done"]) > vdd / 2)
    ran = cycles_run(stopped, cycles["cycle"].size, cycles["lock"])
    report(f"the run stopped at cycle {ran - 1}, {AFTER_CYCLES} cycles after the lock had held {HELD_CYCLES}"
           if stopped else f"the loop never held lock {HELD_CYCLES + AFTER_CYCLES} cycles, so the run took all "
           f"{MAX_CYCLES}")
    fref = edges.crossings(data["time"], data["fref"], vdd / 2)
    fdiv = edges.crossings(data["time"], data["fdiv"], vdd / 2)
    times, errors = loop.phase_errors(fref, fdiv, tdc["zero"])
    if times.size < ran or cycles["cycle"].size < ran:
        raise edges.MeasurementError(f"{times.size} paired reference edges and {cycles['cycle'].size} logged "
                                     f"cycles, wanted {ran}")
    if times.size != fref.size:
        raise edges.MeasurementError(f"only {times.size} of {fref.size} reference edges have an fdiv edge within "
                                     f"half a period")
    errors, flags = errors[:ran], cycles["lock"][:ran]
    modelled = calibrate.step_response(tables, presets, errors[0], ran)
    report("cycle  fref (ns)  error (ps)  model (ps)  count  fine  lock  state  vt (V)")
    for k in range(ran):
        report(f"{k:5d} {times[k] * 1e9:10.3f} {errors[k] * 1e12:10.1f} {modelled[k] * 1e12:11.1f} "
               f"{cycles['count'][k]:6.0f} {cycles['fine'][k]:5.0f} {flags[k]:5.0f} {cycles['state'][k]:6.0f}  "
               f"{np.interp(times[k], data['time'], data['vt']):.5f}")
    locked, lock_cycle = loop.settled(errors, flags, period)
    return {"locked": locked, "final_error_ps": round(errors[-1] * 1e12, 2), "lock_cycle": lock_cycle,
            "start_error_ps": round(errors[0] * 1e12, 2), "cycles": ran,
            "agreement_pct": round(loop.agreement_pct(errors, modelled), 2)}


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, edges.MeasurementError, loop.LoopError, OSError) as failure:
        print(f"settle: {failure}", file=sys.stderr)
        sys.exit(1)

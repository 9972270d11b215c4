"""Ten reference cycles of the closed loop with every analog block as transistors, started in lock."""

import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent / "loop"))

import characterise  # noqa: E402
from baftune import edges, loop, spice  # noqa: E402

Q = characterise.Q

CYCLES = 10
START_PS = 100.0          # fref - fdiv against the TDC's zero, so fdiv starts early
MAX_STEP_PS = 20          # 50 steps an oscillator period
SETUP_CYCLES = 40
ANCHOR_NS = 20
PERIOD_NS = 20.0
DEVICE_LIMIT = 1600


def main():
    corner = spice.environment()
    folder = Path(corner["dir"])
    folder.mkdir(parents=True, exist_ok=True)
    log = open(folder / "cycles.log", "w")

    def report(text):
        log.write(text + "\n")
        log.flush()

    report(f"corner {corner['corner']}, vdd {corner['vdd']} V, {corner['temp']} C")
    started = time.time()

    # CHARACTERISATION
    codes = characterise.find_codes(corner, folder, report)
    tdc = characterise.tdc_line(corner, folder, report)
    fref_delay = characterise.fref_path(corner, folder)
    kf = loop.fine_gain(codes["points"], codes["fine"])
    report(f"characterisation CPU {characterise.cpu_seconds():.0f} s")

    # DEVICE COUNT
    text = "\n".join(Path(name).read_text() for name in [corner["netlist"], spice.STDCELLS] +
                     [spice.CIRCUITS / f"{cell}.sp" for cell in ("dco_core", "divider", "baftune")])
    devices = loop.device_count(text, "baftune")
    report(f"analog top: {devices} devices")

    figures = ten_cycles(corner, folder, codes, tdc, fref_delay, kf, report)
    report(f"total CPU {characterise.cpu_seconds():.0f} s, wall {time.time() - started:.0f} s")

    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"device_count = {devices}")
    print(f"fine_gain_khz = {kf / 1e3:.2f}")
    print(f"cpu_minutes = {characterise.cpu_seconds() / 60:.1f}")
    if devices > DEVICE_LIMIT:
        report(f"the analog top holds {devices} devices, more than {DEVICE_LIMIT}")


def ten_cycles(corner, folder, codes, tdc, fref_delay, kf, report):
    """The analog top in lock from the preset codes with a known phase error; figures by name."""
    folder = Path(folder)
    vdd = corner["vdd"]
    period = 1.0 / characterise.TARGET_HZ
    kp_shift, ki_shift = loop.loop_gains(kf)
    taps16 = int(round(16 * period / tdc["tap"]))
    report(f"preset coarse {codes['coarse']} fine {codes['fine']} at {codes['f_preset'] / 1e9:.5f} GHz, "
           f"fine gain {kf / 1e3:.1f} kHz per LSB, kp_shift {kp_shift}, ki_shift {ki_shift}, "
           f"taps per period {taps16 / 16:.2f}, fref path {fref_delay * 1e12:.1f} ps")
    characterise.compile_shell(folder, COARSE=codes["coarse"], FINE=codes["fine"], TAPS=taps16,
                               GAINS=(ki_shift << 4) | kp_shift, RATIO20=1, SETUP_CYCLES=SETUP_CYCLES,
                               LOG_CYCLES=CYCLES + 2)
    fields = dict(
        preamble=spice.preamble(corner, stdcells=True), q=" ".join(Q), q_d=" ".join(f"{n}_d" for n in Q),
        code_resistors=characterise.code_resistors(characterise.CODE_NAMES + ["mode", "sel5"]),
        setup_pulses=SETUP_CYCLES + 4, loads="\n".join(f"C{n} {n} vss 5f" for n in Q + ["up", "dn", "ckr"]))
    names = ["fref", "fdiv", "ckv", "vt", "ckr", "idd"]

    # FIRST PASS
    # Up to the first reference edge nothing depends on fref or on the TDC, so the oscillator, DACs and
    # divider alone, started from the same state with the TDC's inputs as loads, give the divider edges
    # that the reference is placed against.
    first_state = characterise.tuning_state(corner, folder, codes["coarse"], codes["fine"], "")
    deck = characterise.template(
        "oscillator.sp", preamble=spice.preamble(corner, stdcells=True), waves="first.dat", initial=first_state,
        codes="\n".join([characterise.code_sources("c", 7, [codes["coarse"]], 1, 0, vdd),
                         characterise.code_sources("f", 9, [codes["fine"]], 1, 0, vdd)]),
        tran=f".tran 1p {ANCHOR_NS + 22}n 0 {MAX_STEP_PS}p uic")
    spice.run(deck, folder, "cycles_first")
    first = spice.read_wrdata(folder / "first.dat", ["ckv", "fdiv", "ck4", "vt", "vc", "idd"])
    fdiv = edges.crossings(first["time"], first["fdiv"], vdd / 2)
    anchor = fdiv[fdiv > ANCHOR_NS * 1e-9]
    if anchor.size < 1:
        raise edges.MeasurementError(f"no fdiv edge after {ANCHOR_NS} ns in the first pass")
    start = anchor[0] + tdc["zero"] + START_PS * 1e-12 - fref_delay - 30e-12
    report(f"first pass: fdiv edge at {anchor[0] * 1e9:.4f} ns, first fref source edge at {start * 1e9:.4f} ns, "
           f"CPU so far {characterise.cpu_seconds():.0f} s")
    fields["initial"] = characterise.tuning_state(corner, folder, codes["coarse"], codes["fine"], "xtop.")

    # TEN CYCLES
    before = characterise.cpu_seconds()
    stop_ns = start * 1e9 + CYCLES * PERIOD_NS + 5
    deck = characterise.template("cycles.sp", waves="ten_cycles.dat",
                                 fref_source=characterise.fref_source(start, CYCLES + 1, PERIOD_NS * 1e-9, vdd),
                                 tran=f".tran 1p {stop_ns:.3f}n 0 {MAX_STEP_PS}p uic", **fields)
    spice.run(deck, folder, "ten_cycles", minutes=40)
    report(f"ten-cycle run CPU {characterise.cpu_seconds() - before:.0f} s")

    # MEASUREMENT
    cycles = loop.read_cycle_log(folder / "loop_cycles.log")
    data = spice.read_wrdata(folder / "ten_cycles.dat", names)
    time_axis = data["time"]
    fref = edges.crossings(time_axis, data["fref"], vdd / 2)
    fdiv = edges.crossings(time_axis, data["fdiv"], vdd / 2)
    ckv = edges.crossings(time_axis, data["ckv"], vdd / 2)
    times, errors = loop.phase_errors(fref, fdiv, tdc["zero"])
    if times.size < CYCLES or cycles["cycle"].size < CYCLES:
        raise edges.MeasurementError(f"{times.size} paired reference edges and {cycles['cycle'].size} logged "
                                     f"cycles, wanted {CYCLES}")
    locked_fdiv = fdiv[fdiv > fref[0] - PERIOD_NS * 0.5e-9]
    count_error, counts = loop.count_error(ckv, locked_fdiv[:CYCLES + 1], characterise.RATIO)
    fine = cycles["fine"][:CYCLES]
    sign_ok = loop.correction_sign(errors[0], fine)
    power = loop.supply_power(time_axis, data["idd"], vdd, fref[0], fref[CYCLES - 1])
    report("cycle  fref (ns)  error (ps)  count  fine  lock  ckv cycles")
    for k in range(CYCLES):
        report(f"{k:5d} {times[k] * 1e9:10.3f} {errors[k] * 1e12:10.1f} {cycles['count'][k]:6.0f} "
               f"{fine[k]:5.0f} {cycles['lock'][k]:5.0f} {counts[k] if k < counts.size else '':>6}")

    early = (time_axis >= fref[0]) & (time_axis < fref[1])
    late = time_axis >= fref[CYCLES - 2]
    frequency_start = edges.frequency(time_axis[early], data["ckv"][early], vdd / 2)
    frequency_end = edges.frequency(time_axis[late], data["ckv"][late], vdd / 2)
    vt_start = float(np.interp(fref[0], time_axis, data["vt"]))
    vt_end = float(np.interp(fref[CYCLES - 1], time_axis, data["vt"]))
    return {"count_error": count_error, "sign_ok": sign_ok, "power_mw": round(power * 1e3, 3),
            "start_error_ps": round(errors[0] * 1e12, 2), "end_error_ps": round(errors[CYCLES - 1] * 1e12, 2),
            "fine_step": int(fine[-1] - fine[0]), "vt_change_mv": round((vt_end - vt_start) * 1e3, 3),
            "frequency_change_mhz": round((frequency_end - frequency_start) / 1e6, 4),
            "f_start_ghz": round(frequency_start / 1e9, 5)}


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, edges.MeasurementError, loop.LoopError, OSError, StopIteration) as failure:
        print(f"cycles: {failure}", file=sys.stderr)
        sys.exit(1)

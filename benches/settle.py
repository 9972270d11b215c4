"""Settling run of the closed loop at the corner that signoff gives."""

import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent / "loop"))

import characterise  # noqa: E402
from baftune import edges, loop, spice  # noqa: E402

Q = characterise.Q

CYCLES = 45
STEP_PS = -150.0          # fref - fdiv against the TDC's zero, so fdiv starts late
MAX_STEP_PS = 200
SETUP_CYCLES = 40
ANCHOR_NS = 30
PERIOD_NS = 20.0


def main():
    corner, folder, report = characterise.open_bench("settle")
    started = time.time()

    found = characterise.characterise_loop(corner, folder, report)
    figures = settling_run(corner, folder, found, report)
    report(f"total CPU {characterise.cpu_seconds():.0f} s, wall {time.time() - started:.0f} s")

    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"tap_ps = {found['tdc']['tap'] * 1e12:.2f}")
    print(f"fine_gain_khz = {found['fine_hz'] / 1e3:.2f}")
    print(f"cpu_minutes = {characterise.cpu_seconds() / 60:.1f}")


def settling_run(corner, folder, found, report):
    """The closed loop from the preset codes with a phase step; figures by name."""
    folder = Path(folder)
    vdd = corner["vdd"]
    period = 1.0 / characterise.TARGET_HZ
    codes, tdc, fref_delay = found["codes"], found["tdc"], found["fref_delay"]
    presets = characterise.bench_presets(found, report)
    coarse, fine = presets["COARSE"], presets["FINE"]
    band, delays, vc_gain = codes["band"], codes["delays"], codes["vc_gain"]
    vt, f = zip(*sorted((p["vt"], p["f"]) for p in band))
    vt_gain = np.polyfit(vt, f, 1)[0]
    fdiv_ramp = delays["fdiv_rise"] / 0.6

    tuning = characterise.tuning_point(corner, folder, coarse, fine)
    report(f"operating point: vt {tuning['vt']:.5f} V, vc {tuning['vc']:.5f} V, "
           f"oscillator {np.interp(tuning['vt'], vt, f) / 1e9:.6f} GHz, {CYCLES} cycles")
    characterise.compile_shell(folder, **presets, RATIO20=1, START_TRACK=0, SETUP_CYCLES=SETUP_CYCLES,
                               LOG_CYCLES=CYCLES + 2)
    code_names = characterise.CODE_NAMES + ["mode"]
    fields = dict(
        preamble=spice.preamble(corner, stdcells=True), q=" ".join(Q), q_d=" ".join(f"{n}_d" for n in Q),
        code_resistors=characterise.code_resistors(code_names), setup_pulses=SETUP_CYCLES + 4,
        vc_weight=f"{vc_gain / vt_gain:.6g}", vc_preset=f"{tuning['vc']:.6f}",
        vt_points=" ".join(f"{v:.6f}" for v in vt), f_points=" ".join(f"{x / characterise.RATIO:.6e}" for x in f),
        fdiv_delay=f"{max(delays['fdiv'], 1e-12) * 1e12:.1f}p", fdiv_ramp=f"{fdiv_ramp * 1e12:.1f}p")

    # FIRST PASS
    # Up to the first reference edge the run depends on nothing that the TDC does, so a pass without the
    # TDC gives the divider edges that the reference is placed against.
    ties = "\n".join(f"r{n} {n} vss 1k" for n in Q + ["up", "dn", "ckr"])
    deck = characterise.template("settle.sp", waves="first.dat", tdc="vfref fref 0 0\n" + ties,
                                 tran=f".tran 1p {ANCHOR_NS + 25}n 0 {MAX_STEP_PS}p", **fields)
    spice.run(deck, folder, "settle_first")
    first = spice.read_wrdata(folder / "first.dat", ["fref", "fdiv", "vt", "vc", "ckr"])
    fdiv = edges.crossings(first["time"], first["fdiv"], vdd / 2)
    anchor = fdiv[fdiv > ANCHOR_NS * 1e-9]
    if anchor.size < 1:
        raise edges.MeasurementError(f"no fdiv edge after {ANCHOR_NS} ns in the first pass")
    start = characterise.reference_start(anchor[0], tdc, fref_delay, STEP_PS * 1e-12)
    report(f"first pass: fdiv edge at {anchor[0] * 1e9:.4f} ns, first fref source edge at {start * 1e9:.4f} ns")

    # SETTLING RUN
    before = characterise.cpu_seconds()
    tdc_block = "\n".join([
        characterise.fref_source(start, CYCLES + 1, PERIOD_NS * 1e-9, vdd),
        "rfref fref_drive fref_in 500",
        "Xfref_buffer fref fref_in vdd vss sg13g2_buf_4",
        "rckv ckv vss 1k",
        f"Xtdc vdd vss fref fdiv ckv mode {' '.join(Q)} up dn ckr tdc",
        "\n".join(f"C{n} {n} vss 5f" for n in Q + ["up", "dn", "ckr"])])
    stop_ns = start * 1e9 + CYCLES * PERIOD_NS + 6
    deck = characterise.template("settle.sp", waves="settling.dat", tdc=tdc_block,
                                 tran=f".tran 1p {stop_ns:.3f}n 0 {MAX_STEP_PS}p", **fields)
    spice.run(deck, folder, "settling", minutes=40)
    report(f"settling run CPU {characterise.cpu_seconds() - before:.0f} s")

    # MEASUREMENT
    cycles = loop.read_cycle_log(folder / "loop_cycles.log")
    data = spice.read_wrdata(folder / "settling.dat", ["fref", "fdiv", "vt", "vc", "ckr"])
    fref = edges.crossings(data["time"], data["fref"], vdd / 2)
    fdiv = edges.crossings(data["time"], data["fdiv"], vdd / 2)
    times, errors = loop.phase_errors(fref, fdiv, tdc["zero"])
    if times.size < CYCLES or cycles["cycle"].size < CYCLES:
        raise edges.MeasurementError(f"{times.size} paired reference edges and {cycles['cycle'].size} logged "
                                     f"cycles, wanted {CYCLES}")
    if times.size != fref.size:
        raise edges.MeasurementError(f"only {times.size} of {fref.size} reference edges have an fdiv edge within "
                                     f"half a period")
    errors, flags = errors[:CYCLES], cycles["lock"][:CYCLES]
    report("cycle  fref (ns)  error (ps)  count  fine  lock  state  vt (V)")
    for k in range(CYCLES):
        report(f"{k:5d} {times[k] * 1e9:10.3f} {errors[k] * 1e12:10.1f} "
               f"{cycles['count'][k]:6.0f} {cycles['fine'][k]:5.0f} {flags[k]:5.0f} {cycles['state'][k]:6.0f}  "
               f"{np.interp(times[k], data['time'], data['vt']):.5f}")
    locked, lock_cycle = loop.settled(errors, flags, period)
    return {"locked": locked, "final_error_ps": round(errors[-1] * 1e12, 2), "lock_cycle": lock_cycle,
            "start_error_ps": round(errors[0] * 1e12, 2), "cycles": CYCLES}


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, edges.MeasurementError, loop.LoopError, OSError) as failure:
        print(f"settle: {failure}", file=sys.stderr)
        sys.exit(1)

"""Ten reference cycles of the closed loop with every analog block as transistors, started in lock."""

import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent / "loop"))

import characterise  # noqa: E402
from baftune import edges, loop, spice  # noqa: E402

Q = characterise.Q

CYCLES = 10
START_PS = 30.0           # fref - fdiv against the TDC's zero, so fdiv starts early by about a tap
MAX_STEP_PS = 20          # 50 steps an oscillator period
SETUP_CYCLES = 104
WARM_NS = 12
ANCHOR_NS = 12            # the logic has left its setup clock by then
PERIOD_NS = 20.0
DEVICE_LIMIT = 1600
TUNING = ("xbias.", "xcoarse.")
HOLD_NODES = ("start",)   # hold switches and sources of the warm-up only


def main():
    corner, folder, report = characterise.open_bench("cycles")
    started = time.time()

    found = characterise.characterise_loop(corner, folder, report)

    # DEVICE COUNT
    text = "\n".join(Path(name).read_text() for name in [corner["netlist"], spice.STDCELLS] +
                     [spice.CIRCUITS / f"{cell}.sp" for cell in ("divider", "baftune")])
    devices = loop.device_count(text, "baftune")
    report(f"analog top: {devices} devices")

    figures = ten_cycles(corner, folder, found, report)
    report(f"total CPU {characterise.cpu_seconds():.0f} s, wall {time.time() - started:.0f} s")

    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"device_count = {devices}")
    print(f"fine_gain_khz = {found['fine_hz'] / 1e3:.2f}")
    print(f"cpu_minutes = {characterise.cpu_seconds() / 60:.1f}")
    if devices > DEVICE_LIMIT:
        report(f"the analog top holds {devices} devices, more than {DEVICE_LIMIT}")


def top_start(lines):
    """The held start's lines for a deck that holds the tuning blocks inside xtop, the supply left at the top."""
    def inside(node):
        return node if node == "vdd" else f"xtop.{node}"

    moved = []
    for line in lines.splitlines():
        line = re.sub(r"v\(([^()]+)\)", lambda found: f"v({inside(found.group(1))})", line)
        words = line.split()
        if words and words[0].startswith("sstart"):
            words[1] = inside(words[1])
            line = " ".join(words)
        moved.append(line)
    return "\n".join(moved)


def running_state(corner, folder, presets, fields, report):
    """.ic lines for every node of the top at its running state: the ring, divider and TDC from the end of a
    short warm-up, the bias and DACs from their own operating point."""
    tuning = characterise.tuning_point(corner, folder, presets["COARSE"], presets["FINE"])
    vt = characterise.vt_node(corner)
    dropped = tuple(f"xtop.{prefix}" for prefix in TUNING + (spice.dco_dac_prefix(corner["netlist"]), vt))

    # The warm-up starts under uic with the bias and DAC nodes held at their operating point for the first
    # 2 ns, because the devices' inner gate nodes start at 0 V and pulled vt 0.46 V low for the whole 12 ns at
    # ss. The later decks hold every node and run without uic, which lets ngspice find the operating point
    # that the whole top otherwise lacks, and they take the tuning nodes from the operating point again.
    held = characterise.pushed_start(corner, folder, presets["COARSE"], presets["FINE"], point=tuning)
    warm_start = top_start(held)
    deck = characterise.template("cycles.sp", waves="warm.dat", initial=warm_start, fref_source="vfref fref_drive 0 0",
                                 save="set filetype=ascii\nwrite warm.raw",
                                 tran=f".tran 1p {WARM_NS}n {WARM_NS - 0.1}n {MAX_STEP_PS}p uic", **fields)
    spice.run(deck, folder, "cycles_warm")
    point = loop.read_raw_point(Path(folder) / "warm.raw")
    replace = {f"xtop.{name}": value for name, value in tuning.items()}
    lines = loop.initial_conditions(point, replace=replace,
                                    keep=lambda name: not name.startswith(dropped + HOLD_NODES))
    report(f"warm-up to {WARM_NS} ns: vt {point[f'v(xtop.{vt})']:.4f} V against {tuning[vt]:.4f} V at the "
           f"operating point, ibias {point['v(xtop.ibias)']:.4f} V against {tuning['ibias']:.4f} V, "
           f"{lines.count(chr(10)) + 1} nodes, CPU so far {characterise.cpu_seconds():.0f} s")
    return lines


def ten_cycles(corner, folder, found, report):
    """The analog top in lock from the preset codes with a known phase error; figures by name."""
    folder = Path(folder)
    vdd = corner["vdd"]
    period = 1.0 / characterise.TARGET_HZ
    codes, tdc = found["codes"], found["tdc"]
    presets = characterise.bench_presets(found, report)
    characterise.compile_shell(folder, **presets, RATIO20=1, START_TRACK=1, SETUP_CYCLES=SETUP_CYCLES,
                               LOG_CYCLES=CYCLES + 2)
    fields = dict(
        preamble=spice.preamble(corner, stdcells=True), q=" ".join(Q), q_d=" ".join(f"{n}_d" for n in Q),
        code_resistors=characterise.code_resistors(characterise.CODE_NAMES + ["mode", "sel5"]),
        setup_pulses=SETUP_CYCLES + 4, loads="\n".join(f"C{n} {n} vss 5f" for n in Q + ["up", "dn", "ckr"]),
        vt=f"xtop.{characterise.vt_node(corner)}")
    names = ["fref", "fdiv", "ckv", "vt", "ckr", "idd"]

    # SUPPLY PROBES
    # The top is included with a 0 V source in each block's supply, so that the ten cycles give power by
    # block. The sources add branches to the matrix and nothing to the circuit.
    top, instances = loop.probed_top((spice.CIRCUITS / "baftune.sp").read_text(), "baftune")
    (folder / "baftune_probed.sp").write_text(top)
    fields["top"] = (folder / "baftune_probed.sp").resolve()
    fields["probes"] = " ".join(f"i(v.xtop.vsupply_{instance})" for instance in instances)
    names += [f"i_{instance}" for instance in instances]
    fields["initial"] = running_state(corner, folder, presets, fields, report)

    # FIRST PASS
    # The whole deck with fref held low, from the same state as the ten cycles. Up to the first reference
    # edge the two runs are the same, so its divider edge is the one that the reference meets.
    deck = characterise.template("cycles.sp", waves="first.dat", fref_source="vfref fref_drive 0 0", save="",
                                 tran=f".tran 1p {ANCHOR_NS + PERIOD_NS + 1}n 0 {MAX_STEP_PS}p", **fields)
    spice.run(deck, folder, "cycles_first")
    first = spice.read_wrdata(folder / "first.dat", names)
    fdiv = edges.crossings(first["time"], first["fdiv"], vdd / 2)
    anchor = fdiv[fdiv > ANCHOR_NS * 1e-9]
    if anchor.size < 1:
        raise edges.MeasurementError(f"no fdiv edge after {ANCHOR_NS} ns in the first pass")
    start = characterise.reference_start(anchor[0], tdc, found["fref_delay"], START_PS * 1e-12)
    report(f"first pass: fdiv edge at {anchor[0] * 1e9:.4f} ns, first fref source edge at {start * 1e9:.4f} ns, "
           f"CPU so far {characterise.cpu_seconds():.0f} s")

    # TEN CYCLES
    before = characterise.cpu_seconds()
    stop_ns = start * 1e9 + CYCLES * PERIOD_NS + 5
    deck = characterise.template("cycles.sp", waves="ten_cycles.dat", save="",
                                 fref_source=characterise.fref_source(start, CYCLES + 1, PERIOD_NS * 1e-9, vdd),
                                 tran=f".tran 1p {stop_ns:.3f}n 0 {MAX_STEP_PS}p", **fields)
    spice.run(deck, folder, "ten_cycles", minutes=52)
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
    if times.size != fref.size:
        raise edges.MeasurementError(f"only {times.size} of {fref.size} reference edges have an fdiv edge within "
                                     f"half a period")
    locked_fdiv = fdiv[fdiv > fref[0] - PERIOD_NS * 0.5e-9]
    count_error, counts = loop.count_error(ckv, locked_fdiv[:CYCLES + 1], characterise.RATIO)
    fine = cycles["fine"][:CYCLES]
    sign_ok = loop.correction_sign(errors[0], fine)
    held = loop.held_lock(errors[:CYCLES], cycles["count"][:CYCLES], period)
    power = loop.supply_power(time_axis, data["idd"], vdd, fref[0], fref[CYCLES - 1])
    blocks = loop.block_powers(time_axis, {instance[1:]: data[f"i_{instance}"] for instance in instances},
                               vdd, fref[0], fref[CYCLES - 1])
    report("cycle  fref (ns)  error (ps)  count  fine  lock  ckv cycles  vt (V)")
    for k in range(CYCLES):
        report(f"{k:5d} {times[k] * 1e9:10.3f} {errors[k] * 1e12:10.1f} {cycles['count'][k]:6.0f} "
               f"{fine[k]:5.0f} {cycles['lock'][k]:5.0f} {counts[k] if k < counts.size else '':>6}  "
               f"{np.interp(times[k], time_axis, data['vt']):.4f}")

    early = (time_axis >= fref[0]) & (time_axis < fref[1])
    late = time_axis >= fref[CYCLES - 2]
    frequency_start = edges.frequency(time_axis[early], data["ckv"][early], vdd / 2)
    frequency_end = edges.frequency(time_axis[late], data["ckv"][late], vdd / 2)
    vt_start = float(np.interp(fref[0], time_axis, data["vt"]))
    vt_end = float(np.interp(fref[CYCLES - 1], time_axis, data["vt"]))
    return {"count_error": count_error, "sign_ok": sign_ok, "held_lock": held, "power_mw": round(power * 1e3, 3),
            "start_error_ps": round(errors[0] * 1e12, 2), "end_error_ps": round(errors[CYCLES - 1] * 1e12, 2),
            "worst_error_ps": round(float(np.max(np.abs(errors[:CYCLES]))) * 1e12, 2),
            "fine_step": int(fine[-1] - fine[0]), "vt_change_mv": round((vt_end - vt_start) * 1e3, 3),
            "frequency_change_mhz": round((frequency_end - frequency_start) / 1e6, 4),
            "f_start_ghz": round(frequency_start / 1e9, 5),
            "power_blocks_mw": round(sum(blocks.values()) * 1e3, 3)} | {
            f"power_{name}_mw": round(value * 1e3, 3) for name, value in blocks.items()}


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, edges.MeasurementError, loop.LoopError, OSError, StopIteration) as failure:
        print(f"cycles: {failure}", file=sys.stderr)
        sys.exit(1)

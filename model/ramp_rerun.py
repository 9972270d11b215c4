import argparse
import json
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from model import analysis, ramp
from model.analysis import FigureError
from model.calibrate import CalibrationError
from model.logic import TABLE_CENTRES
from model.plant import PlantError, Tables, TablesError, _waveform
from model.run import RunError

ERRORS = (FigureError, CalibrationError, PlantError, TablesError, RunError)
STEP_ONE = 1 << 20             # tracker frequencies, 2^-20 tap a cycle
WORST_SHOWN = 8


class RerunError(ValueError):
    pass


# ONE START
def tracker_state(logic):
    """The tracker's registers just after the edge that decided a handover."""
    tracker = logic.tracker
    return dict(delta_codes=tracker.delta / 16, step_up_taps=tracker.frequency_up / STEP_ONE,
                step_down_taps=tracker.frequency_down / STEP_ONE, gains=logic.fine_gains())


def run_group(path, ratio, kind, cycles, trace_every=ramp.TRACE_EVERY):
    """Records and log lines of one ramp group on the tables saved at path."""
    lines = []
    tables = Tables.load(path)
    records = ramp.group(tables, ratio, kind, cycles=cycles, log=lines.append, watch=tracker_state,
                         trace_every=trace_every)
    return records, lines


def rerun(path, ratios=analysis.RATIOS, kinds=ramp.GROUPS, cycles=ramp.RAMP_CYCLES, jobs=1, log=print):
    """{ratio: records in the order of ramp.ramps} for the chosen ratios and groups, each group from the same
    start as the model bench's ramps."""
    for kind in kinds:
        if kind not in ramp.GROUPS:
            raise RerunError(f"no ramp group {kind!r}; the groups are {', '.join(ramp.GROUPS)}")
    for ratio in ratios:
        if ratio not in analysis.RATIOS:
            raise RerunError(f"ratio {ratio} is neither 16 nor 20")
    Tables.load(path)
    tasks = [(ratio, kind) for ratio in ratios for kind in ramp.GROUPS if kind in kinds]
    if jobs > 1 and len(tasks) > 1:
        with ProcessPoolExecutor(max_workers=jobs) as pool:
            futures = [pool.submit(run_group, str(path), ratio, kind, cycles) for ratio, kind in tasks]
            done = [future.result() for future in futures]
    else:
        done = [run_group(str(path), ratio, kind, cycles) for ratio, kind in tasks]
    by_ratio = {ratio: [] for ratio in ratios}
    for (ratio, _), (records, lines) in zip(tasks, done):
        by_ratio[ratio] += records
        for line in lines:
            log(line)
    for records in by_ratio.values():
        ramp.report(records, log)
    return by_ratio


def around(path, ratio, kind, cycle, before=100, after=400, cycles=ramp.RAMP_CYCLES):
    """Every cycle of one ramp (heating, reversing, cooling or turning) from cycle - before to cycle + after:
    rows of cycle, temperature, phase error (s), coarse, fine, lock."""
    group = "heating" if kind == "reversing" else kind
    if group not in ramp.GROUPS:
        raise RerunError(f"no ramp {kind!r}")
    first, legs = ramp.legs(group, cycles)
    tables = Tables.load(path)
    loop = ramp.calibrated_start(tables, ratio, first)
    for name, profile, _ in legs:
        if name != kind:
            ramp.drive(loop, profile, ramp.Record(name), fresh=False)
            continue
        begin = max(cycle - before, 0)
        if begin:
            ramp.drive(loop, profile[:begin], ramp.Record(name), fresh=False)
        window = ramp.drive(loop, profile[begin:cycle + after], ramp.Record(name), 1, fresh=False)
        rows = np.array(window.trace, float)
        rows[:, 0] += begin
        return rows


# HANDOVER DIAGNOSIS
def lag_seconds(settling):
    time, fraction, lag = _waveform("settling", settling)
    return float(lag[-1])


def band(tables, coarse, temperature):
    return np.array([tables.frequency(coarse, code, temperature) for code in range(512)], float)


def ideal_fine(tables, coarse, frequency, temperature):
    """Fine code (fractional) at which band coarse runs at frequency, or None outside the band."""
    law = band(tables, coarse, temperature)
    if not law[-1] <= frequency <= law[0]:
        return None
    return float(np.interp(frequency, law[::-1], np.arange(512)[::-1]))


def diagnose(tables, ratio, event):
    """Where a handover's kick comes from, in MHz: the tracker's band step against the band's own, and its
    conversion into codes through the segment gains against the band's own law; with the phase that the coarse
    DAC's slower settling leaves against the fine DAC's, in ps."""
    temperature = event["temperature"]
    start, target = event["coarse_from"], event["coarse_to"]
    fine = event["fine_from"]
    before = float(tables.frequency(start, fine, temperature))
    band_step = float(tables.frequency(target, fine, temperature)) - before
    landed = float(tables.frequency(target, event["fine_to"], temperature)) - before
    to_taps = ratio / before ** 2 / tables.tap_at(temperature)
    found = dict(cycle=event["cycle"], temperature=temperature, coarse_from=start, coarse_to=target, fine_from=fine,
                 fine_to=event["fine_to"], up=target > start, after_turn=event["after_turn"],
                 kick_mhz=event["kick_hz"] / 1e6, static_kick_mhz=landed / 1e6, band_step_mhz=band_step / 1e6,
                 peak_ps=event["peak_s"] * 1e12, peak_after=event["peak_cycle"] - event["cycle"],
                 drops=event["drops"])
    ideal = ideal_fine(tables, target, before, temperature)
    found["ideal_codes"] = None if ideal is None else ideal - fine
    settle = lag_seconds(tables.coarse_settling) - lag_seconds(tables.fine_settling)
    found["settling_ps"] = -band_step * settle / before * 1e12
    state = event.get("logic")
    if state:
        estimate = state["step_up_taps" if target > start else "step_down_taps"] / to_taps
        moved = fine + (state["delta_codes"] if target > start else -state["delta_codes"])
        law = band(tables, target, temperature)
        along = float(np.interp(moved, np.arange(512), law)) - law[fine]
        found["delta_codes"] = state["delta_codes"]
        found["step_error_mhz"] = (estimate - abs(band_step)) / 1e6
        found["conversion_error_mhz"] = (abs(along) - estimate) / 1e6
        true = [tables.fine_gain(target, code, temperature, ratio) for code in TABLE_CENTRES]
        found["gain_error_pct"] = [100 * (held / actual - 1) for held, actual in zip(state["gains"], true)]
    return found


def diagnosis(tables, by_ratio):
    """Every handover of every record, diagnosed, with the record's name and the drops that followed it."""
    found = []
    for ratio, records in by_ratio.items():
        for record in records:
            for event in record.events:
                if event["kind"] == "handover":
                    found.append(dict(ramp=record.name, **diagnose(tables, ratio, event)))
    return found


def describe(item):
    text = (f"{item['ramp']} at {item['temperature']:.1f} C, coarse {item['coarse_from']} to {item['coarse_to']}"
            f"{' (first after a turn)' if item['after_turn'] else ''}, fine {item['fine_from']} to {item['fine_to']}: "
            f"kick {item['kick_mhz']:+.3f} MHz, peak {item['peak_ps']:+.0f} ps {item['peak_after']} cycles later, "
            f"{item['drops']} drops; band step {item['band_step_mhz']:+.2f} MHz")
    if "step_error_mhz" in item:
        text += (f", step estimate {item['step_error_mhz']:+.3f} MHz off, "
                 f"conversion {item['conversion_error_mhz']:+.3f} MHz off ({item['delta_codes']:.1f} codes against "
                 + ("none" if item["ideal_codes"] is None else f"{abs(item['ideal_codes']):.1f}")
                 + "), segment gains " + ", ".join(f"{value:+.0f}" for value in item["gain_error_pct"]) + " %")
    return text + f", settling tail {item['settling_ps']:+.0f} ps"


# COMMAND
def main(argv=None):
    parser = argparse.ArgumentParser(description="The model's temperature ramps alone, on a model bench's tables.")
    parser.add_argument("tables", help="tables.npz written by the model bench")
    parser.add_argument("--out", help="folder for the ramp traces and the handover list")
    parser.add_argument("--ratio", type=int, action="append", help="16 or 20; both if not given")
    parser.add_argument("--kind", action="append", help=f"one of {', '.join(ramp.GROUPS)}; all if not given")
    parser.add_argument("--cycles", type=int, default=ramp.RAMP_CYCLES, help="reference cycles of a full ramp")
    parser.add_argument("-j", "--jobs", type=int, default=1)
    parser.add_argument("--around", nargs=3, metavar=("RATIO", "RAMP", "CYCLE"),
                        help="print every cycle around one cycle of one ramp instead")
    arguments = parser.parse_args(argv)
    if arguments.cycles < 2 or arguments.jobs < 1:
        parser.error("cycles must be 2 or more and jobs 1 or more")
    ratios = tuple(arguments.ratio or analysis.RATIOS)
    kinds = tuple(arguments.kind or ramp.GROUPS)

    if arguments.around:
        try:
            ratio, kind, cycle = int(arguments.around[0]), arguments.around[1], int(arguments.around[2])
            rows = around(arguments.tables, ratio, kind, cycle, cycles=arguments.cycles)
        except (*ERRORS, RerunError, ValueError) as error:
            print(f"ramp rerun failed: {error}", file=sys.stderr)
            return 1
        if arguments.out:
            Path(arguments.out).mkdir(parents=True, exist_ok=True)
            np.save(Path(arguments.out) / f"around_n{ratio}_{kind}_{cycle}.npy", rows)
        for row in rows:
            print(f"{row[0]:8.0f} {row[1]:8.3f} C {row[2] * 1e12:+8.1f} ps coarse {row[3]:3.0f} fine {row[4]:3.0f} "
                  f"lock {row[5]:.0f}")
        return 0

    try:
        tables = Tables.load(arguments.tables)
        by_ratio = rerun(arguments.tables, ratios, kinds, arguments.cycles, arguments.jobs)
        handovers = diagnosis(tables, by_ratio)
        whole = ratios == analysis.RATIOS and set(kinds) == set(ramp.GROUPS)
        folder = None
        if arguments.out:
            folder = Path(arguments.out)
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "handovers.json").write_text(json.dumps(handovers, indent=1))
        if whole:
            for name, value in ramp.collect(tables, by_ratio, folder).items():
                print(f"{name} = {value:.6g}")
    except (*ERRORS, RerunError) as error:
        print(f"ramp rerun failed: {error}", file=sys.stderr)
        return 1

    print("worst handovers by peak phase error:")
    for item in sorted(handovers, key=lambda item: -abs(item["peak_ps"]))[:WORST_SHOWN]:
        print("  " + describe(item))
    return 0


if __name__ == "__main__":
    sys.exit(main())

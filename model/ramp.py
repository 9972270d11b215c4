import copy
from pathlib import Path

import numpy as np

from model import analysis
from model.analysis import FigureError

RAMP_CYCLES = 500_000          # 10 ms of reference cycles
COLD, HOT = -40.0, 125.0
TRACE_EVERY = 50
SETTLE_CYCLES = 2000           # at the end temperature, for a loop that ends a ramp out of lock
TURNS = (-40.0, -10.0, -40.0, 40.0, 0.0, 100.0, 60.0, 125.0)   # waypoints of the ramp that changes direction


def profile(start, stop, cycles=RAMP_CYCLES):
    return np.linspace(start, stop, cycles + 1)[1:]


def turning(waypoints=TURNS, cycles=RAMP_CYCLES):
    """Temperatures through the waypoints at the rate of the whole ramp, cycles for every (HOT - COLD)."""
    try:
        points = np.asarray(waypoints, float)
    except (TypeError, ValueError):
        raise FigureError(f"ramp waypoints {waypoints!r} are not temperatures") from None
    if points.ndim != 1 or points.size < 2 or not np.all(np.isfinite(points)):
        raise FigureError(f"ramp waypoints {waypoints!r} are not two temperatures or more")
    if points.min() < COLD or points.max() > HOT or np.any(np.diff(points) == 0):
        raise FigureError(f"ramp waypoints {waypoints!r} leave {COLD:g} to {HOT:g} C or repeat a temperature")
    legs = [profile(start, stop, max(1, round(cycles * abs(stop - start) / (HOT - COLD))))
            for start, stop in zip(points[:-1], points[1:])]
    return np.concatenate(legs)


class Record:
    """Lock drops, peak phase error and handover kicks over one drive of the loop."""

    def __init__(self, name):
        self.name = name
        self.cycles = 0
        self.drops = 0
        self.peak_s = 0.0
        self.kicks_hz = []
        self.hops = {1: 0, -1: 0}
        self.turns = []            # [temperature where the ramp turned, kick of the first handover after it]
        self.trace = []
        self.points = []
        self.events = []           # every handover and lock drop, in order

    def figures(self):
        largest = max((abs(k) for k in self.kicks_hz), default=0.0)
        after_turns = [kick for _, kick in self.turns if kick is not None]
        return dict(drops=self.drops, peak_ps=self.peak_s * 1e12, kick_mhz=largest / 1e6,
                    handovers=len(self.kicks_hz), hops_up=self.hops[1], hops_down=self.hops[-1],
                    turns=len(self.turns), turn_kick_mhz=max(map(abs, after_turns), default=0.0) / 1e6)


def drive(loop, temperatures, record, trace_every=TRACE_EVERY, fresh=True, watch=None):
    """Run the loop while the plant follows the temperature list, one value a reference cycle. A fresh start
    must be in lock, while a continued one carries on from wherever the previous drive left it.

    watch(logic), where given, is called after the edge that decides a handover, and what it returns is kept
    with that handover's event."""
    logic, plant = loop.logic, loop.plant
    if fresh and not logic.lock:
        raise FigureError(f"{record.name}: the loop is not in lock at the start")
    locked = bool(logic.lock)
    applied, frequency, fine = None, None, None
    extreme = 0.0
    previous, rising = None, None
    decided, seen, hop = logic.coarse, None, None
    for index, temperature in enumerate(temperatures):
        if previous is not None and temperature != previous:
            if rising is not None and (temperature > previous) != rising:
                record.turns.append([previous, None])
            rising = temperature > previous
        previous = temperature
        plant.temperature = temperature
        coarse, fine_now = loop.held[0], loop.held[1]
        result = loop.step()
        error = result["error_s"]
        if not np.isfinite(error):
            raise FigureError(f"{record.name}: the plant gives no phase error at cycle {index}")
        record.peak_s = max(record.peak_s, abs(error))
        if watch is not None and logic.coarse != decided:
            seen = watch(logic)
        decided = logic.coarse

        # handover kick in the first period on the new band
        if applied is not None and coarse != applied:
            record.hops[1 if coarse > applied else -1] += 1
            record.kicks_hz.append(result["frequency_hz"] - frequency)
            after_turn = bool(record.turns) and record.turns[-1][1] is None
            if after_turn:
                record.turns[-1][1] = record.kicks_hz[-1]
            hop = dict(kind="handover", cycle=record.cycles, temperature=temperature, coarse_from=applied,
                       coarse_to=coarse, fine_from=fine, fine_to=fine_now, kick_hz=record.kicks_hz[-1],
                       after_turn=after_turn, peak_s=0.0, peak_cycle=record.cycles, drops=0, logic=seen)
            record.events.append(hop)
            seen = None
        applied, frequency, fine = coarse, result["frequency_hz"], fine_now
        if hop is not None and abs(error) > abs(hop["peak_s"]):
            hop["peak_s"], hop["peak_cycle"] = error, record.cycles

        if locked and not logic.lock:
            record.drops += 1
            if hop is not None:
                hop["drops"] += 1
            since = None if hop is None else record.cycles - hop["cycle"]
            record.events.append(dict(kind="drop", cycle=record.cycles, temperature=temperature, coarse=coarse,
                                      fine=fine_now, since_handover=since))
        locked = bool(logic.lock)
        # Each trace row keeps the largest error of its window, so the plot shows every peak.
        if abs(error) >= abs(extreme):
            extreme = error
        if index % trace_every == trace_every - 1:
            record.trace.append((record.cycles, temperature, extreme, logic.coarse, logic.fine, int(logic.lock)))
            extreme = 0.0
        record.cycles += 1
    return record


def ramped_points(tables, loop, temperature, record, log=print):
    """Loop figures in every segment with the gains that a drive left, kept in the record. A copy of the loop
    is held at the end temperature until it is in lock, so the drive that follows starts where this one ended."""
    if tables is None:
        return
    held = copy.deepcopy(loop)
    held.plant.temperature = temperature
    for _ in range(SETTLE_CYCLES):
        if held.logic.lock:
            break
        held.step()
    if not held.logic.lock:
        raise FigureError(f"{record.name}: no lock within {SETTLE_CYCLES} cycles at {temperature:g} C after the ramp")
    record.points = analysis.operating_points(tables, held.logic, temperature)
    bandwidths = [point["bandwidth"] for point in record.points]
    peakings = [point["peaking"] for point in record.points]
    log(f"{record.name}, at the end: bandwidth {min(bandwidths) / 1e6:.3f} to {max(bandwidths) / 1e6:.3f} MHz, "
        f"peaking up to {max(peakings):.2f} dB")


GROUPS = ("heating", "cooling", "turning")   # each from its own lock; reversing carries on from heating


def legs(kind, cycles=RAMP_CYCLES):
    """(temperature of the start, [(ramp, temperatures, end temperature)]) of one group, every leg after the
    first carrying on from the one before."""
    if kind == "heating":
        return COLD, [("heating", profile(COLD, HOT, cycles), HOT), ("reversing", profile(HOT, COLD, cycles), COLD)]
    if kind == "cooling":
        return HOT, [("cooling", profile(HOT, COLD, cycles), COLD)]
    if kind == "turning":
        return TURNS[0], [("turning", turning(TURNS, cycles), TURNS[-1])]
    raise FigureError(f"no ramp group {kind!r}")


def calibrated_start(tables, ratio, temperature, start=None):
    """A loop in lock at temperature once the survey's table and its reciprocals have landed, so that a ramp
    starts from the calibrated loop."""
    return analysis.settled(analysis.started(tables, ratio, temperature, start), f"N = {ratio} at {temperature:g} C")


def group(tables, ratio, kind, start=None, cycles=RAMP_CYCLES, log=print, watch=None, trace_every=TRACE_EVERY):
    """Records of one start: heating from cold and the heated loop cooled back (reversing), cooling from hot,
    or a ramp from cold that changes direction at every waypoint of TURNS (turning)."""
    first, planned = legs(kind, cycles)
    loop = calibrated_start(tables, ratio, first, start)
    records = []
    for index, (name, temperatures, end) in enumerate(planned):
        record = drive(loop, temperatures, Record(f"N = {ratio} {name}"), trace_every, fresh=index == 0,
                       watch=watch)
        ramped_points(tables, loop, end, record, log)
        records.append(record)
    return records


def ramps(tables, ratio, start=None, cycles=RAMP_CYCLES, log=print):
    """Heating, reversing, cooling and turning records of one ratio, in that order."""
    records = [record for kind in GROUPS for record in group(tables, ratio, kind, start, cycles, log)]
    report(records, log)
    return records


def report(records, log=print):
    for record in records:
        found = record.figures()
        log(f"{record.name}: {found['drops']} drops, peak {found['peak_ps']:.1f} ps, {found['handovers']} handovers "
            f"({found['hops_up']} up, {found['hops_down']} down), largest kick {found['kick_mhz']:.3f} MHz")
        if record.turns:
            log(f"{record.name}, first handover after each turn: " + ", ".join(
                f"{where:g} C " + ("none" if kick is None else f"{kick / 1e6:+.3f} MHz") for where, kick in record.turns))


def summary(records):
    """ramp_drops summed, ramp_phase_ps and ramp_kick_mhz worst, over every record."""
    if not records:
        raise FigureError("no ramp was run")
    found = [record.figures() for record in records]
    return dict(ramp_drops=sum(f["drops"] for f in found),
                ramp_phase_ps=max(f["peak_ps"] for f in found),
                ramp_kick_mhz=max(f["kick_mhz"] for f in found))


def figures(tables, start=None, cycles=RAMP_CYCLES, folder=None, log=print):
    """ramp_drops, ramp_phase_ps and ramp_kick_mhz over both ratios and the four ramps (model, noiseless), each
    ratio's own, and the largest kick of a first handover after a turn.

    With tables, also the bandwidth and peaking at the end of every ramp, printed beside the rows, which are
    judged at the operating point that the calibrations leave (model.analysis)."""
    by_ratio = {ratio: ramps(tables, ratio, start, cycles, log) for ratio in analysis.RATIOS}
    return collect(tables, by_ratio, folder, log)


def collect(tables, by_ratio, folder=None, log=print):
    """The figures of every ratio's records, each list in the order that ramps() gives."""
    result, everything, ramped = {}, [], {}
    for ratio in analysis.RATIOS:
        records = by_ratio[ratio]
        ramped[ratio] = [point for record in records for point in record.points]
        for record in records:
            kind = record.name.split()[-1]
            found = record.figures()
            result[f"ramp_drops_n{ratio}_{kind}"] = found["drops"]
            result[f"ramp_phase_ps_n{ratio}_{kind}"] = found["peak_ps"]
            result[f"ramp_kick_mhz_n{ratio}_{kind}"] = found["kick_mhz"]
        result |= {f"{name}_n{ratio}": value for name, value in summary(records).items()}
        result[f"ramp_turn_kick_mhz_n{ratio}"] = max(record.figures()["turn_kick_mhz"] for record in records)
        everything += records
        if folder is not None:
            save(folder, ratio, records)
    result.update(summary(everything))
    result["ramp_turn_kick_mhz"] = max(result[f"ramp_turn_kick_mhz_n{ratio}"] for ratio in analysis.RATIOS)

    if tables is not None:
        after = analysis.figures(tables, points=ramped, log=log)
        result.update({f"{name}_after_ramps": value for name, value in after.items()
                       if name.startswith("bandwidth_mhz") or name == "peaking_db"})
    return result


def save(folder, ratio, records):
    """Traces for the datasheet plot: cycle, temperature, phase error, coarse, fine, lock."""
    arrays = {record.name.split()[-1]: np.array(record.trace, float) for record in records}
    np.savez_compressed(Path(folder) / f"ramp_n{ratio}.npz", **arrays)

import math
from pathlib import Path

import numpy as np

from model import analysis, ramp
from model.analysis import FigureError

SETTLE_CYCLES = 2000
RECORD_CYCLES = 1024
HOLD_CYCLES = 20000
FLOOR_DBC = -300.0


# LINE FROM PER-EDGE PHASE

def line_dbc(phase_rad, samples_per_cycle, harmonic=1):
    """Level of each reference sideband in dBc from the phase (rad) at every oscillator edge.

    A phase modulation of peak beta at the reference rate puts beta/2 into each sideband."""
    phase_rad = np.asarray(phase_rad, float)
    if phase_rad.ndim != 1 or not np.all(np.isfinite(phase_rad)):
        raise FigureError("the edge phase must be a finite 1-D array")
    if samples_per_cycle < 2 * harmonic + 1 or phase_rad.size % samples_per_cycle:
        raise FigureError(f"{phase_rad.size} edges do not fill whole reference cycles of {samples_per_cycle}")
    cycles = phase_rad.size // samples_per_cycle
    if cycles < 16:
        raise FigureError(f"only {cycles} reference cycles of edge phase")
    index = np.arange(phase_rad.size)
    trend = np.polyval(np.polyfit(index, phase_rad, 1), index)
    window = np.hanning(phase_rad.size)
    carrier = np.exp(-2j * math.pi * harmonic * index / samples_per_cycle)
    amplitude = abs(np.sum(window * (phase_rad - trend) * carrier)) / np.sum(window)
    return max(20 * math.log10(amplitude) if amplitude > 0 else FLOOR_DBC, FLOOR_DBC)


def record_edges(loop, cycles, ratio):
    """Phase (rad) of every oscillator edge over the coming cycles, each against its ideal time."""
    plant = loop.plant
    period = analysis.REFERENCE_HZ ** -1
    offsets = np.arange(ratio + 1) * period / ratio
    times = offsets - (period - plant.tables.ckr_delay_s)
    phase = np.empty(cycles * ratio)
    total = 0.0
    for cycle in range(cycles):
        loop.step()
        within = np.asarray(plant.phase_within(times), float)
        if within.shape != offsets.shape or not np.all(np.isfinite(within)):
            raise FigureError(f"the plant gives no usable phase within cycle {cycle}")
        phase[cycle * ratio:(cycle + 1) * ratio] = total + within[:-1] - within[0]
        total += within[-1] - within[0]
    return 2 * math.pi * (phase - np.arange(phase.size))


def locked_spur(loop, ratio, settle=SETTLE_CYCLES, cycles=RECORD_CYCLES, same_band=True):
    """(line in dBc, edge phase) of a locked loop after it has settled."""
    for _ in range(settle):
        loop.step()
    if not loop.logic.lock:
        raise FigureError(f"N = {ratio}: lock dropped before the spur record")
    coarse = loop.logic.coarse
    phase = record_edges(loop, cycles, ratio)
    if not loop.logic.lock or (same_band and loop.logic.coarse != coarse):
        raise FigureError(f"N = {ratio}: the loop left lock or changed band during the spur record")
    return line_dbc(phase, ratio), phase


def sidebands(phase_rad, samples_per_cycle, reference_hz=analysis.REFERENCE_HZ):
    """(offset in Hz, sideband level in dBc) of the edge phase on the FFT grid, scaled as line_dbc."""
    phase_rad = np.asarray(phase_rad, float)
    index = np.arange(phase_rad.size)
    residue = phase_rad - np.polyval(np.polyfit(index, phase_rad, 1), index)
    window = np.hanning(phase_rad.size)
    amplitude = np.abs(np.fft.rfft(window * residue)) / np.sum(window)
    offset = np.fft.rfftfreq(phase_rad.size, 1 / (samples_per_cycle * reference_hz))
    return offset, 20 * np.log10(np.maximum(amplitude, 10 ** (FLOOR_DBC / 20)))


# FIGURES

def figures(tables, start=None, folder=None, log=print):
    """spur_dbc, the 50 MHz line of a noiseless locked loop, worst of both ratios and temperature ends (model)."""
    result, levels = {}, []
    for ratio in analysis.RATIOS:
        found, phases = [], {}
        for temperature in analysis.TEMPERATURES:
            loop = analysis.started(tables, ratio, temperature, start)
            level, phase = locked_spur(loop, ratio)
            log(f"N = {ratio}, {temperature:g} C: reference spur {level:.1f} dBc on coarse {loop.logic.coarse}")
            found.append(level)
            phases[f"phase_{temperature:g}C".replace("-", "minus")] = phase
        result[f"spur_dbc_n{ratio}"] = max(found)
        levels += found
        if folder is not None:
            np.savez_compressed(Path(folder) / f"spur_n{ratio}.npz", **phases)
    result["spur_dbc"] = max(levels)
    return result


def handover_figures(tables, start=None, log=print):
    """Band changes and lock drops while the temperature holds just after the first handover of a heating
    ramp, and the spur there. A tracker that toggles the coarse code would hop again and show a line."""
    result = {}
    for ratio in analysis.RATIOS:
        loop = analysis.started(tables, ratio, ramp.COLD, start)
        temperatures = ramp.profile(ramp.COLD, ramp.HOT)
        coarse = loop.logic.coarse
        handover = None
        for index, temperature in enumerate(temperatures):
            loop.plant.temperature = temperature
            loop.step()
            if loop.held[0] != coarse:
                handover = index
                break
        if handover is None:
            raise FigureError(f"N = {ratio}: no handover in a whole heating ramp")
        temperature = temperatures[handover]
        record = ramp.drive(loop, np.full(HOLD_CYCLES, temperature), ramp.Record(f"N = {ratio} hold"))
        hops = record.hops[1] + record.hops[-1]
        level, _ = locked_spur(loop, ratio, settle=0, same_band=False)
        log(f"N = {ratio}: first handover at {temperature:.2f} C, {hops} hops in the next {HOLD_CYCLES} cycles, "
            f"spur {level:.1f} dBc, {record.drops} lock drops")
        result[f"handover_hops_n{ratio}"] = hops
        result[f"handover_drops_n{ratio}"] = record.drops
        result[f"handover_spur_dbc_n{ratio}"] = level
    for name in ("handover_hops", "handover_drops"):
        result[name] = max(result[f"{name}_n{ratio}"] for ratio in analysis.RATIOS)
    return result

import numpy as np

from model import logic as twin
from model.analysis import Loop
from model.plant import PERIOD, Plant

RATIOS = (16, 20)
TARGETS = {16: 0.8e9, 20: 1.0e9}
LOCK_LIMIT_S = 20e-6
RUN_CYCLES = 2000                 # twice the lock limit, so a slow start still shows its time
STARTS = 64                       # a ratio, so that a rare slow start shows in lock_us
BAND_SPREAD = 0.02                # band-table offset of a start, as a share of every frequency
TEMPERATURE_RANGE = (-40.0, 125.0)
NEUTRAL = (1 << 32) - 1           # a TDC word at zero error


class RunError(ValueError):
    pass


# STARTS
def from_reset(tables, ratio, temperature, phase_s=0.0, seed=0, scale=1.0, tracker=True):
    """The loop just after reset, with the run bit written so that the sequencer starts on the first edge."""
    logic = twin.Logic(ratio20=ratio == 20)
    plant = Plant(tables, ratio, temperature, phase_s, seed)
    plant.scale = scale
    control = twin.RUN | (twin.RATIO20 if ratio == 20 else 0) | (twin.TRACKER if tracker else 0)
    logic.write(twin.CTRL, control)
    return Loop(logic, plant)


def from_presets(tables, ratio, presets, temperature, phase_s=0.0, seed=0, track_start=False):
    """The loop at the edge after the run write of a preset start, with fdiv phase_s early at its first sample.

    The preset writes are made with the twin idle on a zero-error sample, so the plant starts with the run."""
    logic = twin.Logic(ratio20=ratio == 20)
    writes = twin.preset_writes(presets, ratio20=ratio == 20, track_start=track_start)
    for address, value in writes[:-1]:
        logic.write(address, value)
        logic.step(NEUTRAL, 0, 0, 0)
    logic.write(*writes[-1])
    return Loop(logic, Plant(tables, ratio, temperature, phase_s, seed))


# RUNS
def trace(loop, cycles, until_lock=False):
    """Per-cycle phase error (s, positive fdiv early), codes, lock flag and state."""
    names = ("error_s", "coarse", "fine", "lock", "state", "mode")
    rows = []
    for _ in range(cycles):
        logic = loop.logic
        held = loop.held
        sample = loop.step()
        rows.append((sample["error_s"], held[0], held[1], int(logic.lock), logic.state, held[2]))
        if until_lock and logic.lock:
            break
    data = np.array(rows, float).reshape(-1, len(names))
    return {name: data[:, index] for index, name in enumerate(names)}


def lock_cycles(loop, cycles=RUN_CYCLES):
    """Cycles from the start to the first lock flag, or None if the flag never comes."""
    return lock_steps(loop, cycles)[0]


def lock_steps(loop, cycles=RUN_CYCLES):
    """(cycles to the first lock flag or None, {state name: cycles spent in it up to then}). A state that is
    entered more than once, as acquire is between the calibrations, adds up."""
    spent = {}
    for index in range(cycles):
        name = twin.STATE_NAMES.get(loop.logic.state, str(loop.logic.state))
        spent[name] = spent.get(name, 0) + 1
        loop.step()
        if loop.logic.lock:
            return index + 1, spent
        if any(loop.logic.flags.values()):
            return None, spent
    return None, spent


def worst_cycles(spent_by_start):
    """{state name: most cycles in it over the starts} from lock_steps' counts, states in sequence order."""
    order = [name for _, name in sorted(twin.STATE_NAMES.items())]
    worst = {}
    for spent in spent_by_start:
        for name, count in spent.items():
            if name not in order or not isinstance(count, (int, np.integer)) or count < 0:
                raise RunError(f"state {name!r} with {count!r} cycles")
            worst[name] = max(worst.get(name, 0), int(count))
    if not worst:
        raise RunError("no start to take the steps from")
    return {name: worst[name] for name in order if name in worst}


def worst_steps(spent_by_start):
    """{state name: longest time in s over the starts} from lock_steps' counts, states in sequence order."""
    return {name: count * PERIOD for name, count in worst_cycles(spent_by_start).items()}


def locked(tables, ratio, temperature, seed=0):
    """A loop in lock at temperature, started as the product starts when the twin can calibrate itself,
    else from the presets that the tables give."""
    from model import calibrate

    if calibrate.has_calibration():
        loop = from_reset(tables, ratio, temperature, seed=seed)
    else:
        presets = calibrate.estimate(tables, ratio, temperature)
        loop = from_presets(tables, ratio, presets, temperature, seed=seed)
    if lock_cycles(loop) is None:
        flags = [name for name, value in loop.logic.flags.items() if value]
        raise RunError(f"N = {ratio} at {temperature:g} C: no lock in {RUN_CYCLES} cycles (state {loop.logic.state}, "
                       f"flags {flags or 'none'})")
    return loop


# LOCK TIME
def starts(ratio, count=STARTS):
    """Seeded start conditions: phase, band-table offset and temperature."""
    found = []
    for seed in range(count):
        random = np.random.default_rng(1000 * ratio + seed)
        found.append(dict(seed=seed, phase_s=float(random.uniform(-PERIOD / 2, PERIOD / 2)),
                          scale=float(1 + random.uniform(-BAND_SPREAD, BAND_SPREAD)),
                          temperature=float(random.uniform(*TEMPERATURE_RANGE))))
    return found


def lock_times(tables, ratio, count=STARTS, cycles=RUN_CYCLES, log=print, with_steps=False):
    """Reset-to-lock time of each seeded start in seconds, None for a start that does not lock, and with
    with_steps each start's cycles by state as well."""
    times, steps = [], []
    for start in starts(ratio, count):
        loop = from_reset(tables, ratio, start["temperature"], start["phase_s"], start["seed"], start["scale"])
        found, spent = lock_steps(loop, cycles)
        steps.append(spent)
        logic = loop.logic
        flags = [name for name, value in logic.flags.items() if value]
        time = None if found is None else found * PERIOD
        log(f"N = {ratio} start {start['seed']}: phase {start['phase_s'] * 1e9:+.2f} ns, band offset "
            f"{100 * (start['scale'] - 1):+.2f} %, {start['temperature']:.1f} C -> "
            + (f"lock after {time * 1e6:.2f} us" if time is not None else
               f"no lock in {cycles * PERIOD * 1e6:.0f} us (state {logic.state}, flags {flags or 'none'})")
            + f" on coarse {logic.coarse}, fine {logic.fine}; steps (us) "
            + ", ".join(f"{name} {count * PERIOD * 1e6:.2f}" for name, count in spent.items()))
        times.append(time)
    return (times, steps) if with_steps else times


def lock_figures(tables, count=STARTS, cycles=RUN_CYCLES, log=print):
    """lock_us (worst start of both ratios, model), each ratio's worst and the starts that never lock.
    A start that never locks counts as the whole run."""
    result, worst, steps = {}, [], []
    for ratio in RATIOS:
        times, spent = lock_times(tables, ratio, count, cycles, log, with_steps=True)
        steps += spent
        misses = sum(time is None for time in times)
        longest = max(cycles * PERIOD if time is None else time for time in times)
        result[f"lock_us_n{ratio}"] = longest * 1e6
        result[f"lock_misses_n{ratio}"] = misses
        worst.append(longest)
    result["lock_us"] = max(worst) * 1e6
    result["lock_margin_us"] = (LOCK_LIMIT_S - max(worst)) * 1e6
    result["lock_misses"] = result["lock_misses_n16"] + result["lock_misses_n20"]
    for name, count in worst_cycles(steps).items():
        result[f"state_{name}_us"] = count * PERIOD * 1e6
        result[f"state_{name}_cycles"] = count
    return result

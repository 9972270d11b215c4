import numpy as np

from model import logic as twin
from model import run
from model.plant import COARSE_CODES, FINE_CODES, PERIOD

SEGMENTS = ((64, 160), (160, 256), (256, 352), (352, 448))
WINDOW = (64, 448)
CALIBRATING = (2, 3, 5, 6)        # band search, period, fine gain and step calibration states of the sequencer
GAIN_NAMES = {"track_proportional": twin.TRACK_PROPORTIONAL, "track_integral": twin.TRACK_INTEGRAL,
              "acquire_proportional": twin.ACQUIRE_PROPORTIONAL, "acquire_integral": twin.ACQUIRE_INTEGRAL}


class CalibrationError(ValueError):
    pass


def has_calibration():
    """True once the twin's sequencer holds the calibration states."""
    return all(state in twin.STATE_NAMES for state in CALIBRATING)


def default_temperature(tables):
    return float(tables.temperatures[len(tables.temperatures) // 2])


# FROM THE TABLES
def estimate(tables, ratio, temperature=None):
    """The calibration's results measured on the tables with the logic's own arithmetic and register units:
    the band whose code for the target lies nearest mid-scale, taps per period, each segment's fine gain from
    the phase walk across it, and each direction's band step as that walk over the fine gain's."""
    temperature = default_temperature(tables) if temperature is None else float(temperature)
    target = run.TARGETS[ratio]
    tap = tables.tap_at(temperature)
    grid = tables.frequency(np.arange(COARSE_CODES)[:, None], np.arange(FINE_CODES)[None, :], temperature)

    reach = (grid[:, -1] <= target) & (grid[:, 0] >= target)
    if not np.any(reach):
        raise CalibrationError(f"no band reaches {target / 1e9:.2f} GHz at {temperature:g} C")
    codes = np.full(COARSE_CODES, np.inf)
    for coarse in np.flatnonzero(reach):
        codes[coarse] = np.interp(target, grid[coarse, ::-1], np.arange(FINE_CODES)[::-1])
    coarse = int(np.argmin(np.abs(codes - 256)))
    fine = int(round(codes[coarse]))
    if not WINDOW[0] <= fine <= WINDOW[1]:
        raise CalibrationError(f"the nearest band leaves fine code {fine} outside the tracking window")

    def walk(frequency):
        return ratio * (1 / frequency) / tap

    gains = [(walk(grid[coarse, high]) - walk(grid[coarse, low])) / (high - low) for low, high in SEGMENTS]
    if min(gains) <= 0:
        raise CalibrationError("the frequency does not fall with the fine code in every segment")
    gain = gains[_segment(fine)]
    if coarse + 1 >= COARSE_CODES or coarse < 1:
        raise CalibrationError(f"band {coarse} has no neighbour on both sides")
    up = (walk(grid[coarse, fine]) - walk(grid[coarse + 1, fine])) / gain
    down = (walk(grid[coarse - 1, fine]) - walk(grid[coarse, fine])) / gain

    # the logic's failure flags: the fine gain where the code sits, or a band step, beyond the logic's limits
    taps = int(round(16 / target / tap))
    low, high = twin.fine_gain_window(taps, ratio == 20)
    if not low <= 65536 * gain <= high:
        raise CalibrationError(f"fine gain {65536 * gain:.0f} at coarse {coarse}, fine {fine} lies outside the "
                               f"logic's limits {low} to {high}")
    for step in (up, down):
        if not twin.step_share_within(16 * step, 65536 * gain, taps, ratio == 20):
            raise CalibrationError(f"band step {up:.1f} up, {down:.1f} down codes at coarse {coarse}, fine {fine} "
                                   f"lies outside the logic's limits of 0.85 to 3.4 % of the frequency at a fine "
                                   f"gain of {1e4 * gain / (ratio * taps / 16):.2f}e-4 of the frequency a code")

    presets = dict(coarse_preset=coarse, fine_preset=fine, taps_per_period=taps,
                   fine_gain=[int(round(g * 65536)) for g in gains], step_up=int(round(16 * up)),
                   step_down=int(round(16 * down)))
    presets.update({name: twin.RESET[address] for name, address in GAIN_NAMES.items()})
    for name, value in presets.items():
        for word in np.atleast_1d(value):
            if not 0 <= word < 1 << 16:
                raise CalibrationError(f"{name} = {word} does not fit its register")
    return presets | {"ratio": ratio, "temperature": temperature, "source": "tables"}


def _segment(fine):
    for index, (low, high) in enumerate(SEGMENTS):
        if fine < high:
            return index
    return len(SEGMENTS) - 1


# FROM THE TWIN
def from_logic(tables, ratio, temperature=None, seed=0):
    """The registers that the twin's calibration leaves once it has locked from reset."""
    temperature = default_temperature(tables) if temperature is None else float(temperature)
    loop = run.from_reset(tables, ratio, temperature, seed=seed)
    if run.lock_cycles(loop) is None:
        flags = [name for name, value in loop.logic.flags.items() if value]
        raise CalibrationError(f"the twin does not lock from reset at {temperature:g} C (state "
                               f"{loop.logic.state}, flags {flags or 'none'})")
    logic = loop.logic
    presets = dict(coarse_preset=logic.read(twin.COARSE), fine_preset=logic.read(twin.FINE),
                   taps_per_period=logic.read(twin.TAPS_PER_PERIOD),
                   fine_gain=[logic.read(twin.FINE_GAIN0 + s) for s in range(4)],
                   step_up=logic.read(twin.STEP_UP), step_down=logic.read(twin.STEP_DOWN))
    presets.update({name: logic.read(address) for name, address in GAIN_NAMES.items()})
    return presets | {"ratio": ratio, "temperature": temperature, "source": "logic"}


def calibrate(tables, ratio, temperature=None, source="auto"):
    """Preset registers by the logic's names, with the ratio, temperature and source they came from."""
    if ratio not in run.RATIOS:
        raise CalibrationError(f"ratio {ratio} is neither 16 nor 20")
    if source == "auto":
        source = "logic" if has_calibration() else "tables"
    if source == "logic":
        return from_logic(tables, ratio, temperature)
    if source == "tables":
        return estimate(tables, ratio, temperature)
    raise CalibrationError(f"unknown calibration source {source!r}")


def step_response(tables, presets, step_s, cycles, temperature=None):
    """Phase error (s, positive fdiv early) per cycle of a preset start in the acquire gear with fdiv step_s
    early at the first sample, which is the sample of the first filter update."""
    if cycles < 1 or not np.isfinite(step_s) or abs(step_s) >= PERIOD / 2:
        raise CalibrationError("step_response needs cycles and a step within half a period")
    temperature = presets.get("temperature", default_temperature(tables)) if temperature is None else temperature
    loop = run.from_presets(tables, presets.get("ratio", 20), presets, temperature, phase_s=step_s)
    return run.trace(loop, cycles)["error_s"]

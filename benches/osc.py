import resource
import sys
from pathlib import Path

import numpy as np

from baftune import coarse, cpu, osc, spice
from baftune.edges import MeasurementError

COARSE_MEASURED = [int(round(code)) for code in np.linspace(0, 127, 16)]
# Where the worst band step on the spline lies beyond REFINE_ABOVE_PCT the codes around it are measured one by
# one, because a spline through bands eight codes apart need not follow the ring's law where it bends (the top
# of vc at ss and -40 C). Each fine end is held through one run over those codes, so that vt never moves and
# every code is read with the same window and time step.
REFINE_ABOVE_PCT = 1.0
REFINE_REACH = (2, 3)                                 # codes below and above the worst step's first code
STRETCH_SETTLE = 10e-9
STRETCH_PERIODS = 10
STRETCH_STEPS_PER_PERIOD = 100
FINE_ENDS = [0, 511]
FINE_GRID = [0, 64, 128, 192, 256, 320, 384, 448, 511]
LAW_WINDOW = (64, 448)
WARM_UP = 256
RING = ("r1p", "r1n", "r2p", "r2n", "r3p", "r3n")

# The ring takes up to 10 ns to leave its .ic state in the top bands at ss, so the first code change waits that long.
START = 10e-9
SETTLE = 1.5e-9
LAW_SETTLE = 6e-9
EDGE = 50e-12
SOURCE_OHMS = 1000

FIRST_WINDOW = 15e-9                                 # four periods of the bottom band at ss, 125 C
FIRST_STEP = 20e-12
PERIODS = 4
STEPS_PER_PERIOD = 50
MARGIN = 1.15


def coarse_sources(vdd, code):
    lines = []
    for bit in range(6, -1, -1):
        lines += [f"Vc{bit} drive_c{bit} 0 {((code >> bit) & 1) * vdd}", f"Rc{bit} drive_c{bit} c{bit} {SOURCE_OHMS}"]
    return lines + ["Xcoarse vdd 0 c6 c5 c4 c3 c2 c1 c0 vc coarse_dac"]


def timing_after(fast, slow):
    """Window and largest step for the next band up, from the last band's fine ends.

    The next band is taken as up to MARGIN times faster at fine code 0 and no slower at fine code 511,
    which holds for bands that rise with the code."""
    return PERIODS / slow, 1 / (STEPS_PER_PERIOD * MARGIN * fast)


def fine_sources(vdd, codes, window, settle=SETTLE):
    """PWL drivers holding each fine code for one segment; returns the lines and the measuring windows."""
    segment = settle + window
    lines, windows = [], []
    for k, name in zip(range(8, -1, -1), [f"f{k}" for k in range(8, -1, -1)]):
        points = []
        for index, code in enumerate(codes):
            level = ((code >> k) & 1) * vdd
            begin = START + index * segment if index else 0
            points += [f"{begin + (EDGE if index else 0):.4e} {level}"]
            points += [f"{START + (index + 1) * segment:.4e} {level}"]
        lines += [f"V{name} drive_{name} 0 pwl({' '.join(points)})", f"R{name} drive_{name} {name} {SOURCE_OHMS}"]
    for index in range(len(codes)):
        begin = START + index * segment + settle
        windows.append((begin, begin + window))
    return lines, windows, START + len(codes) * segment


# DECKS

def coarse_deck(corner):
    codes = list(range(128))
    lines = ["* osc: coarse DAC output at every code, one hold a code", spice.preamble(corner),
             f"Vsupply vdd 0 {corner['vdd']}", coarse.code_sources(codes, corner["vdd"]),
             "Xcoarse vdd 0 c6 c5 c4 c3 c2 c1 c0 vc coarse_dac",
             coarse.transient(codes),
             ".control",
             f"option reltol={coarse.RELTOL:g}",
             "run",
             "set wr_singlescale",
             "wrdata coarse_sweep.txt v(vc)",
             ".endc",
             ".end"]
    return "\n".join(lines)


def oscillator_deck(corner, code, fine_codes, wave_file, window, step, held, settle=SETTLE):
    vdd = corner["vdd"]
    fine_lines, windows, stop = fine_sources(vdd, fine_codes, window, settle)
    netlist = corner["netlist"]
    ring = " ".join(f"v({spice.dco_node(netlist, 'xcore.' + node)})={level}"
                    for node, level in zip(RING, (0.6, 0.6, 1.0, 0.1, 1.0, 0.1)))
    codes = f"codes {code[0][1]} to {code[-1][1]}" if isinstance(code, list) else f"code {code}"
    title = f"* osc: oscillator at coarse {codes}" + ("" if held is None else ", vc from the DAC's operating point")
    lines = [title, spice.preamble(corner, stdcells=True), f"Vcore vdd_core 0 {vdd}", f"Vsupply vdd 0 {vdd}"]
    # held None puts the transistor DAC in, for a check of the stand-in against it, and a list of (start_s, code)
    # for code steps the stand-in through its codes
    lines += fine_lines + [""]
    if held is None:
        lines += coarse_sources(vdd, code)
    else:
        lines += coarse.held_lines(held, code if isinstance(code, list) else [(0.0, code)], ground="0")[0]
    lines += [
        "",
        "* BLOCKS",
        "Xbias vdd 0 ibias bias",
        "Xdco vdd_core 0 vc ibias f8 f7 f6 f5 f4 f3 f2 f1 f0 ckv ckvb dco",
        "",
    ]
    lines += osc.CKV_LOADS
    lines += [
        "",
        "",
        "* START",
        "* The ring is released from one of its own running states, because from the",
        "* symmetric operating point it would start only on numerical noise.",
        f".ic {ring}",
        f".tran 5p {stop:.4e} 0 {step:.2e}",
        ".control",
        "set wr_singlescale",
        "run",
        f"wrdata {wave_file} v(ckv) i(Vcore) v(vc) v({spice.dco_vt(netlist)})",
        ".endc",
        ".end",
    ]
    return "\n".join(lines), windows


# MEASUREMENT

def measure_coarse(corner, folder):
    spice.run(coarse_deck(corner), folder, "coarse_sweep", minutes=10)
    data = spice.read_wrdata(Path(folder) / "coarse_sweep.txt", ["vc"])
    return coarse.hold_levels(data["time"], data["vc"], 128)


# The first segment after the release is left out, because the AC-coupled buffers
# are still settling from the .ic state and bias its frequency by about 2 %.
def measure_band(corner, folder, code, fine_codes, name, window, step, held, warm_up=WARM_UP, settle=SETTLE):
    wave_file = f"{name}.txt"
    deck, windows = oscillator_deck(corner, code, [warm_up] + fine_codes, wave_file, window, step, held, settle)
    spice.run(deck, folder, name, minutes=10)
    data = spice.read_wrdata(Path(folder) / wave_file, ["ckv", "current", "vc", "vt"])
    windows = windows[1:]
    frequencies = osc.segment_frequencies(data["time"], data["ckv"], windows, corner["vdd"] / 2)
    powers = [-corner["vdd"] * osc.window_mean(data["time"], data["current"], *window) for window in windows]
    vc = [osc.window_mean(data["time"], data["vc"], *window) for window in windows]
    vt = [osc.window_mean(data["time"], data["vt"], *window) for window in windows]
    return dict(zip(fine_codes, frequencies)), dict(zip(fine_codes, powers)), float(np.mean(vc)), dict(zip(fine_codes, vt))


def held_codes(corner, folder, held, codes, note):
    extra = [code for code in codes if code not in held]
    if extra:
        found = coarse.held_outputs(corner, folder, extra, "coarse_held_stretch", spice.preamble(corner))
        note_held(note, found)
        held = held | found
    return held


def measure_stretch(corner, folder, held, stretch, bands, note):
    """Band centres at consecutive codes, from one run for each fine end that holds its fine code and steps the
    coarse code on the DAC's stand-in. Window and time step come from the measured bands on either side."""
    below = max([code for code in bands if code <= stretch[0]], default=min(bands))
    above = min([code for code in bands if code >= stretch[-1]], default=max(bands))
    slowest = min(bands[code][0][511] for code in (below, above))
    fastest = max(bands[code][0][0] for code in (below, above))
    window = STRETCH_PERIODS / slowest
    step = 1 / (STRETCH_STEPS_PER_PERIOD * MARGIN * fastest)
    hold = STRETCH_SETTLE + window
    played = [stretch[0]] + stretch
    schedule = [(0.0 if index == 0 else START + index * hold, code) for index, code in enumerate(played)]
    ends = {}
    for fine in FINE_ENDS:
        name = f"stretch_{fine}"
        deck, windows = oscillator_deck(corner, schedule, [fine] * len(played), f"{name}.txt", window, step, held,
                                        settle=STRETCH_SETTLE)
        spice.run(deck, folder, name, minutes=10)
        data = spice.read_wrdata(Path(folder) / f"{name}.txt", ["ckv", "current", "vc", "vt"])
        ends[fine] = osc.segment_frequencies(data["time"], data["ckv"], windows[1:], corner["vdd"] / 2)
    note(f"coarse  f_fine0_GHz  f_fine511_GHz (measured, each fine end held through one run over codes"
         f" {stretch[0]} to {stretch[-1]}, {window * 1e9:.1f} ns a code after {STRETCH_SETTLE * 1e9:g} ns)")
    for index, code in enumerate(stretch):
        note(f"{code:6d}  {ends[0][index] / 1e9:.6f}  {ends[511][index] / 1e9:.6f}")
    return 0.5 * (ends[0] + ends[511])


def note_band(note, code, band):
    frequency, power, vc, vt = band
    note(f"{code:6d}  {vc:.4f}  {frequency[0] / 1e9:.4f}  {frequency[511] / 1e9:.4f}"
         f"  {vt[0]:.4f}  {vt[511]:.4f}  {power[0] * 1e3:.3f}")


def note_held(note, held):
    note("coarse  vc_V  r_inner_ohm  c_inner_fF  r_outer_ohm  c_outer_fF  misfit (DAC operating point and fit)")
    for code, out in sorted(held.items()):
        note(f"{code:6d}  {out['vc']:.5f}  {out['r_inner']:.0f}  {out['c_inner'] * 1e15:.0f}  {out['r_outer']:.0f}"
             f"  {out['c_outer'] * 1e15:.0f}  {out['misfit']:.2f}")


def main():
    corner = spice.environment()
    folder = Path(corner["dir"]) / "osc"
    log = open(Path(corner["dir"]) / "osc.log", "w")

    def note(text):
        log.write(text + "\n")
        log.flush()

    note(f"corner {corner['corner']}, {corner['vdd']} V, {corner['temp']} C, dco {spice.dco_view(corner['netlist'])}, "
         "power of the dco with its fine DAC")
    all_vc = measure_coarse(corner, folder)
    note("code  vc_V (coarse DAC alone, end of each hold of a staircase)")
    for code, value in enumerate(all_vc):
        note(f"{code:4d}  {value:.4f}")

    # STAND-IN FOR THE DAC
    held = coarse.held_outputs(corner, folder, COARSE_MEASURED, "coarse_held", spice.preamble(corner))
    note("vc in every oscillator run comes from the coarse DAC's operating point: the DAC's own output at the run's"
         " code, behind two RC sections fitted to its output impedance (1 MHz to 10 GHz)")
    note_held(note, held)

    # MEASURED BANDS
    bands = {}
    note("coarse  vc_V  f_fine0_GHz  f_fine511_GHz  vt_fine0_V  vt_fine511_V  power_fine0_mW (measured)")
    window, step = FIRST_WINDOW, FIRST_STEP
    for code in COARSE_MEASURED:
        bands[code] = measure_band(corner, folder, code, FINE_ENDS, f"band_{code}", window, step, held)
        note_band(note, code, bands[code])
        window, step = timing_after(bands[code][0][0], bands[code][0][511])

    measured = sorted(bands)
    fast = [bands[code][0][0] for code in measured]
    slow = [bands[code][0][511] for code in measured]
    middle = [0.5 * (bands[code][0][0] + bands[code][0][511]) for code in measured]
    vc_measured = [all_vc[code] for code in measured]

    # BAND TABLE
    table_fast, table_slow = osc.band_table(vc_measured, fast, slow, all_vc)
    figures = osc.band_figures(table_fast, table_slow)
    note("code  f_fine0_GHz  f_fine511_GHz  fine_range_pct (interpolated on the measured f(vc) curves)")
    for code in range(128):
        centre = 0.5 * (table_fast[code] + table_slow[code])
        note(f"{code:4d}  {table_fast[code] / 1e9:.4f}  {table_slow[code] / 1e9:.4f}"
             f"  {100 * (table_fast[code] - table_slow[code]) / centre:.2f}")
    note(f"least overlap at band {figures['overlap_band']}, largest step to range at band {figures['step_band']},"
         f" {figures['falling_steps']} adjacent pairs whose centre does not rise (left out of both figures)")

    # STEP UNIFORMITY
    vc_step, vc_at = osc.worst_step(all_vc)
    note(f"worst vc step against its neighbours {vc_step:+.3f} % (codes {vc_at} to {vc_at + 1}, staircase)")
    centres = osc.band_centres(vc_measured, fast, slow, all_vc)
    band_step, band_at, left_out = osc.worst_rising_step(centres)
    note(f"worst band step against its neighbours on the spline {band_step:+.3f} % (codes {band_at} to {band_at + 1},"
         f" band centres on a cubic spline of the {len(bands)} measured centres against each code's vc;"
         f" {left_out} steps that do not rise with both neighbours left out)")
    if abs(band_step) > REFINE_ABOVE_PCT:
        stretch = osc.codes_around(band_at, [], *REFINE_REACH)
        centre_run = measure_stretch(corner, folder, held_codes(corner, folder, held, stretch, note), stretch, bands, note)
        measured_step, measured_at, measured_out = osc.worst_rising_step(centre_run)
        judged = range(stretch[0] + 1, stretch[-1] - 1)
        outside, outside_at, _ = osc.worst_rising_step(centres, skip=judged)
        note(f"worst band step against its neighbours on the codes {stretch[0]} to {stretch[-1]} as measured"
             f" {measured_step:+.3f} % (codes {stretch[0] + measured_at} to {stretch[0] + measured_at + 1};"
             f" {measured_out} steps that do not rise with both neighbours left out), and elsewhere on the spline"
             f" {outside:+.3f} % (codes {outside_at} to {outside_at + 1})")
        band_step = max(measured_step, outside, key=abs)

    # FINE GAIN NEAR 1 GHZ
    index = int(np.argmin(np.abs(np.array(middle) - 1e9)))
    nearest = COARSE_MEASURED[index]
    window, step = timing_after(fast[index] / MARGIN, slow[index])
    # vt creeps for some ns after a code step, and a 1.5 ns wait misreads a 64-code step by 10 % or more,
    # so the grid starts settled at its first code and waits 6 ns before each window.
    frequency, power, vc, vt = measure_band(corner, folder, nearest, FINE_GRID, "fine_grid", window, step, held,
                                            warm_up=FINE_GRID[0], settle=LAW_SETTLE)
    note(f"fine grid at coarse {nearest} (measured): code f_GHz vt_V")
    for code in FINE_GRID:
        note(f"{code:4d}  {frequency[code] / 1e9:.6f}  {vt[code]:.4f}")
    lsb = osc.fine_lsb(FINE_GRID, [frequency[code] for code in FINE_GRID])
    note("fine_lsb_khz is the largest mean step per code between neighbouring codes of that grid")
    starts, gains = osc.local_fine_gains(FINE_GRID, [frequency[code] for code in FINE_GRID], *LAW_WINDOW)
    spread = osc.fine_spread(FINE_GRID, [frequency[code] for code in FINE_GRID], *LAW_WINDOW)
    note("from_code  local_gain_khz_per_code")
    for code, gain in zip(starts, gains):
        note(f"{int(code):9d}  {gain / 1e3:.1f}")
    used = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    note(f"cpu seconds {sum(usage.ru_utime + usage.ru_stime for usage in used):.1f} (bench and ngspice)")

    print("vc in every oscillator run from the coarse DAC's operating point at its code, behind its fitted output"
          " impedance")
    print(f"f_low_ghz = {min(slow) / 1e9:.4f}")
    print(f"f_high_ghz = {max(fast) / 1e9:.4f}")
    print(f"overlap_pct = {figures['overlap_pct']:.1f}")
    print(f"step_to_range = {figures['step_to_range']:.3f}")
    print(f"fine_lsb_khz = {lsb / 1e3:.1f}")
    print(f"fine_spread = {spread:.3f}")
    print(f"power_mw = {power[256] * 1e3:.3f}")
    print(f"falling_steps = {figures['falling_steps']}")
    print(f"vc_step_pct = {abs(vc_step):.3f}")
    print(f"band_step_pct = {abs(band_step):.3f}")
    print(cpu.minutes_line())


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasurementError, OSError, ValueError) as error:
        print(f"osc bench failed: {error}", file=sys.stderr)
        sys.exit(1)

import sys
from pathlib import Path

import numpy as np

from baftune import cpu, spice, tdc
from baftune.edges import MeasurementError, counts_between, crossings
from model import logic

PERIOD = 20e-9                                    # reference period, 50 MHz
RATIO = 20                                        # sel5 = 1
HIGH = 8e-9                                       # fdiv is high for 8 of the 20 ckv cycles
CKV_PERIOD = 1e-9
LONGEST_PERIOD = 1.25e-9                          # 0.80 GHz, N = 16
FINE = [-90e-12, -56e-12, -44e-12, 1e-12, 45e-12]  # fdiv minus fref at the pins, across the zero
LATE = 4e-9                                       # past the end of the line at every corner
EDGE = 40e-12
RISE = 2e-9                                       # fref rises with the supplies
QUIET = 20e-9                                     # fref held high while the divider settles
PHASE_HIGH = 9.3e-9                               # covers the hold after ckr at ss
SNAPSHOT_DELAY = 11.8e-9                          # period-mode fref after each phase-mode one
SNAPSHOT_HIGH = 5e-9
LOAD = "8f"                                       # flip-flop input and 20 um of wire
OUTPUTS = [f"q{k}" for k in range(63, -1, -1)] + ["up", "dn", "ckr"]
TAPS = [f"t{2 * k}" for k in range(33)]


def pwl(pulses, vdd):
    points = ["0 0"]
    for edge, high in pulses:
        points.append(f"{edge - EDGE:.6e} 0 {edge:.6e} {vdd}")
        points.append(f"{edge + high - EDGE:.6e} {vdd} {edge + high:.6e} 0")
    return f"pwl({' '.join(points)} 1 0)"


def sources(corner, pulses, modes=()):
    vdd = corner["vdd"]
    lines = [
        f"Vtdc vdd_tdc 0 pwl(0 0 2n {vdd})",
        f"Vdiv vdd_div 0 pwl(0 0 2n {vdd})",
        f"Vdrive vdrive 0 pwl(0 0 2n {vdd})",
        f"Vckv ckv_source 0 pulse(0 {vdd} 3n 30p 30p {CKV_PERIOD / 2 - 30e-12:.4e} {CKV_PERIOD:.4e})",
        "Rckv ckv_source ckv_in 200",
        "Xckv_driver ckv ckv_in vdrive 0 sg13g2_buf_4",
        "Cckv ckv 0 10f                               $ wire from the DCO",
        f"Vsel select 0 pwl(0 0 2n {vdd})",
        "Rsel select sel5 1k",
        f"Vref ref_source 0 {pwl(pulses, vdd)}",
        "Rref ref_source ref_in 200",
        "Xref_driver fref ref_in vdrive 0 sg13g2_buf_4",
        "Cfref fref 0 15f                             $ wire from the reference pad",
        f"Vmode mode_source 0 {pwl(modes, vdd)}",
        "Rmode mode_source mode 1k",
        "Xdivider vdd_div 0 ckv sel5 ck4 fdiv divider",
        "Xcounter count count_n ck4 count_n vdrive vdrive 0 sg13g2_dfrbp_1",
        "Cck4 ck4 0 40f                               $ wire to the logic",
        "Cfdiv fdiv 0 30f                             $ wire to the TDC",
    ]
    return "\n".join(lines)


def driver_run(corner, folder):
    """Delay of the fref driver into the TDC's fref input cells."""
    probes = [10e-9 + k * PERIOD for k in range(2)]
    deck = "\n".join([
        "TDC bench, reference driver",
        spice.preamble(corner, stdcells=True, extra=["divider.sp"]),
        sources(corner, [(edge, PERIOD / 2) for edge in probes]),
        "Xreference_load reference_load fref vdrive 0 sg13g2_buf_2",
        f".tran 20p {probes[-1] + PERIOD:.4e}",
        ".control", "run", "set wr_singlescale",
        "wrdata driver.txt v(fref) v(ref_source)", "quit", ".endc", ".end"])
    spice.run(deck, folder, "driver", minutes=10)
    wave = spice.read_wrdata(folder / "driver.txt", ["fref", "source"])
    fref = crossings(wave["time"], wave["fref"], corner["vdd"] / 2)
    source = crossings(wave["time"], wave["source"], corner["vdd"] / 2)
    if fref.size != len(probes) or source.size != len(probes):
        raise MeasurementError(f"driver run gave {fref.size} fref edges, programmed {len(probes)}")
    return float(np.mean(fref - source))


def main_deck(corner, pulses, modes, stop):
    probes = [f"v({name})" for name in OUTPUTS] + [f"v(xtdc.{name})" for name in TAPS]
    return "\n".join([
        "TDC bench, sweep of the fdiv offset across the line and period mode",
        spice.preamble(corner, stdcells=True, extra=["divider.sp"]),
        sources(corner, pulses, modes),
        f"Xtdc vdd_tdc 0 fref fdiv ckv mode {' '.join(OUTPUTS)} tdc",
        *[f"C{name} {name} 0 {LOAD}" for name in OUTPUTS],
        f".tran 20p {stop:.4e}",
        ".control", "run", "set wr_singlescale",
        "wrdata main.txt v(ckv) v(fref) v(fdiv) " + " ".join(probes) + " i(vtdc)",
        "quit", ".endc", ".end"])


def run_main(corner, folder, pulses, modes=(), stop=QUIET):
    spice.run(main_deck(corner, pulses, modes, stop), folder, "main", minutes=20)
    return spice.read_wrdata(folder / "main.txt", ["ckv", "fref", "fdiv"] + OUTPUTS + TAPS + ["current"])


def analyse_phase(wave, vdd, fref, offsets):
    """Code, sign and decoded error of every phase-mode cycle, and the tap delay near the zero."""
    time = wave["time"]
    fdiv = crossings(time, wave["fdiv"], vdd / 2)
    ckr = crossings(time, wave["ckr"], vdd / 2)
    levels = [wave[f"q{j}"] for j in range(64)] + [wave["up"], wave["dn"]]

    cycles = []
    for k, reference in enumerate(fref):
        later = ckr[ckr > reference]
        if later.size == 0 or later[0] - reference > PERIOD / 2:
            raise MeasurementError(f"no ckr edge within half a period of fref edge {k}")

        # The outputs must hold from 1 ns before to 2 ns after the ckr edge.
        window = tdc.sample_bits(time, levels, later[0] + np.array([-1e-9, 0.0, 2e-9]), vdd)
        if np.any(window != window[1]):
            raise MeasurementError(f"outputs change within 1 ns before or 2 ns after ckr edge {k}")
        bits, up, dn = window[1][:64], int(window[1][64]), int(window[1][65])

        nearest = fdiv[np.argmin(np.abs(fdiv - reference))]
        edge = bits if bits[0] or not bits[63] else 1 - bits
        cycle = {"offset": offsets[k], "delay": nearest - reference, "code": tdc.thermometer_count(bits),
                 "bubbles": tdc.bubbles(edge), "up": up, "dn": dn, "error": tdc.tap_error(bits, up, dn),
                 "first": int(bits[0]), "last": int(bits[63]), "ckr": later[0] - reference}

        # Even taps fall as the rising edge of fdiv passes.
        passes = []
        for name in TAPS:
            falls = crossings(time, wave[name], vdd / 2, rising=False)
            falls = falls[(falls > nearest) & (falls < nearest + 4e-9)]
            passes.append(falls[0] if falls.size else np.nan)
        cycle["passes"] = np.array(passes)
        cycles.append(cycle)
        print(f"phase cycle {k}: fdiv - fref = {1e12 * cycle['delay']:.1f} ps, code {cycle['code']}, "
              f"q0 {cycle['first']}, q63 {cycle['last']}, up {up}, dn {dn}, error {cycle['error']}", file=sys.stderr)
    return cycles


def analyse_period(wave, vdd, fref):
    """Snapshots (q, up, dn) of the period-mode cycles, read while fref is still high."""
    time = wave["time"]
    levels = [wave[f"q{j}"] for j in range(64)] + [wave["up"], wave["dn"]]
    snapshots = []
    for k, reference in enumerate(fref):
        window = tdc.sample_bits(time, levels, reference + np.array([3e-9, 3.9e-9, 4.8e-9]), vdd)
        if np.any(window != window[1]):
            raise MeasurementError(f"outputs change between 3 and 4.8 ns after period-mode fref edge {k}")
        bits = window[1]
        snapshots.append((bits[:64], int(bits[64]), int(bits[65])))
        print(f"period snapshot {k}: q0 to q63 {''.join(map(str, bits[:64]))}, (high valid, high, low valid, low) "
              f"{logic.intervals(as_word(bits[:64]))}", file=sys.stderr)
    return snapshots


def as_word(bits):
    return sum(int(bit) << k for k, bit in enumerate(bits))


def main():
    corner = spice.environment()
    folder = Path(corner["dir"]) / "tdc_bench"
    half = corner["vdd"] / 2
    driver_delay = driver_run(corner, folder)

    # DIVIDER PHASE
    # The divider settles into a phase set by its power-up, which can change with any detail of the
    # deck. The first run is the main deck up to the end of the quiet start, so the sweep that follows
    # with the same start sees the same phase. A sweep that still lands off by whole ckv cycles is run
    # once more. fref is held high during the quiet start, which keeps the fdiv flip-flop of the phase
    # detector cleared, so the first cycle of the sweep reads its sign as every later one does.
    wave = run_main(corner, folder, [(RISE, 0.5)])
    rises = crossings(wave["time"], wave["fdiv"], half)
    if rises.size == 0:
        raise MeasurementError(f"no rising fdiv edge in the first {QUIET:.0e} s")

    # SWEEP
    # The sweep starts past the late end of the line and ends with the falling edge of fdiv at the
    # zero. After every phase-mode cycle but the second, a period-mode snapshot is taken while fref
    # would be low, at six phases 1/6 of a ckv period apart, as if ckv ran 1/6 of a period a cycle
    # off 20 times fref. Each snapshot starts from reset sense amplifiers, so its place in the sweep
    # does not enter its code, and squeezing it in saves six reference cycles of run time. The sense
    # amplifiers need about 2.5 ns of fref low at ss, so the latest phases go where the next cycle
    # comes late. The second cycle has no snapshot, so that it holds the supply current of phase
    # mode alone.
    offsets = [LATE] + FINE + [-HIGH]
    targets = rises[-1] + PERIOD * np.arange(1, len(offsets) + 1)
    followed = [0, 2, 3, 4, 5, 6]
    whole = CKV_PERIOD * np.round(-np.array(offsets)[followed] / CKV_PERIOD)
    order = np.array([3, 0, 1, 2, 4, 5])
    walk = CKV_PERIOD * order / len(followed)
    snapshot_targets = targets[followed] + whole + SNAPSHOT_DELAY + walk
    shift = -driver_delay
    for attempt in range(2):
        fref_edges = targets - np.array(offsets) + shift
        snapshot_edges = snapshot_targets + shift
        pulses = [(RISE, fref_edges[0] - PERIOD / 2 - RISE)] + [(edge, PHASE_HIGH) for edge in fref_edges]
        pulses += [(edge, SNAPSHOT_HIGH) for edge in snapshot_edges]
        pulses.sort()
        modes = [(edge - 1.8e-9, 2e-9 + SNAPSHOT_HIGH) for edge in snapshot_edges]
        wave = run_main(corner, folder, pulses, modes, snapshot_edges[-1] + SNAPSHOT_HIGH)
        fdiv = crossings(wave["time"], wave["fdiv"], half)
        ratios = counts_between(crossings(wave["time"], wave["ckv"], half), fdiv[1:])
        ratio = int(ratios[0]) if np.all(ratios == ratios[0]) else -1
        if ratio != RATIO:
            print(f"divide_ratio = {ratio}")
            print(f"the divider gives {sorted(set(ratios.tolist()))} ckv cycles, not {RATIO}, with sel5 = 1",
                  file=sys.stderr)
            return 1
        fref = crossings(wave["time"], wave["fref"], half)
        fref = fref[fref > RISE + 1e-9]
        if fref.size != len(offsets) + len(followed):
            raise MeasurementError(f"{fref.size} fref edges at the pin, {len(offsets) + len(followed)} programmed")
        phase_fref = np.array([fref[np.argmin(np.abs(fref - edge))] for edge in fref_edges])
        snapshot_fref = np.array([fref[np.argmin(np.abs(fref - edge))] for edge in snapshot_edges])
        landed = np.array([fdiv[np.argmin(np.abs(fdiv - edge))] - edge for edge in phase_fref])
        moved = float(np.median(landed - np.array(offsets)))
        if abs(moved) < 50e-12:
            break
        print(f"the divider phase moved by {1e9 * moved:.3f} ns, sweep run again", file=sys.stderr)
        shift += moved
    else:
        raise MeasurementError("the divider phase moved in both runs")
    print(f"divide_ratio = {ratio}")

    # PHASE MODE
    cycles = analyse_phase(wave, corner["vdd"], phase_fref, offsets)
    fine = [cycle for cycle in cycles if cycle["offset"] in FINE]
    tap = float(np.mean([tdc.line_tap(cycle["passes"], 24, 40) for cycle in fine]))
    tap_line = float(np.mean([tdc.line_tap(cycle["passes"], 2, 62) for cycle in fine]))
    delays = [cycle["delay"] for cycle in fine]
    codes = [cycle["code"] for cycle in fine]
    zero = tdc.zero_at_tap(delays, codes, tap)
    _, slope = tdc.zero_crossing(np.array(delays), codes)
    print(f"tap delay from a free fit of the codes: {1e12 * tdc.tap_delay(slope):.2f} ps", file=sys.stderr)

    change, gap = tdc.sign_change([cycle["delay"] for cycle in cycles], [cycle["dn"] for cycle in cycles])
    if gap > 2 * tap:
        # Outside the fine sweep only a bracket is known, so its end farther from the zero is taken.
        print(f"the sign changes between {1e12 * (change - gap):.0f} and {1e12 * (change + gap):.0f} ps",
              file=sys.stderr)
        change = max(change - gap, change + gap, key=lambda end: abs(end - zero))
    falling = cycles[-1]
    if (falling["first"], falling["last"]) != (0, 1):
        raise MeasurementError("the cycle meant to hold the falling edge of fdiv in the line does not")
    errors = [cycle["error"] for cycle in cycles]
    sign_ok = tdc.signs_agree([cycle["delay"] for cycle in cycles], errors, zero, tap)

    time = wave["time"]
    inside = (time > phase_fref[1]) & (time < phase_fref[2])
    current = -np.trapezoid(wave["current"][inside], time[inside]) / np.ptp(time[inside])

    # PERIOD MODE
    snapshots = analyse_period(wave, corner["vdd"], snapshot_fref[np.argsort(order)])
    value, valid = logic.taps_per_period(tdc.snapshot_stream(snapshots))
    whole = [logic.intervals(as_word(q)) for q, _, _ in snapshots]

    print(f"offset_ps = {abs(1e12 * zero):.2f}")
    print(f"zero_ps = {1e12 * zero:.2f}")
    print(f"tap_ps = {1e12 * tap:.2f}")
    print(f"tap_line_ps = {1e12 * tap_line:.2f}")
    print(f"span_ns = {64e9 * tap:.3f}")
    print(f"span_share = {64 * tap / LONGEST_PERIOD:.3f}")
    print(f"sign_change_ps = {1e12 * change:.1f}")
    print(f"sign_change_taps = {(zero - change) / tap:.2f}")
    print(f"sign_step_taps = {2 * gap / tap:.2f}")
    print(f"sign_ok = {int(sign_ok)}")
    print(f"period_valid = {int(valid)}")
    if valid:
        print(f"period_taps = {value / 16:.3f}")
        print(f"period_error_pct = {tdc.period_error(value, tap, CKV_PERIOD):.2f}")
    print(f"period_snapshots = {sum(1 for high_valid, _, low_valid, _ in whole if high_valid or low_valid)}")
    print(f"ckr_delay_ns = {1e9 * tdc.worst([cycle['ckr'] for cycle in cycles], key=lambda value: -value):.3f}")
    print(f"bubbles = {max(cycle['bubbles'] for cycle in cycles)}")
    print(f"power_uw = {1e6 * corner['vdd'] * current:.1f}")
    return 0


if __name__ == "__main__":
    try:
        status = main()
    except (spice.SimulationError, MeasurementError) as error:
        print(f"tdc bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    print(cpu.minutes_line())
    sys.exit(status)

import sys
from pathlib import Path

import numpy as np

from baftune import spice, tdc
from baftune.edges import MeasurementError, counts_between, crossings

PERIOD = 20e-9                                    # reference period, 50 MHz
RATIO = 20                                        # sel5 = 1
SWEEP = np.arange(-150e-12, 151e-12, 75e-12)      # fdiv minus fref at the pins
BEYOND = [4e-9, -4e-9]                            # past either end of the line at every corner
EDGE = 40e-12
QUIET = 45e-9                                     # fref held low while the divider settles
LOAD = "8f"                                       # flip-flop input and 20 um of wire
OUTPUTS = [f"q{k}" for k in range(63, -1, -1)] + ["up", "dn", "ckr"]


def sources(corner, fref_edges):
    vdd = corner["vdd"]
    points = ["0 0"]
    for edge in fref_edges:
        points.append(f"{edge - EDGE:.6e} 0 {edge:.6e} {vdd}")
        points.append(f"{edge + PERIOD / 2 - EDGE:.6e} {vdd} {edge + PERIOD / 2:.6e} 0")
    points.append("1 0")
    lines = [
        f"Vtdc vdd_tdc 0 pwl(0 0 2n {vdd})",
        f"Vdiv vdd_div 0 pwl(0 0 2n {vdd})",
        f"Vdrive vdrive 0 pwl(0 0 2n {vdd})",
        f"Vckv ckv_source 0 pulse(0 {vdd} 3n 30p 30p {0.5e-9 - 30e-12:.4e} 1n)",
        "Rckv ckv_source ckv_in 200",
        "Xckv_driver ckv ckv_in vdrive 0 sg13g2_buf_4",
        "Cckv ckv 0 10f                               $ wire from the DCO",
        f"Vsel select 0 pwl(0 0 2n {vdd})",
        "Rsel select sel5 1k",
        f"Vref ref_source 0 pwl({' '.join(points)})",
        "Rref ref_source ref_in 200",
        "Xref_driver fref ref_in vdrive 0 sg13g2_buf_4",
        "Cfref fref 0 15f                             $ wire from the reference pad",
        "Rmode mode 0 1k",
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
        sources(corner, probes),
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


def main_deck(corner, fref_edges, stop):
    return "\n".join([
        "TDC bench, sweep of the fdiv offset across the zero",
        spice.preamble(corner, stdcells=True, extra=["divider.sp"]),
        sources(corner, fref_edges),
        f"Xtdc vdd_tdc 0 fref fdiv ckv mode {' '.join(OUTPUTS)} tdc",
        *[f"C{name} {name} 0 {LOAD}" for name in OUTPUTS],
        f".tran 20p {stop:.4e}",
        ".control", "run", "set wr_singlescale",
        "wrdata main.txt v(ckv) v(fref) v(fdiv) " + " ".join(f"v({name})" for name in OUTPUTS) + " i(vtdc)",
        "quit", ".endc", ".end"])


def run_main(corner, folder, fref_edges, stop):
    spice.run(main_deck(corner, fref_edges, stop), folder, "main", minutes=20)
    return spice.read_wrdata(folder / "main.txt", ["ckv", "fref", "fdiv"] + OUTPUTS + ["current"])


def analyse(wave, vdd, offsets):
    """Code, zero, tap delay, ckr delay and sign of every cycle from the main run's waveforms."""
    time = wave["time"]
    fref = crossings(time, wave["fref"], vdd / 2)
    fdiv = crossings(time, wave["fdiv"], vdd / 2)
    ckr = crossings(time, wave["ckr"], vdd / 2)
    if fref.size != len(offsets):
        raise MeasurementError(f"{fref.size} fref edges at the pin, programmed {len(offsets)}")
    levels = [wave[f"q{j}"] for j in range(64)] + [wave["up"], wave["dn"]]

    delays, codes, ckr_delays, bubbles, signs = [], [], [], [], []
    for k, reference in enumerate(fref):
        later = ckr[ckr > reference]
        if later.size == 0 or later[0] - reference > PERIOD / 2:
            raise MeasurementError(f"no ckr edge within half a period of fref edge {k}")

        # The outputs must hold from 1 ns before to 2 ns after the ckr edge.
        window = tdc.sample_bits(time, levels, later[0] + np.array([-1e-9, 0.0, 2e-9]), vdd)
        if np.any(window != window[1]):
            raise MeasurementError(f"outputs change within 1 ns before or 2 ns after ckr edge {k}")
        bits = window[1]

        code = tdc.thermometer_count(bits[:64])
        bubbles.append(tdc.bubbles(bits[:64]))
        if k >= len(SWEEP):
            early = offsets[k] < 0
            signs.append(code == (64 if early else 0) and bits[64] == int(not early) and bits[65] == int(early))
            continue
        nearest = fdiv[np.argmin(np.abs(fdiv - reference))]
        delays.append(nearest - reference)
        codes.append(code)
        ckr_delays.append(later[0] - reference)
        print(f"cycle {k}: fdiv - fref = {1e12 * (nearest - reference):.1f} ps, code {code}, up {bits[64]}, dn {bits[65]}",
              file=sys.stderr)

    zero, slope = tdc.zero_crossing(np.array(delays) * 1e12, codes)
    inside = (time > fref[0]) & (time < fref[-1])
    current = -np.trapezoid(wave["current"][inside], time[inside]) / np.ptp(time[inside])
    return {"zero": zero, "tap": tdc.tap_delay(slope), "bubbles": max(bubbles), "sign_ok": all(signs),
            "ckr_delay": tdc.worst(ckr_delays, key=lambda value: -value), "power": vdd * current}


def main():
    corner = spice.environment()
    folder = Path(corner["dir"]) / "tdc_bench"
    half = corner["vdd"] / 2
    driver_delay = driver_run(corner, folder)

    # DIVIDER PHASE
    # The divider settles into a phase set by its power-up, which can change with any detail of the
    # deck. The first run is the main deck with fref held low for 45 ns, long enough for the divider
    # to settle, so the sweep that follows with the same first 45 ns sees the same phase. A sweep
    # that still lands off by whole ckv cycles is run once more.
    wave = run_main(corner, folder, [], QUIET)
    fdiv_edges = crossings(wave["time"], wave["fdiv"], half)
    fdiv_edges = fdiv_edges[fdiv_edges > QUIET - PERIOD]
    if fdiv_edges.size == 0:
        raise MeasurementError(f"no fdiv edge in the last {PERIOD:.0e} s of the first {QUIET:.0e} s")

    # SWEEP
    offsets = list(SWEEP) + BEYOND
    fref_edges = np.array([fdiv_edges[-1] + (k + 1) * PERIOD - offset - driver_delay for k, offset in enumerate(offsets)])
    for attempt in range(2):
        wave = run_main(corner, folder, list(fref_edges), fref_edges[-1] + PERIOD)
        fdiv = crossings(wave["time"], wave["fdiv"], half)
        ratios = counts_between(crossings(wave["time"], wave["ckv"], half), fdiv[1:])
        ratio = int(ratios[0]) if np.all(ratios == ratios[0]) else -1
        if ratio != RATIO:
            print(f"divide_ratio = {ratio}")
            print(f"the divider gives {sorted(set(ratios.tolist()))} ckv cycles, not {RATIO}, with sel5 = 1",
                  file=sys.stderr)
            return 1
        fref = crossings(wave["time"], wave["fref"], half)
        if fref.size != len(offsets):
            raise MeasurementError(f"{fref.size} fref edges at the pin, programmed {len(offsets)}")
        landed = np.array([fdiv[np.argmin(np.abs(fdiv - edge))] - edge for edge in fref])
        shift = float(np.median(landed - np.array(offsets)))
        if abs(shift) < 50e-12:
            break
        print(f"the divider phase moved by {1e9 * shift:.3f} ns, sweep run again", file=sys.stderr)
        fref_edges = fref_edges + shift
    else:
        raise MeasurementError("the divider phase moved in both runs")
    print(f"divide_ratio = {ratio}")
    figures = analyse(wave, corner["vdd"], offsets)

    print(f"offset_ps = {abs(figures['zero']):.2f}")
    print(f"zero_ps = {figures['zero']:.2f}")
    print(f"tap_ps = {figures['tap']:.2f}")
    print(f"span_ns = {64 * figures['tap'] / 1000:.3f}")
    print(f"ckr_delay_ns = {1e9 * figures['ckr_delay']:.3f}")
    print(f"bubbles = {figures['bubbles']}")
    print(f"sign_ok = {int(figures['sign_ok'])}")
    print(f"power_uw = {1e6 * figures['power']:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, MeasurementError) as error:
        print(f"tdc bench failed: {error}", file=sys.stderr)
        sys.exit(1)

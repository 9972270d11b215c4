import sys
from pathlib import Path

import numpy as np

from baftune import spice, tdc
from baftune.edges import MeasurementError, crossings

PERIOD = 20e-9                                    # reference period, 50 MHz
RATIO = 20                                        # sel5 = 1
SETTLE = 2                                        # reference cycles before the sweep
SWEEP = np.arange(-150e-12, 151e-12, 50e-12)      # fdiv minus fref at the pins
BEYOND = [4e-9, -4e-9]                            # past either end of the line at every corner
EDGE = 40e-12
LOAD = "8f"                                       # flip-flop input and 20 um of wire
OUTPUTS = [f"q{k}" for k in range(63, -1, -1)] + ["up", "dn", "ckr"]


def sources(corner, fref_edges):
    vdd = corner["vdd"]
    points = ["0 0"]
    for edge in fref_edges:
        points.append(f"{edge - EDGE:.6e} 0 {edge:.6e} {vdd}")
        points.append(f"{edge + PERIOD / 2 - EDGE:.6e} {vdd} {edge + PERIOD / 2:.6e} 0")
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


def prerun(corner, folder):
    """Rising edges of fdiv at the TDC pin and the delay of the fref driver, with the TDC's input
    cells as the load."""
    probes = [SETTLE * PERIOD + 3e-9 + k * PERIOD for k in range(3)]
    deck = "\n".join([
        "TDC bench, divider and reference driver",
        spice.preamble(corner, stdcells=True, extra=["divider.sp"]),
        sources(corner, probes),
        "Xline_load line_in fdiv ckv mode vdrive 0 sg13g2_mux2_1",
        "Xdown_load qb qb_n fdiv vdrive vdrive vdrive 0 sg13g2_dfrbp_1",
        "Xref_load ref_load fref vdrive 0 sg13g2_buf_1",
        "Xup_load qa fref vdrive vdrive vdrive 0 sg13g2_dfrbpq_1",
        f".tran 20p {probes[-1] + PERIOD:.4e}",
        ".control", "run", "set wr_singlescale",
        "wrdata prerun.txt v(ckv) v(fdiv) v(fref) v(ref_source)", "quit", ".endc", ".end"])
    spice.run(deck, folder, "prerun", minutes=15)
    wave = spice.read_wrdata(folder / "prerun.txt", ["ckv", "fdiv", "fref", "source"])
    half = corner["vdd"] / 2
    fdiv = crossings(wave["time"], wave["fdiv"], half)
    ckv = crossings(wave["time"], wave["ckv"], half)
    fref = crossings(wave["time"], wave["fref"], half)
    source = crossings(wave["time"], wave["source"], half)
    if fdiv.size < SETTLE + 2 or fref.size != len(probes) or source.size != len(probes):
        raise MeasurementError(f"pre-run gave {fdiv.size} fdiv and {fref.size} fref edges")
    ratio = int(np.round(np.median(np.diff(fdiv)) / np.median(np.diff(ckv))))
    return fdiv, float(np.mean(fref - source)), ratio


def main():
    corner = spice.environment()
    folder = Path(corner["dir"]) / "tdc_bench"
    half = corner["vdd"] / 2

    fdiv_edges, driver_delay, ratio = prerun(corner, folder)
    print(f"divide_ratio = {ratio}")
    if ratio != RATIO:
        print(f"the divider gives {ratio}, not {RATIO}, with sel5 = 1", file=sys.stderr)
        return 1

    # REFERENCE EDGES
    period = float(np.median(np.diff(fdiv_edges)))
    first = fdiv_edges[fdiv_edges > 10e-9][0]
    offsets = [0.0] * SETTLE + list(SWEEP) + BEYOND
    targets = [first + k * period for k in range(len(offsets))]
    fref_edges = [target - offset - driver_delay for target, offset in zip(targets, offsets)]

    # MAIN RUN
    qs = " ".join(OUTPUTS)
    deck = "\n".join([
        "TDC bench, sweep of the fdiv offset across the zero",
        spice.preamble(corner, stdcells=True, extra=["divider.sp"]),
        sources(corner, fref_edges),
        f"Xtdc vdd_tdc 0 fref fdiv ckv mode {qs} tdc",
        *[f"C{name} {name} 0 {LOAD}" for name in OUTPUTS],
        f".tran 20p {fref_edges[-1] + PERIOD:.4e}",
        ".control", "run", "set wr_singlescale",
        "wrdata main.txt v(fref) v(fdiv) " + " ".join(f"v({name})" for name in OUTPUTS) + " i(vtdc)",
        "quit", ".endc", ".end"])
    spice.run(deck, folder, "main", minutes=30)
    wave = spice.read_wrdata(folder / "main.txt", ["fref", "fdiv"] + OUTPUTS + ["current"])
    time = wave["time"]

    # EDGES AT THE PINS
    fref = crossings(time, wave["fref"], half)
    fdiv = crossings(time, wave["fdiv"], half)
    ckr = crossings(time, wave["ckr"], half)
    if fref.size != len(offsets):
        raise MeasurementError(f"{fref.size} fref edges at the pin, programmed {len(offsets)}")
    delays, codes, ckr_delays, bubbles, signs = [], [], [], [], []
    for k, reference in enumerate(fref):
        nearest = fdiv[np.argmin(np.abs(fdiv - reference))]
        later = ckr[ckr > reference]
        if later.size == 0 or later[0] - reference > PERIOD / 2:
            raise MeasurementError(f"no ckr edge within half a period of fref edge {k}")
        window = tdc.sample_bits(time, [wave[f"q{j}"] for j in range(64)] + [wave["up"], wave["dn"]],
                                 later[0] + np.array([-1e-9, 0.0, 2e-9]), corner["vdd"])
        if np.any(window != window[1]):
            raise MeasurementError(f"outputs change within 1 ns before or 2 ns after ckr edge {k}")
        bits = window[1]
        if k < SETTLE:
            continue
        ckr_delays.append(later[0] - reference)
        code = tdc.thermometer_count(bits[:64])
        bubbles.append(tdc.bubbles(bits[:64]))
        if k >= SETTLE + len(SWEEP):
            early = offsets[k] < 0
            signs.append(code == (64 if early else 0) and bits[64] == (0 if early else 1)
                         and bits[65] == (1 if early else 0))
            continue
        delays.append(nearest - reference)
        codes.append(code)
        print(f"cycle {k}: fdiv - fref = {1e12 * (nearest - reference):.1f} ps, code {code}", file=sys.stderr)

    zero, slope = tdc.zero_crossing(np.array(delays) * 1e12, codes)
    tap = tdc.tap_delay(slope)
    span = (time > fref[SETTLE]) & (time < fref[-1])
    current = -np.trapezoid(wave["current"][span], time[span]) / np.ptp(time[span])

    print(f"offset_ps = {abs(zero):.2f}")
    print(f"zero_ps = {zero:.2f}")
    print(f"tap_ps = {tap:.2f}")
    print(f"span_ns = {64 * tap / 1000:.3f}")
    print(f"ckr_delay_ns = {1e9 * tdc.worst(ckr_delays, key=lambda value: -value):.3f}")
    print(f"bubbles = {max(bubbles)}")
    print(f"sign_ok = {int(all(signs))}")
    print(f"power_uw = {1e6 * corner['vdd'] * current:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, MeasurementError) as error:
        print(f"tdc bench failed: {error}", file=sys.stderr)
        sys.exit(1)

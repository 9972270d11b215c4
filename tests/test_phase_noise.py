import numpy as np
import pytest

from baftune import edges, spice
from flat_dco import flat_dco
from model import phase_noise as pn

PERIOD = 1.0e-9


def kicked_edges(shift_of_phase, settle_error=0.0, drift=0.0):
    """Rising edges of an ideal oscillator that takes a phase step at each kick of the usual schedule, and the
    same oscillator without kicks. The first cycle after each kick carries an extra error that the extraction
    must leave out, and both runs share a slow drift of the period."""
    starts = pn.kick_schedule(PERIOD)
    centres = starts + pn.KICK_WIDTH / 2
    reference = np.arange(0, centres[-1] + 12 * PERIOD, PERIOD)
    reference = reference + drift * (reference / PERIOD) ** 2
    # each step moves the later edges, so the next kick lands at a phase shifted by the steps before it
    phases, shifts, total = [], [], 0.0
    for centre in centres:
        phases.append(2 * np.pi * ((centre / PERIOD + total / (2 * np.pi)) % 1.0))
        shifts.append(shift_of_phase(phases[-1]))
        total += shifts[-1]
    moved = reference.copy()
    for centre, shift in zip(centres, shifts):
        later = reference > centre
        moved[later] -= shift / (2 * np.pi) * PERIOD
        moved[np.flatnonzero(later)[0]] += settle_error
    return moved, reference, centres, np.array(phases), np.array(shifts)


def shape(theta):
    return 0.01 * np.sin(theta) + 0.003


def test_kick_response_gives_back_the_phase_and_sign_of_each_step():
    found_edges, reference, centres, phases, shifts = kicked_edges(shape, settle_error=30e-12)
    found_phases, found_shifts, period = pn.kick_response(found_edges, reference, centres)
    assert period == pytest.approx(PERIOD, rel=1e-6)
    assert np.allclose(found_phases, phases, atol=1e-6)
    assert np.allclose(found_shifts, shifts, atol=1e-7)
    # an advance (earlier edges) reads positive
    assert found_shifts[np.argmax(shifts)] > 0.012


def test_a_drift_common_to_both_runs_leaves_the_shifts():
    found_edges, reference, centres, _, shifts = kicked_edges(shape, drift=0.01e-12)
    _, found_shifts, _ = pn.kick_response(found_edges, reference, centres)
    assert np.allclose(found_shifts, shifts, rtol=0.01, atol=2e-5)


def test_kick_response_places_a_kick_a_quarter_period_after_an_edge():
    reference = np.arange(40) * PERIOD
    times = reference.copy()
    times[times > 20.25 * PERIOD] += 2e-12
    phases, shifts, _ = pn.kick_response(times, reference, [20.25 * PERIOD])
    assert phases[0] == pytest.approx(np.pi / 2, abs=1e-9)
    assert shifts[0] == pytest.approx(-2 * np.pi * 2e-3, rel=1e-6)


def test_kick_response_fails_without_enough_edges_or_pairs():
    reference = np.arange(40) * PERIOD
    with pytest.raises(edges.MeasurementError):
        pn.kick_response(reference[:6], reference[:6], [2.5 * PERIOD])
    with pytest.raises(edges.MeasurementError):
        pn.kick_response(reference, reference, [38.5 * PERIOD])
    with pytest.raises(edges.MeasurementError):
        pn.kick_response(reference[1:], reference[:-1], [20.5 * PERIOD])


def hajimiri_white(gamma_rms, charge_max, density, offset):
    return 10 * np.log10(gamma_rms ** 2 / charge_max ** 2 * density / (2 * (2 * np.pi * offset) ** 2))


def test_white_source_with_constant_isf_gives_the_textbook_level():
    charge_max, gamma, density = 20e-15, 0.7, 1e-23
    isf = np.full((1, 16), gamma / charge_max)
    white, flicker = pn.combine(isf, np.full((1, 16), density), np.zeros((1, 16)), [-1.0])
    assert flicker == 0
    result = {"groups": {name: {"white": 0.0, "flicker": 0.0} for name in pn.GROUPS}}
    result["groups"]["loads"]["white"] = white
    level = pn.dco_noise(result, 1e6)
    assert level == pytest.approx(hajimiri_white(gamma, charge_max, density, 1e6), abs=0.01)
    # (0.7 / 20 fC)^2 * 1e-23 A^2/Hz / (2 * (2 pi 1 MHz)^2) = 1.55e-10
    assert level == pytest.approx(-98.09, abs=0.05)


def test_sinusoidal_isf_halves_the_white_power_and_only_its_mean_carries_flicker():
    charge_max, density, corner = 20e-15, 1e-23, 1e6
    theta = 2 * np.pi * np.arange(64) / 64
    isf = (np.cos(theta) / charge_max)[None, :]
    white, flicker = pn.combine(isf, np.full((1, 64), density), np.full((1, 64), density * corner), [1.0])
    assert 10 * np.log10(white / 1e12) == pytest.approx(hajimiri_white(np.sqrt(0.5), charge_max, density, 1e6),
                                                        abs=0.01)
    assert flicker == pytest.approx(0, abs=white * 1e-12)

    biased = ((0.3 + np.cos(theta)) / charge_max)[None, :]
    white, flicker = pn.combine(biased, np.full((1, 64), density), np.full((1, 64), density * corner), [1.0])
    # flicker corner = device corner times (dc / rms) squared
    assert flicker / white == pytest.approx(corner * 0.3 ** 2 / (0.3 ** 2 + 0.5), rel=1e-9)


def test_a_source_at_two_nodes_adds_by_its_signs():
    isf = np.array([[1.0], [-1.0]]) * 1e13
    density = np.full((2, 1), 1e-24)
    same, _ = pn.combine(isf, density, density, [-1.0, -1.0])
    opposite, _ = pn.combine(isf, density, density, [-1.0, 1.0])
    assert same == pytest.approx(0, abs=1e-30)
    assert opposite > 0


def test_latch_devices_reach_the_other_output_with_the_opposite_sign():
    outp, outn = pn.RING.index("r2p"), pn.RING.index("r2n")
    assert pn.device_signs("xcore.x2.xn3")[[outn, outp]].tolist() == [-1, 1]
    assert pn.device_signs("xcore.x2.xn4")[[outn, outp]].tolist() == [1, -1]
    assert pn.device_signs("xcore.x2.xn5")[[outn, outp]].tolist() == [-1, -1]
    assert pn.device_signs("xcore.x2.xn1")[[outn, outp]].tolist() == [-1, -1]


RAW = """Title: held
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 3
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tonoise_spectrum\tvoltage-density
\t2\tonoise_n.xcore.x1.xn1.nsg13_lv_nmos\tvoltage-density
Values:
 0\t1.0e+04
\t3.0e-11
\t2.0e-11

 1\t1.0e+09
\t2.0e-12
\t1.0e-12
"""


def test_read_raw_reads_every_vector(tmp_path):
    path = tmp_path / "held.raw"
    path.write_text(RAW)
    data = pn.read_raw(path, ["frequency", "onoise_spectrum", "onoise_n.xcore.x1.xn1.nsg13_lv_nmos"])
    assert data["frequency"].tolist() == [1e4, 1e9]
    assert data["onoise_n.xcore.x1.xn1.nsg13_lv_nmos"].tolist() == [2e-11, 1e-12]


@pytest.mark.parametrize("text", [RAW[: RAW.index("\t1.0e-12")], RAW.replace("2.0e-12", "nan"),
                                  RAW.replace("No. Points: 2", "No. Points: 3"), RAW.replace("Values:", "Value"),
                                  RAW.replace("2.0e-11", "2.0e-11x"), ""])
def test_read_raw_fails_on_garbled_output(tmp_path, text):
    path = tmp_path / "held.raw"
    path.write_text(text)
    with pytest.raises(spice.SimulationError):
        pn.read_raw(path, ["frequency"])


def test_read_raw_fails_on_a_missing_file_or_vector(tmp_path):
    with pytest.raises(spice.SimulationError):
        pn.read_raw(tmp_path / "none.raw", ["frequency"])
    path = tmp_path / "held.raw"
    path.write_text(RAW)
    with pytest.raises(spice.SimulationError):
        pn.read_raw(path, ["onoise_n.xcore.x1.xn2.nsg13_lv_nmos"])


def test_ring_devices_sort_every_transistor_into_its_group():
    netlist = (pn.ROOT / "circuits" / "dco.sp").read_text()
    devices = pn.ring_devices(netlist)
    groups = [group for _, group, _ in devices.values()]
    assert groups.count("primary pair") == 6
    assert groups.count("latch and tail") == 9
    assert groups.count("buffers") == 44
    assert not any(".xdac." in path for path in devices)
    assert devices["xdco.xcore.x3.xp4"][:2] == ("sg13_lv_pmos", "shunts")
    assert pn.noise_vector("xdco.xcore.x3.xp4", "sg13_lv_pmos") == "onoise_n.xdco.xcore.x3.xp4.nsg13_lv_pmos"


def test_the_flat_dco_sorts_like_the_schematic():
    schematic = pn.ring_devices((pn.ROOT / "circuits" / "dco.sp").read_text())
    flat = pn.ring_devices(flat_dco())
    assert len(flat) == len(schematic) == 77
    for path, (model, group, signs) in schematic.items():
        assert flat["xdco." + path[len("xdco."):].replace(".", "_")] == (model, group, signs)


def test_the_flat_dco_sorts_alike_with_drain_and_source_swapped():
    lines = []
    for line in flat_dco().splitlines():
        words = line.split()
        if words and words[-1].startswith(("w=", "l=", "ng=")) and "sg13_lv_" in line:
            words[1], words[3] = words[3], words[1]
        lines.append(" ".join(words))
    swapped = pn.ring_devices("\n".join(lines))
    assert swapped == pn.ring_devices(flat_dco())


def test_a_flat_dco_with_a_ring_node_unnamed_fails():
    with pytest.raises(spice.SimulationError):
        pn.ring_devices(flat_dco().replace("xcore_r2n", "net7"))


def test_tuning_level_follows_the_gain_and_offset():
    tune = {"frequency_hz": [1e3, 1e8], "vt_psd": [1e-16, 1e-16], "vt_gain_hz_per_v": 2e8}
    level = pn.tuning_level(tune, "vt", [1e6])
    assert level[0] == pytest.approx((2e8) ** 2 * 1e-16 / 1e12 / 2)


def fake_corner(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text((pn.ROOT / "circuits" / "dco.sp").read_text())
    return {"header": str(header), "netlist": str(netlist), "vdd": 1.2, "temp": 27.0}


def test_operating_point_fails_when_ngspice_prints_no_levels(tmp_path, monkeypatch):
    monkeypatch.setattr(pn.spice, "run", lambda deck, folder, name, minutes=30: "v(vt) = 0.6\nv(vc) = 0.4\n")
    with pytest.raises(edges.MeasurementError):
        pn.operating_point(fake_corner(tmp_path), tmp_path, 65, 390)


def test_held_noise_fails_without_the_ac_drive_lines(tmp_path, monkeypatch):
    monkeypatch.setattr(pn.spice, "run", lambda deck, folder, name, minutes=30: "drive 0 0 1e-5\n")
    held = {node: np.full(pn.PHASES, 0.6) for node in pn.RING}
    vectors = {"xcore.x1.xn1": pn.noise_vector("xcore.x1.xn1", "sg13_lv_nmos")}
    with pytest.raises(spice.SimulationError):
        pn._held_noise(fake_corner(tmp_path), tmp_path, 65, 390, pn.probe_dco(fake_corner(tmp_path)["netlist"], tmp_path), held, vectors)


def test_estimate_gives_the_groups_and_their_sum_on_one_grid():
    dco = {"carrier_hz": 1e9, "groups": {name: {"white": 1e2 * (index + 1), "flicker": 1e8 * index}
                                         for index, name in enumerate(pn.GROUPS)}}
    tune = {"frequency_hz": [1e3, 1e8], "vt_psd": [1e-14, 1e-16], "vc_psd": [1e-17, 1e-17],
            "vt_gain_hz_per_v": -2.6e8, "vc_gain_hz_per_v": -2.9e9, "fine_step_hz": 55e3}
    noise = pn.estimate(dco, tune)
    assert sorted(noise["dco"]) == sorted(pn.GROUPS)
    linear = sum(10 ** (level / 10) for level in noise["dco"].values())
    assert np.allclose(10 * np.log10(linear), noise["dco_total"])
    assert noise["vt_gain_hz_per_v"] == 2.6e8
    assert noise["vt_psd"][np.argmin(np.abs(noise["offset_hz"] - 1e5))] == pytest.approx(1e-15, rel=1e-6)
    assert noise["flicker_corner_hz"] == pytest.approx(1e8 * 15 / (1e2 * 21))


def test_lsb_step_ignores_one_jump_at_a_carry():
    codes = [224, 232, 240, 248, 256, 264, 272, 280, 288]
    values = [0.3e-3 * code - (9e-3 if code >= 256 else 0.0) for code in codes]
    assert pn._median_slope(codes, values) == pytest.approx(0.3e-3)


def test_tuning_noise_is_split_by_block_without_counting_a_device_twice():
    data = {"frequency": np.array([1e4, 1e6]), "onoise_spectrum": np.array([5e-8, 2e-8]),
            "onoise_n.xbias.xp1.nsg13_lv_pmos": np.array([3e-8, 1e-8]),
            "onoise_n.xbias.xp1.nsg13_lv_pmos_flicker": np.array([2.9e-8, 0.5e-8]),
            "onoise_n.xbias.xr1.nr1": np.array([1e-8, 1e-8]),
            "onoise_n.xdco.x6.nsg13_lv_pmos": np.array([2e-8, 1e-8]),
            "onoise_n.xcoarse.xrtop.nr1_body": np.array([1e-8, 1e-8])}
    found = pn.block_densities(data)
    assert found["bias"] == pytest.approx([10e-16, 2e-16])
    assert found["dco"] == pytest.approx([4e-16, 1e-16])
    assert "coarse DAC" not in found
    assert found["other"] == pytest.approx([11e-16, 1e-16])
    assert sum(found.values()) == pytest.approx(data["onoise_spectrum"] ** 2)


def test_tuning_noise_without_device_vectors_fails():
    with pytest.raises(spice.SimulationError):
        pn.block_densities({"frequency": np.array([1e4]), "onoise_spectrum": np.array([1e-8])})

import math

import numpy as np
import pytest

from model import analysis, jitter

OFFSETS = np.geomspace(1e3, 1e9, 241)
CARRIER = 1e9
TAP = 26e-12
GAIN = 100e3 / 1e9 * 20e-9 / TAP
POINT = dict(kp=0.128 / GAIN, ki=0.002 / GAIN, g=GAIN)


def white_fm(level_at_1mhz):
    return level_at_1mhz - 20 * np.log10(OFFSETS / 1e6)


def noise(vt_gain=2e9):
    return dict(carrier_hz=CARRIER, offset_hz=OFFSETS, dco={"thermal": white_fm(-100.0)},
                vt_psd=np.full(OFFSETS.size, (20e-9) ** 2), vc_psd=np.full(OFFSETS.size, (10e-9) ** 2),
                vt_gain_hz_per_v=vt_gain, vc_gain_hz_per_v=3e9)


# KNOWN ANSWERS

def test_flat_density_integrates_in_closed_form():
    density = jitter.ssb_to_phase(np.full(OFFSETS.size, -100.0))
    expected = math.sqrt(2e-10 * (25e6 - 10e3)) / (2 * math.pi * CARRIER)
    assert jitter.integrated_jitter(OFFSETS, density, CARRIER) == pytest.approx(expected, rel=1e-4)
    assert expected == pytest.approx(11.25e-12, rel=1e-3)


def test_white_fm_density_integrates_in_closed_form():
    density = jitter.ssb_to_phase(white_fm(-100.0))
    expected = math.sqrt(2e-10 * 1e12 * (1 / 10e3 - 1 / 25e6)) / (2 * math.pi * CARRIER)
    assert jitter.integrated_jitter(OFFSETS, density, CARRIER) == pytest.approx(expected, rel=1e-3)


def test_tuning_noise_becomes_phase_noise_through_its_gain():
    density = jitter.tuning_to_phase(OFFSETS, np.full(OFFSETS.size, 1e-16), 1e9)
    assert density[0] == pytest.approx(1e-16 * 1e18 / 1e6)
    assert density[-1] == pytest.approx(1e-16 * 1e18 / 1e18)


def test_free_running_walk_has_the_white_fm_variance():
    density = jitter.ssb_to_phase(white_fm(-100.0))
    walk = jitter.oscillator_walk(OFFSETS, density, CARRIER, 1 << 18, seed=3)
    expected = 1e-10 * 1e12 * 20e-9 / CARRIER ** 2
    assert np.var(walk) == pytest.approx(expected, rel=0.03)


def test_time_domain_loop_agrees_with_the_shaped_density():
    density = jitter.ssb_to_phase(white_fm(-95.0))
    transfer = analysis.jitter_transfer(POINT["kp"], POINT["ki"], POINT["g"])
    shaped = jitter.integrated_jitter(OFFSETS, density * jitter.high_pass(transfer, OFFSETS), CARRIER)
    walk = jitter.oscillator_walk(OFFSETS, density, CARRIER, jitter.RUN_CYCLES, seed=5) / TAP
    run = jitter.loop_run(walk, POINT["kp"], POINT["ki"], POINT["g"], 0.0, 0.0, False, False)
    assert jitter.band_jitter(run * TAP) == pytest.approx(shaped, rel=0.05)


def test_tdc_share_grows_with_the_tap():
    shares = [jitter.point_jitter(POINT, tap, noise(), log=lambda _: None)[1]["tdc"] for tap in (15e-12, 40e-12)]
    assert shares[1] > 2 * shares[0]


def test_total_is_the_root_sum_of_the_shares():
    total, shares = jitter.point_jitter(POINT, TAP, noise(), log=lambda _: None)
    assert set(shares) == {"dco_thermal", "vt", "vc", "tdc", "fine_dac"}
    assert total == pytest.approx(math.sqrt(sum(v ** 2 for v in shares.values())))
    louder, _ = jitter.point_jitter(POINT, TAP, noise(vt_gain=4e9), log=lambda _: None)
    assert louder > total


# WORST OF

def test_worst_jitter_in_either_order():
    low, high = (5e-12, {"a": 5e-12}), (9e-12, {"a": 9e-12})
    assert jitter.worst_jitter([low, high]) is high
    assert jitter.worst_jitter([high, low]) is high


# GARBLED INPUT

def test_reference_noise_rises_by_the_ratio_and_falls_past_the_bandwidth():
    transfer = analysis.jitter_transfer(POINT["kp"], POINT["ki"], POINT["g"])
    offsets = np.array([1e3, 1e6, 20e6])
    level = jitter.reference_at_output(offsets, np.full(3, -140.0), transfer, 20)
    assert level[0] == pytest.approx(-140 + 26.02, abs=0.05)
    assert level[2] < level[0] - 15
    assert jitter.reference_at_output(offsets, np.full(3, -140.0), transfer, 16)[0] == pytest.approx(-115.92,
                                                                                                     abs=0.05)


def test_reference_noise_rejects_a_bad_profile_or_ratio():
    transfer = analysis.jitter_transfer(POINT["kp"], POINT["ki"], POINT["g"])
    with pytest.raises(analysis.FigureError):
        jitter.reference_at_output(np.array([1e4, 1e3]), np.array([-130.0, -120.0]), transfer, 20)
    with pytest.raises(analysis.FigureError):
        jitter.reference_at_output(np.array([1e3, 1e4]), np.array([-120.0, np.nan]), transfer, 20)
    with pytest.raises(analysis.FigureError):
        jitter.reference_at_output(np.array([1e3, 1e4]), np.array([-120.0, -130.0]), transfer, 0)


def test_density_that_misses_the_band_fails():
    short = np.geomspace(1e5, 1e9, 50)
    with pytest.raises(analysis.FigureError, match="band"):
        jitter.integrated_jitter(short, np.full(50, 1e-10), CARRIER)


def test_unordered_or_negative_density_fails():
    with pytest.raises(analysis.FigureError):
        jitter.integrated_jitter(OFFSETS[::-1], np.full(OFFSETS.size, 1e-10), CARRIER)
    with pytest.raises(analysis.FigureError):
        jitter.integrated_jitter(OFFSETS, np.full(OFFSETS.size, -1e-10), CARRIER)
    with pytest.raises(analysis.FigureError):
        jitter.integrated_jitter(OFFSETS, np.full(OFFSETS.size - 1, 1e-10), CARRIER)


def test_missing_noise_field_fails():
    broken = noise()
    del broken["vc_psd"]
    with pytest.raises(analysis.FigureError, match="vc_psd"):
        jitter.point_jitter(POINT, TAP, broken, log=lambda _: None)
    with pytest.raises(analysis.FigureError):
        jitter.figures(None, noise=None)


def test_missing_ratio_fails():
    points = {ratio: [dict(POINT, temperature=27.0, segment=0, fine=100)] for ratio in analysis.RATIOS}

    class Tables:
        tap_s = TAP

    with pytest.raises(analysis.FigureError, match="N = 16"):
        jitter.figures(Tables(), noise={20: noise()}, points=points, log=lambda _: None)


def test_a_total_beside_its_groups_is_not_counted_twice():
    grouped = noise()
    grouped["dco"] = {"primary pair": white_fm(-103.0), "latch and tail": white_fm(-103.0), "total": white_fm(-100.0)}
    _, densities = jitter.sources(grouped)
    assert set(densities) == {"dco_primary_pair", "dco_latch_and_tail", "vt", "vc"}


# TWIN LOOP

def test_quantised_run_agrees_with_the_twin_and_plant():
    from model import logic as twin
    from model.plant import PERIOD, Plant, Tables

    tables = Tables.synthetic(tap_s=40e-12)
    logic = twin.Logic(ratio20=True)
    logic.write(twin.CTRL, twin.RUN | twin.RATIO20 | twin.TRACKER)
    loop = analysis.Loop(logic, Plant(tables, 20, 27.0))
    for _ in range(3000):
        loop.step()
    assert logic.lock

    cycles = 1 << 17
    density = jitter.ssb_to_phase(white_fm(-95.0))
    walk = jitter.oscillator_walk(OFFSETS, density, CARRIER, cycles, seed=3)
    errors = np.empty(cycles)
    for k in range(cycles):
        result = loop.plant.cycle(*loop.held, noise_s=walk[k])
        loop.held = (logic.coarse, logic.fine, logic.tdc_mode)
        logic.step(result["q_word"], result["up"], result["dn"], result["ck4_edges"])
        errors[k] = result["error_s"]
    assert logic.lock
    measured = jitter.band_jitter(errors)

    kp, ki = logic.gains()[analysis.segment_of(logic.fine)]
    g = tables.fine_gain(logic.coarse, logic.fine, 27.0, 20)
    run = jitter.loop_run(walk / tables.tap_s, kp, ki, g, tables.ckr_delay_s / PERIOD, 0.0, True, True)
    linear = jitter.loop_run(walk / tables.tap_s, kp, ki, g, tables.ckr_delay_s / PERIOD, 0.0, False, False)
    assert jitter.band_jitter(run * tables.tap_s) == pytest.approx(measured, rel=0.15)
    assert measured > 1.5 * jitter.band_jitter(linear * tables.tap_s)

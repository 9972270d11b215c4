import numpy as np
import pytest

from model.plant import PERIOD, Plant, PlantError, Tables, TablesError

TAP = 26e-12


def exact(**knobs):
    """Band 64 at fine 256 sits exactly on 1.00 GHz at 27 C."""
    return Tables.synthetic(target_offset=0.0, **knobs)


def run(plant, codes, cycles, mode=0):
    return [plant.cycle(*codes, mode) for _ in range(cycles)]


# TDC CODE
@pytest.mark.parametrize("phase_ps", [-700, -310, -90, 0, 55, 240, 610])
def test_count_is_32_plus_phase_over_tap(phase_ps):
    plant = Plant(exact(), 20, phase_s=phase_ps * 1e-12)
    sample = plant.cycle(64, 256, 0)
    assert sample["q"].sum() == round(32 + phase_ps * 1e-12 / TAP)
    assert sample["error_s"] == pytest.approx(phase_ps * 1e-12, abs=1e-15)


def test_code_is_a_thermometer_with_q0_first():
    q = Plant(exact(), 20, phase_s=200e-12).cycle(64, 256, 0)["q"]
    ones = int(q.sum())
    assert list(q) == [1] * ones + [0] * (64 - ones)
    word = Plant(exact(), 20, phase_s=200e-12).cycle(64, 256, 0)["q_word"]
    assert word == (1 << ones) - 1


@pytest.mark.parametrize("phase_s, ones, up, dn", [(2e-9, 64, 0, 1), (-2e-9, 0, 1, 0)])
def test_saturates_beyond_the_line(phase_s, ones, up, dn):
    sample = Plant(exact(), 20, phase_s=phase_s).cycle(64, 256, 0)
    assert (sample["q"].sum(), sample["up"], sample["dn"]) == (ones, up, dn)


@pytest.mark.parametrize("phase_ps, up, dn", [(100, 0, 1), (-100, 1, 0), (5000, 0, 1), (-5000, 1, 0)])
def test_pfd_sign(phase_ps, up, dn):
    sample = Plant(exact(), 20, phase_s=phase_ps * 1e-12).cycle(64, 256, 0)
    assert (sample["up"], sample["dn"]) == (up, dn)


def test_sign_offset_moves_the_change_of_sides():
    tables = Tables(**{**vars_of(exact()), "sign_taps": 4.0})
    early = Plant(tables, 20, phase_s=2 * TAP).cycle(64, 256, 0)
    assert early["q"].sum() == 34 and (early["up"], early["dn"]) == (1, 0)
    assert Plant(tables, 20, phase_s=6 * TAP).cycle(64, 256, 0)["dn"] == 1


def test_falling_edge_in_the_line_at_ratio_20():
    # fdiv is high for 8 ns of 20, so a loop 8 ns early has its falling edge at the TDC's zero
    sample = Plant(exact(), 20, phase_s=8e-9 + 5 * TAP).cycle(64, 256, 0)
    q = sample["q"]
    assert q[0] == 0 and q[63] == 1
    assert q.sum() == 64 - 37
    assert sample["dn"] == 1


def test_falling_edge_at_ratio_16_comes_half_a_period_early():
    tables = exact(target_hz=0.8e9)
    q = Plant(tables, 16, phase_s=10e-9 + 3 * TAP).cycle(64, 256, 0)["q"]
    assert q[0] == 0 and q[63] == 1


# PERIOD MODE
def test_period_mode_shows_ckv_half_periods():
    q = Plant(exact(), 20, phase_s=0.3e-9).cycle(64, 256, 1)["q"]
    runs = np.diff(np.flatnonzero(np.diff(q.astype(int)) != 0))
    assert runs.size >= 2
    assert np.all(np.abs(runs - 0.5e-9 / TAP) <= 1)


def test_period_mode_duty_cycle():
    tables = Tables(**{**vars_of(exact()), "ckv_duty": 0.3})
    q = Plant(tables, 20, phase_s=0.3e-9).cycle(64, 256, 1)["q"].astype(int)
    edges = np.flatnonzero(np.diff(q) != 0)
    lengths = {int(q[edges[k] + 1]): edges[k + 1] - edges[k] for k in range(edges.size - 1)}
    assert abs(lengths[1] - 0.3e-9 / TAP) <= 1 and abs(lengths[0] - 0.7e-9 / TAP) <= 1


# PHASE WALK
@pytest.mark.parametrize("step", [24, -24])
def test_fine_step_walks_by_the_fine_gain(step):
    tables = exact()
    plant = Plant(tables, 20)
    run(plant, (64, 256), 3)
    before = plant.phase_error_s
    errors = [s["error_s"] for s in run(plant, (64, 256 + step), 6)]
    frequency = tables.frequency(64, 256 + step, 27)
    walk = PERIOD - 20 / frequency
    assert np.diff(errors) == pytest.approx([walk] * 5, rel=1e-6)
    # more fine code, slower, so fdiv comes later
    assert np.sign(walk) == -np.sign(step)
    # the first period runs on the old code until ckr and then settles
    tau = 0.3e-9
    first = walk * (PERIOD - tables.ckr_delay_s - tau) / PERIOD
    assert errors[0] - before == pytest.approx(first, rel=0.005)


def test_walk_in_taps_matches_fine_gain():
    tables = exact()
    plant = Plant(tables, 20)
    run(plant, (64, 256), 2)
    counts = [int(s["q"].sum()) for s in run(plant, (64, 264), 5)]
    taps = 8 * tables.fine_gain(64, 260, 27, 20)
    assert counts[-1] - counts[1] == pytest.approx(-3 * taps, abs=1.0)


def test_coarse_step_settles_with_the_coarse_waveform():
    tables = exact()
    ideal, settling = Plant(tables, 20), Plant(tables, 20)
    run(ideal, (64, 256), 1)
    run(settling, (64, 256), 1)
    settling.cycle(65, 256, 0)
    # a fresh plant on code 65 from the same edge shows no lag
    step = tables.frequency(65, 256, 27) - 1e9
    lag_s = step * 1.6e-9 / tables.frequency(65, 256, 27)
    ideal_error = ideal.phase_error_s + (PERIOD - tables.ckr_delay_s) * step / tables.frequency(65, 256, 27)
    assert ideal_error - settling.phase_error_s == pytest.approx(lag_s, rel=0.02)


def test_ck4_edges_count_the_oscillator_over_four():
    for ratio, target in ((20, 1.0e9), (16, 0.8e9)):
        plant = Plant(exact(target_hz=target), ratio, phase_s=0.37e-9)
        edges = [s["ck4_edges"] for s in run(plant, (64, 256), 32)]
        assert sum(edges) == 32 * ratio // 4


def test_jump_and_scale():
    plant = Plant(exact(), 20)
    run(plant, (64, 256), 2)
    plant.jump(1e-9)
    assert plant.cycle(64, 256, 0)["error_s"] == pytest.approx(1e-9, rel=1e-6)
    plant.scale = 1.001
    errors = [s["error_s"] for s in run(plant, (64, 256), 3)]
    assert errors[2] - errors[1] == pytest.approx(PERIOD - 20 / 1.001e9, rel=1e-6)


# TEMPERATURE
def test_temperature_interpolates_and_moves_per_cycle():
    tables = exact()
    middle = tables.frequency(64, 256, 76)
    assert middle == pytest.approx(0.5 * (tables.frequency(64, 256, 27) + tables.frequency(64, 256, 125)))
    plant = Plant(tables, 20)
    run(plant, (64, 256), 2)
    plant.temperature = 28.0
    errors = [s["error_s"] for s in run(plant, (64, 256), 3)]
    assert errors[2] - errors[1] == pytest.approx(PERIOD - 20 / tables.frequency(64, 256, 28), rel=1e-6)
    with pytest.raises(PlantError):
        plant.temperature = 130.0


# SYNTHETIC KNOBS
def test_synthetic_knobs():
    tables = Tables.synthetic(step_share=0.71, gain_ratio=1.7, shift=1.2, target_offset=0.0)
    band = tables.frequency(64, np.arange(512), 27)
    fine_range = (band[0] - band[-1]) / band[256]
    step = tables.frequency(65, 256, 27) / band[256] - 1
    assert step / fine_range == pytest.approx(0.71, rel=0.02)
    assert band[256] == pytest.approx(1.2e9)
    gains = [tables.fine_gain(64, code, 27, 20) for code in (64, 448)]
    assert gains[0] / gains[1] == pytest.approx(1.7, rel=0.03)
    assert Tables.synthetic(tap_s=19e-12).tap_s == 19e-12


# GARBLED TABLES
def vars_of(tables):
    return dict(corner=tables.corner, temperatures=tables.temperatures, frequency=tables.band, tap_s=tables.tap_s,
                ckr_delay_s=tables.ckr_delay_s, fine_settling=tables.fine_settling,
                coarse_settling=tables.coarse_settling)


@pytest.mark.parametrize("change", [
    lambda v: v.update(frequency=v["frequency"][:, :100]),
    lambda v: v["frequency"].__setitem__((1, 3, 7), np.nan),
    lambda v: v.update(frequency=v["frequency"][:, :, ::-1]),
    lambda v: v.update(temperatures=[27.0, -40.0, 125.0]),
    lambda v: v.update(tap_s=0.0),
    lambda v: v.update(ckr_delay_s=0.5e-9),
    lambda v: v.update(fine_settling=(v["fine_settling"][0], 0.5 * v["fine_settling"][1])),
    lambda v: v.update(coarse_settling=(v["coarse_settling"][0][::-1], v["coarse_settling"][1])),
])
def test_garbled_tables_fail(change):
    values = vars_of(exact())
    values["frequency"] = values["frequency"].copy()
    change(values)
    with pytest.raises(TablesError):
        Tables(**values)


def test_tables_file_round_trip_and_failures(tmp_path):
    tables = exact()
    tables.save(tmp_path / "tables.npz")
    again = Tables.load(tmp_path / "tables.npz")
    assert np.array_equal(again.band, tables.band) and again.tap_s == tables.tap_s
    with pytest.raises(TablesError):
        Tables.load(tmp_path / "missing.npz")
    (tmp_path / "garbled.npz").write_bytes(b"not a table")
    with pytest.raises(TablesError):
        Tables.load(tmp_path / "garbled.npz")
    data = dict(np.load(tmp_path / "tables.npz"))
    del data["frequency"]
    np.savez(tmp_path / "short.npz", **data)
    with pytest.raises(TablesError):
        Tables.load(tmp_path / "short.npz")


def test_bad_plant_arguments():
    with pytest.raises(PlantError):
        Plant(exact(), 18)
    with pytest.raises(PlantError):
        Plant(exact(), 20).cycle(128, 0, 0)
    with pytest.raises(PlantError):
        Plant(exact(), 20, temperature=-55.0)


# TABLES FROM MEASURED POINTS
def known_band(vc, vt):
    return 1e9 * np.exp(-2.0 * (vc - 0.42) - 3.0 * (vt - 0.597) - 8 * (vt - 0.597) ** 2 * (1 + 0.5 * (vc - 0.42)))


def measured_points(vc, vt, bands=(0, 32, 60, 64, 68, 72, 96, 127), scanned=(60, 72)):
    points = [dict(coarse=c, fine=256, vc=vc[c], vt=vt[256], f=known_band(vc[c], vt[256])) for c in bands]
    points += [dict(coarse=c, fine=x, vc=vc[c], vt=vt[x], f=known_band(vc[c], vt[x]))
               for c in scanned for x in (0, 128, 384, 511)]
    return points


def test_band_grid_reproduces_a_known_law():
    from model.characterise import band_grid
    vc, vt = np.linspace(0.75, 0.10, 128), np.linspace(0.53, 0.65, 512)
    grid = band_grid(measured_points(vc, vt), vc, vt)
    error = np.abs(grid / known_band(vc[:, None], vt[None, :]) - 1)
    assert error[58:75].max() < 1e-3 and error.max() < 0.01


def test_band_grid_sees_an_uneven_ladder():
    from model.characterise import band_grid
    vc, vt = np.linspace(0.75, 0.10, 128), np.linspace(0.53, 0.65, 512)
    uneven = vc.copy()
    uneven[64:72] = np.linspace(vc[64], vc[64] - 8 * (vc[64] - vc[65]) * 8, 8)
    grid = band_grid(measured_points(uneven, vt), uneven, vt)
    steps = np.diff(grid[:, 256])
    assert steps[64:70].min() > 5 * np.median(steps)


def read_off(points, vc, offsets, vt):
    """Points read at vc off their code's DC vc, with the frequency the ring gives at the vc read."""
    moved = []
    for p in points:
        read = vc[p["coarse"]] + offsets.get((p["coarse"], p["fine"]), 0.0)
        moved.append(p | {"vc": read, "f": known_band(read, p["vt"])})
    return moved


@pytest.mark.parametrize("sign", [1, -1])
def test_band_grid_takes_bands_read_off_their_vc_back_to_it(sign):
    from model.characterise import band_grid
    vc, vt = np.linspace(0.75, 0.10, 128), np.linspace(0.53, 0.65, 512)
    offsets = {(64, 256): sign * 3.4e-3, (68, 256): -sign * 3.1e-3, (60, 0): sign * 4.4e-3}
    grid = band_grid(read_off(measured_points(vc, vt), vc, offsets, vt), vc, vt)
    error = np.abs(grid / known_band(vc[:, None], vt[None, :]) - 1)
    assert error[58:75].max() < 1e-3
    steps = np.diff(np.log(grid[56:78, 256]))
    neighbours = 0.5 * (steps[:-2] + steps[2:])
    assert np.abs(steps[1:-1] / neighbours - 1).max() < 0.03


def curved_band(vc, vt):
    return 1e9 * np.exp(-2.0 * (vc - 0.42) + 1.5 * (vc - 0.42) ** 2 - 3.0 * (vt - 0.597))


def step_kinks(column):
    steps = np.diff(np.log(column))
    return 100 * np.abs(steps[1:-1] / (0.5 * (steps[:-2] + steps[2:])) - 1)


@pytest.mark.parametrize("error", [7e-4, -7e-4])
def test_close_bands_leave_no_kink(error):
    from model.characterise import band_grid
    vc, vt = np.linspace(0.75, 0.10, 128), np.linspace(0.53, 0.65, 512)
    points = [dict(coarse=c, fine=256, vc=vc[c], vt=vt[256], f=curved_band(vc[c], vt[256])) for c in
              (16, 40, 54, 61, 67, 68, 73, 75, 79, 97, 127)]
    points += [dict(coarse=68, fine=x, vc=vc[68], vt=vt[x], f=curved_band(vc[68], vt[x])) for x in (0, 128, 384, 511)]
    points = [p | {"f": p["f"] * (1 + error)} if (p["coarse"], p["fine"]) == (67, 256) else p for p in points]
    grid = band_grid(points, vc, vt)
    assert step_kinks(grid[:, 256]).max() < 3
    assert np.abs(grid[16:, 256] / curved_band(vc[16:], vt[256]) - 1).max() < 5e-3


def test_coarse_slope_follows_the_bands():
    from model.characterise import coarse_slope
    points = [dict(fine=256, vc=v, f=np.exp(2.0 * v)) for v in (0.3, 0.4, 0.5)]
    points += [dict(fine=0, vc=0.45, f=1.0)]
    slope = coarse_slope(points)
    assert slope(0.42) == pytest.approx(2.0)
    rising = [dict(fine=256, vc=v, f=np.exp(-3.0 * v)) for v in (0.5, 0.3)]
    assert coarse_slope(rising)(0.4) == pytest.approx(-3.0)


def test_coarse_slope_wants_two_bands():
    from model.characterise import coarse_slope
    from baftune.edges import MeasurementError
    with pytest.raises(MeasurementError):
        coarse_slope([dict(fine=256, vc=0.4, f=1e9), dict(fine=256, vc=0.4, f=1.001e9), dict(fine=0, vc=0.3, f=1e9)])


@pytest.mark.parametrize("change", ["fine_rises", "two_bands", "no_scan", "same_band"])
def test_band_grid_rejects_garbled_points(change):
    from model.characterise import band_grid
    from baftune.edges import MeasurementError
    vc, vt = np.linspace(0.75, 0.10, 128), np.linspace(0.53, 0.65, 512)
    points = measured_points(vc, vt)
    if change == "fine_rises":
        points = [p | {"f": p["f"] * (1 + 0.2 * (p["fine"] == 511))} for p in points]
    elif change == "two_bands":
        points = [p for p in points if p["fine"] != 256 or p["coarse"] in (60, 72)]
    elif change == "no_scan":
        points = [p for p in points if p["fine"] == 256]
    else:
        points.append(points[3] | {"f": points[3]["f"] * 1.01})
    with pytest.raises(MeasurementError):
        band_grid(points, vc, vt)


def test_normalised_step_keeps_the_lag_of_a_rippled_step():
    from model.characterise import normalised_step
    time = np.arange(0, 60e-9, 5e-12)
    tau, edge = 1.5e-9, 20e-9
    clean = 0.4 + 0.005 * np.where(time > edge, 1 - np.exp(-(time - edge) / tau), 0)
    rippled = clean + 0.002 * np.sin(2 * np.pi * 1e9 * time)
    offsets, fraction = normalised_step(time, rippled, edge, 30e-9)
    assert fraction[0] == 0 and abs(fraction[-1] - 1) < 0.02
    lag = np.sum((1 - fraction[1:]) * np.diff(offsets))
    assert lag == pytest.approx(tau, rel=0.05)
    falling = 0.8 - (clean - 0.4)
    assert np.sum((1 - normalised_step(time, falling, edge, 30e-9)[1][1:]) * np.diff(offsets)) == pytest.approx(
        tau, rel=0.05)


def test_header_at_another_temperature(tmp_path):
    from model.characterise import at_temperature
    from baftune.edges import MeasurementError
    header = tmp_path / "header.spice"
    header.write_text(".lib models mos_tt\n.temp 27\n.param vdd=1.2\n")
    corner = at_temperature({"header": str(header), "temp": 27.0}, -40, tmp_path / "run")
    text = open(corner["header"]).read()
    assert ".temp -40" in text and ".temp 27" not in text and corner["temp"] == -40
    header.write_text(".lib models mos_tt\n")
    with pytest.raises(MeasurementError):
        at_temperature({"header": str(header), "temp": 27.0}, -40, tmp_path / "run")


def test_tap_over_temperature_moves_the_code():
    values = vars_of(exact())
    tables = Tables(**values, taps=[20e-12, 26e-12, 32e-12])
    assert tables.tap_at(76) == pytest.approx(29e-12)
    plant = Plant(tables, 20, temperature=125.0, phase_s=320e-12)
    assert plant.cycle(64, 256, 0)["q"].sum() == 42
    with pytest.raises(TablesError):
        Tables(**values, taps=[20e-12, 26e-12])


def test_sweep_repeats_a_long_hop_and_keeps_the_second(monkeypatch):
    from model import characterise
    played, outputs = [], []

    def fake(corner, folder, name, segments, segment_ns, held):
        assert held == "stand-in"
        played.extend(segments)
        return [{"coarse": c, "fine": f, "f": 1e9 + index, "vt": 0.6, "vc": 0.4}
                for index, (c, f) in enumerate(segments)]

    def held(corner, folder, codes, name, preamble):
        outputs.extend(codes)
        return "stand-in"

    monkeypatch.setattr(characterise, "oscillator", fake)
    monkeypatch.setattr(characterise, "held_outputs", held)
    monkeypatch.setattr(characterise.spice, "preamble", lambda corner: "")
    found = characterise.sweep({}, ".", "test", [(0, 256), (64, 256), (66, 256), (66, 0), (20, 256)])
    assert played == [(0, 256), (0, 256), (64, 256), (64, 256), (66, 256), (66, 0), (20, 256), (20, 256)]
    assert sorted(set(outputs)) == [0, 20, 64, 66]
    assert [p["f"] - 1e9 for p in found] == [1, 3, 4, 5, 7]


def test_regions_cover_each_target_walk():
    from model.characterise import regions
    found = regions({16: [47, 53], 20: [59, 71]})
    assert found == [[44, 48, 52, 56], [56, 62, 68, 74]]
    assert regions({16: [2, 1], 20: [120, 126]}) == [[0, 2, 3, 5], [117, 120, 124, 127]]


def test_tables_from_simulations_end_to_end(monkeypatch, tmp_path):
    from model import characterise
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    vc, vt = np.linspace(0.75, 0.10, 128), np.linspace(0.53, 0.65, 512)

    def oscillator(corner, folder, name, segments, segment_ns, held):
        shift = 1 - 0.002 * (corner["temp"] - 27)
        return [{"coarse": c, "fine": f, "f": known_band(vc[c], vt[f]) * shift, "vt": vt[f], "vc": vc[c]}
                for c, f in segments]

    def step(corner, folder, boundary, report):
        time = np.linspace(0, 30e-9, 3001)
        return {"fine": (time, 1 - np.exp(-time / 1e-9)), "coarse": (time, 1 - np.exp(-time / 2e-9))}

    monkeypatch.setattr(characterise, "coarse_vc", lambda corner, folder, name: vc)
    monkeypatch.setattr(characterise.loop_runs, "fine_dac_dc", lambda corner, folder, codes: list(vt[codes]))
    monkeypatch.setattr(characterise, "oscillator", oscillator)
    monkeypatch.setattr(characterise, "held_outputs", lambda corner, folder, codes, name, preamble: {})
    monkeypatch.setattr(characterise.spice, "preamble", lambda corner, **options: "")
    monkeypatch.setattr(characterise, "settling", step)
    monkeypatch.setattr(characterise, "tdc", lambda corner, folder, report: dict(
        tap=26e-12, zero=9e-12, ckr_delay=5.5e-9, sign_taps=-1.0))
    lines = []
    tables = characterise.tables({"header": str(header), "temp": 27.0, "corner": "tt"}, tmp_path, lines.append)
    assert list(tables.temperatures) == [-40, 27, 125]
    assert tables.frequency(65, 256, 27) == pytest.approx(known_band(vc[65], vt[256]), rel=1e-3)
    assert tables.frequency(65, 256, 125) == pytest.approx(known_band(vc[65], vt[256]) * 0.804, rel=1e-3)
    assert tables.zero_s == 9e-12 and tables.sign_taps == -1.0
    tables.save(tmp_path / "tables.npz")
    assert any("target bands" in line for line in lines)


def test_band_grid_brings_a_band_read_off_its_vt_back_along_the_fine_law():
    from model.characterise import band_grid
    vc, vt = np.linspace(0.75, 0.10, 128), np.linspace(0.53, 0.65, 512)
    points = measured_points(vc, vt)
    drifted = [p | {"vt": p["vt"] - 0.02, "f": known_band(p["vc"], p["vt"] - 0.02)} if p["fine"] == 256 and
               p["coarse"] in (62, 64, 68) else p for p in points]
    grid = band_grid(drifted, vc, vt)
    error = np.abs(grid / known_band(vc[:, None], vt[None, :]) - 1)
    assert error[58:75].max() < 1e-3
    assert np.abs(band_grid(points, vc, vt)[64, 256] / grid[64, 256] - 1) < 1e-3

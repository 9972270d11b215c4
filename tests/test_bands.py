import numpy as np
import pytest

from baftune import spice
from baftune.edges import BandTableError, MeasurementError
from benches import bands
from model import characterise
from model.plant import PERIOD

loop_runs = characterise.loop_runs

# SYNTHETIC BANDS
# log f rises 2 per volt of vc and falls 0.5 per volt of vt, with vt rising 0.6 V over the fine range
VC = np.linspace(0.2, 1.0, 128)
VT = 0.3 + 0.6 * np.arange(512) / 511


def frequency(coarse, fine):
    return 1e9 * np.exp(2.0 * (VC[coarse] - VC[64]) - 0.5 * (VT[fine] - VT[256]))


def point(coarse, fine, scale=1.0):
    return {"coarse": coarse, "fine": fine, "f": scale * frequency(coarse, fine), "vt": VT[fine], "vc": VC[coarse]}


def points():
    found = [point(c, 256) for c in (16, 40, 96, 127)]
    return found + [point(64, f) for f in (0, 128, 256, 384, 511)]


def test_band_grid_matches_the_bands():
    grid = characterise.band_grid(points(), VC, VT)
    assert grid.shape == (128, 512)
    for coarse, fine in ((64, 256), (64, 0), (40, 256), (96, 511)):
        assert grid[coarse, fine] == pytest.approx(frequency(coarse, fine), rel=1e-3)


@pytest.mark.parametrize("scales", [(1.0, 1.005), (1.005, 1.0)])
def test_two_reads_apart_break_the_table(scales):
    found = points() + [point(40, 256, scales[0]), point(40, 256, scales[1])]
    with pytest.raises(BandTableError, match="band 40 differ by 0.5"):
        characterise.band_grid(found, VC, VT)


def test_two_close_reads_pass():
    found = points() + [point(40, 256, 1.001)]
    grid = characterise.band_grid(found, VC, VT)
    assert grid[40, 256] == pytest.approx(frequency(40, 256) * 1.0005, rel=2e-4)


def test_frequency_rising_with_the_fine_code_breaks_the_table():
    found = [p | {"f": frequency(64, 511 - p["fine"])} if p["coarse"] == 64 else p for p in points()]
    with pytest.raises(BandTableError, match="does not fall"):
        characterise.band_grid(found, VC, VT)


def test_two_fine_codes_at_one_vt_break_the_table():
    found = [p | {"vt": VT[256]} if (p["coarse"], p["fine"]) == (64, 384) else p for p in points()]
    with pytest.raises(BandTableError, match="vt does not rise"):
        characterise.band_grid(found, VC, VT)


def test_too_few_scanned_bands_is_no_finding():
    found = [p for p in points() if p["coarse"] != 64 or p["fine"] == 256]
    with pytest.raises(MeasurementError) as raised:
        characterise.band_grid(found, VC, VT)
    assert not isinstance(raised.value, BandTableError)


# SWEEP WINDOW
# two 15 ns segments from 8 ns, read from 11 to 23 ns and from 26 to 38 ns
def fake_sweep(monkeypatch, folder, rates_hz, ckv=None):
    time = np.arange(0, 38.5e-9, 5e-12)
    rate = np.where(time < 23e-9, rates_hz[0], rates_hz[1])
    phase = np.concatenate([[0.0], np.cumsum(rate[1:] * np.diff(time))])
    wave = 0.6 - 0.6 * np.cos(2 * np.pi * phase) if ckv is None else ckv(time)
    columns = [time, wave] + [np.full_like(time, 0.5)] * 5
    np.savetxt(folder / "anchors.dat", np.column_stack(columns))
    monkeypatch.setattr(loop_runs, "pushed_start", lambda *args, **kwargs: "")
    monkeypatch.setattr(loop_runs, "template", lambda *args, **kwargs: "")
    monkeypatch.setattr(loop_runs, "vt_node", lambda corner: "vt")
    monkeypatch.setattr(spice, "preamble", lambda *args, **kwargs: "")
    monkeypatch.setattr(spice, "run", lambda *args, **kwargs: "")
    return characterise.oscillator({"vdd": 1.2}, folder, "anchors", [(16, 256), (40, 256)], 15.0)


def test_sweep_reads_each_segment(tmp_path, monkeypatch):
    found = fake_sweep(monkeypatch, tmp_path, (0.5e9, 1.0e9))
    assert [p["f"] for p in found] == pytest.approx([0.5e9, 1.0e9], rel=1e-3)


@pytest.mark.parametrize("rates", [(0.15e9, 1.0e9), (1.0e9, 0.15e9)])
def test_slow_segment_breaks_the_table(tmp_path, monkeypatch, rates):
    slow = 16 if rates[0] < rates[1] else 40
    with pytest.raises(BandTableError, match=f"ckv edges at coarse {slow} "):
        fake_sweep(monkeypatch, tmp_path, rates)


def stops_after_start(time):
    return np.where(time < 10e-9, 0.6 - 0.6 * np.cos(2e9 * np.pi * time), 0.0)


@pytest.mark.parametrize("ckv", [np.zeros_like, stops_after_start])
def test_dead_ring_is_no_finding(tmp_path, monkeypatch, ckv):
    with pytest.raises(MeasurementError) as raised:
        fake_sweep(monkeypatch, tmp_path, (1e9, 1e9), ckv=ckv)
    assert not isinstance(raised.value, BandTableError)


def test_garbled_ckv_is_no_finding(tmp_path, monkeypatch):
    with pytest.raises(MeasurementError) as raised:
        fake_sweep(monkeypatch, tmp_path, (1e9, 1e9), ckv=lambda time: np.where(time > 20e-9, np.nan, 0.6))
    assert not isinstance(raised.value, BandTableError)


# BENCH FIGURES
def raising(error):
    def build():
        raise error
    return build


def test_broken_table_misses_every_start():
    lines = []
    times = bands.outcomes(raising(BandTableError("two runs of band 64 differ by 0.53 %")), 27.0, lines.append)
    assert times == [None] * bands.STARTS
    assert any("band 64 differ" in line for line in lines)
    assert bands.figures(times) == {"lock_misses": 8, "preset_lock_us": pytest.approx(20.0)}


@pytest.mark.parametrize("error", [MeasurementError("tdc_line: 3 fref edges"), spice.SimulationError("ngspice failed")])
def test_other_failures_stop_the_bench(error):
    with pytest.raises(type(error)):
        bands.outcomes(raising(error), 27.0, print)


def test_sound_table_goes_to_the_starts(monkeypatch):
    seen = []
    monkeypatch.setattr(bands, "lock_misses", lambda tables, temperature, report: seen.append(tables) or [1e-6])
    assert bands.outcomes(lambda: "tables", 27.0, print) == [1e-6]
    assert seen == ["tables"]


@pytest.mark.parametrize("times", [[2e-6, 5e-6], [5e-6, 2e-6]])
def test_figures_take_the_slowest_start(times):
    assert bands.figures(times) == {"lock_misses": 0, "preset_lock_us": pytest.approx(5.0)}


def test_a_miss_counts_as_the_lock_limit():
    assert bands.CYCLES * PERIOD == pytest.approx(20e-6)
    assert bands.figures([3e-6, None, 1e-6]) == {"lock_misses": 1, "preset_lock_us": pytest.approx(20.0)}


# COARSE DAC CHECK

def string_vc(steps):
    return 0.75 - 0.005 * np.concatenate([[0.0], np.cumsum(steps)])


def test_even_string_passes_and_is_reported():
    lines = []
    found = {}
    bands.coarse_check(string_vc(np.ones(127)), lines.append, found)
    assert "+0.00 %" in lines[0]
    assert found["coarse_step_pct"] == pytest.approx(0.0, abs=1e-9)


def test_ten_times_unit_breaks_the_table():
    steps = np.ones(127)
    steps[79] = 10.0
    found = {}
    with pytest.raises(BandTableError, match="coarse 79 to 80 is \\+900 %"):
        bands.coarse_check(string_vc(steps), lambda text: None, found)
    assert found["coarse_step_pct"] == pytest.approx(900)


@pytest.mark.parametrize("order, where", [((1.4, 1.6), "coarse 90 to 91 is \\+60 %"),
                                          ((1.6, 1.4), "coarse 20 to 21 is \\+60 %")])
def test_coarse_check_judges_the_worst_step_in_both_orders(order, where):
    steps = np.ones(127)
    steps[20], steps[90] = order
    with pytest.raises(BandTableError, match=where):
        bands.coarse_check(string_vc(steps), lambda text: None, {})


def test_forty_percent_step_passes():
    steps = np.ones(127)
    steps[20] = 1.4
    bands.coarse_check(string_vc(steps), lambda text: None, {})


def test_vc_rising_with_the_code_breaks_the_table():
    steps = np.ones(127)
    steps[30] = -1.0
    found = {}
    with pytest.raises(BandTableError, match="does not fall from coarse 30"):
        bands.coarse_check(string_vc(steps), lambda text: None, found)
    assert found["coarse_step_pct"] == pytest.approx(200, rel=0.05)


@pytest.mark.parametrize("garble", ["nan", "short", "empty"])
def test_garbled_vc_fails(garble):
    vc = list(string_vc(np.ones(127)))
    if garble == "nan":
        vc[10] = float("nan")
    elif garble == "short":
        vc = vc[:3]
    else:
        vc = []
    with pytest.raises(MeasurementError):
        bands.coarse_check(vc, lambda text: None, {})

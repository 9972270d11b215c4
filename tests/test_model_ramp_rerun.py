import numpy as np
import pytest

from model import ramp, ramp_rerun
from model.plant import Tables

CYCLES = 20_000                 # fast enough a ramp that both directions hop within a short test
CALM_CYCLES = 30_000
# Listed miss (pending row ramp_rerun_fast): on the synthetic tables the 20,000-cycle ramp holds a steady
# -140 ps error against the 150 ps loss threshold near 117 C, so lock drops and the loop restarts its
# calibration; the same checks also run on a ramp a third slower.
FAST_MISS = pytest.mark.xfail(strict=True, reason="listed miss ramp_rerun_fast")
RAMPS = [pytest.param(CYCLES, marks=FAST_MISS), CALM_CYCLES]


@pytest.fixture(scope="module")
def saved(tmp_path_factory):
    tables = Tables.synthetic()
    path = tmp_path_factory.mktemp("tables") / "tables.npz"
    tables.save(path)
    return tables, path


@pytest.mark.parametrize("cycles", RAMPS)
def test_rerun_gives_the_bench_ramps_from_the_same_start(saved, cycles):
    tables, path = saved
    bench = ramp.group(tables, 20, "heating", cycles=cycles, log=lambda _: None)
    again = ramp_rerun.rerun(path, (20,), ("heating",), cycles, log=lambda _: None)[20]
    assert [record.name for record in again] == ["N = 20 heating", "N = 20 reversing"]
    assert [record.figures() for record in again] == [record.figures() for record in bench]
    assert np.array_equal(np.array(again[0].trace), np.array(bench[0].trace))
    hops = [event for event in again[0].events if event["kind"] == "handover"]
    assert len(hops) == again[0].figures()["handovers"] > 0
    assert all(event["logic"]["delta_codes"] > 0 for event in hops)


@pytest.mark.parametrize("cycles", RAMPS)
def test_window_around_a_handover_is_the_same_run_cycle_by_cycle(saved, cycles):
    tables, path = saved
    records = ramp.group(tables, 20, "heating", cycles=cycles, log=lambda _: None)
    for record in records:
        kind = record.name.split()[-1]
        event = next(event for event in record.events if event["kind"] == "handover")
        rows = ramp_rerun.around(path, 20, kind, event["cycle"], before=5, after=5, cycles=cycles)
        assert list(rows[:, 0]) == list(range(event["cycle"] - 5, event["cycle"] + 5))
        assert sorted(set(rows[:, 3])) == sorted({event["coarse_from"], event["coarse_to"]})
        assert np.max(np.abs(rows[:, 2])) <= record.peak_s


def hop(tables, share):
    """A down-hop at 27 C from fine 470 whose tracker holds the band step times share and converts it exactly."""
    before = tables.frequency(64, 470, 27.0)
    step = before - tables.frequency(63, 470, 27.0)
    taps = 20 / before ** 2 / tables.tap_at(27.0)
    codes = 470 - ramp_rerun.ideal_fine(tables, 63, before - step + share * step, 27.0)
    state = dict(delta_codes=codes, step_up_taps=0.0, step_down_taps=share * step * taps, gains=[0.08] * 4)
    event = dict(kind="handover", cycle=0, temperature=27.0, coarse_from=64, coarse_to=63, fine_from=470,
                 fine_to=470 - round(codes), kick_hz=0.0, after_turn=True, peak_s=0.0, peak_cycle=0, drops=0,
                 logic=state)
    return ramp_rerun.diagnose(tables, 20, event), step


@pytest.mark.parametrize("share", [0.95, 1.05])
def test_diagnosis_splits_a_kick_into_estimate_and_conversion(saved, share):
    tables, _ = saved
    found, step = hop(tables, 1.0)
    assert abs(found["step_error_mhz"]) < 1e-3 and abs(found["conversion_error_mhz"]) < 1e-3
    found, step = hop(tables, share)
    assert found["step_error_mhz"] == pytest.approx((share - 1) * step / 1e6, rel=0.01)
    assert found["conversion_error_mhz"] == pytest.approx(0.0, abs=1e-3)
    assert found["band_step_mhz"] == pytest.approx(-step / 1e6)
    assert found["ideal_codes"] == pytest.approx(-found["delta_codes"] / share, rel=0.02)


def test_settling_tail_is_the_band_step_times_the_lag_difference(saved):
    tables, _ = saved
    found, step = hop(tables, 1.0)
    lag = 1.6e-9 - 0.3e-9
    assert found["settling_ps"] == pytest.approx(step * lag / tables.frequency(64, 470, 27.0) * 1e12, rel=0.02)
    assert found["settling_ps"] > 0


def test_missing_or_garbled_tables_fail(tmp_path, capsys):
    assert ramp_rerun.main([str(tmp_path / "none.npz"), "--cycles", "100"]) == 1
    garbled = tmp_path / "garbled.npz"
    garbled.write_text("not an archive")
    assert ramp_rerun.main([str(garbled), "--cycles", "100"]) == 1
    assert "ramp rerun failed" in capsys.readouterr().err


def test_unknown_group_fails(saved, capsys):
    _, path = saved
    assert ramp_rerun.main([str(path), "--kind", "soaking", "--cycles", "100"]) == 1
    assert "soaking" in capsys.readouterr().err

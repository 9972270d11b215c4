import numpy as np
import pytest

from model import analysis, ramp


class ScriptedLogic:
    """Lock and coarse code follow a script, one entry a step."""

    def __init__(self, locks, coarses):
        self.locks, self.coarses = list(locks), list(coarses)
        self.lock, self.coarse = True, self.coarses[0]
        self.fine, self.tdc_mode = 256, 0
        self.flags = {}
        self.index = 0

    def step(self, q, up, dn, ck4_count):
        self.lock = bool(self.locks[self.index])
        self.coarse = self.coarses[self.index]
        self.index += 1


class ScriptedPlant:
    """Phase error follows a script, and the frequency a law of the applied coarse code."""

    def __init__(self, errors):
        self.errors = list(errors)
        self.temperature = 27.0
        self.temperatures = []
        self.index = 0

    def cycle(self, coarse, fine, tdc_mode):
        self.temperatures.append(self.temperature)
        error = self.errors[self.index]
        self.index += 1
        return dict(q_word=0, up=0, dn=0, ck4_edges=0, error_s=error, frequency_hz=1e9 + 0.3e6 * (coarse - 64))


def run(locks, coarses, errors):
    loop = analysis.Loop(ScriptedLogic(locks, coarses), ScriptedPlant(errors))
    record = ramp.drive(loop, np.linspace(-40, 125, len(errors)), ramp.Record("test"), trace_every=1)
    return loop, record


def test_lock_drops_are_counted_once_each():
    locks = [1, 1, 0, 0, 1, 0, 1, 1]
    _, record = run(locks, [64] * 8, [0.0] * 8)
    assert record.figures()["drops"] == 2


def test_peak_phase_takes_either_sign():
    _, record = run([1] * 5, [64] * 5, [10e-12, -150e-12, 40e-12, 0.0, 149e-12])
    assert record.figures()["peak_ps"] == pytest.approx(150.0)
    _, record = run([1] * 5, [64] * 5, [10e-12, 150e-12, -40e-12, 0.0, -149e-12])
    assert record.figures()["peak_ps"] == pytest.approx(150.0)


def test_handover_kick_is_read_from_the_next_period():
    _, record = run([1] * 8, [64, 64, 65, 65, 65, 63, 63, 63], [0.0] * 8)
    found = record.figures()
    assert found["handovers"] == 2 and found["hops_up"] == 1 and found["hops_down"] == 1
    assert record.kicks_hz == pytest.approx([0.3e6, -0.6e6])
    assert found["kick_mhz"] == pytest.approx(0.6)


def test_plant_follows_the_temperature_each_cycle():
    loop, _ = run([1] * 4, [64] * 4, [0.0] * 4)
    assert loop.plant.temperatures == pytest.approx(list(np.linspace(-40, 125, 4)))


def test_profiles_run_the_ramp_in_ten_milliseconds():
    heating = ramp.profile(ramp.COLD, ramp.HOT)
    assert heating.size == 500_000
    assert heating[-1] == ramp.HOT and heating[0] > ramp.COLD
    assert np.all(np.diff(ramp.profile(ramp.HOT, ramp.COLD)) < 0)


def test_summary_takes_the_worst_in_either_order():
    calm, rough = ramp.Record("calm"), ramp.Record("rough")
    calm.peak_s, rough.peak_s = 20e-12, 180e-12
    calm.kicks_hz, rough.kicks_hz = [0.9e6], [-0.2e6]
    rough.drops = 1
    for records in ([calm, rough], [rough, calm]):
        found = ramp.summary(records)
        assert found == dict(ramp_drops=1, ramp_phase_ps=pytest.approx(180.0), ramp_kick_mhz=pytest.approx(0.9))


def test_unlocked_start_or_missing_error_fails():
    loop = analysis.Loop(ScriptedLogic([1], [64]), ScriptedPlant([0.0]))
    loop.logic.lock = False
    with pytest.raises(analysis.FigureError, match="not in lock"):
        ramp.drive(loop, [27.0], ramp.Record("test"))
    with pytest.raises(analysis.FigureError, match="phase error"):
        run([1, 1], [64, 64], [0.0, float("nan")])
    with pytest.raises(analysis.FigureError):
        ramp.summary([])


class SteadyLogic(ScriptedLogic):
    def __init__(self):
        super().__init__([1], [64])

    def step(self, q, up, dn, ck4_count):
        pass


class SteadyPlant(ScriptedPlant):
    def __init__(self):
        super().__init__([])

    def cycle(self, coarse, fine, tdc_mode):
        self.temperatures.append(self.temperature)
        return dict(q_word=0, up=0, dn=0, ck4_edges=0, error_s=1e-12 * (self.temperature + 40),
                    frequency_hz=1e9)


def test_figures_cover_both_ratios_and_three_ramps(tmp_path):
    start = lambda tables, ratio, temperature: analysis.Loop(SteadyLogic(), SteadyPlant())
    result = ramp.figures(None, start, cycles=200, folder=tmp_path, log=lambda _: None)
    for ratio in (16, 20):
        for kind in ("heating", "cooling", "reversing"):
            assert result[f"ramp_drops_n{ratio}_{kind}"] == 0
        traces = np.load(tmp_path / f"ramp_n{ratio}.npz")
        assert sorted(traces.files) == ["cooling", "heating", "reversing"]
        assert traces["heating"][-1, 1] > traces["heating"][0, 1]
    assert result["ramp_phase_ps"] == pytest.approx(165.0)
    assert result["ramp_drops"] == 0 and result["ramp_kick_mhz"] == 0.0


def test_trace_keeps_the_largest_error_of_each_window():
    loop = analysis.Loop(ScriptedLogic([1] * 4, [64] * 4), ScriptedPlant([0.0, 5e-12, -9e-12, 1e-12]))
    record = ramp.drive(loop, [27.0] * 4, ramp.Record("test"), trace_every=2)
    assert [row[2] for row in record.trace] == [5e-12, -9e-12]


class WarmingTables:
    """Bands 1 % apart, 100 kHz a code at -40 C falling to 70 kHz a code at 125 C."""

    tap_s = 26e-12
    ckr_delay_s = 0.0

    def slope(self, temperature):
        return 100e3 - 30e3 * (temperature + 40) / 165

    def frequency(self, coarse, fine, temperature):
        fine = np.asarray(fine, float)
        return 1.0e9 * (1 + 0.01 * (coarse - 64)) - self.slope(temperature) * (fine - 256)


class CalibratedLogic(SteadyLogic):
    """Gains set for the fine gain of the temperature it started at, kept through the ramps."""

    def __init__(self, tables, temperature):
        super().__init__()
        g = analysis.local_gain(tables, 64, 256, temperature)
        self._gains = [(0.128 / g, 0.002 / g)] * 4

    def gains(self):
        return self._gains


def test_bandwidth_after_the_ramps_is_printed_beside_the_row():
    tables = WarmingTables()
    start = lambda tables, ratio, temperature: analysis.Loop(CalibratedLogic(tables, temperature), SteadyPlant())
    started = analysis.figures(tables, start, log=lambda _: None)
    assert started["bandwidth_mhz"] == pytest.approx(1.453, rel=0.03)

    # Heated, the loop keeps the gains of the cold fine gain and slows down; cooled, it speeds up.
    result = ramp.figures(tables, start, cycles=50, log=lambda _: None)
    cold, hot = (analysis.local_gain(tables, 64, 256, temperature) for temperature in (ramp.COLD, ramp.HOT))
    heated, _ = analysis.bandwidth_and_peaking(analysis.jitter_transfer(0.128 / cold, 0.002 / cold, hot))
    assert heated < 0.7 * 1.453e6
    for ratio in (16, 20):
        assert result[f"bandwidth_mhz_n{ratio}_min_after_ramps"] == pytest.approx(heated / 1e6, rel=0.03)
        assert result[f"bandwidth_mhz_n{ratio}_max_after_ramps"] > 1.453 / 0.7
    assert result["bandwidth_mhz_after_ramps"] > 2.0
    assert result["peaking_db_after_ramps"] > started["peaking_db"]
    assert "bandwidth_mhz" not in result and "peaking_db" not in result


def test_loop_that_never_relocks_after_a_ramp_fails():
    class LostLogic(SteadyLogic):
        def step(self, q, up, dn, ck4_count):
            self.lock = False

    tables = WarmingTables()
    start = lambda tables, ratio, temperature: analysis.Loop(SteadyLogic(), SteadyPlant())
    loop = start(tables, 20, ramp.COLD)
    loop.logic = LostLogic()
    loop.logic.lock = False
    record = ramp.Record("lost")
    with pytest.raises(analysis.FigureError, match="no lock"):
        ramp.ramped_points(tables, loop, ramp.HOT, record, log=lambda _: None)

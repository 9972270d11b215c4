import numpy as np
import pytest

from model import analysis, ramp


class ScriptedLogic:
    """Lock and coarse code follow a script, one entry a step."""

    calibrating = False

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


def test_turning_ramp_keeps_the_rate_through_every_waypoint():
    temperatures = ramp.turning((-40.0, -10.0, -40.0, 5.0), cycles=165)
    assert temperatures.size == 30 + 30 + 45
    assert np.abs(np.diff(temperatures)) == pytest.approx(np.ones(104))
    assert temperatures[29] == -10.0 and temperatures[59] == -40.0 and temperatures[-1] == 5.0
    assert ramp.turning().size == pytest.approx(500_000 * 385 / 165, abs=4)


@pytest.mark.parametrize("waypoints", [(27.0,), (-40.0, float("nan")), (-50.0, 0.0), (0.0, 130.0), (0.0, 0.0, 9.0),
                                       "cold"])
def test_turning_ramp_rejects_bad_waypoints(waypoints):
    with pytest.raises(analysis.FigureError):
        ramp.turning(waypoints, cycles=165)


def test_first_handover_after_each_turn_is_kept_with_its_sign():
    temperatures = [0, 1, 2, 3, 2, 1, 0, 1, 2, 3, 2]
    coarses = [65, 66, 66, 64, 63, 63, 64, 64, 64, 64, 64]    # the plant runs two cycles behind
    loop = analysis.Loop(ScriptedLogic([1] * 11, coarses), ScriptedPlant([0.0] * 11))
    record = ramp.drive(loop, temperatures, ramp.Record("test"), trace_every=1)
    assert [where for where, _ in record.turns] == [3, 0, 3]
    assert record.turns[0][1] == pytest.approx(-0.6e6) and record.turns[1][1] == pytest.approx(0.3e6)
    assert record.turns[2][1] is None
    found = record.figures()
    assert found["turns"] == 3 and found["turn_kick_mhz"] == pytest.approx(0.6)
    assert found["kick_mhz"] == pytest.approx(0.6) and found["handovers"] == 4


def test_a_held_temperature_is_no_turn():
    loop = analysis.Loop(ScriptedLogic([1] * 6, [64] * 6), ScriptedPlant([0.0] * 6))
    record = ramp.drive(loop, [0, 1, 1, 1, 2, 3], ramp.Record("test"))
    assert record.turns == [] and record.figures()["turn_kick_mhz"] == 0.0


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


def test_figures_cover_both_ratios_and_four_ramps(tmp_path):
    start = lambda tables, ratio, temperature: analysis.Loop(SteadyLogic(), SteadyPlant())
    result = ramp.figures(None, start, cycles=200, folder=tmp_path, log=lambda _: None)
    for ratio in (16, 20):
        for kind in ("heating", "cooling", "reversing", "turning"):
            assert result[f"ramp_drops_n{ratio}_{kind}"] == 0
        assert result[f"ramp_drops_n{ratio}"] == 0 and result[f"ramp_phase_ps_n{ratio}"] == pytest.approx(165.0)
        traces = np.load(tmp_path / f"ramp_n{ratio}.npz")
        assert sorted(traces.files) == ["cooling", "heating", "reversing", "turning"]
        assert traces["heating"][-1, 1] > traces["heating"][0, 1]
        assert np.sum(np.diff(np.sign(np.diff(traces["turning"][:, 1]))) != 0) >= 4
    assert result["ramp_phase_ps"] == pytest.approx(165.0)
    assert result["ramp_drops"] == 0 and result["ramp_kick_mhz"] == 0.0 and result["ramp_turn_kick_mhz"] == 0.0


class HoppingLogic(SteadyLogic):
    """Steps the coarse code at every tenth cycle, up while heating and down while cooling."""

    def __init__(self, plant):
        super().__init__()
        self.plant, self.cycles, self.last = plant, 0, None

    def step(self, q, up, dn, ck4_count):
        temperature = self.plant.temperature
        if self.last is not None and self.cycles % 10 == 9:
            self.coarse += 1 if temperature > self.last else -1
        self.last = temperature
        self.cycles += 1


class KickingPlant(SteadyPlant):
    """The first period on a band lands a set kick off the steady frequency, and the error is the ratio's own."""

    def __init__(self, ratio, kicks_hz):
        super().__init__()
        self.ratio, self.kicks_hz = ratio, kicks_hz
        self.coarse, self.last = None, None

    def cycle(self, coarse, fine, tdc_mode):
        kick = 0.0
        if self.coarse is not None and coarse != self.coarse:
            up, down = self.kicks_hz
            kick = down if self.temperature < self.last else up
        self.coarse, self.last = coarse, self.temperature
        return dict(q_word=0, up=0, dn=0, ck4_edges=0, frequency_hz=1e9 + kick,
                    error_s=(3e-12 if self.ratio == 16 else 1e-12) * (self.temperature + 40))


@pytest.mark.parametrize("kicks", [(0.2e6, -1.4e6), (1.4e6, -0.2e6)])
def test_each_ratio_and_the_turns_give_their_own_worst(kicks):
    def start(tables, ratio, temperature):
        plant = KickingPlant(ratio, kicks if ratio == 20 else (0.1e6, -0.1e6))
        plant.temperature = temperature
        return analysis.Loop(HoppingLogic(plant), plant)

    result = ramp.figures(None, start, cycles=400, log=lambda _: None)
    assert result["ramp_phase_ps_n16"] == pytest.approx(495.0) and result["ramp_phase_ps_n20"] == pytest.approx(165.0)
    assert result["ramp_phase_ps"] == pytest.approx(495.0)
    assert result["ramp_kick_mhz_n20"] == pytest.approx(1.4) and result["ramp_kick_mhz_n16"] == pytest.approx(0.1)
    assert result["ramp_kick_mhz"] == pytest.approx(1.4)
    assert result["ramp_turn_kick_mhz_n20"] == pytest.approx(1.4) and result["ramp_turn_kick_mhz"] == pytest.approx(1.4)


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


def test_events_tie_each_drop_to_the_handover_before_it():
    locks = [1, 1, 1, 1, 1, 0, 1, 1]
    _, record = run(locks, [64, 64, 65, 65, 65, 65, 65, 65], [0.0, 0.0, 0.0, 0.0, -90e-12, 0.0, 0.0, 0.0])
    hop, drop = record.events
    assert hop["kind"] == "handover" and (hop["coarse_from"], hop["coarse_to"]) == (64, 65)
    assert hop["kick_hz"] == pytest.approx(0.3e6) and hop["drops"] == 1
    assert hop["peak_s"] == pytest.approx(-90e-12) and hop["peak_cycle"] == 4
    assert drop["kind"] == "drop" and drop["cycle"] == 5 and drop["since_handover"] == 5 - hop["cycle"]

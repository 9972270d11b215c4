import math

import numpy as np
import pytest

from model import analysis, spur
from model.plant import PERIOD, Plant, Tables


class HeldLogic:
    """In lock on fixed codes."""

    def __init__(self, coarse, fine):
        self.coarse, self.fine, self.tdc_mode = coarse, fine, 0
        self.lock = True
        self.flags = {}

    def step(self, q, up, dn, ck4_count):
        pass


def disturbed_tables(beta, harmonic=1):
    """Synthetic tables whose ckr disturbance modulates the phase by beta (rad peak) at harmonic x 50 MHz."""
    base = Tables.synthetic()
    time = np.linspace(0, PERIOD, 2001)
    deviation = beta * harmonic / (PERIOD * 1e9) * np.cos(2 * math.pi * harmonic * time / PERIOD)
    return Tables(base.corner, base.temperatures, base.band, base.tap_s, base.ckr_delay_s, base.fine_settling,
                  base.coarse_settling, ckr_disturbance=(time, deviation))


def held_loop(tables, ratio=20, temperature=27.0):
    frequency = tables.frequency(np.arange(128)[:, None], np.arange(512)[None, :], temperature)
    coarse, fine = np.unravel_index(np.argmin(np.abs(frequency - ratio * 50e6)), frequency.shape)
    return analysis.Loop(HeldLogic(int(coarse), int(fine)), Plant(tables, ratio, temperature))


# KNOWN ANSWERS

@pytest.mark.parametrize("samples", [16, 20])
@pytest.mark.parametrize("beta", [0.01, 0.02])
def test_sinusoidal_phase_gives_half_beta_in_each_sideband(samples, beta):
    index = np.arange(256 * samples)
    phase = beta * np.sin(2 * math.pi * index / samples + 0.3) + 1e-3 * index + 0.7
    assert spur.line_dbc(phase, samples) == pytest.approx(20 * math.log10(beta / 2), abs=0.01)


def test_doubling_the_modulation_adds_six_db():
    index = np.arange(256 * 20)
    small = spur.line_dbc(0.01 * np.cos(2 * math.pi * index / 20), 20)
    large = spur.line_dbc(0.02 * np.cos(2 * math.pi * index / 20), 20)
    assert large - small == pytest.approx(6.02, abs=0.01)


def test_half_rate_modulation_leaves_the_reference_line_empty():
    index = np.arange(256 * 20)
    assert spur.line_dbc(0.05 * np.sin(math.pi * index / 20), 20) < -100


def test_ckr_disturbance_through_the_plant_gives_the_known_line():
    beta = 0.004
    loop = held_loop(disturbed_tables(beta))
    level = spur.line_dbc(spur.record_edges(loop, 64, 20), 20)
    assert level == pytest.approx(20 * math.log10(beta / 2), abs=0.1)


def test_disturbance_at_twice_the_reference_is_not_read_as_the_line():
    loop = held_loop(disturbed_tables(0.004, harmonic=2))
    assert spur.line_dbc(spur.record_edges(loop, 64, 20), 20) < -80


# WORST OF

@pytest.mark.parametrize("betas", [(0.001, 0.01), (0.01, 0.001)])
def test_worst_spur_over_temperature_in_either_order(betas):
    by_temperature = dict(zip(analysis.TEMPERATURES, betas))

    def start(tables, ratio, temperature):
        return held_loop(disturbed_tables(by_temperature[temperature]), ratio, temperature)

    result = spur.figures(None, start, log=lambda _: None)
    assert result["spur_dbc"] == pytest.approx(20 * math.log10(0.01 / 2), abs=0.1)


# GARBLED INPUT

def test_partial_cycles_or_bad_values_fail():
    with pytest.raises(analysis.FigureError):
        spur.line_dbc(np.zeros(20 * 64 + 3), 20)
    with pytest.raises(analysis.FigureError):
        spur.line_dbc(np.full(20 * 64, np.nan), 20)
    with pytest.raises(analysis.FigureError):
        spur.line_dbc(np.zeros(20 * 4), 20)


def test_plant_without_phase_fails():
    class Blind:
        tables = Tables.synthetic()

        def cycle(self, coarse, fine, tdc_mode):
            return dict(q_word=0, up=0, dn=0, ck4_edges=0)

        def phase_within(self, times):
            return np.full(3, np.nan)

    loop = analysis.Loop(HeldLogic(64, 256), Blind())
    with pytest.raises(analysis.FigureError, match="phase"):
        spur.record_edges(loop, 4, 20)


# HANDOVER HOLD

class Tracker(HeldLogic):
    """Hands over one band up on its first step, then holds or, when toggling, hops back and forth."""

    def __init__(self, coarse, fine, toggling):
        super().__init__(coarse, fine)
        self.toggling = toggling
        self.steps = 0

    def step(self, q, up, dn, ck4_count):
        self.steps += 1
        if self.steps == 1:
            self.coarse += 1
        elif self.toggling and self.steps > 50:
            self.coarse += 1 if self.steps % 2 else -1


@pytest.mark.parametrize("toggling", [False, True])
def test_handover_hold_counts_the_hops_back(monkeypatch, toggling):
    monkeypatch.setattr(spur, "HOLD_CYCLES", 150)
    monkeypatch.setattr(spur, "RECORD_CYCLES", 32)
    tables = Tables.synthetic()

    def start(tables, ratio, temperature):
        held = held_loop(tables, ratio, temperature)
        logic = Tracker(held.logic.coarse, held.logic.fine, toggling)
        return analysis.Loop(logic, held.plant)

    result = spur.handover_figures(tables, start, log=lambda _: None)
    if toggling:
        assert result["handover_hops"] >= 98
    else:
        assert result["handover_hops"] == 0

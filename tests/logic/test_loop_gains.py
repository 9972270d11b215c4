import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
from closed_loop import loop_response, sequencer_states  # noqa: E402

# 100 kHz a code over a 20 ns cycle is 0.002 of a period a code, with kp = 64 and ki = 1 a period
GAIN = 0.002


# LOOP RESPONSE
def test_known_loop_figures():
    bandwidth, peaking = loop_response(GAIN, 64, 1)
    assert abs(bandwidth - 1.45e6) < 0.02e6 and abs(peaking - 0.78) < 0.02


def test_gain_moves_bandwidth_both_ways():
    bandwidth, _ = loop_response(GAIN, 64, 1)
    slow, _ = loop_response(GAIN / 2, 64, 1)
    fast, _ = loop_response(GAIN * 2, 64, 1)
    assert slow < bandwidth / 1.8 and fast > bandwidth * 2


def test_integral_gain_and_delay_add_peaking():
    _, damped = loop_response(GAIN, 64, 1)
    _, peaked = loop_response(GAIN, 64, 2)
    _, delayed = loop_response(GAIN, 64, 1, delay_share=0.16)
    assert peaked > damped + 0.5
    assert delayed > damped


def test_loop_that_never_falls_fails():
    with pytest.raises(AssertionError):
        loop_response(GAIN, 64, 1e4)


# SEQUENCER STATES
def test_states_read_from_declarations(tmp_path):
    source = tmp_path / "sequencer.sv"
    source.write_text("  localparam logic [3:0] STATE_IDLE = 4'd0;\n  localparam logic [3:0] STATE_PARK = 4'hA;\n"
                      "  localparam logic [3:0] STATE_BAND_SEARCH=4'd2;\n  localparam logic [3:0] OTHER = 4'd5;\n")
    assert sequencer_states(source) == {"idle": 0, "park": 10, "band_search": 2}


def test_sequencer_without_states_fails(tmp_path):
    source = tmp_path / "sequencer.sv"
    source.write_text("module empty; endmodule\n")
    with pytest.raises(AssertionError):
        sequencer_states(source)


def test_project_sequencer_declares_idle_acquire_track():
    states = sequencer_states()
    assert {"idle", "acquire", "track"} <= set(states)
    assert len(set(states.values())) == len(states)

import numpy as np
import pytest

from baftune import edges, loop


def ckv_and_fdiv(ratio_counts, period=1e-9, offset=0.3e-9):
    """Oscillator edges every period, divider edges after the given numbers of them."""
    total = sum(ratio_counts) + 5
    ckv = np.arange(total) * period
    fdiv = [offset]
    for count in ratio_counts:
        fdiv.append(fdiv[-1] + count * period)
    return ckv, np.array(fdiv)


# COUNT ERROR
def test_count_error_zero_at_the_ratio():
    ckv, fdiv = ckv_and_fdiv([20] * 10)
    error, counts = loop.count_error(ckv, fdiv, 20)
    assert error == 0
    assert list(counts) == [20] * 10


def test_count_error_catches_a_halved_ratio():
    ckv, fdiv = ckv_and_fdiv([10] * 4)
    assert loop.count_error(ckv, fdiv, 20)[0] == 10


@pytest.mark.parametrize("counts", [[20, 21, 20, 18], [18, 20, 21, 20]])
def test_count_error_picks_the_worst_in_either_order(counts):
    ckv, fdiv = ckv_and_fdiv(counts)
    assert loop.count_error(ckv, fdiv, 20)[0] == 2


def test_count_error_needs_two_divider_edges():
    with pytest.raises(edges.MeasurementError):
        loop.count_error(np.arange(40) * 1e-9, np.array([0.3e-9]), 20)


# PHASE ERROR
def test_phase_error_positive_when_fdiv_early():
    fref = np.arange(5) * 20e-9 + 5e-9
    times, errors = loop.phase_errors(fref, fref - 100e-12)
    assert times.size == 5
    assert np.allclose(errors, 100e-12)


def test_phase_error_subtracts_the_tdc_zero():
    fref = np.arange(5) * 20e-9 + 5e-9
    _, errors = loop.phase_errors(fref, fref + 50e-12, zero=-30e-12)
    assert np.allclose(errors, -20e-12)


# CORRECTION SIGN
def test_sign_early_fdiv_must_raise_the_fine_code():
    assert loop.correction_sign(100e-12, [256, 256, 262, 263, 263]) == 1
    assert loop.correction_sign(100e-12, [256, 256, 250, 249, 249]) == 0


def test_sign_late_fdiv_must_lower_the_fine_code():
    assert loop.correction_sign(-100e-12, [256, 250, 249]) == 1
    assert loop.correction_sign(-100e-12, [256, 262, 263]) == 0


def test_sign_needs_first_and_net_move_to_agree():
    assert loop.correction_sign(100e-12, [256, 250, 270]) == 0
    assert loop.correction_sign(100e-12, [256, 262, 250]) == 0


def test_sign_without_a_move_fails():
    assert loop.correction_sign(100e-12, [256, 256, 256]) == 0


@pytest.mark.parametrize("codes", [[256], [256, float("nan")]])
def test_sign_rejects_missing_codes(codes):
    with pytest.raises(loop.LoopError):
        loop.correction_sign(100e-12, codes)


def test_sign_rejects_a_zero_start():
    with pytest.raises(loop.LoopError):
        loop.correction_sign(0.0, [256, 260])


# POWER
def test_power_of_a_constant_supply_current():
    time = np.linspace(0, 100e-9, 101)
    current = np.full_like(time, -10e-3)
    assert loop.supply_power(time, current, 1.2, 20e-9, 80e-9) == pytest.approx(12e-3)


def test_power_averages_over_the_window_only():
    time = np.linspace(0, 100e-9, 1001)
    current = np.where(time < 50e-9, -20e-3, -10e-3)
    assert loop.supply_power(time, current, 1.0, 60e-9, 100e-9) == pytest.approx(10e-3)
    assert loop.supply_power(time, current, 1.0, 0, 40e-9) == pytest.approx(20e-3)


def test_power_rejects_a_reversed_current():
    time = np.linspace(0, 100e-9, 101)
    with pytest.raises(loop.LoopError):
        loop.supply_power(time, np.full_like(time, 10e-3), 1.2, 0, 100e-9)


def test_power_rejects_a_window_outside_the_run():
    time = np.linspace(0, 100e-9, 101)
    with pytest.raises(loop.LoopError):
        loop.supply_power(time, np.full_like(time, -1e-3), 1.2, 50e-9, 150e-9)


# POWER BY BLOCK
TOP = """.subckt top vdd vss a b
Xone vdd vss a one
Xtwo b vss
+ vdd two w=2
Cwire a vss 5f
.ends
.subckt one vdd vss a
R1 vdd a 1k
.ends
"""


def test_probed_top_routes_each_supply_through_its_own_source():
    text, instances = loop.probed_top(TOP, "top")
    assert instances == ["xone", "xtwo"]
    lines = text.splitlines()
    assert "vsupply_xone vdd vdd_xone 0" in lines
    assert "Xone vdd_xone vss a one" in lines
    assert "Xtwo b vss vdd_xtwo two w=2" in lines
    assert "Cwire a vss 5f" in lines
    assert "R1 vdd a 1k" in lines


def test_probed_top_needs_a_supplied_instance():
    with pytest.raises(loop.LoopError):
        loop.probed_top(TOP, "one")
    with pytest.raises(loop.LoopError):
        loop.probed_top(TOP, "missing")


def test_block_powers_from_currents_into_each_block():
    time = np.linspace(0, 100e-9, 1001)
    powers = loop.block_powers(time, {"dco": np.full_like(time, 2e-3), "tdc": np.where(time < 50e-9, 1e-3, 3e-3)},
                               1.2, 0, 100e-9)
    assert powers["dco"] == pytest.approx(2.4e-3)
    assert powers["tdc"] == pytest.approx(2.4e-3, rel=1e-3)


def test_block_powers_reject_a_reversed_probe_and_no_probe():
    time = np.linspace(0, 100e-9, 101)
    with pytest.raises(loop.LoopError):
        loop.block_powers(time, {"dco": np.full_like(time, -2e-3)}, 1.2, 0, 100e-9)
    with pytest.raises(loop.LoopError):
        loop.block_powers(time, {}, 1.2, 0, 100e-9)


# LOCK DECISION
def test_settled_when_locked_and_quiet():
    errors = np.r_[np.linspace(150e-12, 10e-12, 20), np.full(15, 5e-12)]
    flags = np.r_[np.zeros(18), np.ones(17)]
    assert loop.settled(errors, flags, 1e-9) == (1, 18)


def test_not_settled_when_an_error_in_the_last_cycles_is_large():
    errors = np.full(30, 5e-12)
    errors[-3] = 45e-12
    assert loop.settled(errors, np.ones(30), 1e-9)[0] == 0


def test_error_threshold_is_in_periods():
    errors = np.full(30, 30e-12)
    assert loop.settled(errors, np.ones(30), 1e-9)[0] == 1
    assert loop.settled(errors, np.ones(30), 0.5e-9)[0] == 0


def test_not_settled_when_lock_drops_before_the_end():
    flags = np.r_[np.zeros(5), np.ones(10), np.zeros(2), np.ones(13)]
    assert loop.settled(np.zeros(30), flags, 1e-9) == (0, 5)


def test_not_settled_without_lock():
    assert loop.settled(np.zeros(30), np.zeros(30), 1e-9) == (0, -1)


def test_settled_rejects_too_few_or_garbled_cycles():
    with pytest.raises(loop.LoopError):
        loop.settled(np.zeros(5), np.ones(5), 1e-9)
    with pytest.raises(loop.LoopError):
        loop.settled(np.zeros(20), np.full(20, 2), 1e-9)


# CYCLE LOG
def test_cycle_log_reads_columns(tmp_path):
    path = tmp_path / "loop_cycles.log"
    path.write_text("0 84.599 38 0 1 256 64 0 4\n1 104.599 37 0 1 265 64 1 7\n")
    columns = loop.read_cycle_log(path)
    assert list(columns["fine"]) == [256, 265]
    assert list(columns["count"]) == [38, 37]
    assert list(columns["lock"]) == [0, 1]
    assert list(columns["state"]) == [4, 7]


@pytest.mark.parametrize("text", ["", "0 84.599 38 0 1 x 64 0 4\n", "0 84.5 38 0 1 256 64 0\n",
                                  "0 84.5 38 0 1 256 64 0 4 1\n",
                                  "0 84.5 38 0 1 256 64 0 4\n2 124.5 38 0 1 256 64 0 4\n"])
def test_cycle_log_rejects_garbled_text(tmp_path, text):
    path = tmp_path / "loop_cycles.log"
    path.write_text(text)
    with pytest.raises(loop.LoopError):
        loop.read_cycle_log(path)


def test_cycle_log_must_exist(tmp_path):
    with pytest.raises(loop.LoopError):
        loop.read_cycle_log(tmp_path / "missing.log")


# DEVICE COUNT
NETLIST = """
.subckt pair a b vdd vss
XM1 a b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XM2 a b vdd vdd sg13_lv_pmos w=2u
+ l=0.13u ng=2
C1 a vss 2f
.ends
.subckt top a b vdd vss
X1 a n vdd vss pair
X2 n b vdd vss pair
XR1 a b vss rppd w=0.5u l=5u b=0
R9 a b 1k
.ends
"""


def test_device_count_follows_the_hierarchy():
    assert loop.device_count(NETLIST, "top") == 5
    assert loop.device_count(NETLIST, "pair") == 2


def test_device_count_rejects_an_unknown_cell():
    with pytest.raises(loop.LoopError):
        loop.device_count(NETLIST.replace("X2 n b vdd vss pair", "X2 n b vdd vss missing"), "top")
    with pytest.raises(loop.LoopError):
        loop.device_count(NETLIST, "nothing")


# CODES FROM A SWEEP
BAND = [{"fine": 0, "f": 1.03e9}, {"fine": 128, "f": 1.02e9}, {"fine": 256, "f": 1.01e9},
        {"fine": 384, "f": 1.00e9}, {"fine": 511, "f": 0.99e9}]


def test_code_for_interpolates_a_falling_curve():
    assert loop.code_for(BAND, 1.005e9, "fine") == pytest.approx(320)


def test_code_for_interpolates_a_rising_curve():
    sweep = [{"coarse": 32, "f": 0.6e9}, {"coarse": 64, "f": 1.0e9}, {"coarse": 96, "f": 1.4e9}]
    assert loop.code_for(sweep, 1.2e9, "coarse") == pytest.approx(80)
    assert loop.code_for(sweep[::-1], 1.2e9, "coarse") == pytest.approx(80)


def test_code_for_rejects_a_target_outside_the_sweep():
    with pytest.raises(loop.LoopError):
        loop.code_for(BAND, 1.05e9, "fine")
    with pytest.raises(loop.LoopError):
        loop.code_for(BAND[:1], 1.03e9, "fine")


def test_fine_gain_from_the_nearest_codes():
    assert loop.fine_gain(BAND, 300) == pytest.approx(1e7 / 128)
    assert loop.fine_gain(BAND[::-1], 500) == pytest.approx(1e7 / 127)


def test_fine_gain_over_a_span_rides_over_one_carry():
    law = [{"fine": code, "f": 1.0e9 - 50e3 * code + (300e3 if code >= 256 else 0.0)} for code in range(512)]
    assert loop.fine_gain(law, 240) == pytest.approx(50e3)
    assert loop.fine_gain(law, 256, span=48) == pytest.approx(50e3, rel=0.3)
    assert loop.fine_gain(law, 200, span=48) == pytest.approx(50e3)


def test_fine_gain_over_a_span_needs_two_codes():
    with pytest.raises(loop.LoopError):
        loop.fine_gain(BAND, 300, span=10)


def test_fine_gain_rejects_a_rising_curve():
    rising = [{"fine": p["fine"], "f": 2e9 - p["f"]} for p in BAND]
    with pytest.raises(loop.LoopError):
        loop.fine_gain(rising, 256)


# TDC FIT
def test_tdc_fit_tap_and_zero():
    gaps = np.arange(-7, 8) * 47e-12
    counts = np.floor(32 + (gaps - 20e-12) / 25e-12 + 0.5)
    tap, zero = loop.tdc_fit(gaps, counts)
    assert tap == pytest.approx(25e-12, rel=0.05)
    assert zero == pytest.approx(20e-12, abs=5e-12)


def test_tdc_fit_ignores_saturated_codes():
    gaps = np.array([-2000, -100, 0, 100, 2000]) * 1e-12
    counts = np.array([0, 28, 32, 36, 64])
    tap, zero = loop.tdc_fit(gaps, counts)
    assert tap == pytest.approx(25e-12)
    assert zero == pytest.approx(0, abs=1e-15)


def test_tdc_fit_rejects_a_reversed_line():
    with pytest.raises(loop.LoopError):
        loop.tdc_fit([-100e-12, 0, 100e-12], [36, 32, 28])


def test_tdc_fit_needs_codes_inside_the_line():
    with pytest.raises(loop.LoopError):
        loop.tdc_fit([-1e-9, 0, 1e-9], [0, 32, 64])


# RAW FILE POINT
RAW = """Title: snapshot
Date: today
Plotname: Transient Analysis
Flags: real
No. Variables: 4
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(a)\tvoltage
\t2\tv(xtop.xcore.r1p)\tvoltage
\t3\ti(vdd)\tcurrent
Values:
 0\t1.0e-09
\t0.5
\t0.25
\t-1.0e-03

 1\t2.0e-09
\t0.75
\t1.125
\t-2.0e-03
"""


def test_raw_point_reads_the_last_point(tmp_path):
    path = tmp_path / "warm.raw"
    path.write_text(RAW)
    point = loop.read_raw_point(path)
    assert point["time"] == pytest.approx(2e-9)
    assert point["v(a)"] == pytest.approx(0.75)
    assert point["v(xtop.xcore.r1p)"] == pytest.approx(1.125)
    assert loop.read_raw_point(path, 0)["v(a)"] == pytest.approx(0.5)


@pytest.mark.parametrize("damage", [("No. Points: 2", "No. Points: 3"), ("\t0.75\n", "\tnan\n"),
                                    ("\t0.75\n", "\tabc\n"), ("Values:\n", "Binary:\n")])
def test_raw_point_rejects_a_damaged_file(tmp_path, damage):
    path = tmp_path / "warm.raw"
    path.write_text(RAW.replace(*damage))
    with pytest.raises(loop.LoopError):
        loop.read_raw_point(path)


def test_raw_point_needs_the_file(tmp_path):
    with pytest.raises(loop.LoopError):
        loop.read_raw_point(tmp_path / "none.raw")


# INITIAL CONDITIONS
def test_initial_conditions_take_node_voltages_only():
    point = {"time": 2e-9, "v(a)": 0.75, "v(x.m1#dint)": 0.3, "i(vdd)": -2e-3, "v(xtop.vt)": 0.51}
    lines = loop.initial_conditions(point).splitlines()
    assert lines == [".ic v(a)=0.75", ".ic v(xtop.vt)=0.51"]


def test_initial_conditions_replace_and_filter():
    point = {"v(a)": 0.75, "v(xtop.xfine.n1)": 0.2, "v(xtop.vt)": 0.47}
    lines = loop.initial_conditions(point, keep=lambda name: not name.startswith("xtop.xfine."),
                                    replace={"xtop.vt": 0.52, "xtop.xfine.n1": 0.31}).splitlines()
    assert lines == [".ic v(a)=0.75", ".ic v(xtop.vt)=0.52", ".ic v(xtop.xfine.n1)=0.31"]


def test_initial_conditions_need_a_node():
    with pytest.raises(loop.LoopError):
        loop.initial_conditions({"time": 1e-9, "i(vdd)": 1e-3})


# HELD LOCK
def test_held_lock_inside_the_loss_threshold():
    assert loop.held_lock([30e-12, -20e-12, 140e-12], [33, 32, 37], 1e-9) == 1


@pytest.mark.parametrize("errors", [[30e-12, 160e-12, 10e-12], [160e-12, 30e-12, 10e-12],
                                    [10e-12, 30e-12, -160e-12]])
def test_held_lock_fails_past_the_loss_threshold_anywhere(errors):
    assert loop.held_lock(errors, [33, 32, 32], 1e-9) == 0


@pytest.mark.parametrize("counts", [[64, 32, 32], [32, 32, 0]])
def test_held_lock_fails_when_the_tdc_saturates(counts):
    assert loop.held_lock([10e-12, 10e-12, 10e-12], counts, 1e-9) == 0


def test_held_lock_threshold_is_in_periods():
    assert loop.held_lock([100e-12], [35], 1e-9) == 1
    assert loop.held_lock([100e-12], [35], 0.5e-9) == 0


@pytest.mark.parametrize("errors, counts", [([], []), ([1e-12, 2e-12], [32]), ([float("nan")], [32]),
                                            ([1e-12], [65]), ([1e-12], [32.5])])
def test_held_lock_rejects_garbled_input(errors, counts):
    with pytest.raises(loop.LoopError):
        loop.held_lock(errors, counts, 1e-9)


# MODEL AGREEMENT
def test_agreement_of_identical_responses_is_zero():
    response = 150e-12 * np.exp(-np.arange(40) / 8)
    assert loop.agreement_pct(response, response) == 0


def test_agreement_known_answer():
    measured = np.array([1.0, -1.0, 1.0, -1.0])
    assert loop.agreement_pct(measured, 0.9 * measured) == pytest.approx(10.0)
    assert loop.agreement_pct(measured, 0.5 * measured) == pytest.approx(50.0)


def test_agreement_scales_by_the_measured_response():
    measured = np.array([2.0, 2.0])
    assert loop.agreement_pct(measured, np.array([1.0, 1.0])) == pytest.approx(50.0)
    assert loop.agreement_pct(np.array([1.0, 1.0]), measured) == pytest.approx(100.0)


@pytest.mark.parametrize("measured, modelled", [([1.0, 2.0], [1.0]), ([1.0], [1.0]), ([0.0, 0.0], [1.0, 1.0]),
                                                ([1.0, float("nan")], [1.0, 1.0])])
def test_agreement_rejects_garbled_input(measured, modelled):
    with pytest.raises(loop.LoopError):
        loop.agreement_pct(measured, modelled)


# SEGMENT FINE GAINS
def fine_law(slopes):
    """DC points every 32 codes of a band whose slope (Hz a code) changes at each segment boundary."""
    points, f = [], 1.0e9
    for code in range(0, 512, 32):
        points.append({"fine": code, "f": f})
        f -= 32 * slopes[min(max(code - 64, 0) // 96, 3)]
    return points


def test_segment_gains_known_answer():
    points = fine_law([50e3] * 4)
    middle = {p["fine"]: p["f"] for p in points}
    gains = loop.segment_gains(points, 25e-12, 20)
    assert gains[0] == pytest.approx(20 * 50e3 / 25e-12 / ((middle[96] + middle[128]) / 2) ** 2)
    assert gains == pytest.approx([0.04] * 4, rel=0.05)


def test_segment_gains_follow_each_segment():
    gains = loop.segment_gains(fine_law([100e3, 75e3, 50e3, 25e3]), 25e-12, 20)
    assert gains == pytest.approx([0.08, 0.06, 0.04, 0.02], rel=0.08)
    assert gains[0] / gains[3] == pytest.approx(4, rel=0.1)


def test_segment_gains_scale_with_ratio_and_tap():
    points = fine_law([50e3] * 4)
    assert loop.segment_gains(points, 25e-12, 16)[0] == pytest.approx(0.8 * loop.segment_gains(points, 25e-12, 20)[0])
    assert loop.segment_gains(points, 50e-12, 20)[0] == pytest.approx(0.5 * loop.segment_gains(points, 25e-12, 20)[0])


def test_segment_gains_reject_a_rising_law_or_missing_codes():
    rising = [{"fine": p["fine"], "f": 2e9 - p["f"]} for p in fine_law([50e3] * 4)]
    with pytest.raises(loop.LoopError):
        loop.segment_gains(rising, 25e-12, 20)
    sparse = [p for p in fine_law([50e3] * 4) if not 64 <= p["fine"] <= 160 or p["fine"] == 96]
    with pytest.raises(loop.LoopError):
        loop.segment_gains(sparse, 25e-12, 20)

import numpy as np
import pytest

from scripts import calibration, conversion, measure
from scripts.conversion import COUNT, PERIOD
from scripts.measure import MeasureError

PULSE = 64e-6 / 3
GMC = 0.25 / PERIOD


# CODES

def code_waves(code, half, vdd=1.8):
    time = np.array([0.0, 1e-6, 2e-6])
    waves = {"time": time}
    for bit in range(8):
        level = vdd * ((code >> bit) & 1)
        waves[f"v(xtop.t1b{bit})"] = np.array([0.0, level, level])
    waves["v(xtop.t1h)"] = np.array([0.0, vdd * half, vdd * half])
    return waves


def test_final_code_reads_bits_in_order():
    assert calibration.final_code(code_waves(0b10010110, 0), 1.8, "t1") == 150
    assert calibration.final_code(code_waves(0b01101001, 1), 1.8, "t1") == 105.5


def test_first_code_change_after_release():
    time = np.linspace(0, 10e-6, 101)
    waves = {"time": time,
             "v(xtop.t1b7)": np.where(time < 6e-6, 1.8, 0.0),
             "v(xtop.t1b6)": np.where((time > 0.5e-6) & (time < 4.05e-6), 0.0, 1.8)}
    change = calibration.first_code_change(waves, 1.8, ("t1b7", "t1b6"), 1e-6)
    assert change == pytest.approx(4.05e-6, abs=0.06e-6)


def test_code_at_an_instant():
    waves = code_waves(0b00111111, 1)
    assert calibration.code_at(waves, 1.8, "t1", 0.0) == 0
    assert calibration.code_at(waves, 1.8, "t1", 1.5e-6) == 63.5


def test_search_that_never_moves_fails():
    time = np.linspace(0, 10e-6, 101)
    waves = {"time": time, "v(xtop.t1b7)": np.full(101, 1.8), "v(xtop.t1b6)": np.zeros(101)}
    with pytest.raises(MeasureError, match="never change"):
        calibration.first_code_change(waves, 1.8, ("t1b7", "t1b6"), 1e-6)


# GM/C BEFORE CALIBRATION

def integrated(time, current):
    return np.concatenate(([0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)))


def node_trial(gm=0.34e-3, capacitance=42e-12, residue=0.9e-3):
    """One trial pulse on a node pair of capacitance C per side, so dV = Q/C for Q = 2 I_P 0.75 T."""
    time = np.linspace(0, 100e-9, 2001)
    start = 30e-9
    current = np.where((time >= start) & (time < start + 0.75 * PERIOD), 2 * PULSE, 0.0)
    nodes = residue + integrated(time, current) / capacitance
    return time, current, nodes, np.full_like(time, gm)


def test_node_step_gives_gm_over_c():
    time, current, nodes, gm = node_trial()
    before, after = calibration.trial_window(time, current, 0, 90e-9)
    gmc = calibration.gmc_from_nodes(time, nodes, current, gm, before, after)
    assert gmc == pytest.approx(0.34e-3 / 42e-12, rel=1e-3)
    assert measure.gmc_error_pct(gmc, PERIOD, 0.25) == pytest.approx(100 * (0.34e-3 / 42e-12 / GMC - 1), abs=0.1)


def test_trial_window_brackets_the_last_pulse():
    time = np.linspace(0, 200e-9, 4001)
    current = np.where(((time >= 20e-9) & (time < 49e-9)) | ((time >= 120e-9) & (time < 149e-9)), 2 * PULSE, 0.0)
    before, after = calibration.trial_window(time, current, 0, 190e-9)
    assert before == pytest.approx(120e-9 - COUNT / 4, abs=0.1e-9)
    assert after == pytest.approx(149e-9 + conversion.QUIET, abs=0.1e-9)


def test_node_chord_takes_mean_transconductance():
    time, current, nodes, _ = node_trial()
    gm = np.interp(time, [0, 100e-9], [0.30e-3, 0.40e-3])
    before, after = calibration.trial_window(time, current, 0, 90e-9)
    middle = np.interp((before + after) / 2, [0, 100e-9], [0.30e-3, 0.40e-3])
    assert calibration.gmc_from_nodes(time, nodes, current, gm, before, after) == pytest.approx(
        middle / 42e-12, rel=1e-3)


def test_node_step_of_wrong_sign_fails():
    time, current, nodes, gm = node_trial()
    with pytest.raises(MeasureError, match="wrong sign"):
        calibration.gmc_from_nodes(time, -nodes, current, gm, 20e-9, 70e-9)


def test_missing_transconductance_fails():
    time, current, nodes, gm = node_trial()
    with pytest.raises(MeasureError, match="not positive"):
        calibration.gmc_from_nodes(time, nodes, current, 0 * gm, 20e-9, 70e-9)


def test_node_step_without_charge_fails():
    time, current, nodes, gm = node_trial()
    with pytest.raises(MeasureError, match="no input charge"):
        calibration.gmc_from_nodes(time, nodes, 0 * current, gm, 20e-9, 70e-9)


# GM/C AFTER CALIBRATION

def conversion_clock(periods, dout_bits, vdd=1.8):
    """clk4x and a dout retimed to the sampling edge, on a fine grid."""
    time = np.arange(0, periods * PERIOD, COUNT / 40)
    clock = np.where((time % COUNT) < COUNT / 2, vdd, 0.0)
    index = np.minimum((time // PERIOD).astype(int), len(dout_bits) - 1)
    dout = vdd * np.asarray(dout_bits)[index]
    return time, clock, dout


def test_conversion_instants_follow_the_hand_over():
    bits = [0, 1] * 30
    time, clock, dout = conversion_clock(60, bits)
    instants = calibration.conversion_instants(time, clock, dout, 1.8, 10.5 * PERIOD)
    assert instants[0] == pytest.approx(13 * PERIOD + conversion.QUIET, abs=COUNT / 20)
    assert len(instants) == calibration.FIT_PERIODS + 1
    assert np.diff(instants) == pytest.approx(np.full(len(instants) - 1, PERIOD), abs=COUNT / 20)


def test_too_few_conversion_periods_fail():
    time, clock, dout = conversion_clock(20, [0, 1] * 10)
    with pytest.raises(MeasureError, match="needed"):
        calibration.conversion_instants(time, clock, dout, 1.8, 10.5 * PERIOD)


# NOMINAL CODE

def share(code):
    return 0.276 + 0.00876 * code



def test_lsb_in_percent_of_the_branch():
    assert calibration.lsb_pct(66) == pytest.approx(1.026, abs=1e-3)
    assert calibration.lsb_pct(32) == pytest.approx(1.575, abs=1e-3)
    assert calibration.lsb_pct(66.5) == pytest.approx(100 * 0.00876 / (0.276 + 0.00876 * 66 + 0.00438))


def power_law_gmc(code, nominal=66.0, exponent=0.5):
    """gm/C of a trim whose gm goes as a power of the branch current, meeting its target at a code."""
    return 0.25 / PERIOD * (share(code) / share(nominal)) ** exponent


@pytest.mark.parametrize("exponent", [0.5, 0.63, 0.9])
def test_nominal_code_between_two_trials(exponent):
    target = 0.25 / PERIOD
    first = (128, power_law_gmc(128, exponent=exponent))
    last = (63.5, power_law_gmc(63.5, exponent=exponent))
    assert calibration.nominal_code(first, last, target) == pytest.approx(66)


def test_nominal_code_beyond_both_trials():
    target = 0.25 / PERIOD
    first = (128, power_law_gmc(128, nominal=36.9, exponent=0.63))
    last = (63.5, power_law_gmc(63.5, nominal=36.9, exponent=0.63))
    assert calibration.nominal_code(first, last, target) == pytest.approx(36.9)
    assert calibration.nominal_code(last, first, target) == pytest.approx(36.9)


def test_nominal_code_without_slope_fails():
    target = 0.25 / PERIOD
    with pytest.raises(MeasureError, match="no slope"):
        calibration.nominal_code((128, 1.2 * target), (128, 1.3 * target), target)
    with pytest.raises(MeasureError, match="no slope"):
        calibration.nominal_code((128, 1.2 * target), (64, 1.2 * target), target)
    with pytest.raises(MeasureError, match="not positive"):
        calibration.nominal_code((128, 0.0), (64, 1.2 * target), target)


def test_code_without_current_fails():
    with pytest.raises(MeasureError, match="no branch current"):
        calibration.lsb_pct(-40)


# HAND-OVER

def branch_current(settled, steps, spike=0.0):
    """A branch current held until the hand-over at 2 T, a level per period from cal_done at 4 T, and clock spikes."""
    time = np.linspace(0, 14 * PERIOD, 14 * 400 + 1)
    current = np.full_like(time, settled)
    current[time > 2 * PERIOD] = steps[0]
    for period, level in enumerate(steps):
        inside = (time >= (4 + period) * PERIOD) & (time < (5 + period) * PERIOD)
        current[inside] = level
    current[50::100] += spike     # mid-count, on the falling clock edge
    return time, current


def test_handover_change_in_percent_and_lsb():
    code = 66
    settled = share(code) * 38e-6
    lsb = 0.00876 * 38e-6
    steps = [settled - 0.4 * lsb, settled - 0.1 * lsb] + [settled] * 6
    time, current = branch_current(settled, steps)
    change = calibration.handover_change_pct(time, current, 2 * PERIOD, 4 * PERIOD)
    assert change == pytest.approx(40 * 0.00876 / share(code), rel=1e-2)
    assert calibration.handover_lsb(change, code) == pytest.approx(0.4, rel=1e-2)


def test_handover_is_judged_at_the_nominal_code():
    landed = 32
    settled = share(landed) * 38e-6
    time, current = branch_current(settled, [settled + 0.43 * 0.00876 * 38e-6] * 8)
    change = calibration.handover_change_pct(time, current, 2 * PERIOD, 4 * PERIOD)
    assert calibration.handover_lsb(change, landed) == pytest.approx(0.43, rel=1e-2)
    assert calibration.handover_lsb(change, 66) == pytest.approx(0.43 * share(66) / share(landed), rel=1e-2)
    assert calibration.handover_lsb(change, 66) == pytest.approx(0.66, abs=0.01)


def test_handover_ignores_clock_spikes_and_later_periods():
    settled = share(100) * 13e-6
    time, current = branch_current(settled, [settled] * 8, spike=1e-6)
    current[time > 12.5 * PERIOD] = 0.5 * settled
    assert calibration.handover_change_pct(time, current, 2 * PERIOD, 4 * PERIOD) < 0.01


def test_step_between_the_hand_over_and_cal_done_is_measured():
    settled = share(32) * 38e-6
    time, current = branch_current(settled, [0.8 * settled] * 8)
    assert calibration.handover_change_pct(time, current, 2 * PERIOD, 4 * PERIOD) == pytest.approx(20, rel=1e-2)


def test_branch_turned_off_at_the_hand_over():
    settled = share(40) * 13e-6
    time, current = branch_current(settled, [0.0] + [settled] * 7)
    change = calibration.handover_change_pct(time, current, 2 * PERIOD, 4 * PERIOD)
    assert change == pytest.approx(100, rel=1e-2)
    assert calibration.handover_lsb(change, 40) == pytest.approx(share(40) / 0.00876, rel=1e-2)


def test_handover_past_the_waveform_fails():
    time, current = branch_current(20e-6, [20e-6] * 8)
    with pytest.raises(MeasureError):
        calibration.handover_change_pct(time, current, 2 * PERIOD, 8 * PERIOD)
    with pytest.raises(MeasureError, match="before the hand-over"):
        calibration.handover_change_pct(time, current, 4 * PERIOD, 2 * PERIOD)


def test_branch_off_before_the_hand_over_fails():
    time, current = branch_current(0.0, [20e-6] * 8)
    with pytest.raises(MeasureError, match="not positive"):
        calibration.handover_change_pct(time, current, 2 * PERIOD, 4 * PERIOD)


# BIAS LINES

def line_after_a_kick(step=-12.7e-3, fall=25e-9, recovery=3.4e-6, ring=0.0):
    """pb settled at 1 V, kicked at 10 T over a fall time, recovering exponentially, with point-to-point ringing."""
    steps = np.random.default_rng(3).uniform(0.05e-9, 0.4e-9, 6000)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    kick = 10 * PERIOD
    elapsed = np.clip(time - kick, 0, None)
    shape = np.minimum(elapsed / fall, 1.0) * np.exp(-np.clip(elapsed - fall, 0, None) / recovery)
    return time, 1.0 + step * shape + ring * (-1.0) ** np.arange(time.size), kick


def test_line_step_after_the_hand_over():
    time, line, kick = line_after_a_kick()
    move = calibration.line_move_mv(time, line, kick, kick, kick + 8 * PERIOD)
    assert move == pytest.approx(12.7, rel=1e-3)


def test_line_move_ignores_point_to_point_ringing():
    time, line, kick = line_after_a_kick(ring=5e-3)
    assert calibration.line_move_mv(time, line, kick, kick, kick + 8 * PERIOD) == pytest.approx(12.7, rel=1e-3)
    assert calibration.line_move_mv(time, line, kick - 1e-9, 2 * PERIOD, kick - 1e-9) == pytest.approx(0, abs=1e-9)


def test_line_window_before_its_reference_is_measured_against_it():
    time, line, kick = line_after_a_kick(step=3e-3)
    assert calibration.line_move_mv(time, line, 5 * PERIOD, 6 * PERIOD, time[-1]) == pytest.approx(3, rel=1e-2)

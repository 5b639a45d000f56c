import numpy as np
import pytest

from scripts import conversion, measure
from scripts.conversion import COUNT, PERIOD
from scripts.measure import MeasureError

PULSE = 64e-6 / 3


# EDGES

def triangle():
    time = np.array([0, 10, 20, 30, 40]) * 1e-9
    return time, np.array([0.0, 1.8, 0.0, 1.8, 0.0])


def test_rising_crossings_interpolate():
    time, values = triangle()
    assert conversion.crossings(time, values, 0.9, True) == pytest.approx([5e-9, 25e-9])


def test_falling_crossings_differ_from_rising():
    time, values = triangle()
    assert conversion.crossings(time, values, 0.9, False) == pytest.approx([15e-9, 35e-9])


def test_crossing_level_sets_the_instant():
    time, values = triangle()
    assert conversion.first_crossing(time, values, 0.45, True) == pytest.approx(2.5e-9)


def test_first_crossing_after_a_time():
    time, values = triangle()
    assert conversion.first_crossing(time, values, 0.9, True, after=6e-9) == pytest.approx(25e-9)


def test_transitions_in_time_order():
    time, values = triangle()
    assert conversion.transitions(time, values, 0.9) == pytest.approx([5e-9, 15e-9, 25e-9, 35e-9])


def test_missing_crossing_fails():
    time, values = triangle()
    with pytest.raises(MeasureError, match="never rises"):
        conversion.first_crossing(time, values, 2.0, True)


def test_unequal_waveform_fails():
    with pytest.raises(MeasureError, match="differ in length"):
        conversion.crossings([0, 1e-9, 2e-9], [0, 1], 0.5, True)


def test_garbled_waveform_fails():
    with pytest.raises(MeasureError, match="not finite"):
        conversion.crossings([0, 1e-9, 2e-9], [0, np.nan, 1], 0.5, True)


# CYCLES

def test_cycle_count_of_known_interval():
    assert conversion.cycle_count(2e-6, 2e-6 + 42 * PERIOD) == pytest.approx(42)


def test_cycle_count_with_swapped_edges_fails():
    with pytest.raises(MeasureError, match="does not follow"):
        conversion.cycle_count(2e-6 + 42 * PERIOD, 2e-6)


# SAMPLING EDGES

def clock(count=64):
    return 1e-9 + COUNT * np.arange(count)


@pytest.mark.parametrize("phase", [0, 1, 2, 3])
def test_sampling_edges_follow_dout(phase):
    edges = clock()
    dout_edges = edges[phase::4][[1, 2, 5, 9]] + 0.4e-9
    assert conversion.sampling_edges(edges, dout_edges) == pytest.approx(edges[phase::4])


def test_constant_dout_takes_phase_zero():
    edges = clock()
    assert conversion.sampling_edges(edges, []) == pytest.approx(edges[0::4])


def test_dout_on_two_phases_fails():
    edges = clock()
    with pytest.raises(MeasureError, match="2 phases"):
        conversion.sampling_edges(edges, [edges[4] + 0.4e-9, edges[9] + 0.4e-9])


def test_dout_late_after_every_edge_fails():
    edges = clock()[::2]
    with pytest.raises(MeasureError, match="not retimed"):
        conversion.sampling_edges(edges, [edges[3] + 1.5 * COUNT])


def test_periods_after_a_time():
    edges = np.arange(10) * PERIOD
    assert conversion.periods_after(edges, 2.5 * PERIOD, 3) == pytest.approx([3 * PERIOD, 4 * PERIOD, 5 * PERIOD])


def test_too_few_periods_fail():
    with pytest.raises(MeasureError, match="needed"):
        conversion.periods_after(np.arange(10) * PERIOD, 2.5 * PERIOD, 8)


# BITSTREAM THROUGH THE SAMPLING EDGES

def test_bitstream_of_a_retimed_dout():
    edges = clock(4 * 32)
    bits = np.array([1, 1, 0, 1, 1, 1, 0, 1] * 4)
    starts = edges[2::4]
    steps = np.ravel([[start + 0.3e-9, start + 0.4e-9] for start in starts])
    time = np.concatenate([[0.0], steps, [edges[-1] + PERIOD]])
    levels = np.concatenate([[0.0], np.ravel([[0.0 if k == 0 else 1.8 * bits[k - 1], 1.8 * bit]
                                              for k, bit in enumerate(bits)]), [1.8 * bits[-1]]])
    sampled = conversion.sampling_edges(edges, conversion.transitions(time, levels, 0.9))
    assert sampled == pytest.approx(starts)
    values = measure.sample_bits(time, levels, sampled + 2 * COUNT, 1.8)
    assert measure.dc_error(values, 0.25) == pytest.approx(0.5 - 0.25)


# CHARGES

def test_charge_of_constant_current():
    time = np.linspace(0, 100e-9, 101)
    current = np.full_like(time, 2e-6)
    charges = conversion.charges_between(time, current, [10e-9, 30e-9, 70e-9])
    assert charges == pytest.approx([40e-15, 80e-15])


def test_charge_of_a_ramp_between_grid_points():
    time = np.linspace(0, 10e-9, 11)
    current = 1e3 * time
    assert conversion.charges_between(time, current, [0, 5.5e-9])[0] == pytest.approx(1e3 * 5.5e-9 ** 2 / 2)


def test_charges_with_instants_out_of_order_fail():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(MeasureError, match="increasing"):
        conversion.charges_between(time, np.ones(11), [5e-9, 2e-9])


def test_instant_outside_waveform_fails():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(MeasureError, match="outside"):
        conversion.samples_at(time, np.ones(11), [11e-9])


# WINDOW MEANS

def ringing(mean=7e-6, low=-1.2e-6, seed=1, count=400):
    """Values alternating about a mean on every time point, as the trapezoidal rule rings, on unequal steps."""
    steps = np.random.default_rng(seed).uniform(20e-12, 200e-12, count)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    values = mean + (mean - low) * (-1.0) ** np.arange(time.size)
    return time, values


def test_window_mean_removes_ringing_on_unequal_steps():
    time, values = ringing()
    assert values.min() == pytest.approx(-1.2e-6)
    instants = np.linspace(1e-9, time[-1] - 1e-9, 37)
    assert conversion.window_means(time, values, instants) == pytest.approx(np.full(37, 7e-6), rel=1e-9)


def test_window_mean_of_a_ramp_is_its_centre():
    time = np.array([0, 0.1, 0.25, 0.4, 0.75, 0.9, 1.05, 1.3, 1.55, 2.0]) * 1e-9
    values = 3e-6 + 2e3 * time
    means = conversion.window_means(time, values, [0.5e-9, 1.3e-9])
    assert means == pytest.approx(3e-6 + 2e3 * np.array([0.5e-9, 1.3e-9]), rel=1e-9)


def test_window_mean_is_cut_at_the_waveform_end():
    time = np.linspace(0, 2e-9, 21)
    values = 1e9 * time
    assert conversion.window_means(time, values, [2e-9], width=0.4e-9)[0] == pytest.approx(1.9)


def test_window_outside_the_waveform_fails():
    time = np.linspace(0, 2e-9, 21)
    with pytest.raises(MeasureError, match="outside"):
        conversion.window_means(time, np.ones(21), [3e-9])


# SWING

def test_swing_inside_window_only():
    time = np.linspace(0, 20e-9, 201)
    current_p = np.zeros(201)
    current_n = np.zeros(201)
    late = (time >= 14e-9) & (time <= 17e-9)
    early = (time >= 3e-9) & (time <= 6e-9)
    current_p[late], current_n[late] = 20e-6, -20e-6
    current_p[early], current_n[early] = -5e-6, 5e-6
    quiescent = np.full(201, 40e-6)
    assert conversion.swing_between(time, current_p, current_n, quiescent, quiescent, 0, 10e-9) == pytest.approx(0.125)
    assert conversion.swing_between(time, current_p, current_n, quiescent, quiescent, 0, 20e-9) == pytest.approx(0.5)


def test_swing_follows_quiescent_current():
    time = np.linspace(0, 10e-9, 11)
    signal = np.full(11, 6e-6)
    quiescent = np.linspace(30e-6, 20e-6, 11)
    swing = conversion.swing_between(time, signal, -signal, quiescent, quiescent, 0, 9.5e-9)
    assert swing == pytest.approx(12e-6 / 42e-6)


def test_swing_through_ringing_sources():
    time, source = ringing()
    signal = np.full(time.size, 3e-6)
    assert conversion.swing_between(time, signal, -signal, source, source, 1e-9, 30e-9) == pytest.approx(6 / 14)
    assert conversion.off_instants(time, source, source, 1e-9, 30e-9).size == 0


def test_branch_truly_off_gives_a_swing_of_one():
    time = np.linspace(0, 20e-9, 401)
    signal = np.full(401, 2e-6)
    source_p = np.full(401, 10e-6)
    source_n = np.where((time > 8e-9) & (time < 11e-9), 0.0, 10e-6)
    assert conversion.swing_between(time, signal, -signal, source_p, source_n, 0, 20e-9) == 1.0
    off = conversion.off_instants(time, source_p, source_n, 0, 20e-9)
    assert off.min() == pytest.approx(8.3e-9, abs=0.06e-9)
    assert off.max() == pytest.approx(10.7e-9, abs=0.06e-9)


def test_swing_beyond_one_with_a_branch_off():
    time = np.linspace(0, 20e-9, 401)
    signal = np.where(time > 15e-9, 12e-6, 2e-6)
    source = np.full(401, 10e-6)
    source_n = np.where(time < 3e-9, -1e-6, 10e-6)
    assert conversion.swing_between(time, signal, -signal, source, source_n, 0, 20e-9) == pytest.approx(1.2)


@pytest.mark.parametrize("order", [("conversion", "handover"), ("handover", "conversion")])
def test_worst_of_two_windows_in_either_order(order):
    values = {"conversion": 0.31, "handover": 0.42}
    assert measure.worst({name: values[name] for name in order}) == ("handover", 0.42)


def test_empty_swing_window_fails():
    time = np.linspace(0, 10e-9, 11)
    ones = np.ones(11)
    with pytest.raises(MeasureError, match="fewer than two"):
        conversion.swing_between(time, ones, ones, ones, ones, 20e-9, 30e-9)


# POWER

def test_power_from_supply_branch_current():
    time = np.linspace(0, 100e-9, 101)
    branch = np.full_like(time, -480e-6)
    assert conversion.delivered_power_mw(time, branch, 1.8, 10e-9, 90e-9) == pytest.approx(0.864)


def test_power_with_swapped_sign_fails():
    time = np.linspace(0, 100e-9, 101)
    with pytest.raises(MeasureError, match="wrong sign"):
        conversion.delivered_power_mw(time, np.full_like(time, 480e-6), 1.8, 10e-9, 90e-9)


# GM/C

GMC = 0.25 / PERIOD


def loop_periods(count=40, offset=0.0, leak=0.0, gmc=GMC):
    """A first-order loop's output changes and DAC charges per period, with offset and leak."""
    charge = 2 * PULSE * 0.75 * PERIOD
    state, states, charges, changes = 0.0, [], [], []
    source = 0.25 * 16e-6 * 2 * PERIOD
    for _ in range(count):
        pulse = -charge if state > 0 else charge
        change = gmc * (pulse + source) + offset - leak * state
        states.append(state)
        charges.append(pulse + source)
        changes.append(change)
        state += change
    return np.array(changes), np.array(charges), np.array(states)


def test_fit_recovers_gmc():
    changes, charges, _ = loop_periods()
    assert conversion.gmc_fit(changes, charges) == pytest.approx(GMC, rel=1e-6)


def test_fit_keeps_sign_and_scale():
    changes, charges, _ = loop_periods(gmc=0.5 / PERIOD)
    assert conversion.gmc_fit(changes, charges) == pytest.approx(2 * GMC, rel=1e-6)
    assert conversion.gmc_fit(-changes, charges) == pytest.approx(-2 * GMC, rel=1e-6)


def test_fit_ignores_offset():
    changes, charges, _ = loop_periods(offset=0.3e-6)
    assert conversion.gmc_fit(changes, charges) == pytest.approx(GMC, rel=1e-6)


def test_fit_separates_leak():
    changes, charges, states = loop_periods(leak=0.01)
    assert conversion.gmc_fit(changes, charges, states) == pytest.approx(GMC, rel=1e-6)


def test_fit_with_constant_charge_fails():
    with pytest.raises(MeasureError, match="do not vary"):
        conversion.gmc_fit(np.full(10, 1e-6), np.full(10, 1e-13))


def test_fit_with_too_few_periods_fails():
    with pytest.raises(MeasureError, match="too few"):
        conversion.gmc_fit([1e-6, -1e-6, 1e-6], [1e-13, -1e-13, 1e-13])


def test_fit_with_unequal_inputs_fails():
    with pytest.raises(MeasureError, match="differ in length"):
        conversion.gmc_fit(np.ones(10), np.ones(9))


def drz_waveform(bits, gmc, offset_current=0.0, source=0.0):
    """Continuous input and output of an integrator fed by a DRZ pulse in counts 1 to 3 of each period."""
    step = COUNT / 20
    time = np.arange(0, len(bits) * PERIOD + step / 2, step)
    index = np.minimum((time // PERIOD).astype(int), len(bits) - 1)
    in_pulse = (time % PERIOD) >= COUNT
    current = np.where(in_pulse, 2 * PULSE * (2 * np.asarray(bits)[index] - 1), 0.0) + source
    charge = np.concatenate(([0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)))
    return time, current, gmc * charge + offset_current * time


def test_fit_over_periods_of_a_waveform():
    bits = [1, 0, 0, 1, 0, 1, 1, 0, 0, 1, 0, 0, 1, 0, 1, 1, 0, 1, 0, 0]
    time, current, output = drz_waveform(bits, 1.04 * GMC, offset_current=1.0, source=0.2e-6)
    instants = COUNT / 2 + PERIOD * np.arange(len(bits))
    fitted = conversion.gmc_over_periods(time, output, current, instants)
    assert measure.gmc_error_pct(fitted, PERIOD, 0.25) == pytest.approx(4.0, abs=1e-6)


def test_pulse_through_ringing_and_spikes():
    time = np.linspace(0, 100e-9, 1001)
    current = np.zeros_like(time)
    current[200:500] = 42e-6
    current[203] = 87e-6
    current[206] = 30e-6
    current[520] = 60e-6
    windows = conversion.pulse_windows(time, current, 0, 100e-9, 21e-6)
    assert np.ravel(windows) == pytest.approx([19.95e-9, 49.95e-9], abs=0.01e-9)


def test_negative_pulse():
    time = np.linspace(0, 100e-9, 1001)
    current = np.where((time > 20e-9) & (time < 50e-9), -42e-6, 0.0)
    windows = conversion.pulse_windows(time, current, 0, 100e-9, 21e-6)
    assert np.ravel(windows) == pytest.approx([20e-9, 50e-9], abs=0.2e-9)


def test_every_pulse_in_order():
    time = np.linspace(0, 100e-9, 1001)
    current = np.zeros_like(time)
    current[100:300] = 42e-6
    current[500:700] = 40e-6
    windows = conversion.pulse_windows(time, current, 0, 100e-9, 21e-6)
    assert np.ravel(windows) == pytest.approx([9.95e-9, 29.95e-9, 49.95e-9, 69.95e-9], abs=0.01e-9)


def test_pulse_cut_by_the_window_end_is_left_out():
    time = np.linspace(0, 100e-9, 1001)
    current = np.zeros_like(time)
    current[100:300] = 42e-6
    current[500:700] = 40e-6
    assert len(conversion.pulse_windows(time, current, 0, 60e-9, 21e-6)) == 1


def test_window_without_pulse_fails():
    time = np.linspace(0, 100e-9, 101)
    current = np.zeros(101)
    current[50] = 42e-6
    with pytest.raises(MeasureError, match="no pulse"):
        conversion.pulse_windows(time, current, 0, 100e-9, 21e-6)


# NGSPICE LOG

LOG = """
Total iterations = 218
Total analysis time (seconds) = 41.25
Circuit Inventory

BSIM4v5: 512
Capacitor: 20
Vsource: 14
"""


def test_analysis_time_from_log():
    assert conversion.analysis_seconds(LOG) == pytest.approx(41.25)


def test_transistors_from_inventory():
    assert conversion.transistor_count(LOG + "Mos1: 3\n") == 515


def test_log_without_figures_fails():
    with pytest.raises(MeasureError, match="analysis time"):
        conversion.analysis_seconds("Total analysis time (seconds) = \n")
    with pytest.raises(MeasureError, match="inventory"):
        conversion.transistor_count("BSIM4: 12\n")
    with pytest.raises(MeasureError, match="no MOSFET"):
        conversion.transistor_count("Circuit Inventory\nResistor: 4\n")

import re

import numpy as np

from scripts import measure
from scripts.measure import MeasureError

PERIOD = 39.0625e-9
COUNT = PERIOD / 4
FULL_SCALE = 16e-6
PULSE = 64e-6 / 3                # I_P, so a DAC1 pulse gives 2 I_P differential
QUIET = 0.7 * COUNT              # sampling delay into count 0, clear of both clk4x edges
WINDOW = 0.5e-9                  # averaging window of the branch figures, short against a count
NOMINAL_GAIN = {"int1": 0.25, "int2": 0.125}


def _waveform(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.size < 2 or time.shape != values.shape:
        raise MeasureError("waveform is empty or its time and values differ in length")
    if not np.all(np.isfinite(values)):
        raise MeasureError("waveform holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise MeasureError("waveform time runs backwards")
    return time, values


# EDGES

def crossings(time, values, level, rising):
    """Interpolated times at which the waveform crosses a level in one direction."""
    time, values = _waveform(time, values)
    before, after = values[:-1], values[1:]
    if rising:
        index = np.nonzero((before < level) & (after >= level))[0]
    else:
        index = np.nonzero((before > level) & (after <= level))[0]
    fraction = (level - before[index]) / (after[index] - before[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def first_crossing(time, values, level, rising, after=-np.inf):
    found = crossings(time, values, level, rising)
    found = found[found > after]
    if found.size == 0:
        direction = "rises" if rising else "falls"
        raise MeasureError(f"waveform never {direction} through {level:.4g} after {after:.4g} s")
    return float(found[0])


def transitions(time, values, level):
    """Every crossing of a level, in either direction, in time order."""
    both = np.concatenate((crossings(time, values, level, True), crossings(time, values, level, False)))
    return np.sort(both)


# CYCLES

def cycle_count(start, stop, period=PERIOD):
    """Clock periods from one event to a later one."""
    if not stop > start:
        raise MeasureError(f"end {stop:.4g} s does not follow start {start:.4g} s")
    return (stop - start) / period


# SAMPLING EDGES

def sampling_edges(clock_edges, dout_edges, period=PERIOD):
    """The clk4x rising edges that start count 0, found from the edges on which dout changes.

    dout is retimed to the sampling edge, so each of its transitions must follow a clock edge of one
    phase of the divide-by-four count, within a count. A dout that never changes is equal at every
    instant, and phase 0 is taken for it.
    """
    clock_edges = np.asarray(clock_edges, dtype=float)
    dout_edges = np.asarray(dout_edges, dtype=float)
    if clock_edges.size < 8:
        raise MeasureError("fewer than two periods of clock edges")
    phase = 0
    if dout_edges.size:
        index = np.searchsorted(clock_edges, dout_edges, side="right") - 1
        if np.any(index < 0) or np.any(dout_edges - clock_edges[index] > period / 4):
            raise MeasureError("dout changes more than a count after every clock edge, so it is not retimed")
        phases = np.unique(index % 4)
        if phases.size != 1:
            raise MeasureError(f"dout changes after clock edges of {phases.size} phases of the count")
        phase = int(phases[0])
    return clock_edges[phase::4]


def periods_after(edges, after, count):
    """The first count sampling edges later than a given time."""
    edges = np.asarray(edges, dtype=float)
    later = edges[edges > after]
    if later.size < count:
        raise MeasureError(f"{later.size} sampling edges after {after:.4g} s, {count} needed")
    return later[:count]


# WAVEFORM SAMPLES AND CHARGES

def samples_at(time, values, instants):
    time, values = _waveform(time, values)
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasureError("a sampling instant lies outside the waveform")
    return np.interp(instants, time, values)


def running_charge(time, current):
    """Trapezoidal integral of a current from the first time point to every point."""
    time, current = _waveform(time, current)
    return np.concatenate(([0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)))


def charges_between(time, current, instants):
    """Integral of a current over each interval between successive instants."""
    instants = np.asarray(instants, dtype=float)
    if instants.size < 2 or np.any(np.diff(instants) <= 0):
        raise MeasureError("charge intervals need at least two increasing instants")
    return np.diff(samples_at(time, running_charge(time, current), instants))


def window_means(time, values, instants, width=WINDOW):
    """Mean of a waveform over a window centred on each instant, cut at the waveform's ends.

    The trapezoidal rule rings from point to point on switching edges, but its integral over each
    step is still the charge it solved for, so a mean taken from the running integral is free of
    that ringing where a point value is not.
    """
    time, values = _waveform(time, values)
    instants = np.asarray(instants, dtype=float)
    if not width > 0:
        raise MeasureError(f"averaging window of {width:.4g} s is not positive")
    low = np.clip(instants - width / 2, time[0], time[-1])
    high = np.clip(instants + width / 2, time[0], time[-1])
    if np.any(high <= low):
        raise MeasureError("an averaging window lies outside the waveform")
    integral = running_charge(time, values)
    return (np.interp(high, time, integral) - np.interp(low, time, integral)) / (high - low)


# INTEGRATOR SWING

def window_points(time, start, stop):
    time = np.asarray(time, dtype=float)
    inside = time[(time >= start) & (time <= stop)]
    if inside.size < 2:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s holds fewer than two points")
    return inside


def off_instants(time, quiescent_p, quiescent_n, start, stop, width=WINDOW):
    """Time points inside a window at which either branch's averaged source current is not positive."""
    instants = window_points(time, start, stop)
    source_p = window_means(time, quiescent_p, instants, width)
    source_n = window_means(time, quiescent_n, instants, width)
    return instants[(source_p <= 0) | (source_n <= 0)]


def swing_between(time, current_p, current_n, quiescent_p, quiescent_n, start, stop, width=WINDOW):
    """Peak |i_op - i_on| over the branch sources' current i_qp + i_qn inside a window, from window means.

    The output ammeters read the difference between a branch's source and its signal device,
    which idles near zero, so the quiescent current comes from the ammeters on the sources.
    A branch whose source is off has left its class-A range, so the swing is then at least 1.
    """
    instants = window_points(time, start, stop)
    signal = np.abs(window_means(time, current_p, instants, width) - window_means(time, current_n, instants, width))
    source_p = window_means(time, quiescent_p, instants, width)
    source_n = window_means(time, quiescent_n, instants, width)
    on = (source_p > 0) & (source_n > 0)
    peak = float(np.max(signal[on] / (source_p[on] + source_n[on]))) if np.any(on) else 0.0
    return peak if np.all(on) else max(peak, 1.0)


# POWER

def delivered_power_mw(time, branch_current, vdd, start, stop):
    """Mean power a supply source delivers, from its ngspice branch current (negative when delivering)."""
    time, branch_current = _waveform(time, branch_current)
    power = measure.supply_power_mw(time, -branch_current, vdd, start, stop)
    if power <= 0:
        raise MeasureError("the supply source takes power in, so its current has the wrong sign")
    return power


# GM/C

def gmc_fit(changes, charges, states=None):
    """gm/C from output changes across periods, fitted by least squares to their input charges.

    An offset term is always fitted, and a leak term on the state at the start of each period when
    states are given, so that neither a constant input nor a slow decay of the state reads as gain.
    """
    changes = np.asarray(changes, dtype=float)
    columns = [np.asarray(charges, dtype=float), np.ones_like(changes)]
    if states is not None:
        columns.append(np.asarray(states, dtype=float))
    if changes.ndim != 1 or any(column.shape != changes.shape for column in columns):
        raise MeasureError("changes, charges and states differ in length")
    if changes.size < len(columns) + 2:
        raise MeasureError(f"{changes.size} periods are too few for a fit of {len(columns)} terms")
    if not np.all(np.isfinite(changes)) or not all(np.all(np.isfinite(column)) for column in columns):
        raise MeasureError("a fit input is not finite")
    matrix = np.column_stack(columns)
    scale = np.sqrt(np.mean(matrix ** 2, axis=0))
    if np.any(scale == 0):
        raise MeasureError("a fit term is zero in every period")
    scaled = matrix / scale
    if np.linalg.cond(scaled) > 1e4:
        raise MeasureError("the charges do not vary apart from the other fit terms")
    solution = np.linalg.lstsq(scaled, changes, rcond=None)[0] / scale
    return float(solution[0])


def gmc_over_periods(time, output_difference, input_difference, instants):
    """gm/C fitted over the periods between sampling instants, with offset and leak terms."""
    states = samples_at(time, output_difference, instants)
    charges = charges_between(time, input_difference, instants)
    return gmc_fit(np.diff(states), charges, states[:-1])


def pulse_windows(time, current, start, stop, level, shortest=COUNT):
    """Start and end of every pulse inside a window whose magnitude stays above a level.

    Spikes shorter than the shortest pulse are left out, so the ringing and the switching
    spikes of a DAC edge neither split a pulse nor count as one.
    """
    time, current = _waveform(time, current)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise MeasureError("pulse window holds fewer than three points")
    magnitude = np.abs(current[inside])
    rises = crossings(time[inside], magnitude, level, True)
    falls = crossings(time[inside], magnitude, level, False)
    windows = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size and later[0] - rise >= shortest:
            windows.append((float(rise), float(later[0])))
    if not windows:
        raise MeasureError(f"no pulse above {level:.4g} lasting {shortest:.4g} s in the window")
    return windows


# NGSPICE LOG

def analysis_seconds(log):
    """The total analysis time that ngspice reports for its run, in seconds."""
    found = re.findall(r"^\s*Total analysis time \(seconds\) = ([0-9.eE+-]+)", log, re.MULTILINE)
    if not found:
        raise MeasureError("the log holds no analysis time")
    return float(found[-1])


def transistor_count(log):
    """MOSFETs in the circuit, from the inventory that ngspice printed."""
    section = log.split("Circuit Inventory", 1)
    if len(section) < 2:
        raise MeasureError("the log holds no circuit inventory")
    counts = re.findall(r"^\s*(BSIM\w*|Mos\d+)\s*:\s*(\d+)", section[1], re.MULTILINE | re.IGNORECASE)
    if not counts:
        raise MeasureError("the inventory lists no MOSFET")
    return sum(int(number) for _, number in counts)

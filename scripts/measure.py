"""Measurements on ngspice waveforms of the modulator: bitstream mean, swing, power and gm/C."""

import numpy as np


class MeasureError(Exception):
    """A waveform or figure that cannot be measured."""


# WAVEFORM FILES

def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line for line in handle.read().splitlines() if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read waveform file {path}: {error.strerror}") from None
    if len(lines) < 2:
        raise MeasureError(f"waveform file {path} has no data")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise MeasureError(f"waveform file {path} has no header starting with time")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path} line {number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path} line {number}: not a number") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"waveform file {path} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"waveform file {path}: time runs backwards")
    return {name.lower(): data[:, column] for column, name in enumerate(names)}


def column(waves, name):
    try:
        return waves[name.lower()]
    except KeyError:
        raise MeasureError(f"waveform has no vector {name}") from None


def value_at(time, values, instant):
    if instant < time[0] or instant > time[-1]:
        raise MeasureError(f"instant {instant:.4g} s lies outside the waveform")
    return float(np.interp(instant, time, values))


# BITSTREAM

def sample_bits(time, voltage, instants, vdd):
    """Logic levels at the given instants; a level between 10% and 90% of vdd is undecided."""
    bits = []
    for instant in instants:
        level = value_at(time, voltage, instant) / vdd
        if level >= 0.9:
            bits.append(1)
        elif level <= 0.1:
            bits.append(0)
        else:
            raise MeasureError(f"bit at {instant * 1e9:.3f} ns is undecided ({level:.2f} of vdd)")
    return np.array(bits, dtype=int)


def bitstream_mean(bits):
    """Mean of the bitstream as +1/-1 symbols, in units of full scale."""
    bits = np.asarray(bits)
    if bits.size == 0:
        raise MeasureError("empty bitstream")
    if np.any((bits != 0) & (bits != 1)):
        raise MeasureError("bitstream holds a value other than 0 and 1")
    return float(np.mean(2 * bits - 1))


def dc_error(bits, input_fs):
    return bitstream_mean(bits) - input_fs


# INTEGRATOR SWING

def swing(current_p, current_n):
    """Peak |i_p - i_n| / (i_p + i_n) of one integrator's output branch currents."""
    current_p = np.asarray(current_p, dtype=float)
    current_n = np.asarray(current_n, dtype=float)
    if current_p.size == 0 or current_p.shape != current_n.shape:
        raise MeasureError("branch currents are empty or of unequal length")
    total = current_p + current_n
    if np.any(total <= 0):
        raise MeasureError("branch current sum is not positive, so the branch is off")
    return float(np.max(np.abs(current_p - current_n) / total))


def worst(figures):
    """The largest figure by name, as (name, value)."""
    if not figures:
        raise MeasureError("no figures to compare")
    name = max(figures, key=lambda key: figures[key])
    return name, figures[name]


# POWER

def mean_over(time, values, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the waveform")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, values)
    return float(np.trapezoid(samples, grid) / (stop - start))


def supply_power_mw(time, supply_current, vdd, start, stop):
    """Mean power drawn from a supply over a window; the current is the one into the circuit."""
    return 1e3 * vdd * mean_over(time, supply_current, start, stop)


# GM/C

def slope(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise MeasureError("fewer than three points in the slope window")
    fit = np.polyfit(time[inside], values[inside], 1)
    return float(fit[0])


def gmc_from_step(time, output_difference, start, stop, step_current):
    """gm/C from the output ramp d(i_op - i_on)/dt under a known input step (i_ip - i_in)."""
    if step_current == 0:
        raise MeasureError("input step is zero")
    return slope(time, output_difference, start, stop) / step_current


def gmc_from_charge(output_changes, input_charges):
    """gm/C as the least-squares ratio of output current changes to the input charges causing them."""
    output_changes = np.asarray(output_changes, dtype=float)
    input_charges = np.asarray(input_charges, dtype=float)
    if output_changes.size == 0 or output_changes.shape != input_charges.shape:
        raise MeasureError("output changes and charges are empty or of unequal length")
    weight = float(np.dot(input_charges, input_charges))
    if weight == 0:
        raise MeasureError("no input charge to measure against")
    return float(np.dot(input_charges, output_changes) / weight)


def gmc_error_pct(gmc, period, gain):
    """Error of gm/C against its nominal value gain/T, in percent."""
    nominal = gain / period
    return 100.0 * (gmc / nominal - 1.0)


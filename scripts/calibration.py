import numpy as np

from scripts import conversion, measure
from scripts.conversion import COUNT, PERIOD, QUIET
from scripts.measure import MeasureError

FIT_SKIP = 2          # periods after the hand-over left out of the gm/C fit
FIT_PERIODS = 30
FIT_LEAST = 12
HANDOVER_PERIODS = 8
TRIM_OFFSET = 0.276   # trim law I = (0.276 + 0.00876 code) I_nom, with the half unit as code 0.5
TRIM_SLOPE = 0.00876


def difference(waves, positive, negative):
    return measure.column(waves, positive) - measure.column(waves, negative)


# CODES

def code_at(waves, vdd, prefix, instant):
    """Trim code at an instant, with the half unit as 0.5."""
    time = measure.column(waves, "time")

    def level(name):
        return measure.value_at(time, measure.column(waves, f"v(xtop.{prefix}{name})"), instant) > vdd / 2

    return sum(int(level(f"b{bit}")) << bit for bit in range(8)) + 0.5 * int(level("h"))


def final_code(waves, vdd, prefix):
    return code_at(waves, vdd, prefix, measure.column(waves, "time")[-1])


def first_code_change(waves, vdd, bits, after):
    """First change of either of two code bits after a given time."""
    time = measure.column(waves, "time")
    changes = [conversion.transitions(time, measure.column(waves, f"v(xtop.{bit})"), vdd / 2) for bit in bits]
    changes = np.concatenate(changes)
    changes = changes[changes > after]
    if changes.size == 0:
        raise MeasureError(f"{bits[0]} and {bits[1]} never change, so the search did not run")
    return float(changes.min())


# BEFORE CALIBRATION
# The first judged trial of each search runs at code 128, and its pulse is the last one before the
# code's two upper bits first change. The comparator's calibration nodes store or float through the
# whole trial, and their displacement current reaches the output ammeters, so the step is read on the
# integrating nodes instead: gm/C = gm dV/Q, with dV the node voltage difference across the pulse, Q
# the input charge and gm that of the output devices, which turn dV into i_op - i_on.

def pulse_instants(rise, fall):
    """Instants just before and after one input pulse."""
    return rise - COUNT / 4, fall + QUIET


def trial_window(time, input_difference, start, stop):
    """Instants just before and after the last input pulse between two times."""
    return pulse_instants(*conversion.pulse_windows(time, input_difference, start, stop, conversion.PULSE)[-1])


def gmc_from_nodes(time, node_difference, input_difference, transconductance, before, after):
    """gm/C from the integrating nodes' voltage step across one input charge.

    The transconductance is taken as the mean of its values at the two instants, the chord of a
    gm that moves with the state.
    """
    step = float(np.diff(conversion.samples_at(time, node_difference, [before, after]))[0])
    charge = float(conversion.charges_between(time, input_difference, [before, after])[0])
    if charge == 0:
        raise MeasureError("no input charge between the instants")
    gm = float(np.mean(conversion.samples_at(time, transconductance, [before, after])))
    if not gm > 0:
        raise MeasureError(f"output transconductance of {gm:.4g} S is not positive")
    gmc = gm * step / charge
    if not gmc > 0:
        raise MeasureError(f"gm/C of {gmc:.4g} 1/s has the wrong sign")
    return gmc


# AFTER CALIBRATION

def conversion_instants(time, clock, dout, vdd, done):
    """Quiet instants of count 0 in the conversion periods after the hand-over, for the gm/C fit."""
    clock_edges = conversion.crossings(time, clock, vdd / 2, True)
    dout_edges = conversion.transitions(time, dout, vdd / 2)
    edges = conversion.sampling_edges(clock_edges, dout_edges[dout_edges > done])
    later = edges[(edges > done + FIT_SKIP * PERIOD) & (edges + COUNT < time[-1])]
    if later.size < FIT_LEAST:
        raise MeasureError(f"{later.size} conversion periods after the hand-over, {FIT_LEAST} needed")
    return later[:FIT_PERIODS + 1] + QUIET


# NOMINAL CODE
# Benches share no results, so the code at which gm/C meets its target is interpolated from two trials
# of this run's own search: the last at code 128 and the rounding trial at the end, with gm/C taken to go
# as a power of the branch current by the trim law. Trials after the large code steps are not settled
# (at ff_cold INT1's trial at code 32, just after 64, read 21% more output gm than the trial at 31.5 with
# the same source current), so no other trial is used. The dc runs at tt and ff_cold on the schematics
# put INT1 and INT2 at 67.6 and 78.8 at tt and 40.0 and 39.8 at ff_cold, against 65.5, 77.0, 36.9 and
# 35.9 from gmcrange's runs at the same corners. The
# rounding trial reads a little low, so the estimate is high and the LSB's share of the branch small,
# which errs towards a larger handover_lsb. The square law from code 128 alone gave 28.0 and 25.0 at
# ff_cold, where the devices are in moderate inversion.

def trim_share(code):
    """Branch current at a code over I_nom, by the trim law."""
    share = TRIM_OFFSET + TRIM_SLOPE * code
    if not share > 0:
        raise MeasureError(f"code {code:.4g} gives no branch current by the trim law")
    return share


def lsb_pct(code):
    """One code's step in percent of the branch current at that code."""
    return 100.0 * TRIM_SLOPE / trim_share(code)


def nominal_code(first, last, target):
    """Code at which gm/C meets its target, from two (code, gm/C) trials, in log gm/C against log current."""
    (code_a, gmc_a), (code_b, gmc_b) = first, last
    if not (gmc_a > 0 and gmc_b > 0 and target > 0):
        raise MeasureError("a trial gm/C or the target is not positive, so no nominal code can be found")
    if code_a == code_b:
        raise MeasureError(f"both trials ran at code {code_a:.4g}, so gm/C has no slope against code")
    current_a, current_b = np.log(trim_share(code_a)), np.log(trim_share(code_b))
    if gmc_a == gmc_b:
        raise MeasureError(f"gm/C is equal at codes {code_a:.4g} and {code_b:.4g}, so it has no slope against code")
    current = current_b + np.log(target / gmc_b) * (current_a - current_b) / np.log(gmc_a / gmc_b)
    return float((np.exp(current) - TRIM_OFFSET) / TRIM_SLOPE)


# HAND-OVER
# The hand-over error is a share of the branch current, since the shared lines move every unit
# alike, so it is counted in percent and then in LSB at the nominal code, not at the landed one.

def handover_change_pct(time, current, start, done, periods=HANDOVER_PERIODS):
    """Largest change of a branch current after the hand-over, in percent of its value before.

    The reference is the mean over the period before the hand-over starts (the dumped trim units
    switching off), and each of the first conversion periods after cal_done is compared by its mean,
    because every clock edge puts a spike of a few tenths of a microamp on the ammeters.
    """
    if done < start:
        raise MeasureError("cal_done rises before the hand-over starts")
    settled = float(conversion.charges_between(time, current, [start - PERIOD, start])[0] / PERIOD)
    if not settled > 0:
        raise MeasureError(f"branch current of {settled:.4g} A before the hand-over is not positive")
    means = conversion.charges_between(time, current, done + PERIOD * np.arange(periods + 1)) / PERIOD
    return float(100.0 * np.max(np.abs(means - settled)) / settled)


def handover_lsb(change_pct, code):
    return change_pct / lsb_pct(code)


# BIAS LINES

def line_move_mv(time, voltage, reference, start, stop):
    """Largest move of a line's 0.5 ns mean inside a window from its mean over the period before a reference time."""
    settled = float(conversion.charges_between(time, voltage, [reference - PERIOD, reference])[0] / PERIOD)
    means = conversion.window_means(time, voltage, conversion.window_points(time, start, stop))
    return float(1e3 * np.max(np.abs(means - settled)))

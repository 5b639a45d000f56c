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
FIRST_CODE = 128      # the search's first trials, whose pulse gives the untrimmed gm/C


def difference(waves, positive, negative):
    return measure.column(waves, positive) - measure.column(waves, negative)


# CODES

def final_code(waves, vdd, prefix):
    """Trim code at the end of the run, with the half unit as 0.5."""
    levels = [measure.column(waves, f"v(xtop.{prefix}b{bit})")[-1] > vdd / 2 for bit in range(8)]
    half = measure.column(waves, f"v(xtop.{prefix}h)")[-1] > vdd / 2
    return sum(int(level) << bit for bit, level in enumerate(levels)) + 0.5 * int(half)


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

def trial_window(time, input_difference, start, stop):
    """Instants just before and after the last input pulse between two times."""
    rise, fall = conversion.pulse_windows(time, input_difference, start, stop, conversion.PULSE)[-1]
    return rise - COUNT / 4, fall + QUIET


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
# Benches share no results, so the code at which gm/C meets its target is estimated from the gm/C that
# this run measures at code 128 and the trim law. gm is taken to go as the square root of the branch
# current and C as fixed. That is the strong-inversion law, and it puts gmcrange's own code-128 figures
# at tt within 0.2 codes of its INT1 search and 1.6 codes of its INT2 search.

def trim_share(code):
    """Branch current at a code over I_nom, by the trim law."""
    share = TRIM_OFFSET + TRIM_SLOPE * code
    if not share > 0:
        raise MeasureError(f"code {code:.4g} gives no branch current by the trim law")
    return share


def lsb_pct(code):
    """One code's step in percent of the branch current at that code."""
    return 100.0 * TRIM_SLOPE / trim_share(code)


def nominal_code(gmc, target, code=FIRST_CODE):
    """Code at which gm/C meets its target, from gm/C measured at another code."""
    if not gmc > 0 or not target > 0:
        raise MeasureError(f"gm/C of {gmc:.4g} 1/s against a target of {target:.4g} 1/s gives no nominal code")
    return (trim_share(code) * (target / gmc) ** 2 - TRIM_OFFSET) / TRIM_SLOPE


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

import random

import numpy as np
import pytest

from scripts import trimsearch
from scripts.measure import MeasureError

PERIOD = trimsearch.PERIOD


# CODES

def test_code_bits_msb_first():
    assert trimsearch.code_bits(83) == [0, 1, 0, 1, 0, 0, 1, 1]
    assert trimsearch.code_bits(128) == [1, 0, 0, 0, 0, 0, 0, 0]


@pytest.mark.parametrize("code", [-1, 256, 12.5, True, "83"])
def test_code_outside_range_fails(code):
    with pytest.raises(MeasureError):
        trimsearch.code_bits(code)


# GM/C FROM A STEP

def ramp(gain_ratio, step, drift=3e-3):
    time = np.linspace(0, 150e-9, 1501)
    gmc = gain_ratio * 0.25 / PERIOD
    output = drift * time + np.where(time > 60e-9, gmc * step * (time - 60e-9), 0.0)
    return time, output


def test_gmc_ratio_removes_drift():
    time, output = ramp(1.1, 2e-6)
    ratio = trimsearch.gmc_ratio(time, output, (30e-9, 58e-9), (64e-9, 142e-9), 2e-6, 0.25)
    assert ratio == pytest.approx(1.1, rel=1e-6)


def test_gmc_ratio_uses_gain():
    time, output = ramp(1.0, 2e-6)
    ratio = trimsearch.gmc_ratio(time, output, (30e-9, 58e-9), (64e-9, 142e-9), 2e-6, 0.125)
    assert ratio == pytest.approx(2.0, rel=1e-6)


def test_gmc_ratio_with_swapped_sign_fails():
    time, output = ramp(1.0, 2e-6)
    with pytest.raises(MeasureError, match="sign"):
        trimsearch.gmc_ratio(time, output, (30e-9, 58e-9), (64e-9, 142e-9), -2e-6, 0.25)


def test_gmc_ratio_of_empty_window_fails():
    time, output = ramp(1.0, 2e-6)
    with pytest.raises(MeasureError):
        trimsearch.gmc_ratio(time, output, (30e-9, 58e-9), (200e-9, 300e-9), 2e-6, 0.25)


# CODE SEARCH

def law(code, crossing=100.0):
    """gm/C ratio whose square is linear in code and reaches 1 at the crossing."""
    slope = 0.003
    return np.sqrt(1.0 + slope * (np.asarray(code, dtype=float) - crossing))


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_crossing_in_any_order(seed):
    codes = [16, 83, 239, 98, 103]
    order = list(range(len(codes)))
    random.Random(seed).shuffle(order)
    shuffled = [codes[index] for index in order]
    assert trimsearch.crossing_code(shuffled, law(shuffled)) == pytest.approx(100.0, abs=1e-9)


def test_crossing_beyond_the_codes_extrapolates():
    codes = [16, 83, 239]
    assert trimsearch.crossing_code(codes, law(codes, crossing=250.0)) == pytest.approx(250.0, abs=1e-9)


def test_crossing_below_nominal_at_every_code():
    codes = [16, 83, 239]
    assert trimsearch.crossing_code(codes, law(codes, crossing=10.0)) == pytest.approx(10.0, abs=1e-9)


def test_falling_gmc_fails():
    with pytest.raises(MeasureError, match="rise"):
        trimsearch.crossing_code([16, 83, 239], [1.2, 1.0, 0.8])


@pytest.mark.parametrize("ratios", [[0.6, float("nan"), 1.4], [0.6, -1.0, 1.4], [0.6]])
def test_garbled_ratios_fail(ratios):
    with pytest.raises(MeasureError):
        trimsearch.crossing_code([16, 83, 239][:len(ratios)], ratios)


def test_bracket_stays_in_range():
    assert trimsearch.bracket(81.7) == [79, 84]
    assert trimsearch.bracket(0.4) == [0, 5]
    assert trimsearch.bracket(300.0) == [250, 255]


def test_span_is_high_over_low():
    assert trimsearch.span(0.6, 1.5) == pytest.approx(2.5)
    with pytest.raises(MeasureError):
        trimsearch.span(0.0, 1.5)


# CODE-STEP SETTLING

def test_lsb_from_two_codes():
    assert trimsearch.lsb_of(106.4e-6, 63.8e-6, 64) == pytest.approx(0.665625e-6)


def test_lsb_in_wrong_order_fails():
    with pytest.raises(MeasureError, match="rise"):
        trimsearch.lsb_of(63.8e-6, 106.4e-6, 64)


def test_settling_error_is_signed():
    time = np.linspace(0, 60e-9, 61)
    current = 64e-6 - 0.4e-6 * np.exp(-time / 5e-9)
    lsb = 0.666e-6
    error = trimsearch.settling_error_lsb(time, current, 39.53e-9, 64e-6, lsb)
    assert error == pytest.approx(-0.4 * np.exp(-39.53 / 5) / 0.666, rel=1e-2)
    assert error < 0
    overshoot = trimsearch.settling_error_lsb(time, 128e-6 + 0.4e-6 * np.exp(-time / 5e-9), 0.0, 128e-6, lsb)
    assert overshoot == pytest.approx(0.4 / 0.666, rel=1e-6)


def test_settling_outside_waveform_fails():
    time = np.linspace(0, 20e-9, 21)
    with pytest.raises(MeasureError, match="outside"):
        trimsearch.settling_error_lsb(time, np.zeros(21), 39.5e-9, 0.0, 1e-6)


# NGSPICE OUTPUT AND SETTINGS

def test_printed_value_is_read():
    log = "Note: op\nsettled_down = 6.37878E-05\nsettled_up = 0.000106522\n"
    assert trimsearch.printed(log, "settled_up") == pytest.approx(106.522e-6)


@pytest.mark.parametrize("log", ["settled_up =\n", "settled_up = nan\n", "other = 1\n", "settled_up = x\n"])
def test_missing_or_garbled_print_fails(log):
    with pytest.raises(MeasureError):
        trimsearch.printed(log, "settled_up")


def test_corner_needs_signoff_settings():
    settings = {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_DIR": "d", "SIGNOFF_CORNER": "tt",
                "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27", "SIGNOFF_CSRC": "1e-12"}
    corner = trimsearch.Corner(settings)
    assert corner.vdd == pytest.approx(1.8) and corner.csrc == pytest.approx(1e-12)
    with pytest.raises(MeasureError, match="SIGNOFF_CSRC"):
        trimsearch.Corner({key: value for key, value in settings.items() if key != "SIGNOFF_CSRC"})
    with pytest.raises(MeasureError, match="number"):
        trimsearch.Corner({**settings, "SIGNOFF_VDD": "high"})


# SEARCH

def test_search_returns_reported_codes(monkeypatch):
    runs = []

    def ratios(corner, integrator, codes, tag):
        runs.append((tag, list(codes)))
        return list(law(codes, crossing=66.0))

    monkeypatch.setattr(trimsearch, "gmc_ratios", ratios)
    found = trimsearch.search(None, "int1", reported=(128,))
    assert runs[0] == ("range", [16, 83, 239, 128])
    assert found["code"] == pytest.approx(66.0, abs=1e-9)
    assert found["ratios"][128] == pytest.approx(float(law(128, crossing=66.0)))
    assert found["span"] == pytest.approx(float(law(239, crossing=66.0) / law(16, crossing=66.0)))

import numpy as np
import pytest

from scripts import measure
from scripts.measure import MeasureError


# WAVEFORM FILES

def write(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    return path


def test_reads_named_columns(tmp_path):
    waves = measure.read_wrdata(write(tmp_path, " time v(dout)\n 0 0\n 1e-9 1.8\n"))
    assert waves["v(dout)"][1] == pytest.approx(1.8)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        measure.read_wrdata(tmp_path / "absent.txt")


def test_garbled_line_fails(tmp_path):
    with pytest.raises(MeasureError, match="line 3"):
        measure.read_wrdata(write(tmp_path, "time a\n0 1\n1e-9 x\n"))


def test_short_line_fails(tmp_path):
    with pytest.raises(MeasureError, match="fields"):
        measure.read_wrdata(write(tmp_path, "time a b\n0 1 2\n1e-9 3\n"))


def test_missing_vector_fails():
    with pytest.raises(MeasureError, match="no vector"):
        measure.column({"time": np.zeros(2)}, "v(x)")


# BITSTREAM

def test_mean_of_known_stream():
    bits = [1, 1, 1, 0] * 64
    assert measure.bitstream_mean(bits) == pytest.approx(0.5)


def test_mean_sign_follows_ones():
    assert measure.bitstream_mean([0, 0, 0, 1]) == pytest.approx(-0.5)


def test_dc_error_sign():
    bits = [1, 0] * 100 + [1, 1] * 28
    mean = measure.bitstream_mean(bits)
    assert measure.dc_error(bits, 0.25) == pytest.approx(mean - 0.25)
    assert measure.dc_error(bits, 0.25) < 0


def test_sampling_reads_levels_at_instants():
    time = np.array([0, 1, 2, 3, 4]) * 1e-9
    voltage = np.array([0, 0, 1.8, 1.8, 0])
    bits = measure.sample_bits(time, voltage, [0.5e-9, 2.5e-9, 3.0e-9], 1.8)
    assert list(bits) == [0, 1, 1]


def test_undecided_level_fails():
    time = np.array([0, 1e-9])
    with pytest.raises(MeasureError, match="undecided"):
        measure.sample_bits(time, np.array([0, 1.8]), [0.5e-9], 1.8)


def test_bad_bitstream_fails():
    with pytest.raises(MeasureError):
        measure.bitstream_mean([])
    with pytest.raises(MeasureError):
        measure.bitstream_mean([0, 2])


# SWING AND WORST CASE

def test_swing_of_known_currents():
    assert measure.swing([30e-6, 50e-6], [50e-6, 30e-6]) == pytest.approx(0.25)


def test_swing_with_branch_off_fails():
    with pytest.raises(MeasureError, match="off"):
        measure.swing([0.0], [0.0])


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_in_either_order(order):
    values = {"a": 0.2, "b": 0.3}
    figures = {name: values[name] for name in order}
    assert measure.worst(figures) == ("b", 0.3)


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        measure.worst({})


# POWER

def test_power_of_constant_current():
    time = np.linspace(0, 10e-9, 11)
    current = np.full_like(time, 500e-6)
    assert measure.supply_power_mw(time, current, 1.8, 2e-9, 8e-9) == pytest.approx(0.9)


def test_power_window_edges_count():
    time = np.array([0, 1, 2, 3]) * 1e-9
    current = np.array([0, 0, 1e-3, 1e-3])
    assert measure.supply_power_mw(time, current, 1.0, 1e-9, 3e-9) == pytest.approx(0.75)


def test_power_window_outside_fails():
    time = np.linspace(0, 1e-9, 3)
    with pytest.raises(MeasureError, match="outside"):
        measure.supply_power_mw(time, np.ones(3), 1.8, 0, 2e-9)


# GM/C

def test_gmc_from_ramp():
    time = np.linspace(0, 20e-9, 41)
    step = 2e-6
    output = 6.4e6 * step * time
    assert measure.gmc_from_step(time, output, 2e-9, 18e-9, step) == pytest.approx(6.4e6)


def test_gmc_sign_follows_step():
    time = np.linspace(0, 20e-9, 41)
    output = 6.4e6 * 2e-6 * time
    assert measure.gmc_from_step(time, output, 2e-9, 18e-9, -2e-6) == pytest.approx(-6.4e6)


def test_gmc_from_charge_regression():
    charges = np.array([1e-13, 2e-13, -1.5e-13])
    assert measure.gmc_from_charge(6.4e6 * charges, charges) == pytest.approx(6.4e6)


def test_gmc_error_against_nominal():
    period = 39.0625e-9
    assert measure.gmc_error_pct(0.25 / period, period, 0.25) == pytest.approx(0.0)
    assert measure.gmc_error_pct(0.5 / period, period, 0.25) == pytest.approx(100.0)
    assert measure.gmc_error_pct(0.24 / period, period, 0.25) == pytest.approx(-4.0)


def test_zero_step_fails():
    with pytest.raises(MeasureError):
        measure.gmc_from_step(np.linspace(0, 1, 5), np.zeros(5), 0, 1, 0)

import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from benches import noise_bench
from scripts import trimsearch
from scripts.measure import MeasureError


# BAND POWER AND SNR

def test_white_noise_power():
    frequency = np.logspace(1, 5, 101)
    density = np.full_like(frequency, 6e-12)
    power = trimsearch.band_power(frequency, density, 10.0, 100e3)
    assert power == pytest.approx(36e-24 * (100e3 - 10.0), rel=1e-9)


def test_flicker_noise_power():
    frequency = np.logspace(1, 5, 41)
    density = np.sqrt(1e-20 / frequency)
    power = trimsearch.band_power(frequency, density, 10.0, 100e3)
    assert power == pytest.approx(1e-20 * math.log(1e4), rel=1e-9)


def test_part_of_the_band():
    frequency = np.logspace(0, 6, 61)
    density = np.full_like(frequency, 1e-12)
    assert trimsearch.band_power(frequency, density, 10.0, 100e3) == pytest.approx(1e-24 * (100e3 - 10.0))


@pytest.mark.parametrize("density", [[1e-12, float("nan"), 1e-12], [1e-12, 0.0, 1e-12], [1e-12, 1e-12]])
def test_garbled_spectrum_fails(density):
    frequency = np.array([10.0, 1e3, 100e3])
    with pytest.raises(MeasureError):
        trimsearch.band_power(frequency, np.array(density), 10.0, 100e3)


def test_band_outside_spectrum_fails():
    frequency = np.logspace(2, 5, 31)
    with pytest.raises(MeasureError, match="outside"):
        trimsearch.band_power(frequency, np.full_like(frequency, 1e-12), 10.0, 100e3)


def test_snr_of_known_noise():
    power = (16e-6) ** 2 / 2 / 10 ** 7.2
    assert trimsearch.snr_db(16e-6, power) == pytest.approx(72.0)
    assert trimsearch.snr_db(16e-6, 4 * power) == pytest.approx(72.0 - 6.0206, abs=1e-3)
    with pytest.raises(MeasureError):
        trimsearch.snr_db(16e-6, 0.0)


# SPECTRUM FILE

def test_spectrum_file_is_read(tmp_path):
    path = tmp_path / "spectrum.txt"
    path.write_text(" frequency inoise_spectrum\n 10 2e-10\n 100 1e-10\n 1000 5e-11\n")
    frequency, density = trimsearch.read_spectrum(path, "inoise_spectrum")
    assert list(frequency) == [10, 100, 1000] and density[1] == pytest.approx(1e-10)


@pytest.mark.parametrize("text", ["time inoise_spectrum\n0 1\n1 2\n", "frequency inoise_spectrum\n10 x\n100 1\n",
                                  "frequency inoise_spectrum\n10 1\n"])
def test_garbled_spectrum_file_fails(tmp_path, text):
    path = tmp_path / "spectrum.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        trimsearch.read_spectrum(path, "inoise_spectrum")


# NOISE SUMMARY

SUMMARY = """onoise.m.xint.xm1.msky130_fd_pr__nfet_01v8.1overf = 9.9e-06
onoise_rsp_1overf = 0.0
onoise_total = 5.0e-07
onoise_total.m.xint.xm1.msky130_fd_pr__nfet_01v8 = 4.0e-07
onoise_total.m.xint.xm1.msky130_fd_pr__nfet_01v8.1overf = 3.0e-07
onoise_total.m.xint.xm1.msky130_fd_pr__nfet_01v8.id = 2.6458e-07
onoise_total_r.xint.xr1.x0.rend1 = 3.0e-07
onoise_total_r.xint.xr1.x0.rend1_1overf = 0.0
onoise_total_r.xint.xr1.x0.rend1_thermal = 3.0e-07
onoise_total_r.xdac.xr2.x0.rend1 = 0.0
onoise_total_r.xdac.xr2.x0.rend1_thermal = 0.0
"""


def test_flicker_share_squares_rms_values():
    contributions = trimsearch.noise_summary(SUMMARY)
    assert trimsearch.flicker_share(contributions) == pytest.approx(0.36)


def test_summary_without_total_fails():
    with pytest.raises(MeasureError, match="onoise_total"):
        trimsearch.noise_summary("onoise_total.m.x1 = 1e-7\n")


def test_summary_with_garbled_number_fails():
    with pytest.raises(MeasureError, match="not a number"):
        trimsearch.noise_summary("onoise_total = 1e-7\nonoise_total.m.x1 = abc\n")


def test_silent_poly_resistor_is_found():
    contributions = trimsearch.noise_summary(SUMMARY)
    assert trimsearch.silent_resistors(contributions, ["xint.xr1", "xdac.xr2", "xtrim.xr3"]) == ["xdac.xr2", "xtrim.xr3"]
    assert trimsearch.silent_resistors(contributions, []) == []


def test_poly_resistors_of_placed_cells(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("""* cells
.subckt int1 vdd vss inp inn
XR1 inp mid vss sky130_fd_pr__res_xhigh_po_0p35 L=10 mult=1 m=1
XM1 inp inp vss vss sky130_fd_pr__nfet_01v8 L=1 W=1
.ends
.subckt comp vdd vss a
XR9 a vss vss sky130_fd_pr__res_xhigh_po_0p35 L=10 mult=1 m=1
.ends
""")
    assert noise_bench.poly_resistors(netlist) == ["xint.xr1"]


# KNOWN ANSWER

CASES = Path(__file__).parent / "cases"


def test_resistor_noise_through_the_bench_arithmetic(tmp_path):
    # Two 1 Mohm resistors to ground, one per pin. Each puts 4kT/R of current noise on its own pin, and
    # iin between the pins drives v_d = 2 R i, so the noise referred to iin is 2 R^2 (4kT/R) / (2R)^2
    # = 2kT/R. At 300.15 K that is 2 * 1.380649e-23 * 300.15 / 1e6 = 8.2880e-27 A^2/Hz, or 8.2872e-22 A^2
    # from 10 Hz to 100 kHz, and a 16 uA sine over it gives 10 log10(1.28e-10 / 8.2872e-22) = 111.888 dB.
    lines = CASES.joinpath("noise_resistors.sp").read_text().splitlines()
    lines += trimsearch.control(noise_bench.spectrum_commands())
    deck = tmp_path / "noise.sp"
    deck.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    power = noise_bench.input_noise_power(tmp_path)
    assert power == pytest.approx(8.2872e-22, rel=1e-3)
    assert trimsearch.snr_db(noise_bench.FULL_SCALE, power) == pytest.approx(111.888, abs=0.01)

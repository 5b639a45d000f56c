import math
import os
import subprocess
import sys

import numpy as np

from scripts import measure
from scripts.measure import MeasureError

PERIOD = 39.0625e-9
NOMINAL_GAIN = {"int1": 0.25, "int2": 0.125}
TRIM_OF = {"int1": "trim", "int2": "trim2"}
SEARCH_LOW = 16
SEARCH_HIGH = 239


# SETTINGS FROM SIGNOFF

class Corner:
    def __init__(self, environment=None):
        environment = os.environ if environment is None else environment
        try:
            self.header = environment["SIGNOFF_HEADER"]
            self.netlist = environment["SIGNOFF_NETLIST"]
            self.directory = environment["SIGNOFF_DIR"]
            self.name = environment["SIGNOFF_CORNER"]
            self.vdd = float(environment["SIGNOFF_VDD"])
            self.temp = float(environment["SIGNOFF_TEMP"])
            self.csrc = float(environment["SIGNOFF_CSRC"])
        except KeyError as error:
            raise MeasureError(f"{error.args[0]} is not set; run the bench through signoff") from None
        except ValueError as error:
            raise MeasureError(f"a corner setting is not a number: {error}") from None


# GM/C STEP TIMING
RELEASE = 20e-9
STEP_AT = 60e-9
BASELINE = (30e-9, 58e-9)
WINDOW = (64e-9, 64e-9 + 2 * PERIOD)
STOP = 145e-9
STEP = {"int1": 2e-6, "int2": 1e-6}


# CODES

def code_bits(code):
    """b7..b0 of an 8-bit code, MSB first."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code <= 255:
        raise MeasureError(f"code {code!r} is not an integer from 0 to 255")
    return [(int(code) >> bit) & 1 for bit in range(7, -1, -1)]


def bit_sources(corner, code):
    """DC sources for b7..b0, half and off, through 500 ohm as a kit buffer would drive them."""
    lines = []
    for bit, level in zip(range(7, -1, -1), code_bits(code)):
        lines.append(f"Vb{bit} b{bit}d 0 {level * corner.vdd}")
        lines.append(f"Rb{bit} b{bit}d b{bit} 500")
    return lines + ["Vhalf half 0 0", "Voff off 0 0"]


# NGSPICE

def run_deck(corner, name, lines):
    """Write a deck into the run folder, run ngspice on it and return its log."""
    path = os.path.join(corner.directory, f"{name}.sp")
    log_path = os.path.join(corner.directory, f"{name}.log")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    # Huge pages for ngspice's heap. Of eight scratch schematic decks of ctdsm_top at tt, run to 0.8 us after the
    # release and started together, the four with them took 8% less time, with the same 23255 Newton iterations.
    # A glibc without this tunable ignores it.
    environment = dict(os.environ, GLIBC_TUNABLES="glibc.malloc.hugetlb=1")
    result = subprocess.run(["ngspice", "-b", path], cwd=corner.directory, capture_output=True, text=True,
                            env=environment)
    log = result.stdout + result.stderr
    with open(log_path, "w") as handle:
        handle.write(log)
    failed = result.returncode != 0
    for line in log.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "simulation interrupted" in lowered or "timestep too small" in lowered \
                or "no such vector" in lowered or "could not find a valid modelname" in lowered:
            failed = True
    if failed:
        raise MeasureError(f"ngspice failed on {name}.sp, see {log_path}")
    return log


def deck_head(corner, title):
    # Gear integration, because trapezoidal steps ring from point to point in the ammeter currents
    # (an option line in the control block is not taken).
    return [title, f".include {corner.header}", f".include {corner.netlist}", ".option method=gear",
            f"Vdd vdd 0 {corner.vdd}"]


def control(lines):
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"] + lines + [".endc", ".end"]


def printed(log, name):
    """The value ngspice printed as 'name = value'."""
    found = None
    for line in log.splitlines():
        fields = line.replace("=", " = ").split()
        if len(fields) >= 3 and fields[0].lower() == name.lower() and fields[1] == "=":
            try:
                found = float(fields[2])
            except ValueError:
                raise MeasureError(f"{name} is not a number: {fields[2]}") from None
    if found is None or not math.isfinite(found):
        raise MeasureError(f"ngspice printed no value for {name}")
    return found


# GM/C FROM A CURRENT STEP

def gmc_ratio(time, output_difference, baseline, window, step_current, gain):
    """gm/C over its nominal gain/T, from the output slope under a step less the slope before it."""
    drift = measure.slope(time, output_difference, *baseline)
    ramp = measure.slope(time, output_difference, *window)
    if step_current == 0:
        raise MeasureError("input step is zero")
    gmc = (ramp - drift) / step_current
    if not math.isfinite(gmc) or gmc <= 0:
        raise MeasureError(f"gm/C of {gmc:.4g} 1/s has the wrong sign or is not finite")
    return gmc * PERIOD / gain


def crossing_code(codes, ratios):
    """Code at which gm/C over nominal is 1, from the square of the ratio, which goes linearly with code."""
    codes = np.asarray(codes, dtype=float)
    ratios = np.asarray(ratios, dtype=float)
    if codes.size < 2 or codes.shape != ratios.shape:
        raise MeasureError("need at least two codes with a ratio each")
    if not np.all(np.isfinite(ratios)) or np.any(ratios <= 0):
        raise MeasureError("a gm/C ratio is not a positive number")
    order = np.argsort(codes)
    codes, squares = codes[order], ratios[order] ** 2
    if np.any(np.diff(codes) == 0):
        raise MeasureError("a code appears twice")
    if np.any(np.diff(squares) <= 0):
        raise MeasureError("gm/C does not rise with code")
    index = int(np.searchsorted(squares, 1.0))
    index = min(max(index, 1), codes.size - 1)
    low, high = index - 1, index
    fraction = (1.0 - squares[low]) / (squares[high] - squares[low])
    return float(codes[low] + fraction * (codes[high] - codes[low]))


def bracket(estimate, spread=3):
    """Two codes either side of an estimate, kept inside 0..255."""
    low = int(math.floor(estimate)) - spread + 1
    low = min(max(low, 0), 255 - 2 * spread + 1)
    return [low, low + 2 * spread - 1]


def span(ratio_low, ratio_high):
    if ratio_low <= 0 or ratio_high <= 0:
        raise MeasureError("gm/C ratios must be positive")
    return ratio_high / ratio_low


# CODE-STEP SETTLING

def lsb_of(current_high, current_low, counts):
    """One code's share of a current difference measured across a number of codes."""
    if counts <= 0:
        raise MeasureError("code difference must be positive")
    lsb = (current_high - current_low) / counts
    if not math.isfinite(lsb) or lsb <= 0:
        raise MeasureError(f"current does not rise with code (LSB {lsb:.4g} A)")
    return lsb


def settling_error_lsb(time, current, instant, settled, lsb):
    """Error of a current at an instant against its settled value, in LSB, signed."""
    if lsb <= 0:
        raise MeasureError("LSB must be positive")
    return (measure.value_at(time, current, instant) - settled) / lsb


# NOISE

def read_spectrum(path, name):
    """Frequency and one density from an ngspice wrdata file of a noise plot."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle.read().splitlines() if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read noise spectrum {path}: {error.strerror}") from None
    if len(lines) < 3 or [field.lower() for field in lines[0]] != ["frequency", name.lower()]:
        raise MeasureError(f"{path} is not a spectrum of {name} against frequency")
    try:
        data = np.array([[float(field) for field in line] for line in lines[1:]])
    except ValueError:
        raise MeasureError(f"{path} holds a value that is not a number") from None
    if data.shape[1] != 2:
        raise MeasureError(f"{path} rows do not have two columns")
    return data[:, 0], data[:, 1]


def band_power(frequency, density, low, high):
    """Integral of a noise density (unit/sqrt(Hz)) squared over a band, exact for piecewise power laws."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if frequency.size < 2 or frequency.shape != power.shape:
        raise MeasureError("noise spectrum is empty or of unequal length")
    if not np.all(np.isfinite(power)) or np.any(power <= 0):
        raise MeasureError("noise spectrum holds a value that is not a positive number")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("noise frequencies must be positive and rising")
    if low < frequency[0] * (1 - 1e-9) or high > frequency[-1] * (1 + 1e-9) or low >= high:
        raise MeasureError(f"band {low:g} to {high:g} Hz lies outside the spectrum")
    total = 0.0
    for f1, f2, p1, p2 in zip(frequency[:-1], frequency[1:], power[:-1], power[1:]):
        start, stop = max(f1, low), min(f2, high)
        if stop <= start:
            continue
        exponent = math.log(p2 / p1) / math.log(f2 / f1)
        scale = p1 / f1 ** exponent
        if abs(exponent + 1) < 1e-9:
            total += scale * math.log(stop / start)
        else:
            total += scale * (stop ** (exponent + 1) - start ** (exponent + 1)) / (exponent + 1)
    return total


def snr_db(full_scale, noise_power):
    """SNR of a full-scale sine (peak full_scale) against an integrated noise power."""
    if full_scale <= 0 or not noise_power > 0:
        raise MeasureError("full scale and noise power must be positive")
    return 10 * math.log10(full_scale ** 2 / 2 / noise_power)


def noise_summary(log):
    """Integrated output noise contributions from an ngspice noise2 'print all', by name."""
    contributions = {}
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[1] == "=" and fields[0].lower().startswith("onoise_total"):
            name = fields[0].lower()
            try:
                contributions[name] = float(fields[2])
            except ValueError:
                raise MeasureError(f"noise contribution {name} is not a number") from None
    if "onoise_total" not in contributions:
        raise MeasureError("noise summary has no onoise_total")
    return contributions


def flicker_share(contributions):
    """Share of the total output noise power that comes from 1/f terms; ngspice prints RMS values."""
    total = contributions.get("onoise_total")
    if not total or total <= 0:
        raise MeasureError("total output noise is not positive")
    flicker = sum(value ** 2 for name, value in contributions.items() if name.endswith("1overf"))
    return flicker / total ** 2


def silent_resistors(contributions, resistors):
    """Resistor instances (lower-case paths such as xint.xr1) with no positive noise term in the summary."""
    silent = []
    for resistor in resistors:
        terms = [value for name, value in contributions.items() if f".{resistor.lower()}." in name]
        if not terms or not all(math.isfinite(value) for value in terms) or max(terms) <= 0:
            silent.append(resistor)
    return silent


# LOADS

def next_stage_load(integrator):
    """Stand-in for the next stage's input at each output: a cascoded pb source into an NMOS diode."""
    if integrator == "int1":
        source, diode = 26, 10     # INT2's integrating node: 2 x 13 uA
    else:
        source, diode = 10, 4      # comparator input held near the common mode
    lines = []
    for side in ("p", "n"):
        lines += [
            f"XLS{side} ls{side} pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W={source} L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58",
            f"XLC{side} load{side} pc ls{side} vdd sky130_fd_pr__pfet_01v8_lvt W={2 * source} L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58",
            f"XLD{side} load{side} load{side} 0 0 sky130_fd_pr__nfet_01v8 W={diode} L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        ]
    return lines


def block(integrator):
    """Bias, trim and integrator, with ammeters on sa, sb and on the outputs."""
    trim = TRIM_OF[integrator]
    lines = [
        "Iref vdd iref 10u",
        "Xbias vdd 0 iref pb pc nb nc vdd bias",
        f"Xtrim vdd 0 pb pc sa sb oa ob rp b7 b6 b5 b4 b3 b2 b1 b0 half off {trim}",
        "Vsa sa inp 0",
        "Vsb sb inn 0",
        f"Xint vdd 0 inp inn outp outn loadp loadn oa ob rp cm cmfb cmfb pb pc nb nc rst cal park {integrator}",
        "Vop outp loadp 0",
        "Von outn loadn 0",
        "Vcal cal 0 0",
        "Vpark park 0 0",
    ]
    return lines + next_stage_load(integrator)


def source(corner, integrator, step):
    """The bench source, 1 Mohm per side (and csrc per side on INT1), stepping its differential current."""
    shunt = corner.csrc if integrator == "int1" else 0.0
    lines = []
    for side, sign in (("p", 1), ("n", -1)):
        lines += [f"Rs{side} in{side} 0 1meg",
                  f"Is{side} 0 in{side} pwl(0 0 {STEP_AT} 0 {STEP_AT + 0.5e-9} {sign * step / 2})"]
        if shunt > 0:
            lines.append(f"Cs{side} in{side} 0 {shunt}")
    return lines


# GM/C AGAINST CODE

def gmc_ratios(corner, integrator, codes, tag):
    lines = deck_head(corner, f"gm/C of {integrator} against its trim code")
    lines += block(integrator) + source(corner, integrator, STEP[integrator])
    lines += [f"Vrstd rstd 0 pwl(0 {corner.vdd} {RELEASE} {corner.vdd} {RELEASE + 0.2e-9} 0)", "Rrst rstd rst 500"]
    lines += bit_sources(corner, codes[0])
    commands = ["save i(vop) i(von)"]
    for code in codes:
        for bit, level in zip(range(7, -1, -1), code_bits(code)):
            commands.append(f"alter vb{bit} dc = {level * corner.vdd}")
        commands += [f"tran 0.1n {STOP} 0 0.2n",
                     f"wrdata {integrator}_{tag}_{code}.txt i(vop) i(von)"]
    run_deck(corner, f"{integrator}_{tag}", lines + control(commands))
    ratios = []
    for code in codes:
        waves = measure.read_wrdata(os.path.join(corner.directory, f"{integrator}_{tag}_{code}.txt"))
        time = measure.column(waves, "time")
        difference = measure.column(waves, "i(vop)") - measure.column(waves, "i(von)")
        ratios.append(gmc_ratio(time, difference, BASELINE, WINDOW, STEP[integrator], NOMINAL_GAIN[integrator]))
    return ratios


def search(corner, integrator, reported=()):
    """Nominal gm/C code from the range ends and nominal, then from a bracket around the estimate.

    Codes in reported are run with the range, and their ratios come back with the others.
    """
    codes = [SEARCH_LOW, 83, SEARCH_HIGH] + [code for code in reported if code not in (SEARCH_LOW, 83, SEARCH_HIGH)]
    ratios = gmc_ratios(corner, integrator, codes, "range")
    estimate = crossing_code(codes, ratios)
    near = [code for code in bracket(estimate) if code not in codes]
    if near:
        codes += near
        ratios += gmc_ratios(corner, integrator, near, "near")
    found = crossing_code(codes, ratios)
    for code, ratio in sorted(zip(codes, ratios)):
        print(f"{integrator} code {code}: gm/C {ratio:.4f} of nominal", file=sys.stderr)
    by_code = dict(zip(codes, ratios))
    return {"code": found, "span": span(by_code[SEARCH_LOW], by_code[SEARCH_HIGH]), "ratios": by_code}

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from scripts import trimsearch  # noqa: E402
from scripts.measure import MeasureError  # noqa: E402

FULL_SCALE = 16e-6
BAND = (10.0, 100e3)
SPECTRUM = "noise_spectrum.txt"
INSTANCE = {"int1": "xint", "trim": "xtrim", "dac": "xdac", "bias": "xbias"}


def poly_resistors(netlist_path):
    """Paths of the kit poly resistors inside the cells this bench places."""
    found = []
    cell = None
    with open(netlist_path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            keyword = fields[0].lower()
            if keyword == ".subckt":
                cell = fields[1].lower()
            elif keyword == ".ends":
                cell = None
            elif cell in INSTANCE and keyword.startswith("x") and any(
                    "sky130_fd_pr__res_" in field.lower() and "_po" in field.lower() for field in fields):
                found.append(f"{INSTANCE[cell]}.{keyword}")
    return found


# INPUT-REFERRED SPECTRUM
# Full scale is counted per side: +0.25 FS is 4 uA into inp and 4 uA out of inn. Iin, one source from
# inn to inp, drives exactly that, so its input-referred density compares with I_FS as it is.

def spectrum_commands():
    return [f"noise v(nout) iin dec 25 {BAND[0]} {BAND[1]}",
            "setplot previous",
            f"wrdata {SPECTRUM} inoise_spectrum"]


def input_noise_power(directory):
    """In-band power of the noise referred to iin, from the spectrum that spectrum_commands wrote."""
    frequency, density = trimsearch.read_spectrum(os.path.join(directory, SPECTRUM), "inoise_spectrum")
    return trimsearch.band_power(frequency, density, *BAND)


def noise_deck(corner, code):
    lines = trimsearch.deck_head(corner, "in-band noise of int1 with its dac held on")
    lines += trimsearch.block("int1")
    lines += trimsearch.bit_sources(corner, code)
    lines += [
        "Xdac vdd 0 dacp dacn loadp loadn cm cm pb pc nb nc up dn aux refen refsel vdd dac",
        "Vdp dacp inp 0",
        "Vdn dacn inn 0",
        f"Vup up 0 {corner.vdd}",
        "Vdown dn 0 0",
        "Vaux aux 0 0",
        "Vrefen refen 0 0",
        "Vrefsel refsel 0 0",
        f"Vrst rst 0 {corner.vdd}",
        "Rsp inp 0 1meg",
        "Rsn inn 0 1meg",
        "Isp 0 inp dc 0",
        "Isn 0 inn dc 0",
        "Iin inn inp dc 0 ac 1",
        "Hout nout 0 poly(2) vop von 0 1 -1",
    ]
    if corner.csrc > 0:
        lines += [f"Csp inp 0 {corner.csrc}", f"Csn inn 0 {corner.csrc}"]
    # The DAC's held pulse integrates without end, so the source carries its DC opposite, measured with
    # the integrator in reset; the 1 Mohm shunts then hold the small remainder.
    commands = [
        "op",
        "let balance = (i(vdp) - i(vdn)) / 2",
        "let minus = -balance",
        "let held = 1e6 * balance",
        "echo held_dac_ua = $&held",
        "alter isp dc = $&minus",
        "alter isn dc = $&balance",
        "alter vrst dc = 0",
        "op",
        "let offset = v(inp) - v(inn)",
        "echo node_offset_v = $&offset",
        *spectrum_commands(),
        # a second run with a summary interval keeps the contributions of every device, but only one frequency
        f"noise v(nout) iin dec 25 {BAND[0]} {BAND[1]} 1000",
        "print all",
    ]
    return lines + trimsearch.control(commands)


def main():
    corner = trimsearch.Corner()
    crossing = trimsearch.search(corner, "int1")["code"]
    code = min(max(int(round(crossing)), 0), 255)

    log = trimsearch.run_deck(corner, "noise", noise_deck(corner, code))
    offset = trimsearch.printed(log, "node_offset_v")
    if abs(offset) > 0.05:
        raise MeasureError(f"integrating nodes {offset:.3f} V apart at the operating point, so the DAC is not balanced")
    power = input_noise_power(corner.directory)

    contributions = trimsearch.noise_summary(log)
    silent = trimsearch.silent_resistors(contributions, poly_resistors(corner.netlist))
    if silent:
        raise MeasureError(f"poly resistors without noise in the summary: {', '.join(silent)}")

    # SNR from .noise of the held DAC state, an estimate for the clocked circuit
    print(f"trim_code = {code}")
    print(f"snr_db = {trimsearch.snr_db(FULL_SCALE, power):.4g}")
    print(f"flicker_pct = {100 * trimsearch.flicker_share(contributions):.4g}")
    print(f"noise_rms_na = {1e9 * math.sqrt(power):.4g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)

import os
import resource
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from scripts import conversion, measure, trimsearch  # noqa: E402
from scripts.conversion import COUNT, PERIOD, QUIET  # noqa: E402
from scripts.measure import MeasureError  # noqa: E402

INPUT_FS = 0.25
RELEASE = 2e-6
CAL_ALLOWED = 48      # periods from the reset release to cal_done
SKIP = 2              # periods after the hand-over left out of the bitstream mean
CONVERSION = 256
HANDOVER = 8          # periods after the hand-over checked for swing on their own
INPUT_LEVEL = 0.8     # V, near INT1's integrating nodes
LEVELS = ("ctdsm", "ctdsm_top")
STANDARD_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
BRANCHES = {"int1": ("vo1p", "vo1n", "vb1p", "vb1n"), "int2": ("vo2p", "vo2n", "vb2p", "vb2n")}
SAVED = ["v(clk4x)", "v(rst_n)", "v(cal_done)", "v(dout)", "i(vsupply)"] + [
    f"i(v.xtop.xcore.{name})" for names in BRANCHES.values() for name in names]


# DECK

def levels():
    """The SPICE levels above the leaves, with the project root put in for $ROOT."""
    lines = []
    for name in LEVELS:
        path = os.path.join(ROOT, "cells", "spice", f"{name}.spice")
        try:
            with open(path) as handle:
                lines += handle.read().replace("$ROOT", ROOT).splitlines()
        except OSError as error:
            raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    return lines


def deck(corner, stop):
    try:
        standard_cells = os.path.join(os.environ["PDK_ROOT"], STANDARD_CELLS)
    except KeyError:
        raise MeasureError("PDK_ROOT is not set, so the kit's standard cells cannot be found") from None
    signal = INPUT_FS * conversion.FULL_SCALE
    lines = [
        "ctdsm_top at +0.25 FS DC through calibration and 256 conversion cycles",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {standard_cells}",
        *levels(),
        "",
        f"Vsupply vdd 0 {corner.vdd}",
        "Iref vdd iref 10u",
        "Rref iref 0 100meg",
        "",
        # The clock starts shortly before the release, because every flop is held while rst_n is low
        # and a clock through the whole hold costs several CPU minutes.
        f"Vclock clk_source 0 pulse(0 {corner.vdd} {RELEASE - 2.75 * COUNT:.9g} 100p 100p {PERIOD / 8 - 100e-12:.9g}"
        f" {PERIOD / 4:.9g})",
        "Rclock clk_source clk4x 50",
        f"Vreset rst_source 0 pwl(0 0 {RELEASE:.9g} 0 {RELEASE + 100e-12:.9g} {corner.vdd})",
        "Rreset rst_source rst_n 50",
        "",
        # The signal current follows cal_done, so it is zero through the search.
        f"Vlevel src_level 0 {INPUT_LEVEL}",
        "Rsp src_level inp 1meg",
        "Rsn src_level inn 1meg",
        f"Csp inp 0 {corner.csrc}",
        f"Csn inn 0 {corner.csrc}",
        f"Gsigp 0 sigp cal_done 0 {signal / corner.vdd:.9g}",
        "Vsigp sigp inp 0",
        f"Gsign sign 0 cal_done 0 {signal / corner.vdd:.9g}",
        "Vsign sign inn 0",
        "",
        "xtop vdd 0 iref clk4x rst_n inp inn dout cal_done cal_err ctdsm_top",
        "Cdout dout 0 20f",
        "Cdone cal_done 0 20f",
        "Cerr cal_err 0 20f",
    ]
    # XSPICE drops trtol to 1 for the whole circuit once a d_cosim instance is in it, which
    # doubles the time points. xtrtol puts back the default of 7 that every block bench runs with.
    commands = ["save " + " ".join(SAVED),
                "set xtrtol=7",
                "option klu",
                f"tran 50p {stop:.9g} 0 0.5n",
                "wrdata dc_waves.txt " + " ".join(SAVED),
                "rusage totaltime",
                "inventory"]
    return lines + trimsearch.control(commands)


# MEASUREMENTS

def figures(waves, vdd, log):
    time = measure.column(waves, "time")
    release = conversion.first_crossing(time, measure.column(waves, "v(rst_n)"), vdd / 2, True)
    done = conversion.first_crossing(time, measure.column(waves, "v(cal_done)"), vdd / 2, True, after=release)

    clock_edges = conversion.crossings(time, measure.column(waves, "v(clk4x)"), vdd / 2, True)
    dout = measure.column(waves, "v(dout)")
    dout_edges = conversion.transitions(time, dout, vdd / 2)
    edges = conversion.sampling_edges(clock_edges, dout_edges[dout_edges > done])
    starts = conversion.periods_after(edges, done, SKIP + CONVERSION + 1)[SKIP:]
    bits = measure.sample_bits(time, dout, starts[:-1] + 2 * COUNT + QUIET, vdd)
    first, last = starts[0], starts[-1]

    swings = {}
    for integrator, names in BRANCHES.items():
        currents = [measure.column(waves, f"i(v.xtop.xcore.{name})") for name in names]
        swings[f"{integrator}_conversion"] = conversion.swing_between(time, *currents, first, last)
        swings[f"{integrator}_handover"] = conversion.swing_between(time, *currents, done, done + HANDOVER * PERIOD)
    worst_name, worst_swing = measure.worst(swings)

    return {
        "dc_error": measure.dc_error(bits, INPUT_FS),
        "swing": worst_swing,
        # Transistors only: the power row also needs the logic's power from its synthesised
        # netlist, so p_mw is not printed until that exists.
        "p_transistors_mw": conversion.delivered_power_mw(time, measure.column(waves, "i(vsupply)"), vdd, first, last),
        "cal_done_us": done * 1e6,
        "cal_cycles": conversion.cycle_count(release, done),
        "dc_devices": conversion.transistor_count(log),
    }, worst_name


def main():
    corner = trimsearch.Corner()
    stop = RELEASE + (CAL_ALLOWED + SKIP + CONVERSION + 3) * PERIOD
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = trimsearch.run_deck(corner, "dc", deck(corner, stop))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    waves = measure.read_wrdata(os.path.join(corner.directory, "dc_waves.txt"))
    results, worst_name = figures(waves, corner.vdd, log)
    results["dc_cpu_s"] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    print(f"swing is worst in {worst_name}")
    for name, value in results.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"dc: {error}", file=sys.stderr)
        sys.exit(1)

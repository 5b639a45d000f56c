import os
import resource
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from scripts import calibration, conversion, measure, trimsearch  # noqa: E402
from scripts.conversion import COUNT, PERIOD, QUIET  # noqa: E402
from scripts.measure import MeasureError  # noqa: E402

INPUT_FS = 0.25
RELEASE = 2e-6
CAL_ALLOWED = 48      # periods from the reset release to cal_done
SKIP = 2              # periods after the hand-over left out of the bitstream mean
CONVERSION = 256
HANDOVER = 8          # periods after the hand-over checked for swing and pb on their own
INPUT_LEVEL = 0.8     # V, near INT1's integrating nodes
MAX_STEP = 10e-9      # same edges and codes as 0.5 ns, and the reset hold costs little
LEVELS = ("ctdsm", "ctdsm_top")
STANDARD_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

BRANCHES = {"int1": ("vo1p", "vo1n", "vb1p", "vb1n"), "int2": ("vo2p", "vo2n", "vb2p", "vb2n")}
INPUTS = {"int1": ("vd1p", "vd1n"), "int2": ("vo1p", "vo1n", "vd1ap", "vd1an", "vd2p", "vd2n")}
NODES = {"int1": ("v(inp)", "v(inn)"), "int2": ("v(xtop.xcore.i2p)", "v(xtop.xcore.i2n)")}
INSTANCES = {"int1": "xint1", "int2": "xint2"}
OUTPUT_DEVICES = ("xmnop", "xmnon")   # gates on inn and inp, drains into the output branches
PREFIX = {"int1": "t1", "int2": "t2"}
CODE_BITS = [f"v(xtop.{prefix}{bit})" for prefix in PREFIX.values()
             for bit in ("b7", "b6", "b5", "b4", "b3", "b2", "b1", "b0", "h")]
AMMETERS = sorted({name for names in list(BRANCHES.values()) + list(INPUTS.values()) for name in names})


def core(name):
    return f"i(v.xtop.xcore.{name})"


def transconductance(integrator, device):
    return f"@m.xtop.xcore.{INSTANCES[integrator]}.{device}.msky130_fd_pr__nfet_01v8[gm]"


LINES = ("v(xtop.xcore.pb)", "v(xtop.xcore.pc)")
SAVED = (["v(clk4x)", "v(rst_n)", "v(cal_done)", "v(xtop.off)", "v(dout)", "i(vsupply)", "i(vsigp)", "i(vsign)", *LINES]
         + [node for pair in NODES.values() for node in pair] + [core(name) for name in AMMETERS] + CODE_BITS
         + [transconductance(integrator, device) for integrator in INSTANCES for device in OUTPUT_DEVICES])


# DECK

def levels(root):
    """The SPICE levels above the leaves, with root put in for $ROOT."""
    lines = []
    for name in LEVELS:
        path = os.path.join(ROOT, "cells", "spice", f"{name}.spice")
        try:
            with open(path) as handle:
                lines += handle.read().replace("$ROOT", root).splitlines()
        except OSError as error:
            raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    return lines


def deck(corner, stop, max_step=MAX_STEP):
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
        # ngspice lowers the case of d_cosim's file name, so the logic is found through a path relative
        # to the run folder, whose names are lower case, and a clone under a capitalised folder still runs.
        *levels(os.path.relpath(ROOT, corner.directory)),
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
                f"tran 50p {stop:.9g} 0 {max_step:.9g}",
                "wrdata dc_waves.txt " + " ".join(SAVED),
                "rusage totaltime",
                "inventory"]
    return lines + trimsearch.control(commands)


def output_devices(netlist_path):
    """Fail early when an integrator's output devices, whose gm the bench saves, are not in the netlist."""
    try:
        with open(netlist_path) as handle:
            text = handle.read().lower()
    except OSError as error:
        raise MeasureError(f"cannot read {netlist_path}: {error.strerror}") from None
    for integrator in INSTANCES:
        body = text.split(f".subckt {integrator} ", 1)
        if len(body) < 2:
            raise MeasureError(f"{netlist_path} holds no subcircuit {integrator}")
        body = body[1].split(".ends", 1)[0]
        names = {line.split()[0] for line in body.splitlines() if line.strip()}
        missing = [device for device in OUTPUT_DEVICES if device not in names]
        if missing:
            raise MeasureError(f"{integrator} has no device {', '.join(missing)}, whose gm the gm/C before "
                               "calibration needs")


# MEASUREMENTS

def input_difference(waves, integrator):
    names = INPUTS[integrator]
    total = 0
    for positive, negative in zip(names[::2], names[1::2]):
        total = total + measure.column(waves, core(positive)) - measure.column(waves, core(negative))
    return total


def trial_gmc(waves, vdd, integrator, start, stop):
    """Code and gm/C of an integrator's last trial pulse between two times."""
    time = measure.column(waves, "time")
    pulse_input = input_difference(waves, integrator)
    rise, fall = conversion.pulse_windows(time, pulse_input, start, stop, conversion.PULSE)[-1]
    before, after = calibration.pulse_instants(rise, fall)
    nodes = calibration.difference(waves, *NODES[integrator])
    gm = sum(measure.column(waves, transconductance(integrator, device)) for device in OUTPUT_DEVICES)
    gmc = calibration.gmc_from_nodes(time, nodes, pulse_input, gm / len(OUTPUT_DEVICES), before, after)
    return calibration.code_at(waves, vdd, PREFIX[integrator], rise), gmc


def untrimmed_gmc(waves, vdd, release):
    """The last trial at code 128 of each search, before the code's two upper bits first change."""
    trials = {}
    for integrator, prefix in PREFIX.items():
        change = calibration.first_code_change(waves, vdd, (f"{prefix}b7", f"{prefix}b6"), release)
        trials[integrator] = trial_gmc(waves, vdd, integrator, release, change)
    return trials


def trimmed_gmc(waves, vdd, done):
    time = measure.column(waves, "time")
    instants = calibration.conversion_instants(time, measure.column(waves, "v(clk4x)"),
                                               measure.column(waves, "v(dout)"), vdd, done)
    source = measure.column(waves, "i(vsigp)") - measure.column(waves, "i(vsign)")
    int1_output = calibration.difference(waves, core("vo1p"), core("vo1n"))
    int2_output = calibration.difference(waves, core("vo2p"), core("vo2n"))
    return {"int1": conversion.gmc_over_periods(time, int1_output, input_difference(waves, "int1") + source, instants),
            "int2": conversion.gmc_over_periods(time, int2_output, input_difference(waves, "int2"), instants)}


def figures(waves, vdd, log):
    time = measure.column(waves, "time")
    release = conversion.first_crossing(time, measure.column(waves, "v(rst_n)"), vdd / 2, True)
    done = conversion.first_crossing(time, measure.column(waves, "v(cal_done)"), vdd / 2, True, after=release)

    # CONVERSION
    clock_edges = conversion.crossings(time, measure.column(waves, "v(clk4x)"), vdd / 2, True)
    dout = measure.column(waves, "v(dout)")
    dout_edges = conversion.transitions(time, dout, vdd / 2)
    edges = conversion.sampling_edges(clock_edges, dout_edges[dout_edges > done])
    starts = conversion.periods_after(edges, done, SKIP + CONVERSION + 1)[SKIP:]
    bits = measure.sample_bits(time, dout, starts[:-1] + 2 * COUNT + QUIET, vdd)
    first, last = starts[0], starts[-1]

    # SWING
    swings = {}
    notes = []
    for integrator, names in BRANCHES.items():
        currents = [measure.column(waves, core(name)) for name in names]
        for window, start, stop in (("conversion", first, last), ("handover", done, done + HANDOVER * PERIOD)):
            swings[f"{integrator}_{window}"] = conversion.swing_between(time, *currents, start, stop)
            off = conversion.off_instants(time, *currents[2:], start, stop)
            if off.size:
                notes.append(f"{integrator} branch source is off in the {window} window from {off[0] * 1e6:.4f} us"
                             f" to {off[-1] * 1e6:.4f} us, so its swing is taken as at least 1")
    worst_name, worst_swing = measure.worst(swings)

    # CALIBRATION
    codes = {integrator: calibration.final_code(waves, vdd, prefix) for integrator, prefix in PREFIX.items()}
    handover_start = conversion.first_crossing(time, measure.column(waves, "v(xtop.off)"), vdd / 2, True,
                                               after=release)
    first_trials = untrimmed_gmc(waves, vdd, release)
    last_trials = {integrator: trial_gmc(waves, vdd, integrator, release, handover_start) for integrator in PREFIX}
    before = {integrator: trial[1] for integrator, trial in first_trials.items()}
    after = trimmed_gmc(waves, vdd, done)
    # The hand-over is judged at the nominal code, which the run finds from its own first and last trials.
    nominal = {integrator: calibration.nominal_code(first_trials[integrator], last_trials[integrator],
                                                    conversion.NOMINAL_GAIN[integrator] / PERIOD)
               for integrator in PREFIX}

    # HAND-OVER
    change = {integrator: max(calibration.handover_change_pct(time, measure.column(waves, core(name)),
                                                              handover_start, done) for name in names[2:])
              for integrator, names in BRANCHES.items()}
    lsb = {integrator: calibration.handover_lsb(change[integrator], nominal[integrator]) for integrator in change}

    # BIAS LINES
    # The search window ends half a window before off, so that the off step is not averaged into it.
    pb, pc = (measure.column(waves, name) for name in LINES)
    search_end = handover_start - conversion.WINDOW / 2
    lines = {
        "pb_step_mv": calibration.line_move_mv(time, pb, handover_start, done, done + HANDOVER * PERIOD),
        "pb_move_mv": calibration.line_move_mv(time, pb, release, release, search_end),
        "pc_move_mv": calibration.line_move_mv(time, pc, release, release, search_end),
    }

    results = {
        "dc_error": measure.dc_error(bits, INPUT_FS),
        "swing": worst_swing,
        # Transistors only: the power row also needs the logic's power from its synthesised
        # netlist, so p_mw is not printed until that exists.
        "p_transistors_mw": conversion.delivered_power_mw(time, measure.column(waves, "i(vsupply)"), vdd, first, last),
        "cal_done_us": done * 1e6,
        "cal_cycles": conversion.cycle_count(release, done),
    }
    for integrator in PREFIX:
        gain = conversion.NOMINAL_GAIN[integrator]
        results[f"{integrator}_gmc_err_pct"] = measure.gmc_error_pct(after[integrator], PERIOD, gain)
        results[f"{integrator}_gmc_err0_pct"] = measure.gmc_error_pct(before[integrator], PERIOD, gain)
        results[f"{integrator}_code"] = codes[integrator]
        results[f"{integrator}_nominal_code"] = nominal[integrator]
        results[f"{integrator}_handover_pct"] = change[integrator]
        results[f"{integrator}_handover_lsb"] = lsb[integrator]
    results["handover_pct"] = max(change.values())
    results["handover_lsb"] = max(lsb.values())
    results.update(lines)
    results["dc_devices"] = conversion.transistor_count(log)
    return results, worst_name, notes


def main():
    corner = trimsearch.Corner()
    output_devices(corner.netlist)
    stop = RELEASE + (CAL_ALLOWED + SKIP + CONVERSION + 3) * PERIOD
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = trimsearch.run_deck(corner, "dc", deck(corner, stop))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    waves = measure.read_wrdata(os.path.join(corner.directory, "dc_waves.txt"))
    results, worst_name, notes = figures(waves, corner.vdd, log)
    results["dc_cpu_s"] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    for note in notes:
        print(note)
    print(f"swing is worst in {worst_name}")
    for name, value in results.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"dc: {error}", file=sys.stderr)
        sys.exit(1)

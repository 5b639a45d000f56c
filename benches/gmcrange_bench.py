import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from scripts import measure, trimsearch  # noqa: E402
from scripts.measure import MeasureError  # noqa: E402

SETTLE_AT = 20e-9
TWO_COUNTS = trimsearch.PERIOD / 2
FIRST_TRIAL = 128     # code of each search's first judged trial


# CODE STEPS

def step_errors(corner, integrator):
    """sa current two counts after 128 -> 64 and 83 -> 128, with the integrator in reset as during the search."""
    lines = trimsearch.deck_head(corner, f"{trimsearch.TRIM_OF[integrator]} sa current after a code step")
    lines += trimsearch.block(integrator)
    lines += ["Rsp inp 0 1meg", "Rsn inn 0 1meg", f"Vrst rst 0 {corner.vdd}"]
    if integrator == "int1" and corner.csrc > 0:
        lines += [f"Csp inp 0 {corner.csrc}", f"Csn inn 0 {corner.csrc}"]
    params = []
    for bit in range(7, -1, -1):
        params.append(f".param s{bit}=0 e{bit}=0")
        lines += [f"Vb{bit} b{bit}d 0 dc {{e{bit}}} pwl(0 {{s{bit}}} {SETTLE_AT} {{s{bit}}} {SETTLE_AT + 0.2e-9} {{e{bit}}})",
                  f"Rb{bit} b{bit}d b{bit} 500"]
    lines += params + ["Vhalf half 0 0", "Voff off 0 0"]
    commands = ["save i(vsa)"]
    for name, start, end in (("down", 128, 64), ("up", 83, 128)):
        for bit, first, last in zip(range(7, -1, -1), trimsearch.code_bits(start), trimsearch.code_bits(end)):
            commands += [f"alterparam s{bit} = {first * corner.vdd}", f"alterparam e{bit} = {last * corner.vdd}"]
        commands += ["reset", "op", "let settled = i(vsa)", f"echo settled_{name} = $&settled",
                     f"tran 0.05n {SETTLE_AT + 40e-9} 0 0.1n", f"wrdata {integrator}_step_{name}.txt i(vsa)"]
    log = trimsearch.run_deck(corner, f"{integrator}_codestep", lines + trimsearch.control(commands))
    settled_down = trimsearch.printed(log, "settled_down")
    settled_up = trimsearch.printed(log, "settled_up")
    lsb = trimsearch.lsb_of(settled_up, settled_down, 128 - 64)
    errors = {}
    for name, settled in (("down", settled_down), ("up", settled_up)):
        waves = measure.read_wrdata(os.path.join(corner.directory, f"{integrator}_step_{name}.txt"))
        errors[name] = trimsearch.settling_error_lsb(measure.column(waves, "time"), measure.column(waves, "i(vsa)"),
                                                     SETTLE_AT + TWO_COUNTS, settled, lsb)
    return errors


def main():
    corner = trimsearch.Corner()
    figures = {}
    for integrator in ("int1", "int2"):
        found = trimsearch.search(corner, integrator, reported=(FIRST_TRIAL,))
        figures[f"{integrator}_code"] = found["code"]
        figures[f"{integrator}_span"] = found["span"]
        # step method at the first trial's code, read beside the dc bench's figure from the nodes
        figures[f"{integrator}_gmc_err{FIRST_TRIAL}_pct"] = 100 * (found["ratios"][FIRST_TRIAL] - 1)
    errors = step_errors(corner, "int1")
    figures["step_down_lsb"] = errors["down"]
    figures["step_up_lsb"] = errors["up"]
    errors = step_errors(corner, "int2")
    figures["int2_step_down_lsb"] = errors["down"]
    figures["int2_step_up_lsb"] = errors["up"]
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"gmcrange: {error}", file=sys.stderr)
        sys.exit(1)

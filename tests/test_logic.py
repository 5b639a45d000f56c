import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tests/logic/tb_ctdsm_cal.sv"
LOGIC = ROOT / "rtl/ctdsm_cal.sv"
WRAPPER = ROOT / "rtl/ctdsm_cal_cosim.sv"
SUMMARY = re.compile(r"^SUMMARY (PASS|FAIL): (\d+) checks, (\d+) failures$", re.M)


def compile_design(tmp_path, top, sources):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed for the calibration logic")
    image = tmp_path / f"{top}.vvp"
    result = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image), *map(str, sources)],
        capture_output=True,
        text=True,
    )
    assert result.returncode == 0, result.stdout + result.stderr
    return image


def run_bench(tmp_path, logic_source):
    image = compile_design(tmp_path, "tb_ctdsm_cal", [BENCH, logic_source])
    return subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)


def test_calibration_logic(tmp_path):
    result = run_bench(tmp_path, LOGIC)
    print(result.stdout)
    summary = SUMMARY.search(result.stdout)
    assert summary, "bench printed no summary"
    assert summary.group(1) == "PASS"
    assert int(summary.group(2)) > 1000
    assert int(summary.group(3)) == 0
    assert "FAIL " not in result.stdout
    assert result.returncode == 0

    cycles = [float(value) for value in re.findall(r"cal_cycles = ([0-9.]+)", result.stdout)]
    assert len(cycles) == 10
    assert max(cycles) <= 48.0


# Each mutant breaks one rule of the search and must fail the bench
MUTANTS = {
    "decision sense": (
        "(dec ? code & ~trial : code)",
        "(dec ? code : code & ~trial)",
    ),
    "capture at the count-3 edge": (
        "assign edge2 = sync[1] && ({cnt1, cnt0} == 2'd1);",
        "assign edge2 = sync[1] && ({cnt1, cnt0} == 2'd2);",
    ),
    "rounding wraps past 255": (
        "(dec || code == 8'hff) ? code : code + 8'd1",
        "dec ? code : code + 8'd1",
    ),
    "one settle trial": (
        "phase_next  = SETTLE;\n        second_next = 1'b0;",
        "phase_next  = SETTLE;\n        second_next = 1'b1;",
    ),
    "trial bit moves on after INT1's decision": (
        "if (second) trial_next = trial >> 1;",
        "trial_next = trial >> 1;",
    ),
    "INT2's code moves at INT1's decision": (
        "if (phase == SEARCH && second) begin",
        "if (phase == SEARCH) begin",
    ),
    "steering lags the trial": (
        "trialling ? second_next :",
        "trialling ? second :",
    ),
    "INT1 released in INT2's trials": (
        "else        rst1 <= 1'b0;",
        "rst1 <= 1'b0;",
    ),
    "reference off in INT2's trials": (
        "refen  <= calibrating;",
        "refen  <= calibrating && !trimming2;",
    ),
}


@pytest.mark.parametrize("name", MUTANTS)
def test_bench_catches_mutant(tmp_path, name):
    original, mutated = MUTANTS[name]
    source = LOGIC.read_text()
    assert original in source
    mutant = tmp_path / "ctdsm_cal.sv"
    mutant.write_text(source.replace(original, mutated))
    result = run_bench(tmp_path, mutant)
    summary = SUMMARY.search(result.stdout)
    assert summary and summary.group(1) == "FAIL"
    assert result.returncode != 0


def test_cosim_wrapper_builds(tmp_path):
    compile_design(tmp_path, "ctdsm_cal_cosim", [LOGIC, WRAPPER])

    # The Icarus shim of d_cosim hangs on a port wider than 32 bits
    ports = re.findall(r"^\s*(input|output)\s+logic\s+\[(\d+):0\]\s+(\w+)", WRAPPER.read_text(), re.M)
    assert sum(int(msb) + 1 for direction, msb, _ in ports if direction == "output") == 34
    assert all(int(msb) < 32 for _, msb, _ in ports)

import dataclasses
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from leoslope import logic, model

ROOT = Path(__file__).resolve().parents[1]
CASES_DIR = ROOT / "tests" / "cases"
COSIM_LIBRARY = ROOT / "build" / "cosim" / "leoslope_cosim.so"

# clocks from the start of discharge to the count: two synchroniser stages
# and the registered end of discharge
LATENCY = 3

NAMES = ["sweep_short", "reset"]
BENCH_OUTPUT = """\
FAIL sweep_short 4 at 100.0000 nA: RESULT is 12 (00c), expected 13 (00d)
CASE sweep_short checks = 20 failures = 1
FAIL reset 2 at -150.0000 nA: UDR is 0, expected 1
FAIL reset 3 at 0.0000 nA: ZVALID is 1, expected 0
CASE reset checks = 30 failures = 2
SUMMARY cases = 2 checks = 50 failures = 3
"""
RESET_OUTPUT = """\
UNKNOWN RESULT = 7
UNKNOWN ZVALID = 5
RESET clocks = 320 unknowns = 12 conversions = 1
"""


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def run(command, **options):
    return subprocess.run(command, capture_output=True, text=True, **options)


def test_parser_sums_failures_over_cases():
    assert logic.parse_bench(BENCH_OUTPUT, NAMES) == (2, 50, 3)


def test_parser_fails_on_a_missing_case():
    with pytest.raises(logic.LogicError, match="missing"):
        logic.parse_bench(BENCH_OUTPUT, NAMES + ["negative"])


@pytest.mark.parametrize("line", [
    "CASE sweep_short checks = 20 failures = one",
    "sweep_short passed",
    "VCD info: dumpfile dump.vcd opened for output.",
])
def test_parser_fails_on_a_garbled_line(line):
    with pytest.raises(logic.LogicError, match="unparsed"):
        logic.parse_bench(BENCH_OUTPUT + line + "\n", NAMES)


def test_parser_fails_when_failed_lines_and_count_disagree():
    text = BENCH_OUTPUT.replace("FAIL reset 3 at 0.0000 nA: ZVALID is 1, expected 0\n", "")
    with pytest.raises(logic.LogicError, match="prints 1"):
        logic.parse_bench(text, NAMES)


def test_parser_fails_when_the_summary_is_not_the_sum():
    with pytest.raises(logic.LogicError, match="not the sum"):
        logic.parse_bench(BENCH_OUTPUT.replace("failures = 3", "failures = 2"), NAMES)


def test_parser_fails_without_a_summary():
    text = "\n".join(line for line in BENCH_OUTPUT.splitlines() if not line.startswith("SUMMARY"))
    with pytest.raises(logic.LogicError, match="no summary"):
        logic.parse_bench(text, NAMES)


def test_reset_parser():
    assert logic.parse_reset(RESET_OUTPUT) == (12, 1)


@pytest.mark.parametrize("text, message", [
    (RESET_OUTPUT.replace("RESULT = 7", "RESULT = 6"), "unknowns"),
    (RESET_OUTPUT.replace("unknowns = 12", "unknowns = x"), "unparsed"),
    ("UNKNOWN RESULT = 7\n", "no report"),
])
def test_reset_parser_fails_on_bad_output(text, message):
    with pytest.raises(logic.LogicError, match=message):
        logic.parse_reset(text)


@pytest.fixture(scope="module")
def steps():
    return logic.build_steps()


def find(steps, case, current_na, long=0):
    found = [step for step in steps if step.case == case and step.current_na == current_na and step.long == long]
    assert found, f"no step of {case} at {current_na} nA"
    return found[0]


def test_known_current_gives_the_model_count(steps):
    # after the 32 us window INT stands (100 + 20) nA x 32 us / 50 pF above the
    # 50 mV pedestal, 126.8 mV over VTH, which 1 uA takes down in 6.34 us, and
    # CMP falls 1 us after that
    step = find(steps, "sweep_short", 100.0)
    assert step.fall_ps == 32_000_000 + 6_340_000 + 1_000_000
    assert step.discharge_clocks == 32 == model.count(model.DESIGN, 100e-9).count
    assert step.result == 13
    assert step.busy_clocks == 16 + 128 + 32


def test_sweeps_follow_the_model_result(steps):
    sweeps = [step for step in steps if step.case.startswith("sweep_") and not step.zero]
    assert len(sweeps) == 9
    for step in sweeps:
        expected, conversion = model.result(model.DESIGN, step.current_na * 1e-9, bool(step.long))
        assert (step.result, step.ovr, step.udr, step.zvalid) == (expected, conversion.ovr, conversion.udr, 1)
        assert step.discharge_clocks == conversion.count


def test_zero_registers_follow_the_sequence(steps):
    flagged = [step for step in steps if step.case == "flagged_zero"]
    # 0 nA stores 19, then an OVR and a UDR zero leave it
    assert [(step.result, step.ovr, step.udr, step.zvalid) for step in flagged[:5]] == [
        (0, 0, 0, 1), (141, 1, 0, 1), (13, 0, 0, 1), (-18, 0, 1, 1), (13, 0, 0, 1)]
    # the long setting has no zero of its own, so its raw counts stand
    assert [(step.result, step.zvalid) for step in flagged[5:]] == [(300, 0), (1, 0), (160, 0)]

    change = [step for step in steps if step.case == "setting_change"]
    assert [(step.result, step.zvalid) for step in change[:3]] == [(0, 1), (78, 0), (13, 1)]

    reset = [step for step in steps if step.case == "reset"]
    assert (reset[3].reset_at, reset[3].busy_clocks, reset[3].discharge_clocks) == (172, 172, 28)
    assert [(step.result, step.zvalid) for step in reset[4:6]] == [(32, 0), (78, 0)]


def test_a_fall_on_a_clock_edge_fails():
    # 0 nA short then falls 3.14 us + 1.11 us, exactly 17 clocks, into the discharge
    parameters = dataclasses.replace(model.DESIGN, comparator_delay=1.11e-6)
    sequencer = logic.Sequencer(parameters)
    sequencer.begin("edge")
    with pytest.raises(logic.LogicError, match="clock edge"):
        sequencer.convert(0.0)


def test_case_file_lines(tmp_path, steps):
    path = tmp_path / "cases.txt"
    logic.write_cases(path, steps)
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# written by")
    rows = [line.split() for line in lines if not line.startswith("#")]
    assert len(rows) == len(steps)
    assert all(len(row) == len(logic.FIELDS) for row in rows)
    assert list(dict.fromkeys(row[0] for row in rows)) == logic.case_names(steps)
    assert len(logic.case_names(steps)) == 10


def test_garbled_case_file_fails(tmp_path, steps):
    path = tmp_path / "cases.txt"
    logic.write_cases(path, steps[:2])
    path.write_text(path.read_text().replace(" 128 ", " 12x ", 1))
    with pytest.raises(logic.LogicError, match="exits with"):
        logic.simulate(tmp_path, logic.BENCH, "logic", [f"+cases={path}"])


def test_compile_failure_fails(tmp_path):
    broken = tmp_path / "broken_tb.sv"
    broken.write_text("module broken_tb;\n    initial begin\nendmodule\n")
    with pytest.raises(logic.LogicError, match="does not compile"):
        logic.simulate(tmp_path, broken, "broken")


def test_logic_bench_on_the_clean_rtl(tmp_path):
    tool("iverilog")
    result = run([sys.executable, "-m", "leoslope.logic"], cwd=ROOT, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stdout + result.stderr
    figures = {name: int(value) for name, value in re.findall(r"^(\w+) = (\d+)$", result.stdout, re.M)}
    assert sorted(figures) == ["cases", "checks", "failures", "reset_unknowns"], result.stdout
    assert (figures["cases"], figures["failures"], figures["reset_unknowns"]) == (10, 0, 0)
    assert figures["checks"] > 500
    assert (tmp_path / "cases.txt").is_file()


@pytest.fixture(scope="module")
def cosim_library():
    tool("ngspice")
    tool("verilator")
    result = run([tool("make"), "-C", str(ROOT), "cosim"])
    assert result.returncode == 0, result.stdout[-4000:] + result.stderr[-4000:]
    return COSIM_LIBRARY


def test_cosim_build(cosim_library):
    assert cosim_library.is_file()
    assert cosim_library.stat().st_size > 0


def test_cosim_smoke(cosim_library):
    # the deck names the library relative to the repository root
    result = run([tool("ngspice"), "-b", str(CASES_DIR / "cosim_smoke.sp")], cwd=ROOT)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "Cannot open" not in output and "failed to load" not in output, output

    values = dict(re.findall(r"^(\w+) = (-?[0-9.e+-]+)\s*$", result.stdout, re.M))
    names = [f"r{bit}" for bit in range(12)] + ["result", "discharge_clocks", "done", "busy", "ovr", "udr", "zvalid"]
    missing = [name for name in names if name not in values]
    assert not missing, output

    count = 40 + LATENCY
    bits = [int(float(values[f"r{bit}"])) for bit in range(12)]
    assert bits == [(count >> bit) & 1 for bit in range(12)]
    assert int(float(values["result"])) == count
    assert float(values["discharge_clocks"]) == pytest.approx(count, abs=0.01)
    flags = {name: int(float(values[name])) for name in ("done", "busy", "ovr", "udr", "zvalid")}
    assert flags == {"done": 1, "busy": 0, "ovr": 0, "udr": 0, "zvalid": 0}

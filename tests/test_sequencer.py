import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES_DIR = ROOT / "tests" / "cases"
RUN_DIR = ROOT / "build" / "seq"
COSIM_LIBRARY = ROOT / "build" / "cosim" / "leoslope_cosim.so"

# clocks from the start of discharge to the count: two synchroniser stages
# and the registered end of discharge
LATENCY = 3

CASES = [
    "short",
    "long",
    "zero_per_setting",
    "setting_change",
    "flagged_zero",
    "reset",
    "timeout",
    "under_range",
    "negative",
]


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def run(command, **options):
    return subprocess.run(command, capture_output=True, text=True, **options)


@pytest.fixture(scope="module")
def bench():
    RUN_DIR.mkdir(parents=True, exist_ok=True)
    image = RUN_DIR / "seq_tb.vvp"
    result = run([
        tool("iverilog"), "-g2012", "-o", str(image),
        str(CASES_DIR / "seq_tb.sv"), str(ROOT / "rtl" / "leoslope_seq.sv"),
    ])
    assert result.returncode == 0, result.stdout + result.stderr
    return image


def simulate(image, case):
    result = run([tool("vvp"), "-n", str(image), f"+case={case}"])
    return result.returncode, result.stdout + result.stderr


@pytest.mark.parametrize("case", CASES)
def test_sequencer(bench, case):
    status, output = simulate(bench, case)
    assert status == 0, output
    assert "FAIL" not in output, output
    assert re.search(rf"^PASS {case}: [1-9]\d* checks$", output, re.M), output


def test_bench_rejects_unknown_case(bench):
    status, output = simulate(bench, "no_such_case")
    assert "PASS" not in output
    assert "FAIL no_such_case" in output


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

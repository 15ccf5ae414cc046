import re
from pathlib import Path

import pytest

from leoslope import sequence

RTL = Path(__file__).resolve().parents[1] / "rtl" / "leoslope_seq.sv"
PARAMETER = re.compile(r"localparam\s+int\s+(\w+)\s*=\s*(\d+)\s*;")

PAIRS = {
    "RESET_CLOCKS": sequence.RESET_CLOCKS,
    "SHORT_INTEGRATE": sequence.SHORT_CLOCKS,
    "LONG_INTEGRATE": sequence.LONG_CLOCKS,
    "SHORT_TIMEOUT": sequence.SHORT_TIMEOUT,
    "LONG_TIMEOUT": sequence.LONG_TIMEOUT,
}


def rtl_parameters(text):
    return {name: int(value) for name, value in PARAMETER.findall(text)}


@pytest.mark.parametrize("name", sorted(PAIRS))
def test_phase_lengths_match_the_rtl(name):
    parameters = rtl_parameters(RTL.read_text())
    assert name in parameters, f"{name} not found in {RTL.name}"
    assert parameters[name] == PAIRS[name]


def test_reader_sees_a_changed_parameter():
    text = RTL.read_text().replace("LONG_TIMEOUT = 300", "LONG_TIMEOUT = 280")
    assert rtl_parameters(text)["LONG_TIMEOUT"] == 280

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "tools" / "flow.py"
spec = importlib.util.spec_from_file_location("flow", SCRIPT)
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
    Completing 90% with 67 violations.
[INFO DRT-0199]   Number of violations = 135.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 40.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = 3.
[INFO DRT-0198] Complete detail routing.
"""

SLACK_OUTPUT = """\
[INFO RCX-0443] 484 nets finished
setup_s = 1.9811811569070414e-7
hold_s = -2.5e-10
"""


# route violations
def test_last_violation_count_wins():
    assert flow.route_violations(ROUTE_LOG) == 3


def test_last_violation_count_wins_when_it_is_larger():
    text = "[INFO DRT-0199]   Number of violations = 0.\n[INFO DRT-0199]   Number of violations = 7.\n"
    assert flow.route_violations(text) == 7


def test_zero_violations():
    assert flow.route_violations("[INFO DRT-0199]   Number of violations = 0.\n") == 0


def test_missing_violation_line_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations("[INFO DRT-0198] Complete detail routing.\n")


@pytest.mark.parametrize("count", ["4x.", ".", "", "-1.", "1.5."])
def test_garbled_violation_count_fails(count):
    with pytest.raises(flow.FlowError):
        flow.route_violations(ROUTE_LOG + f"[INFO DRT-0199]   Number of violations = {count}\n")


# slack
def test_setup_slack_in_ns():
    assert flow.read_slack(SLACK_OUTPUT, "setup_s") == pytest.approx(198.118116, abs=1e-6)


def test_negative_hold_slack_keeps_its_sign():
    assert flow.read_slack(SLACK_OUTPUT, "hold_s") == pytest.approx(-0.25, abs=1e-9)


@pytest.mark.parametrize("value", ["1e+30", "-1e+30", "1.0000000150474662e+30"])
def test_slack_without_a_path_fails(value):
    with pytest.raises(flow.FlowError):
        flow.read_slack(f"setup_s = {value}\n", "setup_s")


def test_missing_slack_fails():
    with pytest.raises(flow.FlowError):
        flow.read_slack(SLACK_OUTPUT, "removal_s")


@pytest.mark.parametrize("value", ["", "1.98e-7x", "nan", "inf", "{}"])
def test_garbled_slack_fails(value):
    with pytest.raises(flow.FlowError):
        flow.read_slack(f"setup_s = {value}\n", "setup_s")


def test_repeated_slack_line_fails():
    with pytest.raises(flow.FlowError):
        flow.read_slack(SLACK_OUTPUT + "setup_s = 1e-9\n", "setup_s")


# power
def test_power_in_watts():
    assert flow.read_value("power_w = 2.7757869247579947e-5\n", "power_w") == pytest.approx(2.7757869e-5)


# parasitics
def test_rc_scale_follows_extraction():
    script = flow.parasitics("rules", 1.11, "slow.spef")
    lines = script.splitlines()
    extract = next(index for index, line in enumerate(lines) if line.startswith("extract_parasitics"))
    adjust = next(index for index, line in enumerate(lines) if line.startswith("adjust_rc"))
    assert extract < adjust < lines.index("write_spef slow.spef")
    assert "-res_factor 1.11 -cc_factor 1.11 -gndc_factor 1.11" in lines[adjust]

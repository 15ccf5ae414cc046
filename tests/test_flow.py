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


# switching activity
VCD = """\
$timescale 1ns $end
$scope module tb $end
$var reg 1 ! CLK $end
$scope module dut $end
$var wire 1 ! CLK $end
$var reg 1 " run $end
$var reg 2 # state [1:0] $end
$var parameter 32 % WIDTH $end
$scope module gate $end
$var wire 1 $ enable $end
$upscope $end
$upscope $end
$upscope $end
$enddefinitions $end
$dumpall
b10 %
$end
#0
$dumpvars
0!
0"
b0 #
x$
$end
#10
1!
1"
1$
#20
0!
b10 #
#30
1!
0"
#40
0!
b1 #
#50
1!
#60
0!
#70
1!
#80
0!
"""
SCOPE = ("tb", "dut")


def test_activity_per_clock_and_duty():
    activities = flow.vcd_activities(VCD, SCOPE, "CLK")
    assert sorted(activities) == ["CLK", "run", "state[0]", "state[1]"]
    assert activities["CLK"] == pytest.approx((2.0, 0.5))
    assert activities["run"] == pytest.approx((0.5, 0.25))
    assert activities["state[1]"] == pytest.approx((0.5, 0.25))
    assert activities["state[0]"] == pytest.approx((0.25, 0.5))


def test_toggles_span_and_cycles():
    bits, span, cycles = flow.vcd_toggles(VCD, SCOPE, "CLK")
    assert (span, cycles) == (80, 4)
    assert bits["state[0]"] == (1, 40)


def test_unknown_values_neither_toggle_nor_count_as_high():
    text = VCD.replace('0"\nb0 #', 'x"\nb0 #')
    assert flow.vcd_toggles(text, SCOPE, "CLK")[0]["run"] == (1, 20)


@pytest.mark.parametrize("text, message", [
    ("", "enddefinitions"),
    (VCD[:VCD.index("#0")], "time span"),
    (VCD.replace("b10 #", "b12 #"), "garbled VCD vector"),
    (VCD.replace("b1 #", "b101 #"), "wider"),
    (VCD.replace('0"\n', 'q"\n', 1), "unparsed"),
    (VCD.replace("#30", "#3x"), "garbled VCD time"),
    (VCD.replace("state [1:0]", "state"), "no range"),
    (VCD.replace("$upscope $end\n", "$upscope $end\n$upscope $end\n$upscope $end\n", 1), "outside"),
])
def test_garbled_vcd_fails(text, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.vcd_activities(text, SCOPE, "CLK")


def test_missing_scope_fails():
    with pytest.raises(flow.FlowError, match="declares nothing"):
        flow.vcd_activities(VCD, ("tb", "sequencer"), "CLK")


def test_missing_or_idle_clock_fails():
    with pytest.raises(flow.FlowError, match="no CLK2"):
        flow.vcd_activities(VCD, SCOPE, "CLK2")
    with pytest.raises(flow.FlowError, match="never toggles"):
        flow.vcd_activities(VCD.replace("\n1!", "\n0!"), SCOPE, "CLK")


def test_activity_report():
    text = "VCD info: dumpfile activity.vcd opened for output.\nACTIVITY conversions = 4 clocks = 8874 result = 205\n"
    assert flow.read_activity_report(text) == (4, 8874)


@pytest.mark.parametrize("text", [
    "VCD info: dumpfile activity.vcd opened for output.\n",
    "ACTIVITY conversions = four clocks = 8874 result = 205\n",
    "ACTIVITY conversions = 0 clocks = 0 result = 0\n",
    "ACTIVITY conversions = 4 clocks = 8874 result = 205\n" * 2,
])
def test_bad_activity_report_fails(text):
    with pytest.raises(flow.FlowError):
        flow.read_activity_report(text)


def test_activity_bench_writes_a_vcd(tmp_path):
    vcd = flow.write_activity(tmp_path)
    activities = flow.vcd_activities(vcd.read_text(), flow.ACTIVITY_SCOPE, flow.ACTIVITY_CLOCK)
    # the timer counts through every clock of a conversion, START comes once in each
    assert activities["timer[0]"][0] == pytest.approx(1.0, abs=0.01)
    assert 0 < activities["START"][0] < 0.01
    assert activities["result_clock"][0] == pytest.approx(activities["START"][0])


def test_annotated_pins():
    assert flow.annotated_pins("[INFO] x\nAnnotated 26 pin activities.\nvcd 26\n") == 26


@pytest.mark.parametrize("text", ["vcd 26\n", "Annotated many pin activities.\n",
                                  "Annotated 1 pin activities.\nAnnotated 2 pin activities.\n"])
def test_missing_annotation_count_fails(text):
    with pytest.raises(flow.FlowError):
        flow.annotated_pins(text)


def test_power_script_gives_each_bus_its_width():
    script = flow.power_script("activity.vcd", {"run": (0.5, 0.25), "state[1]": (0.5, 0.25), "state[0]": (0.25, 0.5)})
    assert "read_vcd -scope leoslope_activity_tb/dut activity.vcd" in script
    assert "    {run} {} 0 0.5 0.25" in script
    assert "    {state[0]} {state} 2 0.25 0.5" in script


def test_activity_bench_without_a_vcd_fails(tmp_path, monkeypatch):
    bench = tmp_path / "silent_tb.sv"
    bench.write_text('module silent_tb;\n    initial $display("ACTIVITY conversions = 4 clocks = 8874 result = 205");\n'
                     'endmodule\n')
    monkeypatch.setattr(flow, "ACTIVITY_BENCH", bench)
    with pytest.raises(flow.FlowError, match="no VCD"):
        flow.write_activity(tmp_path)

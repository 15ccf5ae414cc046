#!/usr/bin/env python3
"""The sequencer through the stock OpenROAD flow, with its routing, slack and power figures."""
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "leoslope_seq.sdc"
DESIGN = "leoslope_seq"
PLATFORM = "ihp-sg13g2"

# Liberty and RC scale of each timing corner
CORNERS = {
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", 1.11),
    "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", 0.89),
}

# power is taken at the typical corner (1.2 V, 25 C, nominal RC) with every
# input but CLK toggling once in ten clocks, which is far busier than START,
# LONG, ZERO and CMP ever are
POWER_LIBERTY = "sg13g2_stdcell_typ_1p20V_25C.lib"
INPUT_ACTIVITY = 0.1

# OpenSTA reports a slack of 1e+30 where no path is constrained
NO_PATH = 1e29


class FlowError(RuntimeError):
    pass


def route_violations(text):
    """Violations left by the detailed router, from the last DRT-0199 line."""
    counts = re.findall(r"DRT-0199\]?[ \t]+Number of violations[ \t]*=[ \t]*(\S*)", text)
    if not counts:
        raise FlowError("no DRT-0199 line in the detailed-route log")
    token = counts[-1].rstrip(".")
    if not re.fullmatch(r"\d+", token):
        raise FlowError(f"unparsed violation count {counts[-1]!r}")
    return int(token)


def read_value(text, name):
    """The one value that an openroad session printed as "name = number"."""
    values = re.findall(rf"^{re.escape(name)} = (.*)$", text, re.MULTILINE)
    if len(values) != 1:
        raise FlowError(f"{len(values)} lines of {name} in the openroad output")
    try:
        value = float(values[0])
    except ValueError:
        raise FlowError(f"unparsed {name}: {values[0]!r}") from None
    if not math.isfinite(value):
        raise FlowError(f"{name} is {values[0]}")
    return value


def read_slack(text, name):
    """Worst slack in ns, from seconds; no path at all is a failure."""
    value = read_value(text, name)
    if abs(value) >= NO_PATH:
        raise FlowError(f"{name} is {value:g}, so no path was timed")
    return value * 1e9


def parasitics(rules, scale, spef):
    # adjust_rc scales what is already extracted, so it must follow extraction
    return f"""\
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file {rules}
adjust_rc -res_factor {scale} -cc_factor {scale} -gndc_factor {scale}
write_spef {spef}
read_spef {spef}
"""


def session(liberty, odb, rules, scale, spef, body):
    return f"""\
read_liberty {liberty}
read_db {odb}
read_sdc {SDC}
set_propagated_clock [all_clocks]
{parasitics(rules, scale, spef)}
{body}
exit
"""


SLACK = """\
puts "setup_s = [sta::worst_slack_cmd max]"
puts "hold_s = [sta::worst_slack_cmd min]"
"""

POWER = f"""\
set_power_activity -input -activity {INPUT_ACTIVITY}
puts "power_w = [lindex [sta::design_power [sta::cmd_scene]] 3]"
"""


def openroad(script, work, name):
    path = work / f"{name}.tcl"
    path.write_text(script)
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(path)],
                            cwd=work, capture_output=True, text=True)
    (work / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"openroad {name} exited with {result.returncode}, see {work / name}.log")
    return result.stdout


def run_flow(flow_home, work, cores):
    # a run always starts from synthesis, so a stale database is never timed
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # a calling make must not hand its flags and variables to the flow's own
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={cores}", "finish"]
    with open(work / "make.log", "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        tail = (work / "make.log").read_text().splitlines()[-20:]
        raise FlowError("the flow failed:\n" + "\n".join(tail))


def figures(flow_home, work):
    platform = flow_home / "platforms" / PLATFORM
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    results = work / "results" / PLATFORM / DESIGN / "base"
    odb = results / "6_final.odb"
    rules = platform / "rcx_patterns.rules"
    for path in (odb, rules):
        if not path.is_file():
            raise FlowError(f"missing {path}")

    route_log = logs / "5_2_route.log"
    if not route_log.is_file():
        raise FlowError(f"missing {route_log}")
    found = {"route_violations": route_violations(route_log.read_text())}

    for corner, (liberty, scale) in CORNERS.items():
        script = session(platform / "lib" / liberty, odb, rules, scale, work / f"{corner}.spef", SLACK)
        text = openroad(script, work, corner)
        found[f"setup_slack_{corner}_ns"] = read_slack(text, "setup_s")
        found[f"hold_slack_{corner}_ns"] = read_slack(text, "hold_s")

    script = session(platform / "lib" / POWER_LIBERTY, odb, rules, 1.0, work / "typ.spef", POWER)
    power = read_value(openroad(script, work, "power"), "power_w")
    if power <= 0:
        raise FlowError(f"logic power is {power:g} W")
    found["logic_power_uw"] = power * 1e6
    return found


def main():
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set")
    flow_home = Path(os.environ["FLOW_HOME"])
    cores = int(os.environ.get("FLOW_CORES", "2"))
    if "SIGNOFF_DIR" in os.environ:
        work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    else:
        work = ROOT / "build" / "flow"

    run_flow(flow_home, work, cores)
    found = figures(flow_home, work)
    for name, value in found.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, ValueError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)

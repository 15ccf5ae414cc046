#!/usr/bin/env python3
"""The sequencer through the stock OpenROAD flow, with its routing, slack and power figures."""
import collections
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from leoslope.logic import LogicError, simulate  # noqa: E402

CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "leoslope_seq.sdc"
DESIGN = "leoslope_seq"
PLATFORM = "ihp-sg13g2"

# switching activity from back-to-back long conversions on the RTL
ACTIVITY_BENCH = ROOT / "tb" / "leoslope_activity_tb.sv"
ACTIVITY_SCOPE = ("leoslope_activity_tb", "dut")
ACTIVITY_CLOCK = "CLK"

# Liberty and RC scale of each timing corner
CORNERS = {
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", 1.11),
    "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", 0.89),
}

# power is taken at the typical corner (1.2 V, 25 C, nominal RC)
POWER_LIBERTY = "sg13g2_stdcell_typ_1p20V_25C.lib"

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


def vcd_toggles(text, scope, clock):
    """Transitions and time high of each bit declared directly in scope, the time spanned and the clock's cycles."""
    tokens = iter(text.split())
    path = []
    bits_of = {}

    def section(first):
        words = [first]
        for word in tokens:
            if word == "$end":
                return words
            words.append(word)
        raise FlowError(f"VCD section {first} has no $end")

    # declarations
    for token in tokens:
        if token == "$enddefinitions":
            section(token)
            break
        if not token.startswith("$"):
            raise FlowError(f"unparsed VCD declaration {token!r}")
        words = section(token)
        if token == "$scope" and len(words) == 3:
            path.append(words[2])
        elif token == "$upscope":
            if not path:
                raise FlowError("VCD $upscope outside every scope")
            path.pop()
        elif token == "$var":
            if len(words) < 5 or not words[2].isdigit():
                raise FlowError(f"garbled VCD variable {' '.join(words)!r}")
            kind, width, code, reference = words[1], int(words[2]), words[3], "".join(words[4:])
            if tuple(path) != tuple(scope) or kind not in ("wire", "reg", "logic"):
                continue
            if width == 1 and "[" not in reference:
                names = [reference]
            else:
                match = re.fullmatch(r"(.+?)\[(\d+):(\d+)\]", reference)
                if not match:
                    raise FlowError(f"VCD variable {reference!r} of width {width} has no range")
                msb, lsb = int(match[2]), int(match[3])
                if abs(msb - lsb) + 1 != width:
                    raise FlowError(f"VCD variable {reference!r} is not {width} bits wide")
                step = -1 if msb >= lsb else 1
                names = [f"{match[1]}[{index}]" for index in range(msb, lsb + step, step)]
            bits_of.setdefault(code, []).append(names)
    else:
        raise FlowError("VCD has no $enddefinitions")
    if not bits_of:
        raise FlowError(f"VCD declares nothing in {'/'.join(scope)}")

    # value changes
    value = {}
    toggles = {}
    high = {}
    since = {}
    first = None
    time = None

    def change(code, digits):
        # Icarus dumps only its parameters ahead of the first time
        if time is None:
            raise FlowError(f"VCD value of {code} before the first time")
        names = bits_of[code]
        width = len(names[0])
        if len(digits) > width:
            raise FlowError(f"VCD value {digits} is wider than {width} bits")
        # a short vector is extended with 0, or with x or z when it leads
        fill = digits[0] if digits[0] in "xz" else "0"
        digits = digits.rjust(width, fill)
        for group in names:
            for name, digit in zip(group, digits):
                old = value.get(name, "x")
                if old == "1":
                    high[name] += time - since[name]
                if {old, digit} == {"0", "1"}:
                    toggles[name] += 1
                value[name] = digit
                since[name] = time

    for group in bits_of.values():
        for names in group:
            for name in names:
                toggles[name] = 0
                high[name] = 0

    for token in tokens:
        if token.startswith("#"):
            if not token[1:].isdigit():
                raise FlowError(f"garbled VCD time {token!r}")
            time = int(token[1:])
            first = time if first is None else first
        elif token in ("$dumpvars", "$dumpall", "$dumpon", "$dumpoff", "$end"):
            continue
        elif token.startswith("$"):
            section(token)
        elif token[0] in "bB":
            digits = token[1:].lower()
            code = next(tokens, None)
            if code is None or not digits or set(digits) - set("01xz"):
                raise FlowError(f"garbled VCD vector {token!r}")
            if code in bits_of:
                change(code, digits)
        elif token[0] in "rR":
            next(tokens, None)
        elif token[0].lower() in "01xz" and len(token) > 1:
            if token[1:] in bits_of:
                change(token[1:], token[0].lower())
        else:
            raise FlowError(f"unparsed VCD value {token!r}")

    if time is None or time == first:
        raise FlowError("VCD holds no time span")
    for name, digit in value.items():
        if digit == "1":
            high[name] += time - since[name]
    if clock not in toggles:
        raise FlowError(f"VCD has no {clock} in {'/'.join(scope)}")
    cycles = toggles[clock] // 2
    if cycles == 0:
        raise FlowError(f"{clock} never toggles in the VCD")
    return {name: (toggles[name], high[name]) for name in toggles}, time - first, cycles


def vcd_activities(text, scope, clock):
    """Transitions per clock cycle and duty of each bit declared directly in scope."""
    bits, span, cycles = vcd_toggles(text, scope, clock)
    return {name: (count / cycles, time_high / span) for name, (count, time_high) in bits.items()}


ACTIVITY_LINE = re.compile(r"ACTIVITY conversions = (\d+) clocks = (\d+) result = (-?\d+)")


def read_activity_report(text):
    """Conversions and clocks that the activity bench ran."""
    reports = [ACTIVITY_LINE.fullmatch(line) for line in text.splitlines() if line.startswith("ACTIVITY")]
    if len(reports) != 1 or reports[0] is None:
        raise FlowError(f"{len(reports)} activity reports, or a garbled one, in the activity bench's output")
    conversions, clocks = int(reports[0][1]), int(reports[0][2])
    if conversions == 0 or clocks == 0:
        raise FlowError("the activity bench ran no conversion")
    return conversions, clocks


def write_activity(work):
    """Runs the activity bench in Icarus; returns the VCD's path."""
    vcd = work / "activity.vcd"
    try:
        output = simulate(work, ACTIVITY_BENCH, "activity", [f"+vcd={vcd}"])
    except LogicError as error:
        raise FlowError(f"the activity bench: {error}") from None
    read_activity_report(output)
    if not vcd.is_file() or vcd.stat().st_size == 0:
        raise FlowError(f"the activity bench left no VCD at {vcd}")
    return vcd


def annotated_pins(text):
    """Pins that read_vcd annotated."""
    counts = re.findall(r"^Annotated (\d+) pin activities\.$", text, re.MULTILINE)
    if len(counts) != 1:
        raise FlowError(f"{len(counts)} read_vcd annotation lines in the power session")
    return int(counts[0])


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


def power_script(vcd, activities):
    """Power from the VCD's ports and instance pins, then from the nets it names."""
    widths = collections.Counter()
    rows = []
    for name in sorted(activities):
        match = re.fullmatch(r"(.+)\[\d+\]", name)
        base = match[1] if match else ""
        widths[base] += bool(match)
        rows.append((name, base))
    table = "\n".join(f"    {{{name}}} {{{base}}} {widths[base]} {activities[name][0]:.6g} {activities[name][1]:.6g}"
                      for name, base in rows)
    # read_vcd matches a variable only to a pin, so the registers and named
    # wires of the RTL reach the netlist through the drivers of nets of the
    # same name. A bus whose width changed in synthesis (the phase, which
    # becomes one-hot) keeps its name but not its bits, so it is skipped.
    return f"""\
read_vcd -scope {"/".join(ACTIVITY_SCOPE)} {vcd}

set widths {{}}
foreach net [get_nets *] {{
    if {{[regexp {{^(.+)\\[[0-9]+\\]$}} [get_full_name $net] -> base]}} {{
        dict incr widths $base
    }}
}}

set net_pins 0
foreach {{name base width activity duty}} {{
{table}
}} {{
    if {{$base ne "" && (![dict exists $widths $base] || [dict get $widths $base] != $width)}} continue
    set net [get_nets -quiet $name]
    if {{[llength $net] == 0}} continue
    foreach pin [get_pins -quiet -of_objects $net -filter "direction == output"] {{
        set_power_activity -pins $pin -activity $activity -duty $duty
        incr net_pins
    }}
}}

report_activity_annotation
puts "net_pins = $net_pins"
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


def clear(work):
    # a run always starts from synthesis, so a stale database is never timed
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)


def run_flow(flow_home, work, cores):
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


def figures(flow_home, work, vcd):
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

    activities = vcd_activities(vcd.read_text(), ACTIVITY_SCOPE, ACTIVITY_CLOCK)
    script = session(platform / "lib" / POWER_LIBERTY, odb, rules, 1.0, work / "typ.spef",
                     power_script(vcd, activities))
    text = openroad(script, work, "power")
    pins = annotated_pins(text) + int(read_value(text, "net_pins"))
    power = read_value(text, "power_w")
    if power <= 0:
        raise FlowError(f"logic power is {power:g} W")
    found["logic_power_uw"] = power * 1e6
    found["activity_pins"] = pins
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

    clear(work)
    vcd = write_activity(work)
    run_flow(flow_home, work, cores)
    found = figures(flow_home, work, vcd)
    for name, value in found.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, ValueError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)

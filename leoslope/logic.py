"""The sequencer's self-checking testbench around the model and its reset test, both run in Icarus."""
import collections
import dataclasses
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

# the model's quadrature calls LAPACK, whose idle threads would only spin on a
# shared machine
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy  # noqa: E402

from leoslope import model  # noqa: E402
from leoslope.sequence import LATENCY_CLOCKS, PERIOD, RESET_CLOCKS, integrate_clocks, timeout_clocks  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "leoslope_seq.sv"
# the kit's clock gate, as the benches see it
GATE_MODEL = ROOT / "rtl" / "sg13g2_lgcp_1.sv"
BENCH = ROOT / "tb" / "leoslope_seq_tb.sv"
RESET_BENCH = ROOT / "tb" / "leoslope_reset_tb.sv"

NANO = 1e-9
# a fall closer than this to a clock edge would race the synchroniser's sample
GUARD = 1e-9


class LogicError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Step:
    case: str
    current_na: float
    long: int
    zero: int
    idle: int              # falling edges from the last DONE or reset to START
    fall_ps: int           # CMP's fall after int_en's rise
    start_at: int          # busy clock of a second START, or -1
    reset_at: int          # busy clock of an RST_N pulse, or -1
    result: int
    ovr: int
    udr: int
    zvalid: int
    done: int
    busy: int
    reset_clocks: int
    integrate_clocks: int
    discharge_clocks: int
    busy_clocks: int

    def line(self):
        fields = []
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            fields.append(f"{value:.4f}" if field.name == "current_na" else str(value))
        return " ".join(fields)


FIELDS = [field.name for field in dataclasses.fields(Step)]


class Sequencer:
    """Expected outputs of each step, with the two zero registers kept as the sequencer keeps them."""

    def __init__(self, parameters=model.DESIGN):
        self.parameters = parameters
        self.steps = []
        self.case = None
        self.zeros = {}

    def begin(self, case):
        if any(step.case == case for step in self.steps):
            raise LogicError(f"case {case} named twice")
        self.case = case
        self.zeros = {False: None, True: None}

    def convert(self, current, long=False, zero=False, start_in=None, reset_in=None):
        """One conversion at current (A); start_in and reset_in name the phase that gets a second START or RST_N."""
        p = self.parameters
        conversion = model.count(p, current, long)
        edge = float(model.edge_time(p, numpy.array([current]), long)[0])
        fall = model.window(long) + edge
        phase = fall / PERIOD - math.floor(fall / PERIOD)
        if not fall > 0 or min(phase, 1 - phase) * PERIOD < GUARD:
            raise LogicError(f"{self.case}: CMP's fall at {current / NANO:g} nA lies on a clock edge")

        integrate = integrate_clocks(long)
        length = RESET_CLOCKS + integrate + conversion.count
        middles = {
            "reset": RESET_CLOCKS // 2,
            "integrate": RESET_CLOCKS + integrate // 2,
            "discharge": RESET_CLOCKS + integrate + conversion.count // 2,
        }
        start_at = -1 if start_in is None else middles[start_in]
        reset_at = -1 if reset_in is None else middles[reset_in]
        if not start_at + 1 < length:
            raise LogicError(f"{self.case}: the second START falls after the conversion")

        if reset_at > 0:
            self.zeros = {False: None, True: None}
            expected = dict(
                result=0, ovr=0, udr=0, zvalid=0, done=0, busy=0,
                reset_clocks=min(reset_at, RESET_CLOCKS),
                integrate_clocks=min(max(reset_at - RESET_CLOCKS, 0), integrate),
                discharge_clocks=max(reset_at - RESET_CLOCKS - integrate, 0),
                busy_clocks=reset_at)
        else:
            if zero and not (conversion.ovr or conversion.udr):
                self.zeros[long] = conversion.count
            stored = self.zeros[long]
            expected = dict(
                result=conversion.count - (0 if stored is None else stored),
                ovr=int(conversion.ovr), udr=int(conversion.udr), zvalid=int(stored is not None),
                done=1, busy=0, reset_clocks=RESET_CLOCKS, integrate_clocks=integrate,
                discharge_clocks=conversion.count, busy_clocks=length)

        step = Step(case=self.case, current_na=current / NANO, long=int(long), zero=int(zero),
                    idle=2 + len(self.steps) % 3, fall_ps=round(fall * 1e12),
                    start_at=start_at, reset_at=reset_at, **expected)
        self.steps.append(step)
        return step


def currents_for_edges(parameters, clocks, long):
    """Currents (A) whose CMP falls the given numbers of clocks after the discharge start, by bisection."""
    target = numpy.asarray(clocks, dtype=float) * PERIOD
    low = numpy.full(target.shape, -1e-6)
    high = numpy.full(target.shape, 2e-6)
    if not (numpy.all(model.edge_time(parameters, low, long) < target)
            and numpy.all(target < model.edge_time(parameters, high, long))):
        raise LogicError(f"no current puts CMP's fall at {list(clocks)} clocks into the discharge")
    for _ in range(40):
        middle = 0.5 * (low + high)
        early = model.edge_time(parameters, middle, long) < target
        low = numpy.where(early, middle, low)
        high = numpy.where(early, high, middle)
    return [float(current) for current in 0.5 * (low + high)]


def build_steps(parameters=model.DESIGN):
    sequencer = Sequencer(parameters)
    convert = sequencer.convert

    # sweeps against a zero at 0 nA
    sequencer.begin("sweep_short")
    convert(0.0, zero=True)
    for current in (1, 10, 100, 300, 750):
        convert(current * NANO)

    sequencer.begin("sweep_long")
    convert(0.0, long=True, zero=True)
    for current in (1, 10, 50, 100):
        convert(current * NANO, long=True)

    sequencer.begin("zero_per_setting")
    convert(0.0, zero=True)
    convert(0.0, long=True, zero=True)
    convert(100 * NANO)
    convert(10 * NANO, long=True)
    convert(300 * NANO)
    convert(50 * NANO, long=True)

    sequencer.begin("setting_change")
    convert(0.0, zero=True)
    convert(10 * NANO, long=True)
    convert(100 * NANO)
    convert(0.0, long=True, zero=True)
    convert(10 * NANO)
    convert(100 * NANO, long=True)

    # a zero flagged OVR or UDR leaves the register as it was
    sequencer.begin("flagged_zero")
    convert(0.0, zero=True)
    convert(1.2e-6, zero=True)
    convert(100 * NANO)
    convert(-150 * NANO, zero=True)
    convert(100 * NANO)
    convert(150 * NANO, long=True, zero=True)
    convert(-35 * NANO, long=True, zero=True)
    convert(50 * NANO, long=True)

    # then CMP falling for counts of one below, at and one above the time-out
    sequencer.begin("over_range")
    for long, current in ((False, 1.2e-6), (True, 150 * NANO)):
        convert(current, long=long)
        last = timeout_clocks(long) - LATENCY_CLOCKS
        for near in currents_for_edges(parameters, (last - 0.5, last + 0.5, last + 1.5), long):
            convert(near, long=long)

    # CMP falling in the clock before the discharge start, then in the one before that
    sequencer.begin("under_range")
    convert(-150 * NANO)
    for current in currents_for_edges(parameters, (-0.5, -1.5), False):
        convert(current)
    convert(-35 * NANO, long=True)
    for current in currents_for_edges(parameters, (-0.5, -1.5), True):
        convert(current, long=True)

    sequencer.begin("negative")
    convert(0.0, zero=True)
    convert(-50 * NANO)
    convert(-98 * NANO)
    convert(0.0, long=True, zero=True)
    convert(-10 * NANO, long=True)

    sequencer.begin("reset")
    convert(0.0, zero=True)
    convert(0.0, long=True, zero=True)
    convert(150 * NANO, long=True)
    convert(300 * NANO, reset_in="discharge")
    convert(100 * NANO)
    convert(10 * NANO, long=True)
    convert(0.0, zero=True)
    convert(50 * NANO, long=True, reset_in="integrate")
    convert(100 * NANO)

    sequencer.begin("busy_start")
    convert(0.0, zero=True)
    convert(100 * NANO, start_in="reset")
    convert(100 * NANO, start_in="integrate")
    convert(100 * NANO, start_in="discharge")
    convert(10 * NANO, long=True, start_in="integrate")

    return sequencer.steps


def case_names(steps):
    return list(dict.fromkeys(step.case for step in steps))


def write_cases(path, steps):
    lines = ["# written by python3 -m leoslope.logic from the model's design values", "# " + " ".join(FIELDS)]
    lines += [step.line() for step in steps]
    Path(path).write_text("\n".join(lines) + "\n")


# bench output
FAIL_LINE = re.compile(r"FAIL (\S+) (\d+) at (-?\d+\.\d+) nA: (.+)")
CASE_LINE = re.compile(r"CASE (\S+) checks = (\d+) failures = (\d+)")
SUMMARY_LINE = re.compile(r"SUMMARY cases = (\d+) checks = (\d+) failures = (\d+)")
UNKNOWN_LINE = re.compile(r"UNKNOWN (\w+) = (\d+)")
RESET_LINE = re.compile(r"RESET clocks = (\d+) unknowns = (\d+) conversions = (\d+)")


def parse_bench(text, names):
    """Cases, checks and failed checks of the bench's output; a missing case or an unparsed line fails."""
    fails = collections.Counter()
    cases = {}
    summary = None
    for number, line in enumerate(text.splitlines(), start=1):
        if match := FAIL_LINE.fullmatch(line):
            fails[match[1]] += 1
        elif match := CASE_LINE.fullmatch(line):
            if match[1] in cases:
                raise LogicError(f"line {number}: case {match[1]} reported twice")
            cases[match[1]] = (int(match[2]), int(match[3]))
        elif match := SUMMARY_LINE.fullmatch(line):
            if summary is not None:
                raise LogicError(f"line {number}: a second summary")
            summary = tuple(int(value) for value in match.groups())
        else:
            raise LogicError(f"line {number} unparsed: {line!r}")

    missing = [name for name in names if name not in cases]
    unknown = [name for name in cases if name not in names]
    if missing or unknown:
        raise LogicError(f"cases missing {missing} or unknown {unknown}")
    stray = [name for name in fails if name not in cases]
    if stray:
        raise LogicError(f"failed checks of unreported cases {stray}")
    for name, (checks, failures) in cases.items():
        if checks == 0:
            raise LogicError(f"case {name} made no check")
        if fails[name] != failures:
            raise LogicError(f"case {name} reports {failures} failures and prints {fails[name]}")
    if summary is None:
        raise LogicError("no summary")

    totals = (len(cases), sum(checks for checks, _ in cases.values()), sum(failures for _, failures in cases.values()))
    if totals != summary:
        raise LogicError(f"summary {summary} is not the sum {totals} of the cases")
    return totals


def parse_reset(text):
    """Unknown outputs summed over every sampled clock, and the conversions that the reset test completed."""
    named = 0
    report = None
    for number, line in enumerate(text.splitlines(), start=1):
        if match := UNKNOWN_LINE.fullmatch(line):
            named += int(match[2])
        elif match := RESET_LINE.fullmatch(line):
            if report is not None:
                raise LogicError(f"line {number}: a second report")
            report = tuple(int(value) for value in match.groups())
        else:
            raise LogicError(f"line {number} unparsed: {line!r}")
    if report is None:
        raise LogicError("no report")
    clocks, unknowns, conversions = report
    if clocks == 0:
        raise LogicError("no clock sampled")
    if named != unknowns:
        raise LogicError(f"report gives {unknowns} unknowns and the outputs {named}")
    return unknowns, conversions


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicError(f"{name} is not on PATH")
    return path


def simulate(folder, bench, name, arguments=()):
    """Compile bench with the sequencer and run it; returns what vvp printed."""
    image = Path(folder) / f"{name}.vvp"
    build = subprocess.run([tool("iverilog"), "-g2012", "-Wall", "-o", str(image), str(bench), str(RTL),
                            str(GATE_MODEL)],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise LogicError(f"{Path(bench).name} does not compile:\n{build.stdout}{build.stderr}")
    run = subprocess.run([tool("vvp"), "-n", str(image), *arguments], capture_output=True, text=True)
    output = run.stdout + run.stderr
    (Path(folder) / f"{name}.log").write_text(output)
    if run.returncode != 0:
        raise LogicError(f"{name} exits with {run.returncode}:\n{output[-2000:]}")
    return output


def run(folder):
    """Figures of both benches, with the bench's failed checks."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    steps = build_steps()
    cases = folder / "cases.txt"
    write_cases(cases, steps)

    output = simulate(folder, BENCH, "logic", [f"+cases={cases}"])
    count, checks, failures = parse_bench(output, case_names(steps))
    unknowns, conversions = parse_reset(simulate(folder, RESET_BENCH, "reset"))
    figures = {"cases": count, "checks": checks, "failures": failures, "reset_unknowns": unknowns}
    failed = [line for line in output.splitlines() if line.startswith("FAIL")]
    return figures, conversions, failed


def main():
    folder = os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic"
    try:
        figures, conversions, failed = run(folder)
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for line in failed:
        print(line, file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value}")
    if conversions != 1:
        print(f"logic: the reset test completed {conversions} conversions, not 1", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

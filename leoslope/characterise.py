"""Block runs that set the model's parameters at one corner, and the model against the transistors.

Run by signoff as the model bench: it writes its decks into $SIGNOFF_DIR around
$SIGNOFF_HEADER and $SIGNOFF_NETLIST, runs each in ngspice, fits the model and
prints its figures. Any failed simulation or unread output exits non-zero.
"""
import concurrent.futures
import dataclasses
import importlib.util
import math
import os
import re
import subprocess
import sys

import numpy

from leoslope import model, noise, timing
from leoslope.sequence import IREF, VTH
from leoslope.wrdata import read_table

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

COPY_CURRENTS = [0.0, 1e-9, 10e-9, 30e-9, 100e-9, 300e-9, 750e-9]
# the gain is fitted from 10 nA up, where the solver's tolerance on the residue is below 0.01%
FIT_FROM = 10e-9
COPY_LEVELS = (0.7, 2.3, 0.05)
INT_LEVELS = (0.6, 2.3, 0.05)
# the sink's noise is taken at the middle of the long setting's discharge
SINK_NOISE_LEVEL = 1.4
# the block runs are independent, so they run side by side; the longest (the
# channel's two conversions and the pedestal) set the bench's time
WORKERS = 4
FAILURE = re.compile(r"^\s*(error|.*simulation\(s\) aborted|.*timestep too small)", re.I | re.M)


class BenchError(RuntimeError):
    pass


BIAS = """\
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
iref vdda iref_src 1u
rref iref_src iref 1k
xbias iref nbias pbias ncas pcas vdda 0 leo_bias
"""

ELECTRODE = """\
vsol sol 0 0.8
rre sol re 1k
rwe we el 2k
cdl el sol 100n
isen el sol dc {current}
xpor vdda por 0 leo_poweron
xfe ws re xf ng ng nd nbias pbias pcas por vdda 0 leo_frontend
xrs ws we 0 leo_series
xflt xf re 0 leo_filter
"""

NODESET = ".nodeset v(ws)=1.0 v(we)=1.0 v(ng)=1.85 v(nd)=2.0 v(iref)=0.9 v(nbias)=0.78\n"

# the electrode current must flow exactly through the 2 kohm, or a point is no dc solution
ELECTRODE_CHECK = """\
let leak = vecmax(abs((v(we) - v(el)) / 2k - {current:g}))
if leak gt 1p
  echo "error: the {name} sweep at {current:g} A is not a dc solution"
  quit 1
end
"""


def copy_deck(header):
    lines = [header, BIAS, "xsink iref nc_int nc_int 0 vdda ncas vdda 0 leo_sink\nvnc nc_int 0 1.0\n",
             ELECTRODE.format(current=0),
             "* copy steered into int\nxmir nd int dum vdda 0 nbias ncas pcas vdda 0 leo_mirror\n",
             "vint int 0 0.75\nvdum dum 0 0.64\n", NODESET,
             ".control\nset num_threads=1\nset wr_vecnames\nset wr_singlescale\n"]
    for index, current in enumerate(COPY_CURRENTS):
        lines.append(f"alter isen dc={current:g}\n")
        lines.append("dc vint {} {} {}\n".format(*COPY_LEVELS))
        lines.append(ELECTRODE_CHECK.format(current=current, name="copy"))
        lines.append(f"wrdata copy_{index}.txt i(vint)\n")
    lines.append(".endc\n.end\n")
    return "".join(lines)


def int_deck(header, vdd):
    """Current out of INT with the copy on DUM, the sink off and then on, every block attached."""
    lines = [header, BIAS, ELECTRODE.format(current="100n"),
             "xsink iref int dum dish disbh ncas vdda 0 leo_sink\n",
             "xmir nd int dum 0 vdda nbias ncas pcas vdda 0 leo_mirror\n",
             "xint int dum dum vrst 0 vdda pbias vdda 0 leo_integrator\n",
             "xcmp int vth cmp nbias pbias vdda vddd 0 leo_comparator\n",
             "vvth vth 0 0.70\nvvrst vrst 0 0.75\nvdish dish 0 0\nvdisbh disbh 0 {vdd}\n",
             "vint int 0 0.75\n", NODESET,
             ".control\nset num_threads=1\nset wr_vecnames\nset wr_singlescale\n"]
    for state, (on, off) in (("off", (0, vdd)), ("on", (vdd, 0))):
        lines.append(f"alter vdish dc={on:g}\nalter vdisbh dc={off:g}\n")
        lines.append("dc vint {} {} {}\n".format(*INT_LEVELS))
        lines.append(ELECTRODE_CHECK.format(current=100e-9, name=f"int {state}"))
        lines.append(f"wrdata int_{state}.txt i(vint)\n")
    lines.append(".endc\n.end\n")
    return "".join(lines)


# reset at VRST, open, discharge through VTH; then reset at 1.9 V and discharge over the range
PEDESTAL_TIMES = {"open": 4e-6, "discharge": 8e-6, "again": 14e-6, "open2": 20e-6, "discharge2": 22e-6,
                  "stop": 110e-6}
HIGH_START = 1.9
EDGE = 5e-9


def control_level(name, vddd, high, changes):
    """A VDDD-level control through 2 kohm like the sequencer's.

    Its edges take 5 ns, because with 1 ns the slow corner's schematic stops
    with "timestep too small" at the sink's switch-on from 1.9 V.
    """
    value = vddd if high else 0.0
    points = [f"0 {value:g}"]
    for moment, high in changes:
        new = vddd if high else 0.0
        points.append(f"{moment:.9g} {value:g} {moment + EDGE:.9g} {new:g}")
        value = new
    return f"v{name} {name}_q 0 pwl({' '.join(points)})\nr{name} {name}_q {name} 2k\n"


def pedestal_deck(header, analog, vddd):
    t = PEDESTAL_TIMES
    return "".join([
        header,
        "vdda vdda 0 {vdd}\nvddd vddd 0 {vddd}\n",
        "iref vdda irefp 1u\nrirefp vdda irefp 10g\ncirefp irefp 0 2p\nrirefs irefp iref 100\n",
        "vvth vths 0 0.70\nrvth vths vth 1k\n",
        f"vvrst vrsts 0 pwl(0 0.75 {t['again']:.9g} 0.75 {t['again'] + 1e-7:.9g} {HIGH_START})\nrvrst vrsts vrst 1k\n",
        "vsol sol 0 0.8\nrre sol re 1k\nvwe we wei 0\nrel wei el 2k\ncel el sol 100n\nisens el sol 0\n",
        f".include {analog}\n",
        "xdut we re iref vth vrst rst inten dis cmp vdda vddd 0 leoslope_analog\n",
        control_level("rst", vddd, True, [(t["open"], False), (t["again"], True), (t["open2"], False)]),
        control_level("dis", vddd, False, [(t["discharge"], True), (t["again"], False), (t["discharge2"], True)]),
        "vinten inten 0 0\n",
        ".ic v(xdut.int)=0.75\n",
        ".nodeset v(we)=1.0 v(wei)=1.0 v(el)=1.0 v(xdut.dum)=0.64 v(xdut.xsink.drain)=0.64\n",
        ".control\nset num_threads=1\nset wr_vecnames\nset wr_singlescale\n",
        "save v(xdut.int) v(xdut.dish) v(cmp)\n",
        f"tran 2n {t['stop']:.9g} 0 10n\n",
        "wrdata pedestal.txt v(xdut.int) v(xdut.dish) v(cmp)\n",
        ".endc\n.end\n",
    ])


# the copy is steered into INT, held at VRST, as the sequencer does it, at two inputs
STEER_TIMES = {"make": 1e-6, "stop": 12e-6}
STEER_CURRENTS = {"0na": 0.0, "100na": 100e-9}
# the settled copy must match the dc sweep's, or the run did not start from its operating point
STEER_COPY_TOLERANCE = 0.1e-9


def steering_deck(header, vddd):
    """Current into INT as the mirror's output moves from DUM to INT, every block attached."""
    t = STEER_TIMES
    # no nodeset on dum: at the slow corner it leads the operating point to WE near RE, with the bypass closed
    lines = [header, BIAS, ".param sensor=0\n", ELECTRODE.format(current="{sensor}"),
             "xsink iref int dum dish disbh ncas vdda 0 leo_sink\nvdish dish 0 0\nvdisbh disbh 0 {vdd}\n",
             "xli inten intenh intenbh vddd vdda 0 leo_levelup\n",
             control_level("inten", vddd, False, [(t["make"], True)]),
             "xmir nd int dum intenh intenbh nbias ncas pcas vdda 0 leo_mirror\n",
             "xint int dum dum vrst rsth rstbh pbias vdda 0 leo_integrator\nvrsth rsth 0 0\nvrstbh rstbh 0 {vdd}\n",
             "xcmp int vth cmp nbias pbias vdda vddd 0 leo_comparator\n",
             "cwnb nbias 0 60f\ncwpb pbias vdda 60f\n",
             "vvth vth 0 0.70\nvvrst vrst 0 0.75\nvint int 0 0.75\n", NODESET,
             ".control\nset num_threads=1\nset wr_vecnames\nset wr_singlescale\n",
             "save i(vint) v(intenh) v(dum)\n"]
    for label, current in STEER_CURRENTS.items():
        lines.append(f"alterparam sensor={current:g}\nreset\ntran 2n {t['stop']:.9g} 0 10n\n")
        lines.append(f"wrdata steer_{label}.txt i(vint) v(intenh) v(dum)\ndestroy all\n")
    lines.append(".endc\n.end\n")
    return "".join(lines)


def trapezoid(times, values):
    return float(numpy.sum(0.5 * (values[1:] + values[:-1]) * numpy.diff(times)))


def steer_run(path, vdd, copy):
    """Charge that INT gives up at the switch-over beyond an instant change of the copy, and DUM's level before it.

    The copy flows on through vint, so vint's current is the copy once it is
    steered in. copy is the dc sweep's copy at VRST for the run's input.
    """
    waveform = timing.read_waveform(path)
    times = numpy.array(next(iter(waveform.values())))
    into = numpy.array(timing.column(waveform, "i(vint)"))
    make = timing.crossing(list(times), timing.column(waveform, "v(intenh)"), vdd / 2, "rise")
    dum = timing.sample(times, timing.column(waveform, "v(dum)"), make - 0.1e-6)
    stop = times[-1]

    def span(start, end):
        inside = (times > start) & (times < end)
        grid = numpy.concatenate([[start], times[inside], [end]])
        return grid, numpy.interp(grid, times, into)

    before = trapezoid(*span(make - 0.9e-6, make - 0.1e-6)) / 0.8e-6
    after = trapezoid(*span(stop - 1e-6, stop)) / 1e-6
    if abs(after - copy) > STEER_COPY_TOLERANCE:
        raise BenchError(f"{os.path.basename(path)}: the copy settles at {after:.6g} A, "
                         f"the dc sweep gives {copy:.6g} A")
    early, late = span(make - 50e-9, make), span(make, stop)
    charge = -(trapezoid(early[0], early[1] - before) + trapezoid(late[0], late[1] - after))
    return charge, dum


def steering_terms(runs):
    """Model terms from (input current, charge, DUM's level) of two runs: Q = Qc + Cs (VRST - DUM)."""
    (low, low_charge, low_dum), (high, high_charge, high_dum) = sorted(runs)
    rise = high_dum - low_dum
    if not rise > 0:
        raise BenchError(f"DUM does not rise with the copy ({1e3 * rise:.4g} mV)")
    capacitance = (low_charge - high_charge) / rise
    resistance = rise / (high - low)
    level = low_dum - resistance * low
    return {
        "steer_charge": low_charge - capacitance * (model.VRST - low_dum),
        "steer_capacitance": capacitance,
        "dum_level": level,
        "dum_resistance": resistance,
    }


SINK_NOISE = """\
xsink iref int dum dish disbh ncas vdda 0 leo_sink
vdish dish 0 {{vdd}}
vdisbh disbh 0 0
vint int 0 {level}
vdum dum 0 0.64
hout out 0 vint 1
* an input of its own, because the analysis fails to converge with iref as the input
vnin nin 0 dc 0 ac 1
rnin nin 0 1k
.option sparse
.nodeset v(iref)=0.9 v(nbias)=0.78
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
noise v(out) vnin dec 20 10m 100meg 1
setplot noise1
wrdata sink_noise.txt onoise_spectrum
.endc
.end
"""

COMPARATOR_NOISE = """\
xsink iref nc_int nc_int 0 vdda ncas vdda 0 leo_sink
vnc nc_int 0 1.0
vin int 0 dc 0.70 ac 1
vvth vth 0 0.70
xcmp int vth cmp nbias pbias vdda vddd 0 leo_comparator
.option sparse
.nodeset v(iref)=0.9 v(nbias)=0.78
.control
set num_threads=1
op
ac lin 1 1 1
let gain = abs(v(xcmp.first))
print gain
noise v(xcmp.first) vin dec 20 1 10g 1
setplot noise2
print onoise_total
.endc
.end
"""


def header_text(title):
    return (f"{title}\n.include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n\n")


def run_deck(folder, name, text):
    """Run one deck in its own folder below folder; its outputs stay there."""
    place = os.path.join(folder, name)
    os.makedirs(place, exist_ok=True)
    path = os.path.join(place, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", path], cwd=place, capture_output=True, text=True)
    output = result.stdout + result.stderr
    with open(os.path.join(place, f"{name}.log"), "w") as handle:
        handle.write(output)
    if result.returncode != 0 or FAILURE.search(output):
        raise BenchError(f"{name}: ngspice failed (exit {result.returncode}), see {name}/{name}.log")
    return output


def run_decks(folder, decks):
    """Run independent decks side by side, one ngspice thread and one folder each.

    At most WORKERS run at once, and never more than the cores this process may use.
    Returns each deck's printed output by name; the first failure is raised.
    """
    workers = max(1, min(WORKERS, len(os.sched_getaffinity(0)), len(decks)))
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {name: pool.submit(run_deck, folder, name, text) for name, text in decks.items()}
        return {name: future.result() for name, future in futures.items()}


def printed(output, name):
    """The value that ngspice's print gave for name; missing or twice fails."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", output, re.M)
    if len(found) != 1:
        raise BenchError(f"{name} printed {len(found)} times")
    return float(found[0])


def sweep(folder, name):
    names, rows = read_table(os.path.join(folder, name), BenchError)
    table = numpy.array(rows)
    return table[:, 0], table[:, 1]


def grid(bounds):
    start, stop, step = bounds
    return numpy.round(numpy.arange(start, stop + step / 2, step), 6)


def fit_copy(levels, copies):
    """Residue and gain terms of the copy from one sweep of INT per current."""
    u = levels - model.VRST
    residue_fit = numpy.polyfit(u, copies[0], 1)
    rows, targets = [], []
    for current, copy in zip(COPY_CURRENTS[1:], copies[1:]):
        if current < FIT_FROM:
            continue
        gain = (copy - copies[0]) / current
        rows += [[1.0, x, x * x, current] for x in u]
        targets += list(gain)
    solution, *_ = numpy.linalg.lstsq(numpy.array(rows), numpy.array(targets), rcond=None)
    gain = solution[0]
    return {
        "residue": residue_fit[1], "residue_slope": residue_fit[0],
        "gain": gain, "gain_slope": solution[1] / gain, "gain_curvature": solution[2] / gain,
        "gain_current": solution[3] / gain,
    }


def fit_line(levels, values, centre):
    slope, value = numpy.polyfit(levels - centre, values, 1)
    return value, slope


def pedestal_figures(folder, vdd, vddd, partial):
    """Pedestal, capacitance, sink turn-on and comparator delay from the transient."""
    waveform = timing.read_waveform(os.path.join(folder, "pedestal.txt"))
    times = next(iter(waveform.values()))
    level = timing.column(waveform, "v(xdut.int)")
    sink = timing.column(waveform, "v(xdut.dish)")
    compare = timing.column(waveform, "v(cmp)")
    t = PEDESTAL_TIMES
    figures = {}
    for label, after in (("low", t["open"]), ("high", t["open2"])):
        start = timing.crossing(times, sink, vdd / 2, "rise", after=after)
        cross = timing.crossing(times, level, VTH, "fall", after=start)
        edge = timing.crossing(times, compare, vddd / 2, "fall", after=start)
        figures[label] = {"start": start, "cross": cross, "edge": edge,
                          "level": timing.sample(times, level, start - 20e-9)}

    # capacitance from the long ramp between two levels, with the fitted sink and leak
    upper, lower = 1.7, 0.9
    early = timing.crossing(times, level, upper, "fall", after=figures["high"]["start"])
    late = timing.crossing(times, level, lower, "fall", after=early)
    unit = model.Parameters.from_mapping({**partial, "capacitance": 1.0, "pedestal": 0.0, "sink_delay": 0.0,
                                          "comparator_delay": 0.0})
    capacitance = (late - early) / (float(model.fall_time(unit, upper)) - float(model.fall_time(unit, lower)))
    sized = dataclasses.replace(unit, capacitance=capacitance)

    # turn-on loss at each start level, as time
    delays = {}
    for label in ("low", "high"):
        run = figures[label]
        ideal = float(model.fall_time(sized, run["level"]))
        delays[label] = run["cross"] - run["start"] - ideal
    low, high = figures["low"], figures["high"]
    return {
        "capacitance": capacitance,
        "pedestal": low["level"] - VTH,
        "sink_delay": delays["low"],
        "sink_delay_high": delays["high"],
        "comparator_delay": low["edge"] - low["cross"],
        "comparator_delay_high": high["edge"] - high["cross"],
    }


def characterise(folder):
    vdd = timing.environment_float("SIGNOFF_VDD")
    vddd = timing.environment_float("SIGNOFF_VDDD")
    analog = os.path.join(ROOT, "cells", "leoslope_analog.spice")
    figures = {}

    # every deck at once: the block runs, the noise runs and the channel's conversions
    frontend = open(os.path.join(ROOT, "benches", "frontend_noise.sp")).read()
    noise_title, noise_body = frontend.split("\n", 1)
    text = load_decks().edge_timed("model check: channel conversions at zero and 100 nA, edge-timed",
                                   [0, 100e-9], ["0na", "100na"], "coarse")
    text = text.replace(".include ../cells/leoslope_analog.spice", f".include {analog}")
    text = text.replace("$ROOT", ROOT)
    conversion_title, conversion_body = text.split("\n", 1)
    outputs = run_decks(folder, {
        "conversion": header_text(conversion_title) + conversion_body,
        "pedestal": pedestal_deck(header_text("model block run: reset pedestal and discharge"), analog, vddd),
        "copy": copy_deck(header_text("model block run: copy against current and INT")),
        "steer": steering_deck(header_text("model block run: copy steered into INT at VRST"), vddd),
        "int": int_deck(header_text("model block run: current out of INT, sink off and on"), vdd),
        "frontend_noise": header_text(noise_title) + noise_body,
        "sink_noise": header_text("model block run: sink current noise into INT") + BIAS
        + SINK_NOISE.format(level=SINK_NOISE_LEVEL),
        "comparator_noise": header_text("model block run: comparator input noise") + BIAS + COMPARATOR_NOISE,
    })

    # copy against current and INT
    copies = []
    levels = None
    for index in range(len(COPY_CURRENTS)):
        swept, copy = sweep(os.path.join(folder, "copy"), f"copy_{index}.txt")
        if levels is not None and not numpy.allclose(swept, levels):
            raise BenchError("the copy sweeps do not share their INT levels")
        levels = swept
        copies.append(copy)
    if not numpy.allclose(levels, grid(COPY_LEVELS)):
        raise BenchError("the copy sweep's INT levels are not the ones asked for")
    copies = numpy.array(copies)
    terms = fit_copy(levels, copies)

    # how well the fitted copy holds at every swept point, in percent of the current
    fitted = model.Parameters.from_mapping({**terms, "capacitance": 1.0, "pedestal": 0.0, "levels": [0, 3],
                                            "sink": [1, 1], "leak": [0, 0], "sink_delay": 0.0,
                                            "comparator_delay": 0.0, "steer_charge": 0.0,
                                            "steer_capacitance": 0.0, "dum_level": model.VRST,
                                            "dum_resistance": 0.0})
    worst = 0.0
    for current, copy in zip(COPY_CURRENTS[1:], copies[1:]):
        if current < FIT_FROM:
            continue
        worst = max(worst, float(numpy.max(numpy.abs(model.copy_current(fitted, current, levels) - copy))) / current)
    figures["copy_fit_error_pct"] = 100 * worst

    # INT's conductance and the sink
    int_levels, off = sweep(os.path.join(folder, "int"), "int_off.txt")
    on_levels, on = sweep(os.path.join(folder, "int"), "int_on.txt")
    if not (numpy.allclose(int_levels, grid(INT_LEVELS)) and numpy.allclose(on_levels, int_levels)):
        raise BenchError("the INT sweeps' levels are not the ones asked for")
    # vint supplies what leaves INT, so the source's current is negative
    partial = {**terms, "levels": list(int_levels), "leak": list(-off), "sink": list(-(on - off))}
    ramp = (int_levels >= 0.8 - 1e-9) & (int_levels <= 2.3 + 1e-9)
    leak, conductance = fit_line(int_levels[ramp], -off[ramp], model.VRST)
    sink, sink_drop = fit_line(int_levels, -(on - off), VTH)

    # charge shared at the switch-over into INT
    steering = []
    for label, current in STEER_CURRENTS.items():
        copy = float(model.copy_current(fitted, current, model.VRST))
        charge, dum = steer_run(os.path.join(folder, "steer", f"steer_{label}.txt"), vdd, copy)
        figures[f"steer_charge_{label}_fc"] = 1e15 * charge
        steering.append((current, charge, dum))
    partial.update(steering_terms(steering))

    # pedestal, capacitance, sink turn-on and comparator delay
    transient = pedestal_figures(os.path.join(folder, "pedestal"), vdd, vddd, partial)
    parameters = model.Parameters.from_mapping({**partial, **{name: transient[name] for name in (
        "capacitance", "pedestal", "sink_delay", "comparator_delay")}})
    parameters.save(os.path.join(folder, "model.json"))

    # noise: the copy over the window, the sink over the discharge, the comparator's input
    frequencies, columns = noise.read_densities(os.path.join(folder, "frontend_noise", "noise.txt"))
    copy_variance = noise.window_variance(frequencies, columns[noise.TOTAL] ** 2, model.window(True))
    sink_frequencies, sink_density = sweep(os.path.join(folder, "sink_noise"), "sink_noise.txt")
    discharge = float(model.edge_time(parameters, numpy.array([100e-9]), True)[0])
    sink_variance = noise.window_variance(sink_frequencies, sink_density ** 2, discharge)
    output = outputs["comparator_noise"]
    comparator_rms = printed(output, "onoise_total") / printed(output, "gain")
    total, shares = model.conversion_noise(parameters, copy_variance, sink_variance, comparator_rms, discharge)

    # one transistor conversion at zero and one at 100 nA, short setting, edge-timed
    runs = timing.load_runs(os.path.join(folder, "conversion"), ("0na", "100na"))
    agreement = {}
    for label, current in (("0na", 0.0), ("100na", 100e-9)):
        edges = runs[label][1]
        transistors = edges["discharge"] / edges["window"]
        agreement[label] = 100 * (model.discharge_ratio(parameters, current) / transistors - 1)

    currents, deviation, inl = model.nonlinearity(parameters)
    with open(os.path.join(folder, "inl.csv"), "w") as handle:
        handle.write("current_na,deviation_pct\n")
        for current, value in zip(currents, deviation):
            handle.write(f"{1e9 * current:.6g},{value:.6g}\n")

    figures.update({
        "agreement_pct": abs(agreement["100na"]),
        "agreement_signed_pct": agreement["100na"],
        "agreement_zero_pct": agreement["0na"],
        "inl_pct": inl,
        "noise_na_rms": 1e9 * total,
        "noise_copy_na_rms": 1e9 * math.sqrt(shares["copy"]),
        "noise_sink_na_rms": 1e9 * math.sqrt(shares["sink"]),
        "noise_comparator_na_rms": 1e9 * math.sqrt(shares["comparator"]),
        "noise_short_na_rms": 1e9 * math.sqrt(noise.window_variance(
            frequencies, columns[noise.TOTAL] ** 2, model.window(False))),
        "capacitance_pf": 1e12 * parameters.capacitance,
        "pedestal_mv": 1e3 * parameters.pedestal,
        "steer_charge_fc": 1e15 * parameters.steer_charge,
        "steer_capacitance_ff": 1e15 * parameters.steer_capacitance,
        "dum_level_mv": 1e3 * parameters.dum_level,
        "dum_resistance_kohm": 1e-3 * parameters.dum_resistance,
        "start_step_0na_mv": 1e3 * float(model.steer_charge(parameters, 0.0)) / parameters.capacitance,
        "residue_na": 1e9 * parameters.residue,
        "residue_slope_ns": 1e9 * parameters.residue_slope,
        "gain": parameters.gain,
        "gain_slope_pct_per_v": 100 * parameters.gain_slope,
        "gain_curvature_pct_per_v2": 100 * parameters.gain_curvature,
        "gain_current_pct_per_100na": 100 * parameters.gain_current * 100e-9,
        "sink_ua": 1e6 * sink,
        "sink_slope_pct_per_v": 100 * sink_drop / sink,
        "leak_pa": 1e12 * leak,
        "int_conductance_ns": 1e9 * conductance,
        "sink_delay_ns": 1e9 * parameters.sink_delay,
        "sink_delay_high_ns": 1e9 * transient["sink_delay_high"],
        "comparator_delay_ns": 1e9 * parameters.comparator_delay,
        "comparator_delay_high_ns": 1e9 * transient["comparator_delay_high"],
        "comparator_noise_uv_rms": 1e6 * comparator_rms,
    })
    return figures


def load_decks():
    spec = importlib.util.spec_from_file_location("decks", os.path.join(ROOT, "tools", "decks.py"))
    decks = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(decks)
    return decks


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("model: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = characterise(folder)
    except (BenchError, model.ModelError, noise.NoiseError, timing.WaveformError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

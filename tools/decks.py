#!/usr/bin/env python3
"""Write the whole-channel benches, which share one test fixture.

python3 tools/decks.py     rewrites benches/{conversion,gain_mismatch,low_current,power,
                           function,function_long,range,overrange_long,ceiling_long}.sp
                           and the record runs/gain_sweep.sp
"""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from leoslope.sequence import PERIOD, RESET_CLOCKS, SHORT_CLOCKS, integrate_clocks, timeout_clocks  # noqa: E402
from leoslope.timing import SWEEP_NANOAMPS  # noqa: E402

# a conversion request is taken on the third clock edge after reset
START_EDGE = 2
FIRST_EDGE = 125e-9
# the clock's edges bound the step while it runs, so this longer limit only
# shortens the hold with CLK stopped; between conversions the channel only
# settles, with the electrode's time constant of 1 ms
HOLD_STEP = 10e-6
# step limit of an edge-timed run: the conversion bench's comparator terms are
# read to 0.05% of a 320 ns difference, so it keeps 10 ns; the mismatch, 1 nA and
# model runs read differences of at least 32 ns to 0.5% or more, and a 50 ns
# limit moved a 1 nA conversion's reading by 0.0001 nA
EDGE_STEP = {"fine": 10e-9, "coarse": 50e-9}
# a run ends this long after the discharge's ideal end; the zero discharge
# lasts 3.2 to 3.8 us over the corners, so the comparator's edge falls at least
# 2 us before the run's end
AFTER_DISCHARGE = 6e-6
# eight of the electrode's time constants, (2 kohm + 8 kohm) x 100 nF
HOLD = 8e-3
# one count in nA: 1 uA over the integrate clocks
LSB = {setting: 1e3 / integrate_clocks(setting) for setting in (False, True)}

FIXTURE = """\
* supplies
vdda vdda 0 {{vdd}}
vddd vddd 0 {{vddd}}

* references through their source impedances
iref vdda irefp 1u
rirefp vdda irefp 10g
cirefp irefp 0 2p
rirefs irefp iref 100
vvth vths 0 0.70
rvth vths vth 1k
vvrst vrsts 0 0.75
rvrst vrsts vrst 1k

* electrode: sensor current and double layer behind 2 kohm, solution held at 0.8 V
vsol sol 0 0.8
rre sol re 1k
vwe we wei 0
rel wei el 2k
cel el sol 100n
isens el sol {sensor}

.include ../cells/leoslope_analog.spice
xdut we re iref vth vrst rst inten dis cmp vdda vddd 0 leoslope_analog

* d_cosim holds its outputs low until the first clock, which leaves the reset
* switch open and int floating; the operating point starts int at its reset level.
* The channel has been powered for long: the detector is released, the delay has
* run out and the bypass is open. Those latches are held in that state while the
* operating point is found and let go at the start, so a state that did not hold
* would leave it during the run. Without them the solver's gmin and source steps
* pass through the latches, and two slow mismatch samples found no operating point.
{held}

* every other net of the channel starts the solver at its operating point at the
* corners' supplies (benches/channel_nodes.csv); a nodeset only starts the solver
{nodesets}

* sequencer in d_cosim, outputs through a cell's drive
.model sequencer d_cosim simulation="$ROOT/build/cosim/leoslope_cosim.so" delay=100p
.model to_logic adc_bridge in_low={{vddd/2}} in_high={{vddd/2}} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={{vddd}} out_undef={{vddd/2}} input_load=1f t_rise=100p t_fall=100p
aseq_in [cmp zero long start rst_n clk] [dcmp dzero dlong dstart drst_n dclk] to_logic
aseq [dcmp dzero dlong dstart drst_n dclk]
+ [dr11 dr10 dr9 dr8 dr7 dr6 dr5 dr4 dr3 dr2 dr1 dr0 dzvalid dudr dovr dbusy ddone ddis_en dint_en drst]
+ sequencer
aseq_out [dr11 dr10 dr9 dr8 dr7 dr6 dr5 dr4 dr3 dr2 dr1 dr0 dzvalid dudr dovr dbusy ddone ddis_en dint_en drst]
+ [r11 r10 r9 r8 r7 r6 r5 r4 r3 r2 r1 r0 zvalid udr ovr busy done dis_q inten_q rst_q]
+ to_analog
rrst rst_q rst 2k
rinten inten_q inten 2k
rdis dis_q dis 2k

* microcontroller side, 4 MHz
{clock}
vrst_n rst_n 0 pwl(0 0 300n 0 301n {{vddd}})
vlong long 0 {long}
{zero}
{start}
"""

READ_RESULT = """\
let last = length(time) - 1
let result = 0
let weight = 1
foreach bit r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11
  let trace = $bit
  let result = result + weight * (trace[last] gt 0.6)
  let weight = 2 * weight
end
if result ge 2048
  let result = result - 4096
end
let ovr_flag = ovr[last] gt 0.6
let udr_flag = udr[last] gt 0.6
let zvalid_flag = zvalid[last] gt 0.6
let done_flag = done[last] gt 0.6
"""


# the latches' nodes and their levels in the powered channel
HELD = {
    "xdut.int": "0.75",
    "xdut.por": "0", "xdut.xpor.b": "{vdd}", "xdut.xpor.rdy": "{vdd}",
    "xdut.xfe.dly": "{vdd}", "xdut.xfe.bypb": "0", "xdut.xfe.byp": "{vdd}",
    "xdut.xfe.slp": "0", "xdut.xfe.sh": "{vdd}", "xdut.xfe.shb": "0",
}
NODES = os.path.join(ROOT, "benches", "channel_nodes.csv")


def held_lines():
    items = [f"v({node})={value}" for node, value in HELD.items()]
    return "\n".join(".ic " + " ".join(items[index:index + 5]) for index in range(0, len(items), 5))


def nodeset_lines():
    """One nodeset a net, exact at the corners' supplies (3.0, 3.3 and 3.6 V) and a parabola between."""
    rows = []
    with open(NODES) as handle:
        for line in handle:
            if line.startswith("#") or line.startswith("node,"):
                continue
            name, slow, typ, fast = line.strip().split(",")
            rows.append((name, float(slow), float(typ), float(fast)))
    if not rows:
        raise ValueError(f"{NODES} holds no node")
    items = []
    for name, slow, typ, fast in rows:
        linear, square = round((fast - slow) / 2, 6), round((fast + slow) / 2 - typ, 6)
        value = f"{round(typ, 6):g}"
        value += f"{linear:+g}*nsx" if linear else ""
        value += f"{square:+g}*nsx*nsx" if square else ""
        items.append(f"v({name})={{{value}}}")
    lines = [".param nsx={(vdd-3.3)/0.3}"]
    lines += [".nodeset " + " ".join(items[index:index + 4]) for index in range(0, len(items), 4)]
    return "\n".join(lines)


def edge(index):
    return FIRST_EDGE + index * PERIOD


def clock_source(windows):
    """Pulse trains in series, one a window of (first edge, clocks); CLK rests low between them.

    CLK only takes its edges' times to the sequencer's bridge. Each rising edge
    is the corner at the top of a 62.5 ns ramp that ends 1 mV past the bridge's
    threshold, so the edge falls on a time point, and the corners lie far enough
    apart that the solver's step is not cut to picoseconds after each one.
    """
    lines = []
    for number, (first, clocks) in enumerate(windows):
        top = "clk" if number == 0 else f"clk{number}"
        bottom = "0" if number == len(windows) - 1 else f"clk{number + 1}"
        ramp = PERIOD / 4
        delay = edge(first) - ramp
        lines.append(f"vclk{number} {top} {bottom} pulse(0 {{vddd/2+1m}} {delay:.10g} {ramp:.6g} {ramp:.6g} "
                     f"{PERIOD / 2:.6g} {PERIOD:.6g} {clocks})")
    return "\n".join(lines)


def pulse_at(name, node, edges):
    """A level that is high around each listed clock edge, for one clock."""
    points = ["0 0"]
    for index in edges:
        rise = edge(index) - 100e-9
        fall = edge(index) + 100e-9
        points.append(f"{rise:.9g} 0 {rise + 1e-9:.9g} {{vddd}} {fall:.9g} {{vddd}} {fall + 1e-9:.9g} 0")
    return f"{name} {node} 0 pwl({' '.join(points)})"


def conversion_clocks(long):
    # request, reset, integrate, discharge to the time-out, done and margin
    return 1 + RESET_CLOCKS + integrate_clocks(long) + timeout_clocks(long) + 4


def fixture(sensor, long=False, zero_edges=(), start_edges=(START_EDGE,), clock_windows=None):
    if clock_windows is None:
        clock_windows = [(0, START_EDGE + conversion_clocks(long))]
    zero = pulse_at("vzero", "zero", zero_edges) if zero_edges else "vzero zero 0 0"
    return FIXTURE.format(
        held=held_lines(),
        nodesets=nodeset_lines(),
        sensor=sensor,
        clock=clock_source(clock_windows),
        long="{vddd}" if long else "0",
        zero=zero,
        start=pulse_at("vstart", "start", start_edges),
    )


def header(title):
    return f"{title}\n* written by tools/decks.py\n\n"


def edge_timed(title, currents, labels, step="fine"):
    """One conversion a current, each from its own operating point, waveforms for leoslope.timing."""
    text = header(title) + ".param sensor=0\n" + fixture("{sensor}")
    text += "\n.control\nset num_threads=1\nset wr_vecnames\nset wr_singlescale\n"
    text += "save v(xdut.intenh) v(xdut.dish) v(cmp) v(xdut.int)\n"
    for current, label in zip(currents, labels):
        stop = (edge(START_EDGE + 1 + RESET_CLOCKS + SHORT_CLOCKS) + current / 1e-6 * SHORT_CLOCKS * PERIOD
                + AFTER_DISCHARGE)
        text += f"alterparam sensor={current:g}\nreset\n"
        text += f"tran 2n {stop:.6g} 0 {EDGE_STEP[step]:g}\n"
        text += f"wrdata edges_{label}.txt v(xdut.intenh) v(xdut.dish) v(cmp) v(xdut.int)\n"
        text += "destroy all\n"
    text += ".endc\n.end\n"
    return text


def zero_then_signal(level, long=False):
    """Fixture for a stored zero, Is stepped to level with CLK held, then a second conversion.

    Returns the fixture, the clock at which CLK resumes, and the end of the run.
    """
    clocks = conversion_clocks(long)
    step = edge(START_EDGE + clocks) + 1e-6
    resume = int((step + HOLD - FIRST_EDGE) / PERIOD) + 1
    windows = [(0, START_EDGE + clocks), (resume, START_EDGE + clocks)]
    sensor = f"pwl(0 0 {step:.6g} 0 {step + 1e-6:.6g} {level})"
    text = fixture(sensor, long, zero_edges=(START_EDGE,), start_edges=(START_EDGE, resume + START_EDGE),
                   clock_windows=windows)
    return text, resume, edge(resume + START_EDGE + clocks)


def function(title, current, figure, long=False):
    """Zero conversion, the step in Is with CLK held, then the signal through the sequencer's count."""
    channel, resume, stop = zero_then_signal(f"{current:g}", long)
    text = header(title) + channel
    integrate_start = edge(resume + START_EDGE + 1 + RESET_CLOCKS)
    text += "\n.control\nset num_threads=1\n"
    text += "save r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 ovr udr zvalid done i(vwe)\n"
    text += f"tran 5n {stop:.6g} 0 {HOLD_STEP:g}\n"
    text += READ_RESULT
    text += f"meas tran we_current find i(vwe) at={integrate_start:.6g}\n"
    text += f"let we_error = (we_current - {current:g}) * 1e9\n"
    text += f"let reading = result * {LSB[long]:.10g}\n"
    text += "if done_flag eq 1 and zvalid_flag eq 1\n"
    text += f'  echo "{figure} = $&reading"\n'
    text += "else\n  echo \"no valid result\"\nend\n"
    text += 'echo "result_counts = $&result"\necho "ovr = $&ovr_flag"\necho "udr = $&udr_flag"\n'
    text += 'echo "we_error_start_na = $&we_error"\n'
    text += ".endc\n.end\n"
    return text


def power(title):
    text = header(title) + fixture("100n")
    start = edge(START_EDGE)
    stop = edge(START_EDGE + conversion_clocks(False))
    text += "\n.control\nset num_threads=1\nsave i(vdda) v(vdda) i(vddd) v(vddd) done\n"
    text += f"tran 5n {stop:.6g} 0 250n\n"
    text += f"meas tran supply avg i(vdda) from={start:.6g} to={stop:.6g}\n"
    text += f"meas tran logic_supply avg i(vddd) from={start:.6g} to={stop:.6g}\n"
    text += "* supply currents are negative; vdda less the sensor current and its copy\n"
    text += "let analog_uw = (-supply - 2 * 100n) * v(vdda)[0] * 1e6\n"
    text += "* vddd feeds the level shifters' inputs and the comparator's level-down stage\n"
    text += "let vddd_uw = -logic_supply * v(vddd)[0] * 1e6\n"
    text += "let uw = analog_uw + vddd_uw\n"
    text += 'echo "power_uw = $&uw"\necho "analog_uw = $&analog_uw"\necho "vddd_uw = $&vddd_uw"\n'
    text += ".endc\n.end\n"
    return text


def range_bench(title):
    """Conversions outside the range: over, under, and negative with a stored zero."""
    channel, _, stop = zero_then_signal("{sensor}")
    text = header(title) + ".param sensor=0\n" + channel
    text += "\n.control\nset num_threads=1\n"
    text += "save r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 ovr udr zvalid done\n"
    runs = [("1.2u", "ovr_1200na", "ovr_flag"), ("-150n", "udr_m150na", "udr_flag"),
            ("-50n", "result_m50na_na", "reading")]
    for current, figure, vector in runs:
        text += f"alterparam sensor={current}\nreset\n"
        text += f"tran 5n {stop:.6g} 0 {HOLD_STEP:g}\n"
        text += READ_RESULT
        text += f"let reading = result * {LSB[False]:.10g}\n"
        text += "if done_flag eq 1\n"
        text += f'  echo "{figure} = $&{vector}"\n'
        text += "else\n  echo \"no conversion finished\"\nend\n"
        text += "destroy all\n"
    text += ".endc\n.end\n"
    return text


def overrange_long(title, current="150n", figure="ovr_150na_long"):
    """One long-setting conversion past the range, which must end at the time-out with OVR set."""
    text = header(title) + fixture(current, long=True)
    stop = edge(START_EDGE + conversion_clocks(True))
    text += "\n.control\nset num_threads=1\n"
    text += "save r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 ovr udr zvalid done v(xdut.int)\n"
    text += f"tran 5n {stop:.6g} 0 250n\n"
    text += READ_RESULT
    text += "meas tran int_peak max v(xdut.int)\n"
    text += "if done_flag eq 1\n"
    text += f'  echo "{figure} = $&ovr_flag"\n'
    text += "else\n  echo \"no conversion finished\"\nend\n"
    text += 'echo "result_counts = $&result"\necho "int_peak_v = $&int_peak"\n'
    text += ".endc\n.end\n"
    return text


def main():
    decks = {
        "conversion": edge_timed("leoslope conversion at zero, 10, 100 and 750 nA, edge-timed",
                                 [0, 10e-9, 100e-9, 750e-9], ["0na", "10na", "100na", "750na"]),
        "gain_mismatch": edge_timed("leoslope gain at 10 nA, one mismatch sample",
                                    [0, 10e-9], ["0na", "10na"], "coarse"),
        "low_current": edge_timed("leoslope 1 nA against zero, edge-timed",
                                  [0, 1e-9], ["0na", "1na"], "coarse"),
        "power": power("leoslope analog supply over one conversion at 100 nA"),
        "function": function("leoslope function, short setting, 750 nA", 750e-9, "result_750na_na"),
        "function_long": function("leoslope function, long setting, 100 nA", 100e-9, "result_100na_na",
                                  long=True),
        "range": range_bench("leoslope conversions out of range, short setting"),
        "overrange_long": overrange_long("leoslope long setting at 150 nA, over range"),
        "ceiling_long": overrange_long("leoslope long setting at 400 nA, integrator at the mirror's ceiling",
                                       "400n", "ovr_400na_long"),
    }
    sweep = (0,) + SWEEP_NANOAMPS
    records = {
        "gain_sweep": edge_timed("leoslope gain against current, edge-timed",
                                 [nanoamps * 1e-9 for nanoamps in sweep], [f"{nanoamps}na" for nanoamps in sweep]),
    }
    for folder, texts in (("benches", decks), ("runs", records)):
        for name, text in texts.items():
            with open(os.path.join(ROOT, folder, f"{name}.sp"), "w") as handle:
                handle.write(text)


if __name__ == "__main__":
    main()

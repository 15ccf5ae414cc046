"""Behavioural model of one conversion.

INT starts at VTH plus the reset pedestal, less the charge that it gives up
as the copy is steered into it:

    V(0) = VTH + pedestal - Qs(Is) / C
    Qs(Is) = Qc + Cs (VRST - Vdum(Is)),   Vdum(Is) = Vd + Rd Is

While the copy runs to DUM, the mirror's output node sits at DUM's level, and
the make-before-break switch-over joins it and DUM's side (together Cs) to INT,
still at VRST. Qc is what the control lines couple in and the input loop gives
back as it recovers. DUM rises with the copy, because the follower then sources
less of the sink's current.

Over the window INT moves as

    C dV/dt = Icopy(Is, V) - Ileak(V)
    Icopy(Is, V) = Ir + Gr u + Is A (1 + a1 u + a2 u^2 + ai Is),   u = V - VRST

and in the discharge as

    C dV/dt = -Isink(V) - Ileak(V)

Isink and Ileak are tables over INT, read between their points on straight
lines, because a junction that turns on near the top of the range bends them.

CMP falls a comparator delay after INT crosses VTH, the sink's turn-on
costing a fixed time before that. The sequencer counts whole clocks from the
discharge start through its synchroniser.
"""
import dataclasses
import json
import math

import numpy

from leoslope.sequence import IREF, LATENCY_CLOCKS, PERIOD, VTH, integrate_clocks, timeout_clocks

VRST = 0.75
# integration steps of the window, and Gauss-Legendre points of the discharge
STEPS = 256
NODES, WEIGHTS = numpy.polynomial.legendre.leggauss(64)


class ModelError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Parameters:
    capacitance: float        # F, INT to ground
    pedestal: float           # V, INT after the reset opens less VTH
    steer_charge: float       # C, given up by INT at the switch-over besides the sharing
    steer_capacitance: float  # F, joined to INT from DUM's level at the switch-over
    dum_level: float          # V, DUM before the window at zero input
    dum_resistance: float     # ohm, DUM's rise per ampere of input
    residue: float            # A, copy at zero input, INT at VRST
    residue_slope: float      # S, its change with INT
    gain: float               # copy gain at VRST and low current
    gain_slope: float         # 1/V
    gain_curvature: float     # 1/V^2
    gain_current: float       # 1/A
    levels: tuple             # V, INT levels of the two tables, rising
    sink: tuple               # A, sink current out of INT at each level
    leak: tuple               # A, out of INT with the copy and the sink elsewhere
    sink_delay: float         # s, sink turn-on, as lost discharge time
    comparator_delay: float   # s, INT at VTH to CMP's fall

    @classmethod
    def from_mapping(cls, mapping):
        """Parameters from a mapping of names to numbers; a missing, extra or garbled entry fails."""
        names = [field.name for field in dataclasses.fields(cls)]
        missing = [name for name in names if name not in mapping]
        extra = [name for name in mapping if name not in names]
        if missing or extra:
            raise ModelError(f"parameters missing {missing} or unknown {extra}")
        values = {}
        for name in names:
            if name in TABLES:
                values[name] = table(name, mapping[name])
            else:
                values[name] = number(name, mapping[name])
        lengths = {len(values[name]) for name in TABLES}
        if len(lengths) != 1 or lengths.pop() < 2:
            raise ModelError("the INT tables must be of one length, at least two")
        if numpy.any(numpy.diff(values["levels"]) <= 0):
            raise ModelError("the INT levels must rise")
        if values["capacitance"] <= 0 or values["gain"] <= 0:
            raise ModelError("capacitance and gain must be positive")
        if values["steer_capacitance"] < 0:
            raise ModelError("the capacitance shared at the switch-over must not be negative")
        return cls(**values)

    @classmethod
    def load(cls, path):
        try:
            with open(path) as handle:
                mapping = json.load(handle)
        except (OSError, json.JSONDecodeError) as error:
            raise ModelError(f"{path}: {error}") from None
        if not isinstance(mapping, dict):
            raise ModelError(f"{path}: not a table of parameters")
        return cls.from_mapping(mapping)

    def save(self, path):
        with open(path, "w") as handle:
            json.dump(dataclasses.asdict(self), handle, indent=1)
            handle.write("\n")


TABLES = ("levels", "sink", "leak")


def number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"parameter {name} is not a finite number: {value!r}")
    return float(value)


def table(name, values):
    if isinstance(values, (str, bytes)) or not hasattr(values, "__iter__"):
        raise ModelError(f"parameter {name} is not a table: {values!r}")
    return tuple(number(name, value) for value in values)


# the channel as designed: ideal copy and sink, the planned residue, pedestal and delay
DESIGN = Parameters(
    capacitance=50e-12, pedestal=0.05, steer_charge=0.0, steer_capacitance=0.0, dum_level=0.64,
    dum_resistance=0.0, residue=20e-9, residue_slope=0.0,
    gain=1.0, gain_slope=0.0, gain_curvature=0.0, gain_current=0.0,
    levels=(0.0, 3.0), sink=(IREF, IREF), leak=(0.0, 0.0),
    sink_delay=0.0, comparator_delay=1e-6,
)


def steer_charge(p, current):
    """Charge that INT gives up as the copy is steered into it, for each input current."""
    dum = p.dum_level + p.dum_resistance * current
    return p.steer_charge + p.steer_capacitance * (VRST - dum)


def start_level(p, current):
    return VTH + p.pedestal - steer_charge(p, current) / p.capacitance


def copy_current(p, current, level):
    u = level - VRST
    gain = p.gain * (1 + p.gain_slope * u + p.gain_curvature * u ** 2 + p.gain_current * current)
    return p.residue + p.residue_slope * u + current * gain


def leak_current(p, level):
    return numpy.interp(level, p.levels, p.leak)


def sink_current(p, level):
    return numpy.interp(level, p.levels, p.sink)


def window(long):
    return integrate_clocks(long) * PERIOD


def integrate(p, current, long):
    """INT over the window by fourth-order Runge-Kutta; current may be an array. Returns times and levels."""
    current = numpy.asarray(current, dtype=float)
    step = window(long) / STEPS

    def slope(level):
        return (copy_current(p, current, level) - leak_current(p, level)) / p.capacitance

    level = numpy.broadcast_to(start_level(p, current), current.shape).astype(float)
    levels = [level]
    for _ in range(STEPS):
        k1 = slope(level)
        k2 = slope(level + 0.5 * step * k1)
        k3 = slope(level + 0.5 * step * k2)
        k4 = slope(level + step * k3)
        level = level + step * (k1 + 2 * k2 + 2 * k3 + k4) / 6
        levels.append(level)
    return numpy.arange(STEPS + 1) * step, numpy.array(levels)


def fall_time(p, start):
    """Time for the discharge to take INT from start down to VTH: C times the integral of dV over the current."""
    start = numpy.asarray(start, dtype=float)
    half = 0.5 * (start - VTH)
    levels = VTH + half[..., None] * (NODES + 1)
    drawn = sink_current(p, levels) + leak_current(p, levels)
    if numpy.any(drawn <= 0):
        raise ModelError("the discharge current is not positive over INT's range")
    return p.capacitance * half * numpy.sum(WEIGHTS / drawn, axis=-1)


def edge_time(p, current, long=False):
    """CMP's fall after the discharge start, in seconds, for each current.

    Negative where INT falls through VTH within the window, so that CMP is
    already low when the discharge starts.
    """
    current = numpy.asarray(current, dtype=float)
    times, levels = integrate(p, current, long)
    end = levels[-1]
    edge = numpy.empty(current.shape)
    above = end > VTH
    edge[above] = p.sink_delay + fall_time(p, end[above]) + p.comparator_delay
    if numpy.any(~above):
        # first step below VTH, interpolated
        below = levels <= VTH
        for index in zip(*numpy.nonzero(~above)):
            column = levels[(slice(None),) + index]
            first = int(numpy.argmax(below[(slice(None),) + index]))
            if first == 0:
                crossing = 0.0
            else:
                share = (column[first - 1] - VTH) / (column[first - 1] - column[first])
                crossing = times[first - 1] + share * (times[first] - times[first - 1])
            edge[index] = crossing - window(long) + p.comparator_delay
    return edge


@dataclasses.dataclass(frozen=True)
class Conversion:
    count: int
    ovr: bool
    udr: bool


def count(p, current, long=False):
    """The sequencer's count of one conversion with its flags.

    CMP is sampled on every clock edge and passes two flip-flops, and the
    registered end of discharge adds one clock. A fall before the edge that
    precedes the discharge start is seen on the first discharge clock and
    flagged UDR.
    """
    edge = float(edge_time(p, numpy.array([current]), long)[0])
    if edge < -PERIOD:
        return Conversion(1, False, True)
    clocks = max(1, math.floor(edge / PERIOD) + LATENCY_CLOCKS)
    limit = timeout_clocks(long)
    if clocks > limit:
        return Conversion(limit, True, False)
    return Conversion(clocks, False, False)


def result(p, current, long=False):
    """RESULT after subtracting a stored zero of the same setting, with the conversion's flags."""
    signal = count(p, current, long)
    zero = count(p, 0.0, long)
    return signal.count - zero.count, signal


def reading(p, current, long=False):
    """Input current read from edge times with no quantization: the discharge-time difference times IREF over the window."""
    current = numpy.asarray(current, dtype=float)
    difference = edge_time(p, current, long) - edge_time(p, numpy.zeros(1), long)[0]
    return IREF * difference / window(long)


def discharge_ratio(p, current, long=False):
    """Discharge time over integrate time, both as edges, before zero subtraction."""
    return float(edge_time(p, numpy.array([current]), long)[0]) / window(long)


def nonlinearity(p, full_scale=100e-9, points=101, long=True):
    """Deviation from the end-point line over 0 to full_scale, in percent of the span, and its largest magnitude."""
    currents = numpy.linspace(0.0, full_scale, points)
    read = reading(p, currents, long)
    line = read[0] + (read[-1] - read[0]) * currents / full_scale
    span = read[-1] - read[0]
    if not span > 0:
        raise ModelError("the reading does not rise over the range")
    deviation = 100 * (read - line) / span
    return currents, deviation, float(numpy.max(numpy.abs(deviation)))


def conversion_noise(p, copy_variance, sink_variance, comparator_rms, discharge, long=True):
    """Rms input current of one conversion from its three noise shares.

    copy_variance is the variance of the copy's mean over the window, and
    sink_variance that of the sink's mean over the discharge time, both in A².
    The sink's share scales by discharge over window, and the comparator's
    input noise comparator_rms (V) moves the edge by C/IREF per volt.
    """
    for name, value in (("copy", copy_variance), ("sink", sink_variance), ("comparator", comparator_rms)):
        if not (math.isfinite(value) and value >= 0):
            raise ModelError(f"{name} noise must be a finite number at least 0: {value!r}")
    if not discharge > 0:
        raise ModelError("the discharge time must be positive")
    length = window(long)
    sink = (discharge / length) ** 2 * sink_variance
    comparator = (p.capacitance * comparator_rms / length) ** 2
    return math.sqrt(copy_variance + sink + comparator), {
        "copy": copy_variance, "sink": sink, "comparator": comparator}

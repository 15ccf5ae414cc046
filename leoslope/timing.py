"""Edge timing of the conversion benches.

Each bench writes one waveform file a run with wrdata (vector names on, one
time scale). This module finds the discharge start and the comparator edge in
each file and prints the bench's figures as "name = number".
"""
import math
import os
import sys

from leoslope.sequence import IREF, LATENCY_CLOCKS, LONG_CLOCKS, PERIOD, SHORT_CLOCKS, VTH
from leoslope.wrdata import read_table


# currents of the gain_sweep record
SWEEP_NANOAMPS = (3, 10, 30, 100, 300, 750)


class WaveformError(ValueError):
    pass


def read_waveform(path):
    """Columns of a wrdata file by vector name; any unparsed line is an error."""
    names, rows = read_table(path, WaveformError)
    columns = {name: [row[index] for row in rows] for index, name in enumerate(names)}
    times = columns[names[0]]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise WaveformError(f"{path}: time runs backwards")
    return columns


def crossing(times, values, level, edge, after=None):
    """Time at which values cross level in the given edge ('rise' or 'fall'), linearly interpolated."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be rise or fall, not {edge!r}")
    if len(times) != len(values) or len(times) < 2:
        raise WaveformError("times and values must be equal and at least two long")
    start = -math.inf if after is None else after
    for index in range(1, len(times)):
        if times[index] <= start:
            continue
        before, now = values[index - 1], values[index]
        crossed = before < level <= now if edge == "rise" else before > level >= now
        if crossed:
            share = (level - before) / (now - before)
            moment = times[index - 1] + share * (times[index] - times[index - 1])
            if moment >= start:
                return moment
    raise WaveformError(f"no {edge} through {level} after {start}")


def column(waveform, name):
    for key in waveform:
        if key.lower() == name.lower():
            return waveform[key]
    raise WaveformError(f"no vector {name}")


def conversion_edges(path, vdd, vddd):
    """Integration window and discharge time of one conversion, in seconds."""
    return waveform_edges(read_waveform(path), vdd, vddd)


def waveform_edges(waveform, vdd, vddd):
    times = next(iter(waveform.values()))
    steer = column(waveform, "v(xdut.intenh)")
    sink = column(waveform, "v(xdut.dish)")
    compare = column(waveform, "v(cmp)")
    integrate_start = crossing(times, steer, vdd / 2, "rise")
    integrate_stop = crossing(times, steer, vdd / 2, "fall", after=integrate_start)
    # the sink and the steering switch change on the same clock edge
    discharge_start = crossing(times, sink, vdd / 2, "rise", after=integrate_start)
    edge = crossing(times, compare, vddd / 2, "fall", after=discharge_start)
    return {
        "window": integrate_stop - integrate_start,
        "discharge": edge - discharge_start,
        "start": integrate_start,
        "stop": integrate_stop,
        "discharge_start": discharge_start,
        "edge": edge,
    }


def measured_current(signal, zero):
    """Input current read from a signal conversion less a zero-input one, both as edge times."""
    window = 0.5 * (signal["window"] + zero["window"])
    return IREF * (signal["discharge"] - zero["discharge"]) / window


def gain_error(signal, zero, current):
    """Signed gain error in percent of a conversion at current, after zero subtraction."""
    return 100 * (measured_current(signal, zero) / current - 1)


def integrate_slope(waveform, edges):
    """INT's rise over the integration window, in volts per second."""
    times = next(iter(waveform.values()))
    level = column(waveform, "v(xdut.int)")
    rise = sample(times, level, edges["stop"]) - sample(times, level, edges["start"])
    return rise / edges["window"]


def residue_current(zero, signal, current):
    """Zero-input current into INT from the integrate slopes of a zero and a signal conversion.

    Each run is a (waveform, edges) pair. The signal adds a known current, so
    current * s0 / (s1 - s0) needs neither the capacitance nor any part of the
    discharge, whose start carries the sink's transient.
    """
    slope_zero = integrate_slope(*zero)
    step = integrate_slope(*signal) - slope_zero
    if step <= 0:
        raise WaveformError("INT rises no faster with the signal than at zero input")
    return current * slope_zero / step


def long_count(zero, residue, current=100e-9):
    """Count of a long-setting conversion at current, from a short zero conversion and its residue."""
    extra = residue * (LONG_CLOCKS - SHORT_CLOCKS) * PERIOD / IREF
    signal = current * LONG_CLOCKS * PERIOD / IREF
    return math.floor((zero["discharge"] + extra + signal) / PERIOD) + LATENCY_CLOCKS


def sample(times, values, moment):
    for index in range(1, len(times)):
        if times[index] >= moment:
            share = (moment - times[index - 1]) / (times[index] - times[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise WaveformError(f"{moment} is past the end of the run")


def environment_float(name):
    value = os.environ.get(name)
    if value is None:
        raise WaveformError(f"{name} is not set")
    return float(value)


def load_runs(folder, labels):
    """Waveform and edges of each labelled run in folder."""
    vdd = environment_float("SIGNOFF_VDD")
    vddd = environment_float("SIGNOFF_VDDD")
    runs = {}
    for label in labels:
        waveform = read_waveform(os.path.join(folder, f"edges_{label}.txt"))
        runs[label] = (waveform, waveform_edges(waveform, vdd, vddd))
    return runs


def crossing_split(waveform, edges):
    """Discharge time split at INT's crossing of VTH: the crossing, and the comparator's delay after it."""
    times = next(iter(waveform.values()))
    level = column(waveform, "v(xdut.int)")
    start = edges["discharge_start"]
    moment = crossing(times, level, VTH, "fall", after=start)
    if moment > edges["edge"]:
        raise WaveformError(f"INT crosses VTH at {moment}, after the comparator edge")
    return moment - start, edges["edge"] - moment


def conversion(folder):
    runs = load_runs(folder, ("0na", "10na", "100na", "750na"))
    zero = runs["0na"][1]
    zero_cross, zero_delay = crossing_split(*runs["0na"])
    figures = {}
    for nanoamps in (10, 100, 750):
        current = nanoamps * 1e-9
        signal = runs[f"{nanoamps}na"][1]
        cross, delay = crossing_split(*runs[f"{nanoamps}na"])
        error = gain_error(signal, zero, current)
        # both terms in percent of the ideal discharge-time difference
        ideal = current * 0.5 * (signal["window"] + zero["window"]) / IREF
        figures[f"gain_{nanoamps}na_signed_pct"] = error
        figures[f"gain_error_{nanoamps}na_pct"] = abs(error)
        comparator = 100 * (delay - zero_delay) / ideal
        figures[f"crossing_term_{nanoamps}na_pct"] = 100 * ((cross - zero_cross) / ideal - 1)
        figures[f"comparator_term_{nanoamps}na_signed_pct"] = comparator
        figures[f"comparator_term_{nanoamps}na_pct"] = abs(comparator)
    figures["zero_discharge_us"] = zero["discharge"] * 1e6
    figures["zero_comparator_delay_ns"] = zero_delay * 1e9
    return figures


def gain_sweep(folder):
    runs = load_runs(folder, ["0na"] + [f"{nanoamps}na" for nanoamps in SWEEP_NANOAMPS])
    zero = runs["0na"][1]
    figures = {}
    for nanoamps in SWEEP_NANOAMPS:
        error = gain_error(runs[f"{nanoamps}na"][1], zero, nanoamps * 1e-9)
        figures[f"gain_{nanoamps}na_signed_pct"] = error
        figures[f"gain_error_{nanoamps}na_pct"] = abs(error)
    return figures


def gain_mismatch(folder):
    runs = load_runs(folder, ("0na", "10na"))
    zero = runs["0na"][1]
    residue = residue_current(runs["0na"], runs["10na"], 10e-9)
    return {
        "gain_10na_pct": 100 * measured_current(runs["10na"][1], zero) / 10e-9,
        "residue_na": residue * 1e9,
        "long_count_100na": long_count(zero, residue),
    }


def low_current(folder):
    runs = load_runs(folder, ("0na", "1na"))
    return {
        "error_1na_na": (measured_current(runs["1na"][1], runs["0na"][1]) - 1e-9) * 1e9,
        "residue_na": residue_current(runs["0na"], runs["1na"], 1e-9) * 1e9,
    }


BENCHES = {"conversion": conversion, "gain_sweep": gain_sweep, "gain_mismatch": gain_mismatch,
           "low_current": low_current}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m leoslope.timing {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = BENCHES[argv[0]](folder)
    except WaveformError as error:
        print(f"timing: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

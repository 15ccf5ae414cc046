"""Per-conversion current noise of frontend_noise, from its .noise densities.

The bench writes the output density (A/√Hz into INT) and each device's part
with wrdata. The mean current over an integration window of length T sees the
one-sided density S(f) through sinc²(πfT), so its variance is the integral of
S(f) sinc²(πfT) over the bench's frequency sweep.

An extracted netlist names its devices X0, X1 and so on, so where the run
folder holds the deck (run.sp) and its netlists (cells.spice), the shares are
given for each block's devices grouped by kind, gate net and the nets at both
ends (for example xfe_nmos_xf_oa_sn), which reads the same on schematics and
layouts.
"""
import math
import os
import re
import sys

import numpy

from leoslope.sequence import LONG_CLOCKS, PERIOD, SHORT_CLOCKS
from leoslope.wrdata import read_table

WINDOWS = {"short": SHORT_CLOCKS * PERIOD, "long": LONG_CLOCKS * PERIOD}
TOTAL = "onoise_spectrum"
PREFIX = "onoise_"
SHOWN = 8
# points per decade of the integration grid, and the fT beyond which sinc² is
# replaced by its mean 1/(2(πfT)²)
POINTS_PER_DECADE = 10000
AVERAGED_FROM = 50.0
# the parts must add up to the total at every frequency
ADD_UP_TOLERANCE = 0.01


class NoiseError(ValueError):
    pass


def read_densities(path):
    """Frequencies and every column of a wrdata file, by name, sorted by frequency."""
    names, rows = read_table(path, NoiseError)
    table = numpy.array(rows)
    table = table[numpy.argsort(table[:, 0])]
    frequencies = table[:, 0]
    if frequencies[0] <= 0 or numpy.any(numpy.diff(frequencies) <= 0):
        raise NoiseError(f"{path}: frequencies must be positive and distinct")
    # wrdata repeats the scale, and a device can have two parts of one name
    columns = {}
    for index, name in enumerate(names[1:], start=1):
        columns.setdefault(name, table[:, index])
    if TOTAL not in columns:
        raise NoiseError(f"{path}: no {TOTAL}")
    return frequencies, columns


def device_name(column):
    """xfe.xd1 for onoise_n.xfe.xd1.nsg13_hv_nmos, rwe for onoise_rwe."""
    path = column[len(PREFIX):]
    if "." in path:
        path = path.split(".", 1)[1]
    return re.sub(r"\.nsg13_\w+$", "", path)


def device_totals(columns):
    """Each device's whole density, leaving out its parts (onoise_rwe_thermal and the like)."""
    names = [name for name in columns if name.startswith(PREFIX) and name != TOTAL]
    known = set(names)
    totals = {}
    for name in names:
        cuts = [index for index, letter in enumerate(name) if letter == "_" and index > len(PREFIX)]
        if not any(name[:index] in known for index in cuts):
            totals[device_name(name)] = columns[name]
    return totals


def mos_roles(deck, netlist):
    """Group name of every MOS device under a block instance of the deck, by its path (xfe.x3)."""
    devices = {}
    block = None
    for line in netlist.splitlines():
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt":
            block = words[1]
        elif words[0] == ".ends":
            block = None
        elif block and words[0].startswith("x") and len(words) > 5 and re.match(r"sg13_\w+_(n|p)mos$", words[5]):
            # extraction may swap drain and source, so both are named in order
            kind = words[5].rsplit("_", 1)[1]
            gate = words[2]
            ends = "_".join(sorted((words[1], words[3])))
            devices.setdefault(block, {})[words[0]] = f"{kind}_{gate}_{ends}"
    roles = {}
    for line in deck.splitlines():
        words = line.lower().split()
        if len(words) > 2 and words[0].startswith("x") and words[-1] in devices:
            for device, role in devices[words[-1]].items():
                roles[f"{words[0]}.{device}"] = f"{words[0]}.{role}"
    return roles


def group_parts(parts, roles):
    """Densities summed in power over devices that share a role; other devices keep their name."""
    grouped = {}
    for name, density in parts.items():
        key = roles.get(name, name)
        grouped[key] = numpy.sqrt(grouped.get(key, 0.0) ** 2 + density ** 2)
    return grouped


def check_sum(frequencies, total, parts):
    power = sum(part ** 2 for part in parts)
    error = numpy.abs(power - total ** 2) / numpy.maximum(total ** 2, 1e-300)
    worst = int(numpy.argmax(error))
    if error[worst] > ADD_UP_TOLERANCE:
        raise NoiseError(f"device parts add up to {100 * (1 + error[worst]):.1f}% of the total at {frequencies[worst]:.3g} Hz")


def window_variance(frequencies, density, window):
    """Integral of density·sinc²(πf·window) over the frequencies given; density in A²/Hz."""
    frequencies = numpy.asarray(frequencies, dtype=float)
    density = numpy.asarray(density, dtype=float)
    decades = math.log10(frequencies[-1] / frequencies[0])
    grid = numpy.geomspace(frequencies[0], frequencies[-1], max(int(decades * POINTS_PER_DECADE), 2))
    # log-log interpolation; a zero density stays zero
    floor = 1e-300
    logs = numpy.interp(numpy.log(grid), numpy.log(frequencies), numpy.log(numpy.maximum(density, floor)))
    values = numpy.where(logs > math.log(floor) + 1, numpy.exp(logs), 0.0)
    x = math.pi * grid * window
    safe = numpy.where(x == 0, 1.0, x)
    weight = numpy.where(x < AVERAGED_FROM * math.pi, (numpy.sin(safe) / safe) ** 2, 0.5 / safe ** 2)
    integrand = values * weight
    return float(numpy.sum((integrand[1:] + integrand[:-1]) * numpy.diff(grid)) / 2)


def figures(frequencies, columns, roles=None):
    """Rms current of each window in nA, and the largest parts of each in percent."""
    total = columns[TOTAL]
    parts = device_totals(columns)
    if not parts:
        raise NoiseError("no device contributions")
    check_sum(frequencies, total, list(parts.values()))
    if roles:
        parts = group_parts(parts, roles)
    results = {}
    shares = {}
    for setting, window in WINDOWS.items():
        variance = window_variance(frequencies, total ** 2, window)
        if not variance > 0:
            raise NoiseError(f"no noise in the {setting} window")
        results[f"noise_{setting}_na_rms"] = 1e9 * math.sqrt(variance)
        each = {name: window_variance(frequencies, density ** 2, window) / variance for name, density in parts.items()}
        shares[setting] = sorted(each.items(), key=lambda item: item[1], reverse=True)
    return results, shares


def figure_name(device):
    return re.sub(r"\W", "_", device)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        frequencies, columns = read_densities(os.path.join(folder, "noise.txt"))
        roles = None
        deck, netlist = (os.path.join(folder, name) for name in ("run.sp", "cells.spice"))
        if os.path.exists(deck) and os.path.exists(netlist):
            with open(deck) as deck_file, open(netlist) as netlist_file:
                roles = mos_roles(deck_file.read(), netlist_file.read())
        results, shares = figures(frequencies, columns, roles)
    except NoiseError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.4g}")
    for setting, ranked in shares.items():
        for device, share in ranked[:SHOWN]:
            print(f"share_{setting}_{figure_name(device)}_pct = {100 * share:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

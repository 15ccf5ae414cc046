#!/usr/bin/env python3
"""Write the channel's node voltages at the three corners, the whole-channel benches' nodesets.

python3 tools/nodesets.py [RUN]    reads RUN/spec/conversion/{slow,typ,fast}/run.log
                                   (default build/signoff/leoslope) and rewrites
                                   benches/channel_nodes.csv

Each conversion run prints its initial transient solution, the zero-input
operating point of the channel without mismatch, before its first conversion.
The file keeps every named net of the channel (the nets of the cells under
cells/, not the kit's internal nodes) and the three electrode nodes, with its
voltage at each corner. tools/decks.py turns each row into a nodeset that is
exact at the three corners' supplies and runs between them as a parabola in VDDA.
"""
import glob
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ("slow", "typ", "fast")
OUTPUT = os.path.join(ROOT, "benches", "channel_nodes.csv")
ELECTRODE = ("we", "wei", "el")


class NodesError(ValueError):
    pass


def initial_solution(path):
    """Node voltages of the first 'Initial Transient Solution' listing in an ngspice log."""
    values = {}
    inside = False
    with open(path) as handle:
        for line in handle:
            if line.startswith("Initial Transient Solution"):
                inside = True
                continue
            if not inside:
                continue
            words = line.split()
            if values and not words:
                break
            if len(words) != 2 or words[0] in ("Node", "----"):
                continue
            try:
                values[words[0].lower()] = float(words[1])
            except ValueError as error:
                raise NodesError(f"{path}: unparsed line {line.strip()!r}") from error
    if not values:
        raise NodesError(f"{path}: no initial transient solution")
    return values


def cell_nets():
    """Every word of the cells' netlists, to tell the channel's nets from the kit's internal nodes."""
    words = set()
    for path in glob.glob(os.path.join(ROOT, "cells", "*.spice")):
        with open(path) as handle:
            for line in handle:
                if not line.startswith("*"):
                    words.update(line.lower().split())
    return words


def channel_nodes(run, held=()):
    solutions = {corner: initial_solution(os.path.join(run, "spec", "conversion", corner, "run.log"))
                 for corner in CORNERS}
    nets = cell_nets()
    rows = []
    for name in solutions["typ"]:
        if "#" in name or name in held:
            continue
        inside = name.startswith("xdut.") and name.split(".")[-1] in nets
        if not (inside or name in ELECTRODE):
            continue
        if any(name not in solutions[corner] for corner in CORNERS):
            raise NodesError(f"{name} is missing from a corner's solution")
        rows.append((name, *(solutions[corner][name] for corner in CORNERS)))
    if not rows:
        raise NodesError("no channel nodes found")
    return rows


def main(arguments):
    run = arguments[0] if arguments else os.path.join(ROOT, "build", "signoff", "leoslope")
    sys.path.insert(0, os.path.join(ROOT, "tools"))
    import decks  # noqa: E402
    try:
        # the held nodes (INT's reset level and the latches) are set, not estimated
        rows = channel_nodes(run, set(decks.HELD))
    except (OSError, NodesError) as error:
        print(f"nodesets: {error}", file=sys.stderr)
        return 1
    with open(OUTPUT, "w") as handle:
        handle.write("# written by tools/nodesets.py (make nodesets) from the zero-input operating points of the\n")
        handle.write("# conversion bench at each corner, without mismatch; volts\n")
        handle.write("node,slow,typ,fast\n")
        for name, *values in rows:
            handle.write(name + "," + ",".join(f"{value:.6g}" for value in values) + "\n")
    print(f"nodesets: {len(rows)} nodes into {os.path.relpath(OUTPUT, ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

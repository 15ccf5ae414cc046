#!/usr/bin/env python3
import fnmatch
import os
import re
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
CACHE = ROOT / "build" / "pcells"
OUT = ROOT / "build" / "gds"
CELLS = {}

# placement by instance name: rows from the top, each a list of sections from
# the left. "dummy:PATTERN" is a copy of the first match with every terminal on
# its bulk net, "tap" a tap column, and a pair of patterns is interleaved ABBA.
# Devices that no pattern names go at the end of the last section of their kind
# and bulk.
ROWS = {
    "leo_mirror": [
        [("pmos", ["dummy:xma1", "xma1", "xmb1", "xca", "tap", "xcb", "xmb2", "xma2", "dummy:xma1"])],
        [("nmos", ["xd4n", "xd3n", "xd2n", "xd1n", "xsdn", "xsin"]),
         ("pmos", ["xsip", "xsdp", "xd1p", "xd2p", "xd3p", "xd4p"])],
        [("nmos", ["xk1", "xk2", "xk3", "xk4", "xkc"])],
    ],
    "leo_sink": [
        [("nmos", ["dummy:xd1", "xd1", "xs1", "xs2", "xd2", "xd3", "xs3", "dummy:xd1"])],
        [("nmos", ["xcr", "xco", "xsdn", "xsin"]),
         ("pmos", ["xsip", "xsdp", "xiop", "xibp", "xdop", "xdbp"])],
        [("nmos", ["xdbn", "xdon", "xibn", "xion"])],
    ],
    "leo_frontend": [
        [("pmos", ["xtp*", "xfs", "xs2*", "xc2", "xc1", "xs1*"])],
        [("nmos", ["xrd", "xrm", "xrn", "xq", "xsd", "xsh", "xsr", "xse", "xdh", "xcd", "xhn", "xi*n"]), ("pmos", ["xi*p", "xhp", "xqd", "xqm", "xqh", "xdl", "xrs*"])],
        [("pmos", ["xrr", "xrf", "xrw", "xbd", "xbs"]), ("pmos", ["xrv"]),
         ("pmos", ["dummy:xpa*", ("xpa*", "xpb*"), "dummy:xpa*"]), ("pmos", ["xfo"])],
        [("nmos", ["xd2"]), ("nmos", ["dummy:xna*", ("xna*", "xnb*"), "dummy:xna*"]), ("nmos", ["xmi"])],
        [("nmos", ["xd1", "xtn*", "xdm*", "xdb*"])],
        [("nmos", ["xk*"]), ("pmos", ["xop*", "xoc*"])],
        [("nmos", ["xoa*", "xob*"])],
        [("pmos", ["xcm*", "xss"])],
    ],
}

# high-impedance nets, kept off the lanes and strap tracks next to switching ones
QUIET = {"leo_frontend": {"xf"}}
SWITCHING = {"leo_frontend": {"byp", "bypb", "dly", "dlb", "dn", "por", "sh", "shb"}}

MODELS = {"sg13_hv_pmos": ("pmos", "pmosHV", "phv"), "sg13_hv_nmos": ("nmos", "nmosHV", "nhv")}
TAPS = {"pmos": ("ntap1", "ntap"), "nmos": ("ptap1", "ptap")}

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)
VIA3 = (49, 0)
METAL4 = (50, 0)
NWELL = (31, 0)
THICK_OXIDE = (44, 0)

DEVICE_GAP = 1.2
SECTION_GAP = 3.0
WELL_GAP = 4.0
ROW_SPACE = 4.5
ROW_CLEAR = 1.0
LANE_BASE = 1.4
LANE_PITCH = 0.9
LANE_WIDTH = 0.3
LANE_END = 0.2
LANE_GAP = 0.6
LANE_LENGTH = 1.0
STUB_WIDTH = 0.2
VIA_SIZE = 0.19
VIA_END = 0.145
GATE_REACH = 0.43
GATE_TOP = 0.18 + GATE_REACH
NWELL_MARGIN = 0.72
OXIDE_MARGIN = 1.0
TAP_REACH = 18.0
STRAP_PITCH = 0.8
STRAP_WIDTH = 0.3
QUIET_SPACE = 3.0


def microns(text):
    number, suffix = re.fullmatch(r"([0-9.eE+-]+?)([un]?)", text).groups()
    return float(number) * {"u": 1.0, "n": 1e-3, "": 1e6}[suffix]


def read_subckt(name):
    ports, devices = None, []
    for line in (ROOT / "cells" / f"{name}.spice").read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and words[1] == name:
            ports = words[2:]
        elif ports is not None and keyword == ".ends":
            break
        elif ports is not None and keyword.startswith("x"):
            params = dict(word.split("=") for word in words[6:])
            if words[5] not in MODELS:
                raise SystemExit(f"{name}: {words[0]} is a {words[5]}, which the script cannot draw")
            devices.append({"name": words[0], "nets": words[1:5], "model": words[5],
                            "w": microns(params["w"]), "l": microns(params["l"])})
    if ports is None:
        raise SystemExit(f"cells/{name}.spice has no .subckt {name}")
    return ports, devices


# run by $PYTHON_EXE, which has the klayout module
PCELL_SCRIPT = """
import os, sys
kit = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [kit, kit + "/pycell4klayout-api/source/python"]
import pya
import sg13g2_pycell_lib
kind, name, path = sys.argv[1:4]
layout = pya.Layout()
top = layout.create_cell(name)
device = layout.create_cell(kind, "SG13_dev", dict(p.split("=") for p in sys.argv[4:]))
top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
top.flatten(True)
layout.write(path)
"""


def size_name(value):
    return f"{value:g}".replace(".", "p")


def device_cell(kind, prefix, w, l, extra=()):
    name = f"{prefix}_w{size_name(w)}_l{size_name(l)}"
    if name not in CELLS:
        path = CACHE / f"{name}.gds"
        if not path.exists():
            CACHE.mkdir(parents=True, exist_ok=True)
            params = [f"w={w:g}u", f"l={l:g}u", *extra]
            partial = path.with_suffix(".part.gds")
            subprocess.run([os.environ.get("PYTHON_EXE", "python3"), "-c", PCELL_SCRIPT,
                            kind, name, str(partial), *params], check=True)
            partial.rename(path)
        source = gdstk.read_gds(str(path)).top_level()[0]

        # the block draws one oxide marker over everything, so each device's
        # own marker is dropped along with its pins and labels
        cell = gdstk.Cell(name)
        for polygon in source.polygons:
            if polygon.datatype == 0 and polygon.layer != THICK_OXIDE[0]:
                cell.add(polygon.copy())
        CELLS[name] = cell
    return CELLS[name]


def bbox(cell, layer):
    boxes = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == layer]
    return (min(b[0][0] for b in boxes), min(b[0][1] for b in boxes),
            max(b[1][0] for b in boxes), max(b[1][1] for b in boxes))


def mos_cell(device):
    _, generator, prefix = MODELS[device["model"]]
    return device_cell(generator, prefix, device["w"], device["l"], ["ng=1"])


def activ_width(device):
    x0, _, x1, _ = bbox(mos_cell(device), ACTIV)
    return x1 - x0


def interleave(first, second):
    order = []
    for index in range(len(first) + len(second)):
        pick = first if "ABBA"[index % 4] == "A" else second
        order.append((pick or first or second).pop(0))
    return order


def order_rows(name, devices):
    rows = []
    placed = set()
    for row_patterns in ROWS[name]:
        row = []
        for kind, patterns in row_patterns:
            members = [d for d in devices if MODELS[d["model"]][0] == kind]

            def take(pattern):
                found = [d for d in members
                         if d["name"] not in placed and fnmatch.fnmatchcase(d["name"], pattern)]
                placed.update(d["name"] for d in found)
                return found

            items = []
            for pattern in patterns:
                if pattern == "tap":
                    items.append(None)
                elif isinstance(pattern, tuple):
                    items += interleave(*map(take, pattern))
                elif pattern.startswith("dummy:"):
                    source = next(d for d in members if fnmatch.fnmatchcase(d["name"], pattern[6:]))
                    items.append(dict(source, name="dummy", nets=[source["nets"][3]] * 4))
                else:
                    items += take(pattern)
            row.append([kind, items, any(isinstance(p, tuple) for p in patterns)])
        rows.append(row)

    sections = [section for row in rows for section in row]
    for device in devices:
        if device["name"] in placed:
            continue
        kind, bulk = MODELS[device["model"]][0], device["nets"][3]
        home = next((items for k, items, _ in reversed(sections)
                     if k == kind and {d["nets"][3] for d in items if d} == {bulk}), None)
        if home is None:
            home = []
            rows[-1].append([kind, home, False])
            sections.append(rows[-1][-1])
        home.append(device)

    ordered = []
    for row in rows:
        drawn = []
        for kind, items, matched in row:
            bulks = {d["nets"][3] for d in items if d}
            if len(bulks) > 1:
                raise SystemExit(f"{name}: one section holds bulk nets {sorted(bulks)}")
            if bulks:
                drawn.append((kind, bulks.pop(), items, matched))
        if drawn:
            ordered.append(drawn)
    return ordered


def tap_groups(items, reach):
    # tap columns at mirrored places, so that a matched group sees the same
    # surroundings on both sides of its centre
    count = len(items)
    groups = -(-count // reach)
    while True:
        base, extra = divmod(count, groups)
        if groups % 2 or extra % 2 == 0:
            break
        groups += 1
    sizes = [base] * groups
    middle = groups // 2
    if extra % 2:
        sizes[middle] += 1
    for step in range(extra // 2):
        sizes[middle - 1 - step] += 1
        sizes[groups - middle + step] += 1
    spaced, start = [], 0
    for size in sizes:
        spaced += ([None] if spaced else []) + items[start:start + size]
        start += size
    return spaced


def draw_row(name, sections):
    cell = gdstk.Cell(name)
    terminals = []
    depth = 0.0
    x = 0.0

    def rect(layer, x0, y0, x1, y1):
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def square(layer, cx, cy, half):
        rect(layer, cx - half, cy - half, cx + half, cy + half)

    def place(device_cell):
        nonlocal x
        x0, _, x1, y1 = bbox(device_cell, ACTIV)
        dx, dy = x - x0, -y1
        cell.add(gdstk.Reference(device_cell, (dx, dy)))
        x += x1 - x0 + DEVICE_GAP
        return dx, dy

    previous = None
    for kind, bulk, items, matched in sections:
        # wells of different nets need NW.b1 and NBL.c apart
        if previous:
            gap = WELL_GAP if kind == "pmos" == previous[0] and bulk != previous[1] else SECTION_GAP
            x += gap - DEVICE_GAP
        previous = kind, bulk
        start = x
        height = max(max(d["w"] for d in items if d), 1.0)
        depth = max(depth, height)
        tap_cell = device_cell(*TAPS[kind], 1.0, height)
        last_tap = None
        if matched:
            widest = max(activ_width(d) for d in items if d)
            items = tap_groups(items, max(1, int(TAP_REACH // (widest + DEVICE_GAP))))

        def tap():
            nonlocal last_tap
            dx, dy = place(tap_cell)
            m0, _, m1, m3 = bbox(tap_cell, METAL1)
            terminals.append((bulk, (m0 + m1) / 2 + dx, m3 + dy - 0.4))
            last_tap = x - DEVICE_GAP

        # latch-up rules want every diffusion within 20 um of a tap, so a tap
        # column goes in wherever the next device would end further away
        tap()
        for device in items:
            if device is None:
                tap()
                continue
            shape = mos_cell(device)
            if x + activ_width(device) - last_tap > TAP_REACH:
                tap()
            dx, dy = place(shape)
            drain, gate, source, _ = device["nets"]

            # source and drain strips, via at the top end
            strips = sorted((p.bounding_box() for p in shape.polygons
                             if (p.layer, p.datatype) == METAL1), key=lambda b: b[0][0])
            for net, strip in ((drain, strips[0]), (source, strips[-1])):
                cx = (strip[0][0] + strip[1][0]) / 2 + dx
                top_y = strip[1][1] + dy
                rect(METAL1, cx - VIA_END, top_y - 0.34, cx + VIA_END, top_y - 0.05)
                terminals.append((net, cx, top_y - 0.195))

            # gate contact on a poly extension past the gate end
            g0, _, g1, g3 = bbox(shape, GATPOLY)
            gx, gy = (g0 + g1) / 2 + dx, g3 + dy
            rect(GATPOLY, g0 + dx, gy - 0.1, g1 + dx, gy + GATE_REACH)
            square(CONT, gx, gy + 0.28, 0.08)
            rect(METAL1, gx - 0.15, gy + 0.12, gx + 0.15, gy + 0.44)
            terminals.append((gate, gx, gy + 0.28))
        tap()

        if kind == "pmos":
            rect(NWELL, start - NWELL_MARGIN, -height - NWELL_MARGIN,
                 x - DEVICE_GAP + NWELL_MARGIN, GATE_TOP + NWELL_MARGIN)
    return cell, depth, terminals


def pack_lanes(spans, quiet, clash):
    lanes, assigned = [], {}
    for net, (low, high) in sorted(spans.items(), key=lambda item: (item[0] not in quiet, item[1][0])):
        low, high = low - LANE_END, max(high + LANE_END, low + LANE_LENGTH)
        index = 0
        while True:
            if index == len(lanes):
                lanes.append([])
            beside = [piece for i in (index - 1, index + 1) if 0 <= i < len(lanes) for piece in lanes[i]]
            if not any(low <= end + LANE_GAP and begin <= high + LANE_GAP
                       for begin, end, _ in lanes[index]) and \
               not any(clash(net, other) and low <= end + QUIET_SPACE and begin <= high + QUIET_SPACE
                       for begin, end, other in beside):
                break
            index += 1
        lanes[index].append((low, high, net))
        assigned[net] = (index, low, high)
    return assigned, len(lanes)


def draw(name):
    ports, devices = read_subckt(name)
    quiet, switching = QUIET.get(name, set()), SWITCHING.get(name, set())

    def clash(first, second):
        return {first, second} & quiet and {first, second} & switching

    top = gdstk.Cell(name)
    rows = [draw_row(f"{name}_row{number}", sections)
            for number, sections in enumerate(order_rows(name, devices))]

    def rect(layer, x0, y0, x1, y1):
        top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def square(layer, cx, cy, half):
        rect(layer, cx - half, cy - half, cx + half, cy + half)

    # where each net has terminals, row by row
    where = {}
    for number, (_, _, terminals) in enumerate(rows):
        for net, tx, _ in terminals:
            where.setdefault(net, {}).setdefault(number, []).append(tx)
    # a port that no device uses still gets its own labelled piece of lane
    for port in ports:
        where.setdefault(port, {0: [0.0]})

    # metal4 straps join a net's lanes in consecutive rows, each on the free
    # track nearest the middle of the part that both lanes already cover
    width = max(cell.bounding_box()[1][0] for cell, _, _ in rows)
    links = []
    for net, rows_present in where.items():
        numbers = sorted(rows_present)
        for first, last in zip(numbers, numbers[1:]):
            low = max(min(rows_present[first]), min(rows_present[last]))
            high = min(max(rows_present[first]), max(rows_present[last]))
            links.append((net, first, last, (low + high) / 2))
    straps = []
    for net, first, last, middle in sorted(links, key=lambda link: (link[0] not in quiet, link[1] - link[2], link)):
        wanted = round(middle / STRAP_PITCH)
        for step in range(2 * round(width / STRAP_PITCH) + 2):
            track = (wanted + (step + 1) // 2 * (1 if step % 2 else -1)) * STRAP_PITCH
            if not 0 <= track <= width:
                continue
            if all(abs(track - other_track) >= (QUIET_SPACE if clash(net, other) else STRAP_PITCH) - 1e-6
                   for other, other_first, other_last, other_track in straps
                   if other != net and other_first <= last and first <= other_last):
                break
        else:
            raise SystemExit(f"{name}: no free strap track for {net}")
        straps.append((net, first, last, track))

    # lanes row by row, nets sharing a lane where they do not overlap
    lanes = []
    for number in range(len(rows)):
        spans = {}
        for net, rows_present in where.items():
            if number in rows_present:
                xs = rows_present[number] + [track for other, first, last, track in straps
                                             if other == net and number in (first, last)]
                spans[net] = (min(xs), max(xs))
        lanes.append(pack_lanes(spans, quiet, clash))

    # rows from the top, each with its channel of lanes above it
    tops = []
    y = 0.0
    for number, (cell, depth, _) in enumerate(rows):
        if number:
            channel = LANE_BASE + (lanes[number][1] - 1) * LANE_PITCH + LANE_WIDTH / 2
            y -= rows[number - 1][1] + max(ROW_SPACE, channel + ROW_CLEAR)
        tops.append(y)
        top.add(gdstk.Reference(cell, (0, y)))

    # one thick-oxide marker over every device and tap
    (bx0, by0), (bx1, _) = top.bounding_box()
    rect(THICK_OXIDE, bx0 - OXIDE_MARGIN, by0 - OXIDE_MARGIN, bx1 + OXIDE_MARGIN,
         GATE_TOP + OXIDE_MARGIN)

    labelled = set()
    lane_y = {}
    for number, (assigned, _) in enumerate(lanes):
        for net, (index, low, high) in assigned.items():
            y = lane_y[net, number] = tops[number] + LANE_BASE + index * LANE_PITCH
            rect(METAL3, low, y - LANE_WIDTH / 2, high, y + LANE_WIDTH / 2)
            if net in ports and net not in labelled:
                labelled.add(net)
                rect(METAL3_PIN, low, y - LANE_WIDTH / 2, high, y + LANE_WIDTH / 2)
                top.add(gdstk.Label(net, (low + LANE_END, y), layer=METAL3_TEXT[0],
                                    texttype=METAL3_TEXT[1]))

    # metal2 stubs up to the lanes
    for number, (_, _, terminals) in enumerate(rows):
        for net, tx, ty in terminals:
            ty += tops[number]
            y = lane_y[net, number]
            square(VIA1, tx, ty, VIA_SIZE / 2)
            rect(METAL2, tx - STUB_WIDTH / 2, ty - VIA_END, tx + STUB_WIDTH / 2, y + VIA_END)
            square(VIA2, tx, y, VIA_SIZE / 2)

    for net, first, last, track in straps:
        low, high = lane_y[net, last], lane_y[net, first]
        rect(METAL4, track - STRAP_WIDTH / 2, low - VIA_END, track + STRAP_WIDTH / 2, high + VIA_END)
        square(VIA3, track, low, VIA_SIZE / 2)
        square(VIA3, track, high, VIA_SIZE / 2)

    top.flatten()
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top)
    OUT.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(OUT / f"{name}.gds"))
    (bx0, by0), (bx1, by1) = top.bounding_box()
    print(f"build/gds/{name}.gds: {len(devices)} devices, {len(rows)} rows, {len(straps)} straps, "
          f"{bx1 - bx0:.1f} x {by1 - by0:.1f} um")


if __name__ == "__main__":
    for cell_name in sys.argv[1:] or ROWS:
        draw(cell_name)

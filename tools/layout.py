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

# placement by instance name, section by section from the left. "dummy:NAME"
# is a copy of NAME with every terminal on its bulk net and "tap" a tap column.
# Devices that no pattern names go at the end of the last section of their kind.
ROWS = {
    "leo_mirror": [
        ("nmos", ["xk1", "xk2", "xk3", "xk4", "xkc"]),
        ("pmos", ["dummy:xma1", "xma1", "xmb1", "xca", "tap", "xcb", "xmb2", "xma2", "dummy:xma1"]),
        ("nmos", ["xd4n", "xd3n", "xd2n", "xd1n", "xsdn", "xsin"]),
        ("pmos", ["xsip", "xsdp", "xd1p", "xd2p", "xd3p", "xd4p"]),
    ],
    "leo_sink": [
        ("nmos", ["dummy:xd1", "xd1", "xs1", "xs2", "xd2", "xd3", "xs3", "dummy:xd1",
                  "xcr", "xco", "xsdn", "xsin"]),
        ("pmos", ["xsip", "xsdp", "xiop", "xibp", "xdop", "xdbp"]),
        ("nmos", ["xdbn", "xdon", "xibn", "xion"]),
    ],
    "leo_frontend": [
        ("pmos", ["xs1*", "xs2*", "xc1", "xc2", "xl*"]),
        ("nmos", ["xd1", "xd2", "xm1", "xm2", "xt*", "xmi", "xk*"]),
    ],
}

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
NWELL = (31, 0)
THICK_OXIDE = (44, 0)

DEVICE_GAP = 1.2
SECTION_GAP = 3.0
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


def order_row(name, devices):
    sections = []
    placed = set()
    for kind, patterns in ROWS[name]:
        members = [d for d in devices if MODELS[d["model"]][0] == kind]
        row = []
        for pattern in patterns:
            if pattern == "tap":
                row.append(None)
            elif pattern.startswith("dummy:"):
                source = next(d for d in members if d["name"] == pattern[6:])
                row.append(dict(source, name="dummy", nets=[source["nets"][3]] * 4))
            else:
                for device in members:
                    if device["name"] not in placed and fnmatch.fnmatchcase(device["name"], pattern):
                        row.append(device)
                        placed.add(device["name"])
        sections.append([kind, row])
    for device in devices:
        if device["name"] not in placed:
            kind = MODELS[device["model"]][0]
            row = next((r for k, r in reversed(sections) if k == kind), None)
            if row is None:
                row = []
                sections.append([kind, row])
            row.append(device)
    bulk = {MODELS[d["model"]][0]: d["nets"][3] for d in devices}
    return [(kind, bulk[kind], row) for kind, row in sections if any(row)]


def draw(name):
    ports, devices = read_subckt(name)
    top = gdstk.Cell(name)
    terminals = []
    x = 0.0

    def rect(layer, x0, y0, x1, y1):
        top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def square(layer, cx, cy, half):
        rect(layer, cx - half, cy - half, cx + half, cy + half)

    def place(cell):
        nonlocal x
        x0, _, x1, y1 = bbox(cell, ACTIV)
        dx, dy = x - x0, -y1
        top.add(gdstk.Reference(cell, (dx, dy)))
        x += x1 - x0 + DEVICE_GAP
        return dx, dy

    for number, (kind, bulk, row) in enumerate(order_row(name, devices)):
        if number:
            x += SECTION_GAP - DEVICE_GAP
        start = x
        height = max(max(d["w"] for d in row if d), 1.0)
        tap_cell = device_cell(*TAPS[kind], 1.0, height)
        last_tap = None

        def tap():
            nonlocal last_tap
            dx, dy = place(tap_cell)
            m0, _, m1, m3 = bbox(tap_cell, METAL1)
            terminals.append((bulk, (m0 + m1) / 2 + dx, m3 + dy - 0.4))
            last_tap = x - DEVICE_GAP

        # latch-up rules want every diffusion within 20 um of a tap, so a tap
        # column goes in wherever the next device would end further away
        tap()
        for device in row:
            if device is None:
                tap()
                continue
            _, generator, prefix = MODELS[device["model"]]
            cell = device_cell(generator, prefix, device["w"], device["l"], ["ng=1"])
            x0, _, x1, _ = bbox(cell, ACTIV)
            if x + x1 - x0 - last_tap > TAP_REACH:
                tap()
            dx, dy = place(cell)
            drain, gate, source, _ = device["nets"]

            # source and drain strips, via at the top end
            strips = sorted((p.bounding_box() for p in cell.polygons
                             if (p.layer, p.datatype) == METAL1), key=lambda b: b[0][0])
            for net, strip in ((drain, strips[0]), (source, strips[-1])):
                cx = (strip[0][0] + strip[1][0]) / 2 + dx
                top_y = strip[1][1] + dy
                rect(METAL1, cx - VIA_END, top_y - 0.34, cx + VIA_END, top_y - 0.05)
                terminals.append((net, cx, top_y - 0.195))

            # gate contact on a poly extension past the gate end
            g0, _, g1, g3 = bbox(cell, GATPOLY)
            gx, gy = (g0 + g1) / 2 + dx, g3 + dy
            rect(GATPOLY, g0 + dx, gy - 0.1, g1 + dx, gy + GATE_REACH)
            square(CONT, gx, gy + 0.28, 0.08)
            rect(METAL1, gx - 0.15, gy + 0.12, gx + 0.15, gy + 0.44)
            terminals.append((gate, gx, gy + 0.28))
        tap()

        if kind == "pmos":
            rect(NWELL, start - NWELL_MARGIN, -height - NWELL_MARGIN,
                 x - DEVICE_GAP + NWELL_MARGIN, GATE_TOP + NWELL_MARGIN)

    # one thick-oxide marker over every device and tap
    (bx0, by0), (bx1, _) = top.bounding_box()
    rect(THICK_OXIDE, bx0 - OXIDE_MARGIN, by0 - OXIDE_MARGIN, bx1 + OXIDE_MARGIN,
         GATE_TOP + OXIDE_MARGIN)

    # lanes by left edge, nets sharing a lane where they do not overlap
    spans = {}
    for net, tx, _ in terminals:
        low, high = spans.get(net, (tx, tx))
        spans[net] = (min(low, tx), max(high, tx))
    # a port that no device uses still gets its own labelled piece of lane
    for port in ports:
        spans.setdefault(port, (0.0, 0.0))
    lane_ends, lanes = [], {}
    for net, (low, high) in sorted(spans.items(), key=lambda item: item[1][0]):
        low, high = low - LANE_END, max(high + LANE_END, low + LANE_LENGTH)
        free = [i for i, end in enumerate(lane_ends) if end + LANE_GAP < low]
        lane = free[0] if free else len(lane_ends)
        if lane == len(lane_ends):
            lane_ends.append(high)
        lane_ends[lane] = high
        y = lanes[net] = LANE_BASE + lane * LANE_PITCH
        rect(METAL3, low, y - LANE_WIDTH / 2, high, y + LANE_WIDTH / 2)
        if net in ports:
            rect(METAL3_PIN, low, y - LANE_WIDTH / 2, high, y + LANE_WIDTH / 2)
            top.add(gdstk.Label(net, (low + LANE_END, y), layer=METAL3_TEXT[0],
                                texttype=METAL3_TEXT[1]))

    # metal2 stubs up to the lanes
    for net, tx, ty in terminals:
        y = lanes[net]
        square(VIA1, tx, ty, VIA_SIZE / 2)
        rect(METAL2, tx - STUB_WIDTH / 2, ty - VIA_END, tx + STUB_WIDTH / 2, y + VIA_END)
        square(VIA2, tx, y, VIA_SIZE / 2)

    top.flatten()
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top)
    OUT.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(OUT / f"{name}.gds"))
    (bx0, by0), (bx1, by1) = top.bounding_box()
    print(f"build/gds/{name}.gds: {len(devices)} devices, {len(lane_ends)} lanes, "
          f"{bx1 - bx0:.1f} x {by1 - by0:.1f} um")


if __name__ == "__main__":
    for cell_name in sys.argv[1:] or ROWS:
        draw(cell_name)

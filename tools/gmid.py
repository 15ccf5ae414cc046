#!/usr/bin/env python3
"""gm/ID tables of the sg13_hv devices, swept in ngspice from the kit's models.

python3 tools/gmid.py                      write build/gmid/{nmos,pmos}_tt.csv
python3 tools/gmid.py size nmos 1u 10 200n W and VGS for L, gm/ID and drain current
"""
import csv
import os
import subprocess
import sys
import tempfile

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice")
LENGTHS = [0.45e-6, 0.5e-6, 1e-6, 2e-6, 4e-6, 8e-6]
WIDTH = 10e-6
VDS = [0.3, 0.6, 1.2]
STEP = 0.005


def spiceinit(folder):
    with open(os.path.join(folder, ".spiceinit"), "w") as init:
        init.write("set num_threads=1\nset ng_nomodcheck\n")
        for model in ("psp103.osdi",):
            init.write(f"osdi {os.path.join(KIT, 'osdi', model)}\n")


def sweep(kind, length, corner="tt", temp=27):
    sign = 1 if kind == "nmos" else -1
    junction = WIDTH * 0.34e-6
    perimeter = 2 * (WIDTH + 0.34e-6)
    with tempfile.TemporaryDirectory() as folder:
        spiceinit(folder)
        deck = f"""gm/ID sweep
.lib {KIT}/models/cornerMOShv.lib mos_{corner}
.temp {temp}
vd d 0 0
vg g 0 0
xm d g 0 0 sg13_hv_{kind} w={WIDTH} l={length} as={junction} ad={junction} ps={perimeter} pd={perimeter}
.control
"""
        for index, vds in enumerate(VDS):
            deck += f"alter vd dc={sign * vds}\n"
            deck += f"dc vg 0 {sign * 2.0} {sign * STEP}\n"
            deck += f"wrdata {folder}/out{index}.txt i(vd)\n"
        deck += ".endc\n.end\n"
        with open(os.path.join(folder, "sweep.sp"), "w") as handle:
            handle.write(deck)
        run = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, capture_output=True, text=True)
        if run.returncode != 0:
            raise RuntimeError(run.stdout + run.stderr)
        curves = [np.loadtxt(os.path.join(folder, f"out{index}.txt")) for index in range(len(VDS))]
    vgs = np.abs(curves[0][:, 0])
    currents = np.array([np.abs(curve[:, 1]) for curve in curves])
    return vgs, currents


def table(kind, corner="tt", temp=27):
    rows = []
    for length in LENGTHS:
        vgs, currents = sweep(kind, length, corner, temp)
        for index, vds in enumerate(VDS):
            current = np.maximum(currents[index], 1e-18)
            gm = np.gradient(current, vgs)
            neighbour = currents[index + 1] if index + 1 < len(VDS) else currents[index - 1]
            step = VDS[index + 1] - vds if index + 1 < len(VDS) else VDS[index - 1] - vds
            gds = np.maximum((neighbour - current) / step, 1e-18)
            for point in range(len(vgs)):
                if current[point] < 1e-14 or gm[point] <= 0:
                    continue
                rows.append({
                    "l_um": length * 1e6, "vds": vds, "vgs": round(vgs[point], 4),
                    "id_per_um": current[point] / (WIDTH * 1e6),
                    "gm_id": gm[point] / current[point],
                    "gm_gds": gm[point] / gds[point],
                })
    return rows


def write(kind, corner="tt", temp=27):
    folder = os.path.join(ROOT, "build", "gmid")
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, f"{kind}_{corner}.csv")
    rows = table(kind, corner, temp)
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    return path


def load(kind, corner="tt"):
    path = os.path.join(ROOT, "build", "gmid", f"{kind}_{corner}.csv")
    if not os.path.exists(path):
        write(kind, corner)
    with open(path) as handle:
        return [{key: float(value) for key, value in row.items()} for row in csv.DictReader(handle)]


def size(kind, length, gm_id, current, vds=0.6):
    """Width and VGS that give gm/ID at the drain current, read from the nearest swept length."""
    rows = load(kind)
    lengths = sorted({row["l_um"] for row in rows})
    nearest = min(lengths, key=lambda value: abs(value - length * 1e6))
    chosen = [row for row in rows if row["l_um"] == nearest and row["vds"] == vds]
    chosen.sort(key=lambda row: row["vgs"])
    ratios = np.array([row["gm_id"] for row in chosen])
    densities = np.array([row["id_per_um"] for row in chosen])
    voltages = np.array([row["vgs"] for row in chosen])
    # gm/ID falls with VGS above the subthreshold plateau
    strong = np.argmax(ratios)
    ratios, densities, voltages = ratios[strong:], densities[strong:], voltages[strong:]
    if not ratios[-1] <= gm_id <= ratios[0]:
        raise ValueError(f"gm/ID {gm_id} outside {ratios[-1]:.1f} to {ratios[0]:.1f} at L={nearest} um")
    density = np.interp(-gm_id, -ratios, densities)
    vgs = np.interp(-gm_id, -ratios, voltages)
    return {"l_um": nearest, "w_um": current / density, "vgs": vgs, "id_per_um": density}


def main(argv):
    if len(argv) >= 5 and argv[0] == "size":
        kind, length, gm_id, current = argv[1], argv[2], float(argv[3]), argv[4]
        scale = {"p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
        value = lambda text: float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)
        result = size(kind, value(length), gm_id, value(current))
        print(" ".join(f"{key}={number:.4g}" for key, number in result.items()))
        return 0
    for kind in ("nmos", "pmos"):
        print(write(kind))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

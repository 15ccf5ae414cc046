import math

import numpy
import pytest

from leoslope import noise
from leoslope.sequence import LONG_CLOCKS, PERIOD, SHORT_CLOCKS

SHORT = SHORT_CLOCKS * PERIOD
LONG = LONG_CLOCKS * PERIOD
FREQUENCIES = numpy.geomspace(1e-3, 1e9, 241)


def write_densities(path, frequencies, parts, descending=False):
    """A wrdata file as the bench writes it: scale, total, and each device with one part."""
    order = slice(None, None, -1) if descending else slice(None)
    total = numpy.sqrt(sum(density ** 2 for density in parts.values()))
    names = ["frequency", "frequency", "inoise_spectrum"]
    columns = [frequencies, frequencies, total]
    for device, density in parts.items():
        names += [f"onoise_n.{device}.nsg13_hv_nmos", f"onoise_n.{device}.nsg13_hv_nmos_idid"]
        columns += [density, density]
    names.append("onoise_spectrum")
    columns.append(total)
    rows = [" ".join(f"{value:.10e}" for value in row) for row in zip(*(column[order] for column in columns))]
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")


def run(monkeypatch, folder):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    return noise.main()


@pytest.mark.parametrize("window", [SHORT, LONG])
def test_white_density_gives_its_window_rms(window):
    density = 4e-24
    variance = noise.window_variance(FREQUENCIES, numpy.full(FREQUENCIES.size, density), window)
    assert math.sqrt(variance) == pytest.approx(math.sqrt(density / (2 * window)), rel=1e-3)


def test_white_density_figures_in_na(tmp_path, monkeypatch, capsys):
    amplitude = 10e-12
    write_densities(tmp_path / "noise.txt", FREQUENCIES, {"xfe.xd1": numpy.full(FREQUENCIES.size, amplitude)})
    assert run(monkeypatch, tmp_path) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["noise_short_na_rms"]) == pytest.approx(1e9 * amplitude / math.sqrt(2 * SHORT), rel=1e-3)
    assert float(printed["noise_long_na_rms"]) == pytest.approx(1e9 * amplitude / math.sqrt(2 * LONG), rel=1e-3)
    assert float(printed["share_long_xfe_xd1_pct"]) == pytest.approx(100, rel=1e-6)


def test_sinc_weight_passes_low_frequencies_whole():
    # a density confined far below 1/T passes with weight one
    density = numpy.where(FREQUENCIES < 1.0, 1e-22, 0.0)
    variance = noise.window_variance(FREQUENCIES, density, LONG)
    assert variance == pytest.approx(1e-22 * (1.0 - 1e-3), rel=0.02)


@pytest.mark.parametrize("descending", [False, True])
def test_largest_part_is_found_in_either_order(tmp_path, monkeypatch, capsys, descending):
    rising = 1e-12 * numpy.sqrt(FREQUENCIES / 1e3)
    falling = 1e-12 * numpy.sqrt(1e3 / FREQUENCIES)
    write_densities(tmp_path / "noise.txt", FREQUENCIES, {"xfe.xd2": rising, "xfe.xd1": falling}, descending)
    frequencies, columns = noise.read_densities(str(tmp_path / "noise.txt"))
    results, shares = noise.figures(frequencies, columns)
    # the flicker-like part dominates the long window, the rising one the short
    assert shares["long"][0][0] == "xfe.xd1"
    assert shares["short"][0][0] == "xfe.xd2"
    for ranked in shares.values():
        assert sum(share for _, share in ranked) == pytest.approx(1.0, rel=1e-3)
    assert run(monkeypatch, tmp_path) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed[2].startswith("share_short_xfe_xd2_pct = ")
    assert printed[4].startswith("share_long_xfe_xd1_pct = ")


def test_order_of_rows_does_not_change_the_result(tmp_path):
    falling = 1e-12 * numpy.sqrt(1e3 / FREQUENCIES)
    figures = []
    for descending in (False, True):
        path = tmp_path / f"noise_{descending}.txt"
        write_densities(path, FREQUENCIES, {"xfe.xd1": falling}, descending)
        figures.append(noise.figures(*noise.read_densities(str(path)))[0])
    assert figures[0] == pytest.approx(figures[1], rel=1e-9)


def test_device_names_leave_out_parts():
    columns = {name: numpy.ones(3) for name in [
        "onoise_spectrum", "onoise_rwe", "onoise_rwe_thermal", "onoise_rwe_1overf",
        "onoise_n.xfe.xd1.nsg13_hv_nmos", "onoise_n.xfe.xd1.nsg13_hv_nmos_flicker"]}
    assert sorted(noise.device_totals(columns)) == ["rwe", "xfe.xd1"]


def test_spaced_resistor_parts_read_as_one_column(tmp_path):
    header = ("frequency frequency inoise_spectrum onoise_n.xrs.xrs.nr1 "
              "onoise_n.xrs.xrs.nr1_body 1/f noise onoise_n.xrs.xrs.nr1_end 1 parasitic shot noise "
              "onoise_rwe onoise_spectrum")
    rows = ["1e+00 1e+00 2e-12 3e-12 1e-13 2e-14 4e-12 7e-12", "1e+01 1e+01 2e-12 3e-12 1e-13 2e-14 4e-12 7e-12"]
    path = tmp_path / "noise.txt"
    path.write_text(header + "\n" + "\n".join(rows) + "\n")
    frequencies, columns = noise.read_densities(str(path))
    assert "onoise_n.xrs.xrs.nr1_body 1/f noise" in columns
    assert columns["onoise_n.xrs.xrs.nr1_end 1 parasitic shot noise"][0] == pytest.approx(2e-14)
    assert sorted(noise.device_totals(columns)) == ["rwe", "xrs.xrs.nr1"]


def test_missing_file_fails(tmp_path, monkeypatch):
    assert run(monkeypatch, tmp_path) == 1
    with pytest.raises(noise.NoiseError):
        noise.read_densities(str(tmp_path / "noise.txt"))


@pytest.mark.parametrize("damage", ["number", "truncated", "nan", "total", "parts"])
def test_garbled_file_fails(tmp_path, monkeypatch, damage):
    path = tmp_path / "noise.txt"
    write_densities(path, FREQUENCIES, {"xfe.xd1": numpy.full(FREQUENCIES.size, 1e-12),
                                        "xfe.xd2": numpy.full(FREQUENCIES.size, 2e-12)})
    lines = path.read_text().splitlines()
    if damage == "number":
        lines[5] = lines[5].replace("e", "x", 1)
    elif damage == "truncated":
        lines[5] = lines[5].rsplit(" ", 1)[0]
    elif damage == "nan":
        lines[5] = "nan " + lines[5].split(" ", 1)[1]
    elif damage == "total":
        lines[0] = lines[0].replace("onoise_spectrum", "onoise_other")
    else:
        # one device's column dropped, so the parts no longer add up
        keep = [index for index, name in enumerate(lines[0].split()) if "xd2" not in name]
        lines = [" ".join(line.split()[index] for index in keep) for line in lines]
    path.write_text("\n".join(lines) + "\n")
    assert run(monkeypatch, tmp_path) == 1


NETLIST = """\
.subckt leo_frontend we xf oa vss
X0 oa xf sn vss sg13_hv_nmos w=40u l=8u
X1 oa xf sn vss sg13_hv_nmos w=40u l=8u
X2 ob we sn vss sg13_hv_nmos w=40u l=8u
X3 sp xf oa sp sg13_hv_pmos w=40u l=4u
.ends leo_frontend
"""
DECK = "xfe we xf oa 0 leo_frontend\nrwe we el 2k\n"


def test_roles_group_extracted_devices():
    roles = noise.mos_roles(DECK, NETLIST)
    assert roles == {"xfe.x0": "xfe.nmos_xf_oa_sn", "xfe.x1": "xfe.nmos_xf_oa_sn",
                     "xfe.x2": "xfe.nmos_we_ob_sn", "xfe.x3": "xfe.pmos_xf_oa_sp"}


def test_grouped_shares_add_in_power(tmp_path, monkeypatch, capsys):
    one = numpy.full(FREQUENCIES.size, 1e-12)
    write_densities(tmp_path / "noise.txt", FREQUENCIES,
                    {"xfe.x0": one, "xfe.x1": one, "xfe.x2": 2 * one, "rwe": one})
    (tmp_path / "run.sp").write_text(DECK)
    (tmp_path / "cells.spice").write_text(NETLIST)
    assert run(monkeypatch, tmp_path) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    # powers 1 + 1, 4 and 1 of 7
    assert float(printed["share_long_xfe_nmos_we_ob_sn_pct"]) == pytest.approx(400 / 7, rel=1e-3)
    assert float(printed["share_long_xfe_nmos_xf_oa_sn_pct"]) == pytest.approx(200 / 7, rel=1e-3)
    assert float(printed["share_long_rwe_pct"]) == pytest.approx(100 / 7, rel=1e-3)

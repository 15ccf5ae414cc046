import re

import pytest

from tools import decks, nodesets

LISTING = """\
Note: Starting dynamic gmin stepping
Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdda                                       3.3
xdut.xfe.qd                            2.83669
xdut.xrs.xrs.dt                        0.99
xdut.int                                  0.75
xdut.xfe.dly                               3.3
we                                    0.996866
vdda#branch                       -1.31377e-05

 Reference value :  0.00000e+00
Initial Transient Solution
--------------------------
we                                    0.5
"""


def write_runs(tmp_path, shift):
    for offset, corner in zip((-shift, 0.0, shift), nodesets.CORNERS):
        folder = tmp_path / "spec" / "conversion" / corner
        folder.mkdir(parents=True)
        text = LISTING.replace("2.83669", f"{2.83669 + offset:.5f}")
        (folder / "run.log").write_text(text)
    return str(tmp_path)


def test_first_listing_only_and_every_name(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(LISTING)
    values = nodesets.initial_solution(str(path))
    assert values["we"] == pytest.approx(0.996866)
    assert "vdda#branch" in values


def test_unparsed_listing_line_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(LISTING.replace("0.996866", "high"))
    with pytest.raises(nodesets.NodesError, match="unparsed"):
        nodesets.initial_solution(str(path))


def test_missing_listing_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("Note: Simulation executed from .control section\n")
    with pytest.raises(nodesets.NodesError, match="no initial"):
        nodesets.initial_solution(str(path))


def test_channel_nets_only(tmp_path):
    rows = nodesets.channel_nodes(write_runs(tmp_path, 0.4), held={"xdut.int", "xdut.xfe.dly"})
    names = [row[0] for row in rows]
    # the kit's internal node, the supply, the held nodes and branch currents stay out
    assert names == ["xdut.xfe.qd", "we"]
    assert rows[0][1:] == pytest.approx((2.43669, 2.83669, 3.23669))


def evaluate(expression, vdd):
    nsx = (vdd - 3.3) / 0.3
    return eval(expression.strip("{}"), {"nsx": nsx})


def test_nodesets_exact_at_the_corners(tmp_path, monkeypatch):
    table = tmp_path / "nodes.csv"
    table.write_text("# a comment\nnode,slow,typ,fast\nxdut.a,0.9,1.0,1.3\nxdut.b,3,3.3,3.6\n")
    monkeypatch.setattr(decks, "NODES", str(table))
    text = decks.nodeset_lines()
    assert text.startswith(".param nsx={(vdd-3.3)/0.3}\n.nodeset ")
    found = dict(re.findall(r"v\(([^)]+)\)=(\{[^}]+\})", text))
    for vdd, expected in ((3.0, 0.9), (3.3, 1.0), (3.6, 1.3)):
        assert evaluate(found["xdut.a"], vdd) == pytest.approx(expected)
    assert found["xdut.b"] == "{3.3+0.3*nsx}"


def test_empty_table_fails(tmp_path, monkeypatch):
    table = tmp_path / "nodes.csv"
    table.write_text("node,slow,typ,fast\n")
    monkeypatch.setattr(decks, "NODES", str(table))
    with pytest.raises(ValueError, match="no node"):
        decks.nodeset_lines()


def test_held_latches_in_the_fixture():
    text = decks.fixture("0")
    assert ".ic v(xdut.int)=0.75" in text
    assert "v(xdut.xfe.dly)={vdd}" in text
    assert text.count(".nodeset") >= 2

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import netlist  # noqa: E402

CASES = ROOT / "tests" / "cases"
CELLS = (CASES / "bound_cells.spice").read_text()
EXTRACTED = (CASES / "bound_extracted.spice").read_text()


# NUMBERS
def test_parse_value_suffixes():
    assert netlist.parse_value("77u") == pytest.approx(77e-6)
    assert netlist.parse_value("2meg") == pytest.approx(2e6)
    assert netlist.parse_value("1.5e-3") == pytest.approx(1.5e-3)
    with pytest.raises(netlist.NetlistError):
        netlist.parse_value("w77")


def test_numbers_are_written_to_twelve_digits():
    assert netlist.format_number(77.000123456789) == "77.0001234568"
    assert float(netlist.format_number(1 / 3)) == pytest.approx(1 / 3, rel=1e-12)


# READING
def test_comments_continuations_and_control_blocks():
    text = """* title
.include $ROOT/cells/ormira.spice
.subckt cell a b
xr a b vss rppd w=2u $ two microns
+ l=77u ; and long
c1 a 0 1f
.ends cell
.control
xnot a b cell
.endc
"""
    cells = netlist.read_netlist(text)
    device = cells["cell"].devices[0]
    assert (device.name, device.nodes, device.model, device.params) == \
        ("xr", ["a", "b", "vss"], "rppd", {"w": "2u", "l": "77u"})
    assert cells["cell"].devices[1].nodes == ["a", "0"] and cells["cell"].devices[1].model == ""
    assert cells[netlist.TOP].devices == []


def test_garbled_netlist_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.read_netlist(CELLS.replace(".ends ormira_ppf", ""))
    with pytest.raises(netlist.NetlistError):
        netlist.read_netlist("+ w=1u\n")
    with pytest.raises(netlist.NetlistError):
        netlist.read_netlist(".subckt a x\n.subckt b y\n.ends b\n.ends a\n")


def test_deck_follows_its_own_includes(tmp_path):
    (tmp_path / "cells.spice").write_text(".subckt inner a\nxr a 0 0 rppd w=1u l=1u\n.ends inner\n")
    (tmp_path / "run.sp").write_text("* deck\n.include cells.spice\n.include /elsewhere/models.lib\nx1 n inner\n")
    cells = netlist.read_deck(tmp_path)
    assert set(cells) == {netlist.TOP, "inner"}
    assert netlist.instances(cells, "rppd") == [("x1", "xr")]
    assert netlist.one_instance(cells, "inner") == ("x1",)
    (tmp_path / "run.sp").write_text("* deck\n.include absent.spice\n")
    with pytest.raises(netlist.NetlistError):
        netlist.read_deck(tmp_path)


# FILTER BRANCHES
def test_stage_one_branches_found_by_nets():
    branches = netlist.stage_one_branches(netlist.read_netlist(CELLS)["ormira_ppf"])
    assert sorted(branches) == ["s1in", "s1ip", "s1qn", "s1qp"]
    assert branches["s1ip"].side == "i" and branches["s1qp"].side == "q"
    assert [c.name for c in branches["s1ip"].fixed] == ["xc1ip"]
    assert [c.name for c in branches["s1ip"].switched] == ["xk1ip"]
    assert [s.name for s in branches["s1ip"].switches] == ["xs1ip"]


def test_missing_branch_fails():
    broken = CELLS.replace("xr1qn qn s1qn vss rppd w=2u l=77u\n", "")
    with pytest.raises(netlist.NetlistError):
        netlist.stage_one_branches(netlist.read_netlist(broken)["ormira_ppf"])


def test_a_netlist_without_the_third_stage_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.filter_stages(netlist.read_netlist(CELLS)["ormira_ppf"], 3)


def test_extracted_branches_found_by_nets():
    branches = netlist.stage_one_branches(netlist.read_netlist(EXTRACTED)["ormira_ppf"])
    assert sorted(branches) == ["net_11_n12_3", "net_13_n12_3", "net_7_n12_3", "net_9_n12_3"]
    sides = {node: branch.side for node, branch in branches.items()}
    assert sides == {"net_7_n12_3": "i", "net_11_n12_3": "i", "net_9_n12_3": "q", "net_13_n12_3": "q"}
    # the switch of the ip branch has its drain on the idle node, the qp one on the branch
    assert [s.name for s in branches["net_7_n12_3"].switches] == ["x14"]
    assert [s.name for s in branches["net_9_n12_3"].switches] == ["x15"]
    assert [c.name for c in branches["net_7_n12_3"].fixed] == ["x5"]
    assert [c.name for c in branches["net_7_n12_3"].switched] == ["x9"]
    # stage 2 and the dummies are left alone
    for branch in branches.values():
        names = {d.name for d in branch.resistors + branch.fixed + branch.switched}
        assert not names & {"x4", "x13", "x18", "x19"}


def test_stages_follow_the_chain_in_the_extracted_netlist():
    stages = netlist.filter_stages(netlist.read_netlist(EXTRACTED)["ormira_ppf"], 2)
    assert {name: branch.node for name, branch in stages[1].items()} == \
        {"ip": "oip", "qp": "oqp", "in": "oin", "qn": "oqn"}
    assert [s.name for s in stages[1]["qp"].switches] == ["x32"]
    assert stages[1]["ip"].to == "net_9_n12_3"

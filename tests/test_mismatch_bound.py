import os
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT))

import mismatch_bound  # noqa: E402
import netlist  # noqa: E402
from model import search  # noqa: E402

CASES = ROOT / "tests" / "cases"
CELLS = (CASES / "bound_cells.spice").read_text()
TOP = (CASES / "bound_top.spice").read_text()
EXTRACTED = (CASES / "bound_extracted.spice").read_text()
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"


def device(text, name, cell=None):
    for found in netlist.read_netlist(text).values():
        if cell and found.name != cell:
            continue
        for item in found.devices:
            if item.name == name:
                return item
    raise KeyError(name)


def sigmas_of(vectors, **named):
    """Sigmas over the vectors with the named ones set (names with spaces as underscores)."""
    row = np.zeros(len(vectors))
    names = [v.name.replace(" ", "_") for v in vectors]
    for name, value in named.items():
        row[names.index(name)] = value
    return row


# PATTERNS TO NETLIST EDITS
def test_changes_scale_each_part_by_its_own_sigma(params):
    vectors = search.element_space()
    row = sigmas_of(vectors, stage_1_ip_R=3, stage_1_qp_C=-3, stage_2_in_switch=1.5, follower_qn_source_vt=-2)
    deltas, moves = mismatch_bound.netlist_changes(params, "b", row, vectors)
    values = params.stages[0]["ip"]
    assert deltas == pytest.approx({(0, "ip", "r"): 3 * values.r_sigma, (0, "qp", "c"): -3 * values.c_sigma["b"],
                                    (1, "in", "ron"): 1.5 * params.stages[1]["in"].ron_sigma})
    assert moves == {"ip": {}, "in": {}, "qp": {}, "qn": {"source": {"vt": -2.0}}}


def test_fractional_sigmas_reach_the_netlist_unrounded(params):
    vectors = search.element_space()
    row = sigmas_of(vectors, stage_1_ip_R=0.123456789, follower_ip_device_l=0.987654321,
                    follower_ip_device_vt=-0.314159265)
    text = mismatch_bound.build_netlist(CELLS, TOP, MODELS, *mismatch_bound.netlist_changes(params, "a", row, vectors))
    length = netlist.size_um(device(text, "xr1ip"), "l")
    assert length == pytest.approx(77 * (1 + 0.123456789 * params.stages[0]["ip"].r_sigma), rel=1e-11)
    assert length != pytest.approx(77 * (1 + 0.1235 * params.stages[0]["ip"].r_sigma), rel=1e-9)
    follower = device(text, "xfollower", "ormira_follower_bound_ip")
    assert netlist.size_um(follower, "l") == pytest.approx(0.5 + 0.987654321 * 0.002, rel=1e-11)
    assert float(follower.params["delvto"]) == pytest.approx(-0.314159265 * 3.9e-3 / np.sqrt(10), rel=1e-11)
    assert float(device(text, "xsource", "ormira_follower_bound_ip").params["delvto"]) == 0


@pytest.mark.parametrize("pattern", search.spec_patterns_signs())
def test_spec_pattern_moves_only_stage_one_and_the_followers(params, pattern):
    vectors = search.element_space()
    changes = mismatch_bound.netlist_changes(params, "a", search.spec_pattern(params, "a", pattern, vectors), vectors)
    text = mismatch_bound.build_netlist(CELLS, TOP, MODELS, *changes)
    stage1, followers = pattern
    d_r = 3 * params.stages[0]["ip"].r_sigma
    assert netlist.size_um(device(text, "xr1ip"), "l") == pytest.approx(77 * (1 + stage1 * d_r), rel=1e-11)
    assert netlist.size_um(device(text, "xr1qn"), "l") == pytest.approx(77 * (1 - stage1 * d_r), rel=1e-11)
    assert netlist.size_um(device(text, "xr2ip"), "l") == pytest.approx(77)
    # an I follower towards more gm lengthens its transistor (its l slope is the largest)
    length = netlist.size_um(device(text, "xfollower", "ormira_follower_bound_ip"), "l")
    assert (length - 0.5) * stage1 * followers > 0
    other = netlist.size_um(device(text, "xfollower", "ormira_follower_bound_qp"), "l")
    assert other - 0.5 == pytest.approx(-(length - 0.5), rel=1e-9)


def test_corner_moves_later_stages_in_the_real_cells(params):
    vectors = search.element_space()
    row = sigmas_of(vectors, stage_3_ip_R=3, stage_2_qn_C=-3, follower_qn_device_vt=3)
    cells_text = "\n".join((ROOT / "cells" / f"{name}.spice").read_text() for name in ("ormira_ppf", "ormira_follower"))
    text = mismatch_bound.build_netlist(cells_text, TOP, MODELS, *mismatch_bound.netlist_changes(params, "a", row, vectors))
    d_r = 3 * params.stages[2]["ip"].r_sigma
    d_c = 3 * params.stages[1]["qn"].c_sigma["a"]
    assert netlist.size_um(device(text, "xr3ip"), "l") == pytest.approx(77 * (1 + d_r), rel=1e-9)
    assert netlist.size_um(device(text, "xr3qp"), "l") == pytest.approx(77)
    assert netlist.size_um(device(text, "xr1ip"), "l") == pytest.approx(77)
    area = netlist.size_um(device(text, "xc2qn_s1"), "w") * netlist.size_um(device(text, "xc2qn_s1"), "l")
    assert area == pytest.approx(36.9 ** 2 * (1 - d_c), rel=1e-9)
    assert float(device(text, "xsf", "ormira_follower_bound_qn").params["delvto"]) > 0
    assert float(device(text, "xcs", "ormira_follower_bound_qn").params["delvto"]) == 0
    assert float(device(text, "xsf", "ormira_follower_bound_ip").params["delvto"]) == 0


# FOLLOWER COPIES
def test_followers_split_by_the_filter_input_they_drive(params):
    vectors = search.element_space()
    text = mismatch_bound.build_netlist(CELLS, TOP, MODELS, *mismatch_bound.netlist_changes(
        params, "a", search.spec_pattern(params, "a", (+1, -1), vectors), vectors))
    assert text.count(".subckt ormira_follower_bound_ip") == 1
    assert "xfip ip fip nbias pd vdd vss ormira_follower_bound_ip" in text
    assert "xfqn qn fqn nbias pd vdd vss ormira_follower_bound_qn" in text
    # followers opposite to stage 1: the I followers lose gm, so their current sources weaken
    source = device(text, "xsource", "ormira_follower_bound_in")
    assert float(source.params["delvto"]) > 0


def test_top_without_four_followers_fails():
    with pytest.raises(netlist.NetlistError):
        mismatch_bound.build_netlist(CELLS, TOP.replace("fqn nbias", "fip nbias"), MODELS, {}, {n: {} for n in "ip in qp qn".split()})


# THE SIDE CELL
SIDE_CELL = (ROOT / "cells" / "ormira_side.spice").read_text()
TOP_SIDE = (CASES / "bound_top_side.spice").read_text()


def test_followers_behind_the_side_cell_keep_their_filter_input(params):
    vectors = search.element_space()
    text = mismatch_bound.build_netlist(CELLS + SIDE_CELL, TOP_SIDE, MODELS, *mismatch_bound.netlist_changes(
        params, "a", search.spec_pattern(params, "a", (+1, -1), vectors), vectors))
    assert "xfqn gqn fqn nbias pd vdd vss ormira_follower_bound_qn" in text
    assert "xside ip in qp qn side gip gin gqp gqn vdd vss ormira_side" in text


def test_pins_map_through_the_side_cell():
    ports, straight = mismatch_bound.pin_drive(CELLS + SIDE_CELL, TOP_SIDE, side=0)
    _, crossed = mismatch_bound.pin_drive(CELLS + SIDE_CELL, TOP_SIDE, side=1)
    assert "side" in ports
    assert straight == {"ip": (0, 0), "in": (180, 180), "qp": (-90, 90), "qn": (90, -90)}
    # crossed, the qn pin feeds the filter's qp input
    assert crossed["qn"] == straight["qp"] and crossed["qp"] == straight["qn"]
    assert crossed["ip"] == straight["ip"] and crossed["in"] == straight["in"]


def test_pins_of_a_top_without_the_side_cell_are_its_inputs():
    ports, drive = mismatch_bound.pin_drive(CELLS, TOP)
    assert "side" not in ports
    assert sorted(drive) == ["in", "ip", "qn", "qp"]


def test_a_follower_fed_from_no_pin_fails():
    with pytest.raises(netlist.NetlistError):
        mismatch_bound.pin_drive(CELLS + SIDE_CELL, TOP_SIDE.replace("xfin gin", "xfin nbias"))


def test_deck_drives_each_pin_with_its_filter_input_phase():
    ports, drive = mismatch_bound.pin_drive(CELLS + SIDE_CELL, TOP_SIDE, side=1)
    deck = mismatch_bound.deck_text("h.spice", "n.spice", "a", "ormira_bound", ports, drive)
    assert "xdut ip in qp qn outp outn en range_b side vdd 0 ormira_bound" in deck
    assert "vqn sqn 0 dc 0.75 ac 1 -90" in deck
    assert "alter @vqn[acphase] = 90" in deck and "alter @vqp[acphase] = -90" in deck
    assert "alter @vip" not in deck


def test_extracted_netlist_builds_with_the_top(params):
    vectors = search.element_space()
    changes = mismatch_bound.netlist_changes(params, "b", search.spec_pattern(params, "b", (-1, +1), vectors), vectors)
    text = mismatch_bound.build_netlist(EXTRACTED, TOP, MODELS, *changes)
    assert "xfqp qp fqp nbias pd vdd vss ormira_follower_bound_qp" in text
    assert text.count(".subckt ormira_ppf") == 1
    d_r = 3 * params.stages[0]["ip"].r_sigma
    assert netlist.size_um(device(text, "x0"), "l") == pytest.approx(77 * (1 - d_r), rel=1e-11)


# MEASUREMENT
def test_band_irr_is_the_lowest_point():
    wanted = np.array([1.0, 1.0, 1.0])
    assert mismatch_bound.band_irr_db(wanted, np.array([0.01, 0.001, 0.0001])) == pytest.approx(40.0)
    assert mismatch_bound.band_irr_db(wanted, np.array([0.0001, 0.001, 0.01])) == pytest.approx(40.0)
    assert mismatch_bound.band_irr_db(2 * wanted, np.array([0.02, 0.02, 0.02])) == pytest.approx(40.0)


def test_band_irr_rejects_bad_sweeps():
    with pytest.raises(ValueError):
        mismatch_bound.band_irr_db(np.ones(3), np.zeros(3))
    with pytest.raises(ValueError):
        mismatch_bound.band_irr_db(np.ones(3), np.ones(2))


def test_worst_case_in_both_orders():
    first = {("a", (1, 1)): 45.0, ("a", (1, -1)): 41.0}
    second = {("a", (1, -1)): 41.0, ("a", (1, 1)): 45.0}
    assert mismatch_bound.worst_case(first)["a"] == (41.0, (1, -1))
    assert mismatch_bound.worst_case(second)["a"] == (41.0, (1, -1))


def test_operating_point_refuses_a_stuck_reset():
    good = "ready_v = 1.2\noutcm_v = 0.45\noutcmn_v = 0.451\n"
    mismatch_bound.check_operating_point(good, 1.2)
    with pytest.raises(mismatch_bound.BenchError):
        mismatch_bound.check_operating_point(good.replace("ready_v = 1.2", "ready_v = 0.01"), 1.2)
    with pytest.raises(mismatch_bound.BenchError):
        mismatch_bound.check_operating_point(good.replace("outcm_v = 0.45", "outcm_v = 0.1"), 1.2)
    with pytest.raises(mismatch_bound.BenchError):
        mismatch_bound.check_operating_point("outcm_v = 0.45\n", 1.2)


def test_missing_netlist_fails(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(f".lib {MODELS}/cornerMOSlv.lib mos_tt\n")
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert mismatch_bound.main() != 0
    (tmp_path / "garbled.spice").write_text(".subckt ormira_ppf ip\nxr1 ip\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "garbled.spice"))
    assert mismatch_bound.main() != 0


def test_the_recorded_tail_is_read_or_the_bench_fails(tmp_path):
    record = tmp_path / "record.txt"
    record.write_text("# generated by a test\n"
                      "point_0p135_transistors_a_db = 53.1318  # 0.135 % point, standard error 0.1140\n")
    assert mismatch_bound.recorded_tail("a", record) == (53.1318, 0.114, "generated by a test")
    with pytest.raises(mismatch_bound.BenchError, match="range b"):
        mismatch_bound.recorded_tail("b", record)
    with pytest.raises(mismatch_bound.BenchError, match="missing"):
        mismatch_bound.recorded_tail("a", tmp_path / "none.txt")


def test_side_moves_reach_the_side_cell_of_their_branch(params):
    # A pattern that moves the qn path's PMOS length: the top takes a copy of the side cell in
    # which that path alone is longer; the followers' copies stay as they were.
    vectors = search.element_space()
    row = sigmas_of(vectors, follower_qn_side_p_l=2.5, follower_ip_device_vt=1)
    deltas, moves = mismatch_bound.netlist_changes(params, "b", row, vectors)
    assert moves["qn"] == {"side_p": {"l": 2.5}}
    text = mismatch_bound.build_netlist(CELLS + SIDE_CELL, TOP_SIDE, MODELS, deltas, moves)
    assert "xside ip in qp qn side gip gin gqp gqn vdd vss ormira_side_bound" in text
    assert netlist.size_um(device(text, "xsqn_p", "ormira_side_bound"), "l") == pytest.approx(0.13 + 2.5 * 0.002)
    for name in ("xiip_p", "xsqp_p", "xsqn_n", "xcqn_p"):
        assert netlist.size_um(device(text, name, "ormira_side_bound"), "l") == pytest.approx(0.13)
    assert device(text, "xcqn_p", "ormira_side_bound").model == "sg13_lv_pmos"
    assert device(text, "xsqp_p", "ormira_side_bound").model == "bound_lv_pmos"
    # a top without the side cell cannot take them
    with pytest.raises(netlist.NetlistError, match="no side cell"):
        mismatch_bound.build_netlist(CELLS, TOP, MODELS, deltas, moves)

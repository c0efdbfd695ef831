import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import bound  # noqa: E402

CASES = ROOT / "tests" / "cases"
CELLS = (CASES / "bound_cells.spice").read_text()
TOP = (CASES / "bound_top.spice").read_text()
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"


def device(text, name):
    for cell in bound.read_netlist(text).values():
        for item in cell.devices:
            if item.name == name:
                return item
    raise KeyError(name)


def branches_by_name(branches):
    return {branch.source: branch for branch in branches.values()}


def one_stage(sign):
    """Stage 1's I branches by sign and Q by the opposite, in R, C and switch."""
    signs, _ = bound.structural_signs((sign, 1, 1))
    return {key: value for key, value in signs.items() if key[0] == 0}


# NUMBERS
def test_parse_value_suffixes():
    assert bound.parse_value("77u") == pytest.approx(77e-6)
    assert bound.parse_value("2meg") == pytest.approx(2e6)
    assert bound.parse_value("1.5e-3") == pytest.approx(1.5e-3)
    with pytest.raises(bound.NetlistError):
        bound.parse_value("w77")


# KIT SIGMAS
def test_rppd_three_sigma_known_answer():
    # 2 um by 77 um: sheet 0.1209 %, width 0.0570 %, length 0.0092 %, so 3 sigma is 0.402 %
    resistor = device(CELLS, "xr1ip")
    assert 3 * bound.rppd_sigma([resistor]) == pytest.approx(0.004019, rel=0.01)


def test_rppd_units_average_down():
    resistor = device(CELLS, "xr1ip")
    assert bound.rppd_sigma([resistor] * 4) == pytest.approx(bound.rppd_sigma([resistor]) / 2, rel=1e-9)


def test_cmim_sigma_uses_total_area():
    capacitor = device(CELLS, "xc1ip")
    one = bound.cmim_sigma([capacitor])
    assert one == pytest.approx(0.01 / 62, rel=1e-6)
    assert bound.cmim_sigma([capacitor, capacitor]) == pytest.approx(one / math.sqrt(2), rel=1e-9)


def test_follower_deviation_sign_and_size():
    follower = device(CELLS, "xfollower")
    delvto, factuo, length = bound.follower_deviation(follower, +1, "in")
    assert delvto == pytest.approx(-3 * 3.9e-3 / math.sqrt(10), rel=1e-6)
    assert factuo == pytest.approx(1 + 3 * 0.005 / math.sqrt(10), rel=1e-9)
    assert length == pytest.approx(0.5 + 0.006, rel=1e-9)
    delvto_down, factuo_down, length_down = bound.follower_deviation(follower, -1, "in")
    assert delvto_down == pytest.approx(-delvto) and factuo_down < 1
    assert length_down == pytest.approx(0.5 - 0.006, rel=1e-9)


def test_current_source_shortens_for_more_gm():
    source = device(CELLS, "xsource")
    _, _, length = bound.follower_deviation(source, +1, "in")
    assert length == pytest.approx(2 - 0.006, rel=1e-9)


def test_follower_copy_moves_the_lengths():
    cells = bound.read_netlist(CELLS)
    text = bound.follower_copy(CELLS, cells["ormira_follower"], +1, "copy")
    copy = bound.read_netlist(text)["copy"]
    sizes = {d.name: bound.size_um(d, "l") for d in copy.devices}
    assert sizes["xfollower"] == pytest.approx(0.506) and sizes["xsource"] == pytest.approx(1.994)
    assert all(d.model == "bound_lv_nmos" for d in copy.devices if d.name != "xswitch")


# BRANCHES
def test_stage_one_branches_found_by_nets():
    branches = bound.stage_one_branches(bound.read_netlist(CELLS)["ormira_ppf"])
    assert sorted(branches) == ["s1in", "s1ip", "s1qn", "s1qp"]
    assert branches["s1ip"].side == "i" and branches["s1qp"].side == "q"
    assert [c.name for c in branches["s1ip"].fixed] == ["xc1ip"]
    assert [c.name for c in branches["s1ip"].switched] == ["xk1ip"]
    assert [s.name for s in branches["s1ip"].switches] == ["xs1ip"]


def test_missing_branch_fails():
    broken = CELLS.replace("xr1qn qn s1qn vss rppd w=2u l=77u\n", "")
    with pytest.raises(bound.NetlistError):
        bound.stage_one_branches(bound.read_netlist(broken)["ormira_ppf"])


def test_garbled_netlist_fails():
    with pytest.raises(bound.NetlistError):
        bound.read_netlist(CELLS.replace(".ends ormira_ppf", ""))
    with pytest.raises(bound.NetlistError):
        bound.read_netlist("+ w=1u\n")


@pytest.mark.parametrize("sign", [+1, -1])
def test_deviation_moves_i_and_q_opposite(sign):
    cells = bound.read_netlist(CELLS)
    branches = bound.stage_one_branches(cells["ormira_ppf"])
    edited = "\n".join(bound.deviate_ppf(CELLS, [branches_by_name(branches)], "a", one_stage(sign)))
    d_r, d_c, d_on = bound.branch_deltas(branches["s1ip"], "a")
    assert d_r == pytest.approx(0.004019, rel=0.01)
    length_i = bound.size_um(device(edited, "xr1ip"), "l")
    length_q = bound.size_um(device(edited, "xr1qp"), "l")
    assert length_i == pytest.approx(77 * (1 + sign * d_r), rel=1e-5)
    assert length_q == pytest.approx(77 * (1 - sign * d_r), rel=1e-5)
    for name, direction in (("xk1in", sign), ("xk1qn", -sign)):
        area = bound.size_um(device(edited, name), "w") * bound.size_um(device(edited, name), "l")
        assert area == pytest.approx(62 * 62 * (1 + direction * d_c), rel=1e-5)
    switch = bound.size_um(device(edited, "xs1ip"), "w")
    assert switch == pytest.approx(20 / (1 + sign * d_on), rel=1e-5)
    assert bound.size_um(device(edited, "xr2ip"), "l") == pytest.approx(77)


@pytest.mark.parametrize("stage2", [+1, -1])
def test_pattern_moves_stage_two_relative_to_stage_one(stage2):
    text = bound.build_netlist(CELLS, TOP, "/models", "a", *bound.structural_signs((-1, stage2, +1)))
    stages = bound.filter_stages(bound.read_netlist(CELLS)["ormira_ppf"], 2)
    d_r1 = bound.branch_deltas(stages[0]["ip"], "a")[0]
    d_r2 = bound.branch_deltas(stages[1]["ip"], "a")[0]
    assert bound.size_um(device(text, "xr1ip"), "l") == pytest.approx(77 * (1 - d_r1), rel=1e-5)
    assert bound.size_um(device(text, "xr2ip"), "l") == pytest.approx(77 * (1 - stage2 * d_r2), rel=1e-5)
    assert bound.size_um(device(text, "xr2qp"), "l") == pytest.approx(77 * (1 + stage2 * d_r2), rel=1e-5)
    area = bound.size_um(device(text, "xk2in"), "w") * bound.size_um(device(text, "xk2in"), "l")
    d_c2 = bound.branch_deltas(stages[1]["in"], "a")[1]
    assert area == pytest.approx(50 * 50 * (1 - stage2 * d_c2), rel=1e-5)


def test_stages_follow_the_chain_in_the_extracted_netlist():
    stages = bound.filter_stages(bound.read_netlist(EXTRACTED)["ormira_ppf"], 2)
    assert {name: branch.node for name, branch in stages[1].items()} == \
        {"ip": "oip", "qp": "oqp", "in": "oin", "qn": "oqn"}
    assert [s.name for s in stages[1]["qp"].switches] == ["x32"]
    assert stages[1]["ip"].to == "net_9_n12_3"


def test_range_b_counts_only_the_fixed_half():
    branch = bound.stage_one_branches(bound.read_netlist(CELLS)["ormira_ppf"])["s1ip"]
    _, c_a, _ = bound.branch_deltas(branch, "a")
    _, c_b, _ = bound.branch_deltas(branch, "b")
    assert c_b == pytest.approx(c_a * math.sqrt(2), rel=1e-9)


# FOLLOWER COPIES
def test_followers_split_by_input_net():
    text = bound.build_netlist(CELLS, TOP, "/models", "a", *bound.structural_signs((+1, +1, -1)))
    assert text.count(".subckt ormira_follower_bound_ip") == 1
    assert "xfip ip fip nbias pd vdd vss ormira_follower_bound_ip" in text
    assert "xfqn qn fqn nbias pd vdd vss ormira_follower_bound_qn" in text
    cells = bound.read_netlist(text)
    follower_i = [d for d in cells["ormira_follower_bound_in"].devices if d.name == "xfollower"][0]
    # followers opposite to stage 1: the I followers lose gm
    assert float(follower_i.params["delvto"]) > 0 and float(follower_i.params["factuo"]) < 1


def test_top_without_four_followers_fails():
    with pytest.raises(bound.NetlistError):
        bound.build_netlist(CELLS, TOP.replace("xfqn qn", "xfqn fip"), "/models", "a", *bound.structural_signs((1, 1, 1)))


# MEASUREMENT
def test_band_irr_is_the_lowest_point():
    wanted = np.array([1.0, 1.0, 1.0])
    assert bound.band_irr_db(wanted, np.array([0.01, 0.001, 0.0001])) == pytest.approx(40.0)
    assert bound.band_irr_db(wanted, np.array([0.0001, 0.001, 0.01])) == pytest.approx(40.0)
    assert bound.band_irr_db(2 * wanted, np.array([0.02, 0.02, 0.02])) == pytest.approx(40.0)


def test_band_irr_rejects_bad_sweeps():
    with pytest.raises(ValueError):
        bound.band_irr_db(np.ones(3), np.zeros(3))
    with pytest.raises(ValueError):
        bound.band_irr_db(np.ones(3), np.ones(2))


def test_worst_case_in_both_orders():
    first = {("a", (1, 1, 1)): 45.0, ("a", (1, -1, -1)): 41.0}
    second = {("a", (1, -1, -1)): 41.0, ("a", (1, 1, 1)): 45.0}
    assert bound.worst_case(first)["a"] == (41.0, (1, -1, -1))
    assert bound.worst_case(second)["a"] == (41.0, (1, -1, -1))


def test_eight_patterns_cover_every_relative_sign():
    assert len(set(bound.patterns())) == 8
    assert all(set(pattern) <= {-1, 1} for pattern in bound.patterns())


def test_operating_point_refuses_a_stuck_reset():
    good = "ready_v = 1.2\noutcm_v = 0.45\noutcmn_v = 0.451\n"
    bound.check_operating_point(good, 1.2)
    with pytest.raises(bound.NetlistError):
        bound.check_operating_point(good.replace("ready_v = 1.2", "ready_v = 0.01"), 1.2)
    with pytest.raises(bound.NetlistError):
        bound.check_operating_point(good.replace("outcm_v = 0.45", "outcm_v = 0.1"), 1.2)
    with pytest.raises(bound.NetlistError):
        bound.check_operating_point("outcm_v = 0.45\n", 1.2)


def test_missing_netlist_fails(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(f".lib {MODELS}/cornerMOSlv.lib mos_tt\n")
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert bound.main() != 0
    (tmp_path / "garbled.spice").write_text(".subckt ormira_ppf ip\nxr1 ip\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "garbled.spice"))
    assert bound.main() != 0


# THE WRAPPER ON THE KIT MODEL
def simulate(tmp_path, body):
    init = "\n".join(["set num_threads=1", "set ng_nomodcheck"] +
                     [f"osdi {MODELS.parent}/osdi/{name}.osdi" for name in ("psp103", "r3_cmc")])
    (tmp_path / ".spiceinit").write_text(init + "\n")
    deck = f"""* wrapper check
.lib {MODELS}/cornerMOSlv.lib mos_tt
{bound.wrapper_subckt(MODELS)}
{body}
.control
op
echo "id_kit = $&i(vkit)"
echo "id_wrap = $&i(vwrap)"
.endc
.end
"""
    (tmp_path / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    values = {}
    for line in result.stdout.splitlines():
        if "=" in line and line.split("=")[0].strip() in ("id_kit", "id_wrap"):
            values[line.split("=")[0].strip()] = float(line.split("=")[1])
    assert set(values) == {"id_kit", "id_wrap"}, result.stdout
    return values


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="never skipped in CI, which installs ngspice")
@pytest.mark.parametrize("delvto,factuo", [(0.0, 1.0), (3.7e-3, 1.0), (0.0, 1.0047)])
def test_wrapper_moves_the_current_as_intended(tmp_path, delvto, factuo):
    # The follower device at about its working point: a shift of delvto must
    # cost gm * delvto of current, and factuo must scale it by about factuo.
    body = f"""vg g 0 0.62
vkit dk 0 0.6
vwrap dw 0 0.6
xkit dk g 0 0 sg13_lv_nmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.7u pd=40.7u
xwrap dw g 0 0 bound_lv_nmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.7u pd=40.7u delvto={delvto} factuo={factuo}
"""
    values = simulate(tmp_path, body)
    kit, wrapped = -values["id_kit"], -values["id_wrap"]
    assert kit > 20e-6
    if delvto == 0 and factuo == 1:
        assert wrapped == pytest.approx(kit, rel=1e-4)
        return
    if delvto:
        reference = simulate(tmp_path, body.replace("vg g 0 0.62", f"vg g 0 {0.62 - delvto}"))
        assert wrapped == pytest.approx(-reference["id_kit"], rel=0.02)
        assert wrapped < kit
    else:
        change = wrapped / kit - 1
        assert 0.5 * (factuo - 1) < change < 1.05 * (factuo - 1)


# EXTRACTED NETLIST
EXTRACTED = (CASES / "bound_extracted.spice").read_text()


def test_extracted_branches_found_by_nets():
    branches = bound.stage_one_branches(bound.read_netlist(EXTRACTED)["ormira_ppf"])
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


@pytest.mark.parametrize("sign", [+1, -1])
def test_extracted_deviation_leaves_parasitics_alone(sign):
    cells = bound.read_netlist(EXTRACTED)
    branches = bound.stage_one_branches(cells["ormira_ppf"])
    edited = "\n".join(bound.deviate_ppf(EXTRACTED, [branches_by_name(branches)], "a", one_stage(sign)))
    d_r, d_c, _ = bound.branch_deltas(branches["net_7_n12_3"], "a")
    assert bound.size_um(device(edited, "x0"), "l") == pytest.approx(77 * (1 + sign * d_r), rel=1e-5)
    assert bound.size_um(device(edited, "x1"), "l") == pytest.approx(77 * (1 - sign * d_r), rel=1e-5)
    area = bound.size_um(device(edited, "x12"), "w") * bound.size_um(device(edited, "x12"), "l")
    assert area == pytest.approx(62 * 62 * (1 - sign * d_c), rel=1e-5)
    # l= stands before w= and pre_layout= must not be taken for l=
    assert "pre_layout=0" in edited
    for line in ("Cw1 qp net_7_n12_3 1.82589e-14", "Rfloat0 net_43_n77_2 0 1e15",
                 "X4 vss vss vss rppd l=77u w=2u b=0", "X18 net_7_n12_3 oip vss rppd l=77u w=2u b=0"):
        assert line in edited


def test_extracted_netlist_builds_with_the_top():
    text = bound.build_netlist(EXTRACTED, TOP, "/models", "b", *bound.structural_signs((-1, +1, +1)))
    assert "xfqp qp fqp nbias pd vdd vss ormira_follower_bound_qp" in text
    assert text.count(".subckt ormira_ppf") == 1


# THE MODEL'S SEARCHED PATTERN
def test_searched_signs_move_single_parts():
    sys.path.insert(0, str(ROOT))
    from model import search
    vectors = search.element_space()
    pattern = [0] * len(vectors)
    names = [v.name for v in vectors]
    pattern[names.index("stage 3 ip R")] = 1
    pattern[names.index("stage 2 qn C")] = -1
    pattern[names.index("follower qn device")] = -1
    signs, follower_signs = bound.searched_signs(vectors, pattern)
    assert follower_signs["qn"] == {"device": -1, "source": 0}
    assert follower_signs["ip"] == {"device": 0, "source": 0}
    cells_text = "\n".join((ROOT / "cells" / f"{name}.spice").read_text()
                           for name in ("ormira_ppf", "ormira_follower"))
    text = bound.build_netlist(cells_text, TOP, "/models", "a", signs, follower_signs)
    stages = bound.filter_stages(bound.read_netlist(cells_text)["ormira_ppf"], 3)
    d_r = bound.branch_deltas(stages[2]["ip"], "a")[0]
    d_c = bound.branch_deltas(stages[1]["qn"], "a")[1]
    assert bound.size_um(device(text, "xr3ip"), "l") == pytest.approx(77 * (1 + d_r), rel=1e-5)
    assert bound.size_um(device(text, "xr3qp"), "l") == pytest.approx(77)
    assert bound.size_um(device(text, "xr1ip"), "l") == pytest.approx(77)
    area = bound.size_um(device(text, "xc2qn_s1"), "w") * bound.size_um(device(text, "xc2qn_s1"), "l")
    assert area == pytest.approx(36.9 ** 2 * (1 - d_c), rel=1e-5)
    follower_qn = bound.read_netlist(text)["ormira_follower_bound_qn"]
    assert float([d for d in follower_qn.devices if d.name == "xsf"][0].params["delvto"]) > 0
    assert float([d for d in follower_qn.devices if d.name == "xcs"][0].params["delvto"]) == 0
    follower_ip = bound.read_netlist(text)["ormira_follower_bound_ip"]
    assert float([d for d in follower_ip.devices if d.name == "xsf"][0].params["delvto"]) == 0

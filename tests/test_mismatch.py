import math
import re
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import mismatch  # noqa: E402
import netlist  # noqa: E402

CASES = ROOT / "tests" / "cases"
CELLS = (CASES / "bound_cells.spice").read_text()
EXTRACTED = (CASES / "bound_extracted.spice").read_text()
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"


def device(text, name):
    for cell in netlist.read_netlist(text).values():
        for item in cell.devices:
            if item.name == name:
                return item
    raise KeyError(name)


def stage_one(text, sign, d_r, d_c, d_on):
    """Stage 1's I branches moved by sign and Q by the opposite, in R, C and switch."""
    branches = netlist.stage_one_branches(netlist.read_netlist(text)["ormira_ppf"])
    stages = [{branch.source: branch for branch in branches.values()}]
    deltas = {}
    for name, side in netlist.STAGE1_INPUTS.items():
        way = sign if side == "i" else -sign
        deltas.update({(0, name, "r"): way * d_r, (0, name, "c"): way * d_c, (0, name, "ron"): way * d_on})
    return "\n".join(mismatch.deviate_ppf(text, stages, deltas))


# KIT SIGMAS
def test_rppd_three_sigma_known_answer():
    # 2 um by 77 um: sheet 0.1209 %, width 0.0570 %, length 0.0092 %, so 3 sigma is 0.402 %
    assert 3 * mismatch.rppd_sigma([device(CELLS, "xr1ip")]) == pytest.approx(0.004019, rel=0.01)


def test_rppd_units_average_down():
    resistor = device(CELLS, "xr1ip")
    assert mismatch.rppd_sigma([resistor] * 4) == pytest.approx(mismatch.rppd_sigma([resistor]) / 2, rel=1e-9)


def test_cmim_sigma_uses_total_area():
    capacitor = device(CELLS, "xc1ip")
    one = mismatch.cmim_sigma([capacitor])
    assert one == pytest.approx(0.01 / 62, rel=1e-6)
    assert mismatch.cmim_sigma([capacitor, capacitor]) == pytest.approx(one / math.sqrt(2), rel=1e-9)


def test_switch_sigma_from_its_sensitivities():
    switch = device(CELLS, "xs1ip")
    vt = 3.9e-3 / math.sqrt(20 * 0.13)
    beta = math.hypot(0.005 / math.sqrt(20 * 0.13), 0.004 / 20)     # factuo and the width draw
    # a 0.3 V overdrive and Ron proportional to 1 / beta
    assert mismatch.switch_sigma([switch], 1 / 0.3, -1.0) == pytest.approx(math.hypot(vt / 0.3, beta), rel=1e-9)
    # the threshold's share counts twice as much at twice the sensitivity, in either order
    assert mismatch.switch_sigma([switch], 2 / 0.3, 0.0) == pytest.approx(2 * vt / 0.3, rel=1e-9)
    assert mismatch.switch_sigma([switch], 0.0, -2.0) == pytest.approx(2 * beta, rel=1e-9)
    assert mismatch.switch_sigma([switch] * 4, 1 / 0.3, -1.0) == \
        pytest.approx(mismatch.switch_sigma([switch], 1 / 0.3, -1.0) / 2, rel=1e-9)


# FOLLOWER MOVES
def test_device_settings_move_each_parameter_alone():
    follower = device(CELLS, "xfollower")
    vt = 3.9e-3 / math.sqrt(10)
    beta = math.hypot(0.005 / math.sqrt(10), 0.004 / 20)
    assert mismatch.device_settings(follower, {"vt": -3}) == pytest.approx((-3 * vt, 1.0, 0.5), rel=1e-12)
    assert mismatch.device_settings(follower, {"beta": 3}) == pytest.approx((0.0, 1 + 3 * beta, 0.5), rel=1e-12)
    assert mismatch.device_settings(follower, {"l": 0.25}) == pytest.approx((0.0, 1.0, 0.5005), rel=1e-12)


def test_follower_copy_moves_each_part_by_its_own():
    cells = netlist.read_netlist(CELLS)
    moves = {"device": {"l": 3, "vt": -1.5}, "source": {"l": -3}}
    text = mismatch.follower_copy(CELLS, cells["ormira_follower"], moves, "copy")
    copy = netlist.read_netlist(text)["copy"]
    devices = {d.name: d for d in copy.devices}
    assert netlist.size_um(devices["xfollower"], "l") == pytest.approx(0.506)
    assert netlist.size_um(devices["xsource"], "l") == pytest.approx(1.994)
    assert float(devices["xfollower"].params["delvto"]) == pytest.approx(-1.5 * 3.9e-3 / math.sqrt(10), rel=1e-11)
    assert float(devices["xsource"].params["delvto"]) == 0 and float(devices["xsource"].params["factuo"]) == 1
    assert all(d.model == "bound_lv_nmos" for d in copy.devices if d.name != "xswitch")
    assert devices["xswitch"].model == "bound_lv_pmos"


# FILTER EDITS
@pytest.mark.parametrize("sign", [+1, -1])
def test_deviation_moves_i_and_q_opposite(sign):
    edited = stage_one(CELLS, sign, 0.004, 0.0003, 0.03)
    assert netlist.size_um(device(edited, "xr1ip"), "l") == pytest.approx(77 * (1 + sign * 0.004), rel=1e-9)
    assert netlist.size_um(device(edited, "xr1qp"), "l") == pytest.approx(77 * (1 - sign * 0.004), rel=1e-9)
    for name, direction in (("xk1in", sign), ("xk1qn", -sign)):
        area = netlist.size_um(device(edited, name), "w") * netlist.size_um(device(edited, name), "l")
        assert area == pytest.approx(62 * 62 * (1 + direction * 0.0003), rel=1e-9)
    switch = netlist.size_um(device(edited, "xs1ip"), "w")
    assert switch == pytest.approx(20 / (1 + sign * 0.03), rel=1e-9)
    assert netlist.size_um(device(edited, "xr2ip"), "l") == pytest.approx(77)


def test_range_b_counts_only_the_fixed_half():
    branch = netlist.stage_one_branches(netlist.read_netlist(CELLS)["ormira_ppf"])["s1ip"]
    assert mismatch.cmim_sigma(branch.fixed) == \
        pytest.approx(mismatch.cmim_sigma(branch.fixed + branch.switched) * math.sqrt(2), rel=1e-9)


@pytest.mark.parametrize("sign", [+1, -1])
def test_extracted_deviation_leaves_parasitics_alone(sign):
    edited = stage_one(EXTRACTED, sign, 0.004, 0.0003, 0.03)
    assert netlist.size_um(device(edited, "x0"), "l") == pytest.approx(77 * (1 + sign * 0.004), rel=1e-9)
    assert netlist.size_um(device(edited, "x1"), "l") == pytest.approx(77 * (1 - sign * 0.004), rel=1e-9)
    area = netlist.size_um(device(edited, "x12"), "w") * netlist.size_um(device(edited, "x12"), "l")
    assert area == pytest.approx(62 * 62 * (1 - sign * 0.0003), rel=1e-9)
    # l= stands before w= and pre_layout= must not be taken for l=
    assert "pre_layout=0" in edited
    for line in ("Cw1 qp net_7_n12_3 1.82589e-14", "Rfloat0 net_43_n77_2 0 1e15",
                 "X4 vss vss vss rppd l=77u w=2u b=0", "X18 net_7_n12_3 oip vss rppd l=77u w=2u b=0"):
        assert line in edited


def test_unknown_kind_fails():
    stages = [{b.source: b for b in netlist.stage_one_branches(netlist.read_netlist(CELLS)["ormira_ppf"]).values()}]
    with pytest.raises(netlist.NetlistError):
        mismatch.deviate_ppf(CELLS, stages, {(0, "ip", "bulk"): 0.01})


# THE WRAPPER ON THE KIT MODEL
def simulate(tmp_path, body):
    init = "\n".join(["set num_threads=1", "set ng_nomodcheck"] +
                     [f"osdi {MODELS.parent}/osdi/{name}.osdi" for name in ("psp103", "r3_cmc")])
    (tmp_path / ".spiceinit").write_text(init + "\n")
    deck = f"""* wrapper check
.lib {MODELS}/cornerMOSlv.lib mos_tt
{mismatch.wrapper_subckt(MODELS)}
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


# EXTRACTED FOLLOWER
def test_an_extracted_follower_moves_each_part_by_the_part_sigma():
    # Eight 10/0.13 fingers and twelve 7.2/4 fingers, each its own instance: every finger of a
    # part moves by the part's sigma (threshold and beta over the part's area, length over
    # the square root of the count), never by its own; the drain switch, not moved here, goes
    # through the PMOS wrapper unmoved, and the dummies stay as drawn.
    text = (CASES / "follower_extracted.spice").read_text()
    follower = netlist.read_netlist(text)["ormira_follower"]
    parts = mismatch.follower_parts(follower)
    assert (len(parts["device"]), len(parts["source"]), len(parts["switch"])) == (8, 12, 1)
    moves = {"device": {"vt": 3, "l": 3}, "source": {"beta": -3}}
    copy = netlist.read_netlist(mismatch.follower_copy(text, follower, moves, "copy"))["copy"]
    device_vt = 3.9e-3 / math.sqrt(80 * 0.13)
    source_beta = math.hypot(0.005 / math.sqrt(86.4 * 4), 0.004 / 7.2 / math.sqrt(12))
    moved = {"device": [], "source": [], "switch": [], None: []}
    for instance in copy.devices:
        if instance.model == "bound_lv_nmos":
            part = "device" if instance.nodes[1] == "in" else "source"
            moved[part].append(instance)
        elif instance.model == "bound_lv_pmos":
            moved["switch"].append(instance)
        elif instance.model.startswith("sg13_"):
            moved[None].append(instance)
    assert [d.nodes[1] for d in moved["switch"]] == ["pd"]
    assert float(moved["switch"][0].params["delvto"]) == 0 and float(moved["switch"][0].params["factuo"]) == 1
    assert len(moved["device"]) == 8 and len(moved["source"]) == 12
    for instance in moved["device"]:
        assert float(instance.params["delvto"]) == pytest.approx(3 * device_vt, rel=1e-10)
        assert netlist.size_um(instance, "l") == pytest.approx(0.13 + 3 * 0.002 / math.sqrt(8), rel=1e-10)
    for instance in moved["source"]:
        assert float(instance.params["factuo"]) == pytest.approx(1 - 3 * source_beta, rel=1e-10)
        assert float(instance.params["delvto"]) == 0 and netlist.size_um(instance, "l") == pytest.approx(4.0)
    assert sorted(d.nodes[1] for d in moved[None]) == ["out", "out", "vss", "vss"]


def test_a_follower_without_its_current_source_is_refused():
    text = re.sub(r"^(X\d+ \S+) nbias ", r"\1 vss ", (CASES / "follower_extracted.spice").read_text(),
                  flags=re.MULTILINE)
    with pytest.raises(netlist.NetlistError, match="source"):
        mismatch.follower_parts(netlist.read_netlist(text)["ormira_follower"])


def test_spread_copy_alternates_fingers_about_an_unmoved_mean():
    # Each of the eight follower fingers in turn 2 of its own sigmas up and down in threshold
    # and length: the part's mean stays where it was, the current source is not touched.
    text = (CASES / "follower_extracted.spice").read_text()
    follower = netlist.read_netlist(text)["ormira_follower"]
    copy = netlist.read_netlist(mismatch.follower_spread_copy(text, follower, "device", ("vt", "l"), 2.0,
                                                              "copy"))["copy"]
    fingers = [d for d in copy.devices if d.model == "bound_lv_nmos"]
    assert len(fingers) == 8 and all(d.nodes[1] == "in" for d in fingers)
    own_vt = 3.9e-3 / math.sqrt(10 * 0.13)
    delvto = [float(d.params["delvto"]) for d in fingers]
    lengths = [netlist.size_um(d, "l") for d in fingers]
    assert sorted(delvto) == pytest.approx([-2 * own_vt] * 4 + [2 * own_vt] * 4, rel=1e-10)
    assert sum(delvto) == pytest.approx(0.0, abs=1e-15)
    assert sorted(lengths) == pytest.approx([0.126] * 4 + [0.134] * 4, rel=1e-10)
    # each finger moves threshold and length the same way
    assert all((v > 0) == (length > 0.13) for v, length in zip(delvto, lengths))
    assert all(float(d.params["factuo"]) == 1 for d in fingers)
    assert not any(d.model == "bound_lv_nmos" and d.nodes[1] == "nbias" for d in copy.devices)


def test_an_odd_part_cannot_alternate():
    text = (CASES / "follower_extracted.spice").read_text()
    follower = netlist.read_netlist(text)["ormira_follower"]
    with pytest.raises(netlist.NetlistError, match="no even count"):
        mismatch.follower_spread_copy(text, follower, "switch", ("vt",), 2.0, "copy")


def test_pmos_parts_take_the_pmos_coefficients():
    text = (CASES / "follower_extracted.spice").read_text()
    follower = netlist.read_netlist(text)["ormira_follower"]
    switch = mismatch.follower_parts(follower)["switch"]
    area = netlist.size_um(switch[0], "w") * netlist.size_um(switch[0], "l")
    beta = math.hypot(0.0033 / math.sqrt(area), 0.004 / netlist.size_um(switch[0], "w"))
    assert mismatch.part_sigmas(switch) == pytest.approx((2.2e-3 / math.sqrt(area), beta, 0.002))
    with pytest.raises(netlist.NetlistError, match="no set of one kit MOS model"):
        mismatch.part_sigmas(switch + mismatch.follower_parts(follower)["device"])


# THE SIDE CELL'S PATHS
SIDE = (ROOT / "cells" / "ormira_side.spice").read_text()
SIDE_EXTRACTED = (CASES / "side_extracted.spice").read_text()


def test_side_parts_are_the_fingers_between_pin_and_gate():
    side = netlist.read_netlist(SIDE_EXTRACTED)["ormira_side"]
    parts = mismatch.side_parts(side, "ip", "gip")
    assert (len(parts["side_n"]), len(parts["side_p"])) == (2, 8)
    assert {d.nodes[1] for d in parts["side_n"]} == {"vdd"} and {d.nodes[1] for d in parts["side_p"]} == {"vss"}
    # the crossed path into gqp, which is on at side = 1, is found the same way
    crossed = mismatch.side_parts(side, "qn", "gqp")
    assert {d.nodes[1] for d in crossed["side_n"]} == {"sidet"} and {d.nodes[1] for d in crossed["side_p"]} == {"sideb"}
    with pytest.raises(netlist.NetlistError, match="no side_n between ip and gqp"):
        mismatch.side_parts(side, "ip", "gqp")


def test_side_part_sigmas_take_the_pmos_coefficients_over_the_fingers():
    # Eight 8/0.13 PMOS fingers: threshold and factuo over 64 x 0.13 um2, the width draw of
    # 4 nm a finger over sqrt(8) fingers, the length over sqrt(8); the schematic's one
    # instance of ng = 8 draws one length.
    side = netlist.read_netlist(SIDE_EXTRACTED)["ormira_side"]
    fingers = mismatch.side_parts(side, "qp", "gqp")["side_p"]
    area = 64 * 0.13
    assert mismatch.part_sigmas(fingers) == pytest.approx(
        (2.2e-3 / math.sqrt(area), math.hypot(0.0033 / math.sqrt(area), 0.004 / 8 / math.sqrt(8)),
         0.002 / math.sqrt(8)), rel=1e-12)
    nmos = mismatch.side_parts(side, "qp", "gqp")["side_n"]
    assert mismatch.part_sigmas(nmos)[0] == pytest.approx(3.9e-3 / math.sqrt(8 * 0.13), rel=1e-12)
    one = mismatch.side_parts(netlist.read_netlist(SIDE)["ormira_side"], "qp", "gqp")["side_p"]
    assert mismatch.part_sigmas(one) == pytest.approx(
        (2.2e-3 / math.sqrt(area), math.hypot(0.0033 / math.sqrt(area), 0.004 / 64), 0.002), rel=1e-12)


def test_side_path_holds_one_path_turned_on():
    side = netlist.read_netlist(SIDE)["ormira_side"]
    text, path = mismatch.side_path(SIDE, side, "qn", "gqn", "path")
    assert list(path.ports) == ["a", "g", "vdd", "vss"]
    nodes = {d.name: d.nodes for d in path.devices}
    assert nodes == {"xsqn_n": ["a", "vdd", "g", "vss"], "xsqn_p": ["a", "vss", "g", "vdd"]}
    # moved, the settings stay ahead of a comment at the end of the line
    commented = text.replace("pd=83.64u", "pd=83.64u $ a comment")
    copy = mismatch.moved_copy(commented, path, mismatch.side_parts(path, "a", "g"), {"side_p": {"vt": 1}}, "copy")
    moved = device(copy, "xsqn_p")
    assert moved.model == "bound_lv_pmos" and float(moved.params["delvto"]) == pytest.approx(2.2e-3 / math.sqrt(64 * 0.13))
    assert float(device(copy, "xsqn_n").params["delvto"]) == 0


def test_side_copy_moves_only_the_named_branch_path():
    side = netlist.read_netlist(SIDE_EXTRACTED)["ormira_side"]
    paths = {b: (b, f"g{b}") for b in ("ip", "in", "qp", "qn")}
    copy = netlist.read_netlist(mismatch.side_copy(SIDE_EXTRACTED, side, paths, {"in": {"side_p": {"l": -3}}},
                                                   "side_copy"))["side_copy"]
    shorter = 0.13 - 3 * 0.002 / math.sqrt(8)
    wrapped = [d for d in copy.devices if d.model.startswith("bound_")]
    assert len(wrapped) == 40
    for instance in wrapped:
        ends = {instance.nodes[0], instance.nodes[2]}
        moved = ends == {"in", "gin"} and instance.model == "bound_lv_pmos"
        assert netlist.size_um(instance, "l") == pytest.approx(shorter if moved else 0.13, rel=1e-10)
        assert float(instance.params["delvto"]) == 0
    # the off copies and the drivers keep the kit's models
    assert sum(d.model.startswith("sg13_") for d in copy.devices) == 44


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="never skipped in CI, which installs ngspice")
def test_a_longer_side_pmos_lags_the_follower_gate(tmp_path):
    # The path from 1 kohm into a follower's gate (60 fF) at 4 MHz: the on PMOS's channel
    # capacitance grows with its length, so the gate's phase falls; its threshold turns far less.
    side = netlist.read_netlist(SIDE)["ormira_side"]
    text, path = mismatch.side_path(SIDE, side, "ip", "gip", "path_nom")
    parts = mismatch.side_parts(path, "a", "g")
    moves = {"zero": {}, "up": {"side_p": {"l": 3}}, "down": {"side_p": {"l": -3}}, "vt": {"side_p": {"vt": 3}}}
    lines = [f".lib {MODELS}/cornerMOSlv.lib mos_tt", mismatch.wrapper_subckt(MODELS), "vdd vdd 0 1.2"]
    for name, move in moves.items():
        lines += [mismatch.moved_copy(text, path, parts, move, f"path_{name}"),
                  f"v{name} s{name} 0 dc 0.75 ac 1", f"r{name} s{name} a{name} 1k",
                  f"x{name} a{name} g{name} vdd 0 path_{name}", f"c{name} g{name} 0 60f"]
    control = ["set numdgt=12", "ac lin 1 4e6 4e6"]
    for name in moves:
        control += [f"let {name} = ph(v(g{name}))", f"print {name}"]
    init = "\n".join(["set num_threads=1", "set ng_nomodcheck", f"osdi {MODELS.parent}/osdi/psp103.osdi"])
    (tmp_path / ".spiceinit").write_text(init + "\n")
    (tmp_path / "run.sp").write_text("\n".join(["* side path phase", *lines, ".control", *control, ".endc",
                                                ".end", ""]))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    phase = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)\s*$", result.stdout, re.MULTILINE)
             if name in moves}
    assert set(phase) == set(moves), result.stdout
    assert phase["up"] < phase["zero"] < phase["down"]
    step = phase["zero"] - phase["up"]
    assert 3e-5 < step < 5e-4
    assert abs(phase["vt"] - phase["zero"]) < 0.2 * step

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import model_params  # noqa: E402
import netlist  # noqa: E402

PPF = (ROOT / "cells" / "ormira_ppf.spice").read_text()
CASES = ROOT / "tests" / "cases"


def test_complex_and_real_echoes_are_read():
    log = "ready = 1.19\nload_ip_qp_a = 1.99e-07,-2.47903e-06\nNote: x = y\nrout_nom_a = 388.088,0.104\n"
    values = model_params.read_values(log)
    assert values["ready"] == pytest.approx(1.19)
    assert values["load_ip_qp_a"] == pytest.approx(complex(1.99e-7, -2.47903e-6))
    assert values["rout_nom_a"].real == pytest.approx(388.088)


def test_a_missing_echo_fails():
    with pytest.raises(model_params.MeasureError):
        model_params.need({"level": 0.35}, "ready")
    with pytest.raises(model_params.MeasureError):
        model_params.need({"level": float("nan")}, "level")


def test_every_size_is_simulated_once():
    stages = netlist.filter_stages(netlist.read_netlist(PPF)["ormira_ppf"], 3)
    kinds = {}
    for stage in stages:
        for branch in stage.values():
            for device in branch.resistors + branch.fixed + branch.switched + branch.switches + branch.keep:
                kinds.setdefault(model_params.size_key(device), device)
    # one rppd, one rhigh, one switch and three capacitor units
    assert sorted(k[0] for k in kinds) == ["cap_cmim"] * 3 + ["rhigh", "rppd", "sg13_lv_nmos"]
    deck = model_params.device_deck(Path("header.spice"), kinds, 0.35, 1.2, "/models")
    assert deck.count(" rppd ") == 1 and deck.count(" cap_cmim ") == 3
    assert deck.count(" sg13_lv_nmos ") == 2          # on and off
    # the switch again through the wrapper: as it is, threshold, beta and length one sigma
    # high, and at a DC level LEVEL_STEP higher
    switch = next(d for d in kinds.values() if d.model == "sg13_lv_nmos")
    vt, beta, length = model_params.mismatch.mos_sigmas(switch)
    wrapped = [line for line in deck.splitlines() if line.startswith("x") and " bound_lv_nmos " in line]
    assert len(wrapped) == 5
    assert sum(line.startswith("vlvb") and line.endswith(f" dc {0.35 + model_params.LEVEL_STEP:.6g}")
               for line in deck.splitlines()) == 1
    assert f"delvto={vt:.12g}" in deck and f"factuo={1 + beta:.12g}" in deck
    longer = netlist.size_um(switch, "l") + length
    assert sum(f"l={longer:.12g}u" in line for line in wrapped) == 1
    assert "ac lin 1 2e+06 2e+06" in deck and "ac lin 1 4e+06 4e+06" in deck


def test_switch_slopes_known_answer():
    switch = netlist.read_netlist(PPF)["ormira_ppf"].devices
    switch = next(d for d in switch if d.model == "sg13_lv_nmos" and d.name == "xs1ip")
    vt, beta, _ = model_params.mismatch.mos_sigmas(switch)
    # 1 % less current at one sigma of threshold, 0.5 % more at one sigma of beta, 2 % less
    # at one sigma of length and 4 % less with the level LEVEL_STEP higher
    values = {"w4": 1e-5, "vt4": 0.99e-5, "beta4": 1.005e-5, "l4": 0.98e-5, "lv4": 0.96e-5}
    per_vt, per_beta, per_l, per_level = model_params.switch_slopes(values, 4, switch)
    assert per_vt == pytest.approx((1 / 0.99 - 1) / vt, rel=1e-12)
    assert per_beta == pytest.approx((1 / 1.005 - 1) / beta, rel=1e-12)
    assert per_l == pytest.approx((1 / 0.98 - 1) / model_params.mismatch.NMOS_L_UM, rel=1e-12)
    assert per_level == pytest.approx((1 / 0.96 - 1) / model_params.LEVEL_STEP, rel=1e-12)
    with pytest.raises(model_params.MeasureError):
        model_params.switch_slopes({"w4": 1e-5, "vt4": 0.99e-5}, 4, switch)


def test_summer_deck_drives_each_input_alone():
    deck = model_params.summer_deck(Path("h.spice"), Path("n.spice"))
    for branch in model_params.BRANCHES:
        assert f"alter @vs_{branch}[acmag] = 1" in deck
        assert f"print m_weight_{branch}_a_re m_weight_{branch}_a_im" in deck
    assert deck.count("noise v(") == 2


def test_follower_deck_moves_each_parameter_alone():
    deck = model_params.follower_deck(Path("h.spice"), Path("n.spice"), Path("f.spice"), list(model_params.MOVES))
    assert len(model_params.MOVES) == 19 and model_params.MOVES["zero"] == {}
    for part in ("device", "source", "switch"):
        for parameter in ("vt", "beta", "l"):
            assert model_params.MOVES[f"{part}_{parameter}_up"] == {part: {parameter: 3.0}}
            assert f"xf_{part}_{parameter}_down fi_{part}_{parameter}_down" in deck
    assert deck.count("noise v(") == 2


def test_printed_values_keep_twelve_digits_and_pair_into_complex():
    log = "\n".join(["m_gain_nom_a_re = 8.762112345679e-01", "m_gain_nom_a_im = -9.14967123000e-04",
                     "m_level_nom = 3.403833892876e-01", "ready = 1.2", "old = 1.5,-2"])
    values = model_params.read_values(log)
    assert values["gain_nom_a"] == complex(0.8762112345679, -9.14967123e-4)
    assert values["level_nom"] == 0.3403833892876
    assert values["ready"] == 1.2 and values["old"] == complex(1.5, -2)
    deck = model_params.follower_deck(Path("h.spice"), Path("n.spice"), Path("f.spice"), ["zero"])
    assert model_params.PRECISION in deck and "echo" not in deck
    assert "print m_level_zero" in deck and "print m_rout_zero_b_re m_rout_zero_b_im" in deck


def test_spread_matrix_from_the_alternating_copies():
    # Eight fingers at +-2 of their own sigmas: a change d of one parameter alone gives
    # K = 2 d / (8 * 4); a pair gives d = (K_pp + K_qq + 2 K_pq) * 8 * 4 / 2.
    follower = netlist.read_netlist((CASES / "follower_extracted.spice").read_text())["ormira_follower"]
    spread = model_params.spreads(follower)
    assert sorted(spread) == sorted(f"spread_{part}_{name}" for part in ("device", "source")
                                    for name in ("vt", "beta", "l", "vt_beta", "vt_l", "beta_l"))
    k = {"vt": 0.4, "beta": 0.0, "l": 0.1}
    pair = {("vt", "beta"): 0.05, ("vt", "l"): -0.2, ("beta", "l"): 0.0}

    def change(part, parameters):
        fingers = 8 if part == "device" else 12
        if len(parameters) == 1:
            value = k[parameters[0]]
        else:
            value = k[parameters[0]] + k[parameters[1]] + 2 * pair[parameters]
        return value * fingers * model_params.SPREAD_SIGMAS ** 2 / 2

    nominal = (388.0, 0.877 + 0j, 0.35)
    moved = {"nom": {"a": nominal}, "zero": {"a": nominal}}
    for name in model_params.MOVES:
        moved.setdefault(name, {"a": nominal})
    for name, (part, parameters) in spread.items():
        d = change(part, parameters)
        moved[name] = {"a": (388.0 + d, 0.877 + 1j * d, 0.35 - d)}
    values = model_params.follower_values(moved, "a", 2e-9, follower)
    for part in ("device", "source"):
        second = values["spread"][part]
        assert second["fingers"] == (8 if part == "device" else 12)
        names = model_params.mismatch.FOLLOWER_PARAMETERS
        for i, first in enumerate(names):
            for j, other in enumerate(names):
                want = k[first] if i == j else pair.get((first, other), pair.get((other, first)))
                assert second["rout"][i][j] == pytest.approx(want, abs=1e-12)
                assert second["gain"][i][j] == pytest.approx([0.0, want], abs=1e-12)
                assert second["level"][i][j] == pytest.approx(-want, abs=1e-12)
    assert values["spread"]["switch"]["fingers"] == 1
    assert not any(any(row) for row in values["spread"]["switch"]["rout"])


def test_core_capacitances_sum_by_model_net_pair():
    # The schematic core with plain C parasitics added as an extraction writes them: a coupling
    # between two branch nets, two pieces of the same pair (summed, either order), one to an
    # AC ground, one inside a net (dropped) and one to a net that is no branch net.
    core_text = PPF.replace(".ends ormira_ppf", "\n".join([
        "Cw0 s1ip qp 4e-16", "Cw1 qp s1ip 1e-16", "Cw2 s2qn_m vss 2.1e-15", "Cw3 range_a range_b 3e-15",
        "Cw4 s3in s3in 1e-15", "Cw5 s1qp dummy_plate 5e-16", ".ends ormira_ppf"]))
    core = netlist.read_netlist(core_text)["ormira_ppf"]
    stages = netlist.filter_stages(core, 3)
    found = {(a, b): value for a, b, value in model_params.core_capacitances(core, stages)}
    assert found == pytest.approx({("f_qp", "s1_ip"): 5e-16, ("0", "m2_qn"): 2.1e-15,
                                   ("s1_qp", "x_dummy_plate"): 5e-16})


def test_the_model_is_measured_without_mismatch(tmp_path):
    header = "\n".join([".lib /kit/models/cornerMOSlv.lib mos_tt_mismatch",
                        ".lib /kit/models/cornerRES.lib res_typ_mismatch",
                        ".lib /kit/models/cornerDIO.lib dio_tt", ".param vdd=1.2"])
    plain = model_params.plain_header(header)
    assert "_mismatch" not in plain
    assert ".lib /kit/models/cornerMOSlv.lib mos_tt\n" in plain + "\n"
    assert ".lib /kit/models/cornerDIO.lib dio_tt" in plain and ".param vdd=1.2" in plain
    path = tmp_path / "header.spice"
    path.write_text(header)
    with pytest.raises(model_params.MeasureError, match="mismatch library"):
        model_params.measure(path, tmp_path / "cells.spice", tmp_path / "model", {"vdd": 1.2})


# THE SIDE CELL'S PATH
FOLLOWER = (CASES / "follower_extracted.spice").read_text()
SIDE = (CASES / "side_extracted.spice").read_text()
MODELS = "/kit/models"


def test_without_a_side_cell_the_followers_are_driven_straight():
    cells = netlist.read_netlist(FOLLOWER)
    assert model_params.side_path(FOLLOWER, cells) == (None, None)
    assert set(model_params.input_parts(cells["ormira_follower"])) == {"device", "source", "switch"}
    deck = model_params.follower_deck(Path("h.spice"), Path("n.spice"), Path("f.spice"), ["zero"])
    assert "xf_zero fi_zero fo_zero nbc pd vdd 0 ormira_follower_zero" in deck and "xp_" not in deck


def test_the_side_path_stands_in_front_of_every_follower_copy():
    # The path into the ip follower at side = 0: two NMOS and eight PMOS fingers, which become
    # parts of the follower, each moved and spread through the path's own copies.
    text = FOLLOWER + "\n" + SIDE
    cells = netlist.read_netlist(text)
    _, path = model_params.side_path(text, cells)
    parts = model_params.input_parts(cells["ormira_follower"], path)
    assert {part: len(devices) for part, devices in parts.items()} == {
        "device": 8, "source": 12, "switch": 1, "side_n": 2, "side_p": 8}
    moves = model_params.part_moves(parts)
    assert len(moves) == 31 and moves["side_p_l_up"] == {"side_p": {"l": 3.0}}
    spread = model_params.spreads(cells["ormira_follower"], path)
    assert spread["spread_side_p_vt_l"] == ("side_p", ("vt", "l")) and "spread_side_n_beta" in spread
    copies = netlist.read_netlist(model_params.follower_copies(text, cells, MODELS, moves, spread))
    longer = copies["ormira_path_side_p_l_up"].devices
    assert sorted(netlist.size_um(d, "l") for d in longer) == pytest.approx([0.13] * 2 + [0.13 + 0.006 / 8 ** 0.5] * 8)
    assert all(float(d.params["delvto"]) == 0 for d in copies["ormira_path_device_vt_up"].devices)
    assert all(d.model.startswith("sg13_") for d in copies["ormira_path_nom"].devices)
    # a spread of the path leaves the follower's copy unmoved, and the other way round
    assert all(float(d.params.get("delvto", 0)) == 0 for d in copies["ormira_follower_spread_side_p_vt"].devices)
    assert sorted(float(d.params["delvto"]) > 0 for d in copies["ormira_path_spread_side_p_vt"].devices
                  if d.model == "bound_lv_pmos") == [False] * 4 + [True] * 4
    assert all(float(d.params["delvto"]) == 0 for d in copies["ormira_path_spread_device_vt"].devices)
    deck = model_params.follower_deck(Path("h.spice"), Path("n.spice"), Path("f.spice"), list(moves), path=True)
    assert "xp_side_p_l_up fi_side_p_l_up fg_side_p_l_up vdd 0 ormira_path_side_p_l_up" in deck
    assert "xf_side_p_l_up fg_side_p_l_up fo_side_p_l_up nbc pd vdd 0 ormira_follower_side_p_l_up" in deck
    assert "xp_nom fi_nom fg_nom vdd 0 ormira_path_nom" in deck
    assert "xp_quiet fi_quiet fg_quiet vdd 0 ormira_path_nom" in deck


def test_the_side_parts_enter_the_follower_values():
    text = FOLLOWER + "\n" + SIDE
    cells = netlist.read_netlist(text)
    _, path = model_params.side_path(text, cells)
    follower = cells["ormira_follower"]
    nominal = (388.0, 0.877 - 2e-3j, 0.35)
    names = [*model_params.part_moves(model_params.input_parts(follower, path)),
             *model_params.spreads(follower, path)]
    moved = {name: {"a": nominal} for name in ["nom", *names]}
    moved["side_p_l_up"] = {"a": (388.0, 0.877 - 2.02e-3j, 0.35)}
    values = model_params.follower_values(moved, "a", 2e-9, follower, path)
    assert values["parts"]["side_p"]["l"]["gain_up"] == pytest.approx([0.877, -2.02e-3])
    assert values["parts"]["side_n"]["vt"]["gain_down"] == pytest.approx([0.877, -2e-3])
    assert (values["spread"]["side_n"]["fingers"], values["spread"]["side_p"]["fingers"]) == (2, 8)

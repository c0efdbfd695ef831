import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import model_params  # noqa: E402
import netlist  # noqa: E402

PPF = (ROOT / "cells" / "ormira_ppf.spice").read_text()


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
    # the switch again through the wrapper: as it is, threshold and beta one sigma high
    switch = next(d for d in kinds.values() if d.model == "sg13_lv_nmos")
    vt, beta, _ = model_params.mismatch.mos_sigmas(switch)
    assert sum(line.startswith("x") and " bound_lv_nmos " in line for line in deck.splitlines()) == 3
    assert f"delvto={vt:.12g}" in deck and f"factuo={1 + beta:.12g}" in deck
    assert "ac lin 1 2e+06 2e+06" in deck and "ac lin 1 4e+06 4e+06" in deck


def test_switch_slopes_known_answer():
    switch = netlist.read_netlist(PPF)["ormira_ppf"].devices
    switch = next(d for d in switch if d.model == "sg13_lv_nmos" and d.name == "xs1ip")
    vt, beta, _ = model_params.mismatch.mos_sigmas(switch)
    # 1 % less current at one sigma of threshold, 0.5 % more at one sigma of beta
    values = {"w4": 1e-5, "vt4": 0.99e-5, "beta4": 1.005e-5}
    per_vt, per_beta = model_params.switch_slopes(values, 4, switch)
    assert per_vt == pytest.approx((1 / 0.99 - 1) / vt, rel=1e-12)
    assert per_beta == pytest.approx((1 / 1.005 - 1) / beta, rel=1e-12)
    with pytest.raises(model_params.MeasureError):
        model_params.switch_slopes({"w4": 1e-5, "vt4": 0.99e-5}, 4, switch)


def test_summer_deck_drives_each_input_alone():
    deck = model_params.summer_deck(Path("h.spice"), Path("n.spice"))
    for branch in model_params.BRANCHES:
        assert f"alter @vs_{branch}[acmag] = 1" in deck
        assert f'echo "weight_{branch}_a = ' in deck
    assert deck.count("noise v(") == 2


def test_follower_deck_moves_each_parameter_alone():
    deck = model_params.follower_deck(Path("h.spice"), Path("n.spice"), Path("f.spice"), list(model_params.MOVES))
    assert len(model_params.MOVES) == 12
    for part in ("device", "source"):
        for parameter in ("vt", "beta", "l"):
            assert model_params.MOVES[f"{part}_{parameter}_up"] == {part: {parameter: 3.0}}
            assert f"xf_{part}_{parameter}_down fi_{part}_{parameter}_down" in deck
    assert deck.count("noise v(") == 2

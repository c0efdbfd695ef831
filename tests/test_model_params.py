import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import bound  # noqa: E402
import model_params  # noqa: E402

CELLS = (ROOT / "tests" / "cases" / "bound_cells.spice").read_text()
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
    stages = bound.filter_stages(bound.read_netlist(PPF)["ormira_ppf"], 3)
    kinds = {}
    for stage in stages:
        for branch in stage.values():
            for device in branch.resistors + branch.fixed + branch.switched + branch.switches + branch.keep:
                kinds.setdefault(model_params.size_key(device), device)
    # one rppd, one rhigh, one switch and three capacitor units
    assert sorted(k[0] for k in kinds) == ["cap_cmim"] * 3 + ["rhigh", "rppd", "sg13_lv_nmos"]
    deck = model_params.device_deck(Path("header.spice"), kinds, 0.35, 1.2)
    assert deck.count(" rppd ") == 1 and deck.count(" cap_cmim ") == 3
    assert deck.count(" sg13_lv_nmos ") == 2          # on and off
    assert "ac lin 1 2e+06 2e+06" in deck and "ac lin 1 4e+06 4e+06" in deck


def test_block_deck_drives_each_summer_input_alone():
    deck = model_params.block_deck(Path("h.spice"), Path("n.spice"), Path("f.spice"))
    for branch in model_params.BRANCHES:
        assert f"alter @vs_{branch}[acmag] = 1" in deck
        assert f'echo "weight_{branch}_a = ' in deck
    for copy in ("device_up", "device_down", "source_up", "source_down"):
        assert f"ormira_follower_{copy}" in deck
    assert deck.count("noise v(") == 4


def test_a_netlist_without_the_third_stage_fails():
    cells = bound.read_netlist(CELLS)
    with pytest.raises(bound.NetlistError):
        bound.filter_stages(cells["ormira_ppf"], 3)

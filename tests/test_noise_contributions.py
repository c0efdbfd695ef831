import math
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import netlist  # noqa: E402
import noise_contributions  # noqa: E402

# Contributions typed into noise_known/noise_a.txt, referred to the input with
# its gain of 2; noise_b.txt holds the same output noise with a gain of 4.
KNOWN_A = {
    "PPF stage 1": 10.0, "PPF stage 2": 6.0, "PPF stage 3": 4.0, "PPF switches": 1.0,
    "keep resistors": 0.5, "summer Rdc": 5.0, "OTA input pair": 10.0, "OTA loads": 2.5,
    "followers": 4.0, "sources": 3.0, "output load": 1.0, "the rest": math.sqrt(54) / 2,
    "total": 18.0,
}


def run_folder(tmp_path, replace=None, remove=None):
    folder = tmp_path / "run"
    shutil.copytree(CASES / "noise_known", folder)
    for name, case in (replace or {}).items():
        shutil.copy(CASES / case, folder / name)
    if remove:
        (folder / remove).unlink()
    return folder


def figures(text):
    found = {}
    for line in text.splitlines():
        if not line.startswith("#"):
            name, value = line.split("=")
            found[name.strip()] = float(value)
    return found


# KNOWN ANSWER
def test_contributors_known_answer(tmp_path):
    folder = run_folder(tmp_path)
    cells = netlist.read_deck(folder)
    table_a, resistors, refusals = noise_contributions.measure_range(folder, cells, "a")
    assert refusals == []
    assert table_a == pytest.approx(KNOWN_A, rel=1e-9)
    table_b, _, _ = noise_contributions.measure_range(folder, cells, "b")
    assert table_b == pytest.approx({k: v / 2 for k, v in KNOWN_A.items()}, rel=1e-9)

    # the split stage-2 branch counts once per segment, both in stage 2
    assert resistors["x9"] == (2, pytest.approx(1.8))
    assert resistors["x10"] == (2, pytest.approx(2.4))
    assert resistors["x2"] == (3, pytest.approx(2.0))


def test_figures_are_printed(tmp_path, capsys):
    assert noise_contributions.main([str(run_folder(tmp_path))]) == 0
    assert figures(capsys.readouterr().out) == pytest.approx({"vn_a_nv": 18.0, "vn_b_nv": 9.0})


# CLASSIFICATION BY NETS
def test_schematic_core_by_nets():
    cells = netlist.read_deck(ROOT / "cells" / "ormira_ppf.spice", title=False)
    groups, stage_of = noise_contributions.classify_ppf(cells["ormira_ppf"])
    for branch in ("ip", "in", "qp", "qn"):
        for stage in (1, 2, 3):
            assert groups[f"xr{stage}{branch}"] == f"PPF stage {stage}"
            assert groups[f"xs{stage}{branch}"] == "PPF switches"
            assert groups[f"xs{stage}{branch}_keep"] == "keep resistors"
            assert groups[f"xc{stage}{branch}_f0"] == "the rest"
    assert groups["xdrvn"] == groups["xdrvp"] == "the rest"
    assert len(stage_of) == 12


def test_broken_ladder_is_refused():
    path = ROOT / "cells" / "ormira_ppf.spice"
    core = netlist.read_deck(path, title=False)["ormira_ppf"]
    core.devices = [d for d in core.devices if d.name != "xr3ip"]
    with pytest.raises(noise_contributions.NoiseError, match="output oip"):
        noise_contributions.classify_ppf(core)

    core = netlist.read_deck(path, title=False)["ormira_ppf"]
    core.devices.append(netlist.Device("xbridge", ["ip", "s2qp", "vss"], "rppd", {}, 0))
    with pytest.raises(noise_contributions.NoiseError, match="a node of stage 1"):
        noise_contributions.classify_ppf(core)


# REFUSALS
def test_silent_rppd_prints_no_figure(tmp_path, capsys):
    folder = run_folder(tmp_path, replace={"noise_a.txt": "noise_silent_a.txt"})
    assert noise_contributions.main([str(folder)]) == 0
    out = capsys.readouterr().out
    assert "vn_a_nv" not in figures(out)
    assert "x12 make no noise" in out


STATE = {"bench_vdd": 1.2, "bench_ready": 1.2, "bench_pd": 0.0, "bench_rst": 0.0, "bench_cm": 0.45}


@pytest.mark.parametrize("change, reason", [
    ({"bench_ready": 0.9}, "ready low"),
    ({"bench_pd": 0.2}, "powered down"),
    ({"bench_rst": 0.2}, "reset closed"),
    ({"bench_cm": 0.56}, "common mode"),
    ({"bench_cm": 0.34}, "common mode"),
])
def test_operating_state_refusals(change, reason):
    assert noise_contributions.check_state(STATE) == []
    problems = noise_contributions.check_state({**STATE, **change})
    assert len(problems) == 1 and reason in problems[0]


# BAD INPUTS
@pytest.mark.parametrize("replace, remove", [
    ({}, "noise_b.txt"),
    ({}, "cells.spice"),
    ({"noise_a.txt": "noise_truncated_a.txt"}, None),
    ({"noise_a.txt": "noise_badnumber_a.txt"}, None),
    ({"noise_a.txt": "noise_known/noise_b.txt"}, None),
])
def test_bad_input_fails(tmp_path, capsys, replace, remove):
    folder = run_folder(tmp_path, replace=replace, remove=remove)
    assert noise_contributions.main([str(folder)]) == 1
    assert figures(capsys.readouterr().out) == {}


def test_an_extracted_summer_sorts_by_nets():
    # Devices renumbered as extraction writes them: only the nets say what each one is
    text = """.subckt ormira_summer inp_i inp_q inn_i inn_q aop aon outp outn vocm isum ready pd vdd vss
X0 outn sump vss rhigh l=0.62842m w=0.5u
X1 sumn outp vss rhigh l=0.62842m w=0.5u
X2 d1p sump tail tail sg13_lv_pmos w=150u l=0.3u
X3 d1n sumn tail tail sg13_lv_pmos w=150u l=0.3u
X4 d1p mid vss vss sg13_lv_nmos w=30u l=1.5u
X5 vss mid d1n vss sg13_lv_nmos w=30u l=1.5u
X6 d1p mid vss rhigh l=66u w=0.5u
X7 aop d1p vss vss sg13_lv_nmos w=20u l=1.5u
X8 rsp cms vss rhigh l=50u w=0.5u
.ends ormira_summer
"""
    groups = noise_contributions.classify_summer(netlist.read_netlist(text)["ormira_summer"])
    assert groups == {"x0": "summer Rdc", "x1": "summer Rdc", "x2": "OTA input pair", "x3": "OTA input pair",
                      "x4": "OTA loads", "x5": "OTA loads"}

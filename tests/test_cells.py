from pathlib import Path

import pytest

CELLS = Path(__file__).resolve().parents[1] / "cells"
KIT_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rhigh", "cap_cmim", "cparasitic", "dantenna"}
OWN_CELLS = {"ormira_follower", "ormira_ppf", "ormira_summer", "ormira_bias", "ormira_side"}
MOS = {"sg13_lv_nmos", "sg13_lv_pmos"}


def devices(path):
    """(name, model, parameters) of every instance line of a netlist file."""
    result = []
    for line in path.read_text().splitlines():
        line = line.split("$")[0].strip()
        if not line or line.startswith("*") or line.startswith("."):
            continue
        fields = line.split()
        positional = [field for field in fields if "=" not in field]
        parameters = dict(field.split("=", 1) for field in fields if "=" in field)
        result.append((fields[0].lower(), positional[-1], parameters))
    return result


FILES = sorted(CELLS.glob("*.spice"))


def test_every_block_file_is_there():
    names = {path.stem for path in FILES}
    assert OWN_CELLS | {"ormira"} <= names


@pytest.mark.parametrize("path", FILES, ids=lambda path: path.stem)
def test_only_kit_devices_and_own_cells(path):
    for name, model, _ in devices(path):
        assert name.startswith("x"), f"{path.name}: {name} is a simulator primitive, not a kit device"
        assert model in KIT_DEVICES | OWN_CELLS, f"{path.name}: {name} uses {model}"


@pytest.mark.parametrize("path", FILES, ids=lambda path: path.stem)
def test_mos_have_junctions_and_no_multiplier(path):
    for name, model, parameters in devices(path):
        assert "m" not in parameters, f"{path.name}: {name} has m="
        if model in MOS:
            missing = {"as", "ad", "ps", "pd"} - set(parameters)
            assert not missing, f"{path.name}: {name} lacks {sorted(missing)}"


def test_top_has_four_separate_followers():
    followers = [name for name, model, _ in devices(CELLS / "ormira.spice") if model == "ormira_follower"]
    assert len(followers) == 4


def test_a_primitive_is_caught(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt bad a b\nr1 a b 1k\n.ends bad\n")
    with pytest.raises(AssertionError):
        test_only_kit_devices_and_own_cells(bad)

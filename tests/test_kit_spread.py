import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import kit_spread  # noqa: E402
import netlist  # noqa: E402


def test_quiet_parts_lose_their_mismatch():
    text = kit_spread.follower_copy(["xcs", "xsw"])
    cell = netlist.read_netlist(text)["fol_xcs_xsw"]
    quiet = {d.name: d.params.get("mm_ok") for d in cell.devices if d.model.startswith("sg13")}
    assert quiet == {"xsw": "0", "xsf": None, "xcs": "0"}


def test_every_part_varies_in_the_whole_follower():
    cell = netlist.read_netlist(kit_spread.follower_copy([]))["fol_all"]
    assert all("mm_ok" not in d.params for d in cell.devices)


def test_stage_one_parts_come_from_the_cell():
    resistor, capacitor, switch = kit_spread.stage_one_parts()
    assert (resistor.model, capacitor.model, switch.model) == ("rppd", "cap_cmim", "sg13_lv_nmos")

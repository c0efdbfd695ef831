import sys
import tempfile
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import kit_lvs  # noqa: E402

TAPS = {"ptap1": (1.0, 4.0), "ntap1": (2.0, 6.0)}


def schematic(text, taps=TAPS, dummies=()):
    path = Path(tempfile.mkdtemp()) / "core.spice"
    path.write_text(text)
    ports, body = kit_lvs.read_subckt(path, "core")
    return kit_lvs.kit_schematic("core", ports, body, taps, list(dummies))


CORE = """.subckt core a b vdd vss
xr1 a m vss rppd w=2u l=77u $ straight
xk1 m b vss rhigh w=0.5u l=30.3u b=19
xc1 m a cap_cmim w=43.9u l=43.9u
xs1 m g b vss sg13_lv_nmos w=10u l=0.13u as=3.4p
xp1 g b vdd vdd sg13_lv_pmos w=2u l=0.13u
xw1 m vss cparasitic c=20f
.ends core
"""


# CONVENTIONS OF THE KIT DECK
def test_bulks_move_to_the_substrate_behind_one_tie():
    text = schematic(CORE)
    assert "Ms1 m g b sub sg13_lv_nmos W=10u L=0.13u" in text
    assert "Mp1 g b vdd well_vdd sg13_lv_pmos W=2u L=0.13u" in text
    assert "Rptap1_vss vss sub ptap1 A=1p P=4u" in text
    assert "Rntap1_vdd vdd well_vdd ntap1 A=2p P=6u" in text


def test_resistor_lengths_follow_the_deck():
    text = schematic(CORE)
    # straight: drawn length, no poly space; bent rhigh: the deck's 31.425 um for 30.3 um stripes
    assert "Rr1 a m sub rppd w=2u l=77u ps=0 b=0" in text
    assert "Rk1 m b sub rhigh w=0.5u l=31.425u ps=0.18u b=19" in text


def test_capacitor_keeps_its_plate_order_and_wire_loads_go():
    text = schematic(CORE)
    assert "Cc1 m a cap_cmim w=43.9u l=43.9u" in text
    assert "cparasitic" not in text


def test_unknown_bend_unknown_model_and_missing_tie_fail():
    with pytest.raises(kit_lvs.KitLvsError):
        schematic(CORE.replace("b=19", "b=7"))
    with pytest.raises(kit_lvs.KitLvsError):
        schematic(CORE.replace("cap_cmim", "cap_nokit"))
    with pytest.raises(kit_lvs.KitLvsError):
        schematic(CORE, taps={"ntap1": (2.0, 6.0)})
    with pytest.raises(kit_lvs.KitLvsError):
        schematic(CORE.replace("xr1 a m vss", "xr1 a m vdd"))


def test_missing_cell_and_garbled_value_fail():
    with pytest.raises(kit_lvs.KitLvsError):
        schematic(CORE.replace(".subckt core", ".subckt other"))
    with pytest.raises(kit_lvs.KitLvsError):
        kit_lvs.value("2uu")
    assert kit_lvs.value("30.3u") == pytest.approx(30.3e-6)

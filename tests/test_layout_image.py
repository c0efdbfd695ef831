import math
import os
import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import layout_image  # noqa: E402
from netlist import NetlistError  # noqa: E402

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
NEEDS_NGSPICE = pytest.mark.skipif(shutil.which("ngspice") is None,
                                   reason="never skipped in CI, which installs ngspice")


def extracted_style(tmp_path, extra):
    """The schematic core with wiring capacitances added as extraction writes them."""
    schematic = (ROOT / "cells" / "ormira_ppf.spice").read_text()
    wiring = "".join(f"Cw{index} {a} {b} {value}\n" for index, (a, b, value) in enumerate(extra))
    text = re.sub(r"^\.ends ormira_ppf", wiring + ".ends ormira_ppf", schematic, flags=re.MULTILINE)
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return path


def header(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text("".join(f".lib {MODELS}/{name}.lib {section}\n" for name, section in
                            (("cornerMOSlv", "mos_tt"), ("cornerRES", "res_typ"), ("cornerCAP", "cap_typ"))))
    return path


def image_db(tmp_path, extra):
    # signoff's run folder has this .spiceinit; the test makes its own
    (tmp_path / "run").mkdir(parents=True)
    init = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {MODELS.parent}/osdi/{name}.osdi"
                                                         for name in ("psp103", "r3_cmc")]
    (tmp_path / "run" / ".spiceinit").write_text("\n".join(init) + "\n")
    lines = layout_image.run(header(tmp_path), extracted_style(tmp_path, extra), tmp_path / "run", 1.2)
    return float(next(line for line in lines if line.startswith("image_db")).split("=")[1])


# ROTATION
def test_branch_nets_rotate_by_name():
    assert [layout_image.rotate_named(n) for n in ("ip", "s1qp", "s2in_m", "oqn", "vss", "range_a")] == \
        ["qp", "s1in", "s2qn_m", "oip", None, None]


def test_a_floating_body_follows_its_neighbours():
    capacitors = [("body1", "s1ip", 1e-15), ("body1", "s1ip_m", 1e-15),
                  ("body2", "s1qp", 1e-15), ("body2", "s1qp_m", 1e-15),
                  ("body3", "s1in", 1e-15), ("body3", "s1in_m", 1e-15),
                  ("body4", "s1qn", 1e-15), ("body4", "s1qn_m", 1e-15),
                  ("dummy", "vss", 1e-15)]
    image = layout_image.rotation_map(capacitors, {"vss"})
    assert [image[n] for n in ("body1", "body2", "body3", "body4", "dummy")] == \
        ["body2", "body3", "body4", "body1", "dummy"]


def test_averaging_spreads_one_capacitance_over_four_branches():
    capacitors = [("s1ip", "vss", 4e-15)]
    spread, kept = layout_image.averaged(capacitors, layout_image.rotation_map(capacitors, {"vss"}))
    assert kept == 0
    assert sorted(spread) == [(net, "vss", 1e-15) for net in ("s1in", "s1ip", "s1qn", "s1qp")]


def test_a_capacitance_with_no_counterpart_stays_whole():
    capacitors = [("s1ip", "body", 1e-15), ("body", "s1qp_m", 1e-15)]
    spread, kept = layout_image.averaged(capacitors, layout_image.rotation_map(capacitors, {"vss"}))
    assert kept == 2
    assert sorted(spread) == sorted(capacitors)


def test_a_schematic_without_capacitances_is_refused():
    with pytest.raises(NetlistError, match="not an extracted netlist"):
        layout_image.rotated_cell((ROOT / "cells" / "ormira_ppf.spice").read_text())


# KNOWN ASYMMETRY
@NEEDS_NGSPICE
def test_symmetric_wiring_leaves_no_layout_image(tmp_path):
    extra = [(f"s1{b}", "vss", "20f") for b in ("ip", "qp", "in", "qn")]
    assert image_db(tmp_path, extra) > 140


@NEEDS_NGSPICE
def test_the_layout_image_follows_a_known_asymmetry(tmp_path):
    # One stage-1 node with 10 fF more than the others, then 20 fF: the image doubles.
    symmetric = [(f"s1{b}", "vss", "20f") for b in ("ip", "qp", "in", "qn")]
    single = image_db(tmp_path / "single", symmetric + [("s1ip", "vss", "10f")])
    double = image_db(tmp_path / "double", symmetric + [("s1ip", "vss", "20f")])
    assert 60 < single < 110
    assert single - double == pytest.approx(20 * math.log10(2), abs=0.1)

import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import layout_rules  # noqa: E402


def draw(path, boxes, name="top"):
    library = gdstk.Library()
    cell = library.new_cell(name)
    for layer, x0, y0, x1, y1 in boxes:
        number, datatype = layout_rules.LAYERS.get(layer, layer)
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    library.write_gds(str(path))
    return path


def nmos_area(x0, y0, x1, y1):
    return [("Activ", x0, y0, x1, y1)]


def tie(x0, y0, x1, y1):
    return [("Activ", x0, y0, x1, y1), ("pSD", x0, y0, x1, y1)]


def measure(tmp_path, boxes):
    return layout_rules.measure(draw(tmp_path / "case.gds", boxes))


def lu_b(tmp_path, boxes):
    # A wide Metal1 line far away keeps the wide-line part measurable
    return measure(tmp_path, boxes + [("Metal1", 500, 0, 501, 5)])[0]


def margin(tmp_path, boxes):
    # An N+ square with a tie beside it keeps the LU.b part measurable
    return measure(tmp_path, boxes + nmos_area(-500, 0, -499, 1) + tie(-498, 0, -497, 1))[1]


def run_script(*paths):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "layout_rules.py"), *map(str, paths)],
                          capture_output=True, text=True, cwd=ROOT)


def figures(result):
    return [line for line in result.stdout.splitlines() if not line.startswith("#")]


# LU.B
@pytest.mark.parametrize("gap, expected", [(17.99, 19.99), (18.01, 20.01)])
def test_lu_b_straight(tmp_path, gap, expected):
    # N+ spans x 0 to 2, so its far edge is 2 + gap from the tie
    boxes = nmos_area(0, 0, 2, 2) + tie(2 + gap, 0, 3 + gap, 2)
    assert lu_b(tmp_path, boxes) == pytest.approx(expected, abs=0.002)


@pytest.mark.parametrize("scale, expected", [(0.9995, 19.99), (1.0005, 20.01)])
def test_lu_b_is_euclidean(tmp_path, scale, expected):
    # Tie corner at (12, 16) times scale from the N+ corner at the origin: 20 times scale.
    # A Manhattan distance would read 28, a square one 16.
    x, y = 12 * scale, 16 * scale
    boxes = nmos_area(0, 0, 1, 1) + tie(x, y, x + 1, y + 1)
    assert lu_b(tmp_path, boxes) == pytest.approx(expected, abs=0.002)


@pytest.mark.parametrize("side, expected", [(39.98, 19.99), (40.02, 20.01)])
def test_lu_b_farthest_point_inside(tmp_path, side, expected):
    # A tie ring all round: every N+ corner touches a tie, the centre is side / 2 away
    boxes = nmos_area(0, 0, side, side)
    boxes += tie(-1, -1, side + 1, 0) + tie(-1, side, side + 1, side + 1)
    boxes += tie(-1, 0, 0, side) + tie(side, 0, side + 1, side)
    assert lu_b(tmp_path, boxes) == pytest.approx(expected, abs=0.002)


@pytest.mark.parametrize("order", [1, -1])
def test_lu_b_worst_region_either_order(tmp_path, order):
    # Tie at x 0 to 1: the near N+ reaches 11 away, the far one 16
    regions = [nmos_area(11, 0, 12, 1), nmos_area(-16, 0, -15, 1)][::order]
    boxes = tie(0, 0, 1, 1) + regions[0] + regions[1]
    assert lu_b(tmp_path, boxes) == pytest.approx(16.0, abs=0.002)


@pytest.mark.parametrize("order", [1, -1])
def test_lu_b_nearest_tie_counts(tmp_path, order):
    # N+ at x 0 to 1, ties from x 6 and to x -30: its x = 0 edge is 6 from the nearer one
    ties = [tie(6, 0, 7, 1), tie(-31, 0, -30, 1)][::order]
    assert lu_b(tmp_path, nmos_area(0, 0, 1, 1) + ties[0] + ties[1]) == pytest.approx(6.0, abs=0.002)


def test_lu_b_ignores_nwell(tmp_path):
    # Inside NWell: an n tap far away is no N+ area, and p+ active 1 um away is no substrate tie
    boxes = nmos_area(0, 0, 1, 1) + tie(15, 0, 16, 1)
    boxes += [("NWell", -3, -1, -1.5, 2)] + tie(-2.5, 0, -2, 1)
    boxes += [("NWell", 99, -1, 102, 2)] + nmos_area(100, 0, 101, 1)
    assert lu_b(tmp_path, boxes) == pytest.approx(15.0, abs=0.002)


def test_lu_b_ignores_nsd_block(tmp_path):
    boxes = nmos_area(0, 0, 1, 1) + tie(5, 0, 6, 1) + nmos_area(60, 0, 61, 1)
    boxes += [("nSD.block", 59, -1, 62, 2)]
    assert lu_b(tmp_path, boxes) == pytest.approx(5.0, abs=0.002)


def test_lu_b_follows_hierarchy(tmp_path):
    # One N+ square placed twice: 3 and 25 um from the tie once flattened
    library = gdstk.Library()
    device = library.new_cell("device")
    device.add(gdstk.rectangle((0, 0), (1, 1), layer=1))
    top = library.new_cell("top")
    top.add(gdstk.Reference(device, (-3, 0)), gdstk.Reference(device, (25, 0)))
    for layer, x0, y0, x1, y1 in tie(0, 0, 1, 1) + [("Metal1", 500, 0, 501, 5)]:
        top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layout_rules.LAYERS[layer][0]))
    path = tmp_path / "hierarchy.gds"
    library.write_gds(str(path))
    assert layout_rules.measure(path)[0] == pytest.approx(25.0, abs=0.002)


def test_lu_b_needs_nplus(tmp_path):
    with pytest.raises(layout_rules.RulesError, match="no N. active"):
        lu_b(tmp_path, tie(0, 0, 1, 1))


def test_lu_b_needs_tie(tmp_path):
    with pytest.raises(layout_rules.RulesError, match="no substrate tie"):
        lu_b(tmp_path, nmos_area(0, 0, 1, 1))


# WIDE-LINE SPACING
def pair(layer, width, space, run, length=None):
    # A wide line of the given width, and a 0.2 um line beside it over the given run
    length = run if length is None else length
    return [(layer, 0, 0, width, length), (layer, width + space, 0, width + space + 0.2, run)]


@pytest.mark.parametrize("space, expected", [(0.23, 0.01), (0.21, -0.01)])
def test_metal1_space(tmp_path, space, expected):
    assert margin(tmp_path, pair("Metal1", 0.5, space, 5)) == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("width, expected", [(0.31, -0.01), (0.30, 0.5)])
def test_metal1_width_threshold(tmp_path, width, expected):
    # A Metal2 pair with 0.5 margin stands in when the Metal1 line is not wide
    boxes = pair("Metal1", width, 0.21, 5) + [(layer, 50 + x0, y0, 50 + x1, y1)
                                              for layer, x0, y0, x1, y1 in pair("Metal2", 1, 0.74, 5)]
    assert margin(tmp_path, boxes) == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("run, expected", [(1.01, -0.01), (0.99, 10.0)])
def test_run_threshold(tmp_path, run, expected):
    # Below the run no pair is measured, so the margin reads the search cap
    assert margin(tmp_path, pair("Metal1", 0.5, 0.21, run, length=5)) == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("layer", ["Metal2", "Metal3", "Metal4", "Metal5"])
@pytest.mark.parametrize("space, expected", [(0.25, 0.01), (0.23, -0.01)])
def test_upper_metal_space(tmp_path, layer, space, expected):
    assert margin(tmp_path, pair(layer, 0.4, space, 5)) == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("layer, expected", [("Metal1", 0.01), ("Metal2", 10.0)])
def test_layer_width_threshold(tmp_path, layer, expected):
    # 0.35 um is wide on Metal1 (rule 0.22) but not on Metal2; the Metal5 line alone gives the cap
    boxes = pair(layer, 0.35, 0.23, 5) + [("Metal5", 50, 0, 51, 5)]
    assert margin(tmp_path, boxes) == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("width, run, expected", [
    (10.01, 10.01, 0.01),    # both pass 10: 0.61 against 0.6
    (10.0, 10.01, 0.37),     # not wider than 10: 0.61 against 0.24
    (10.01, 9.99, 0.37),     # run not above 10: 0.61 against 0.24
])
def test_ten_micron_rule(tmp_path, width, run, expected):
    assert margin(tmp_path, pair("Metal4", width, 0.61, run, length=20)) == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("space, expected", [(0.25, 0.01), (0.23, -0.01)])
def test_two_wide_lines(tmp_path, space, expected):
    boxes = [("Metal2", 0, 0, 1, 5), ("Metal2", 1 + space, 0, 2 + space, 5)]
    assert margin(tmp_path, boxes) == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("gap, expected", [(0.61, 0.01), (0.59, -0.01)])
def test_plate_in_plane_hole(tmp_path, gap, expected):
    # A 20 um Metal5 plate in a hole of a Metal5 plane, gap all round
    plate = [("Metal5", 0, 0, 20, 20)]
    plane = [("Metal5", -30, -30, 50, -gap), ("Metal5", -30, 20 + gap, 50, 50),
             ("Metal5", -30, -gap, -gap, 20 + gap), ("Metal5", 20 + gap, -gap, 50, 20 + gap)]
    assert margin(tmp_path, plate + plane) == pytest.approx(expected, abs=1e-6)


def test_ten_micron_rule_broken(tmp_path):
    assert margin(tmp_path, pair("Metal1", 10.01, 0.59, 10.01)) == pytest.approx(-0.01, abs=1e-6)


@pytest.mark.parametrize("width, run, expected", [
    (5.01, 50.01, 0.01),
    (5.01, 49.99, 10.0),
])
def test_topmetal2_space(tmp_path, width, run, expected):
    # A 5.01 um gap: the search cap stands when the run is too short
    assert margin(tmp_path, pair("TopMetal2", width, 5.01, run, length=60)) == pytest.approx(expected, abs=1e-6)


def test_topmetal2_space_broken(tmp_path):
    assert margin(tmp_path, pair("TopMetal2", 5.01, 4.99, 50.01)) == pytest.approx(-0.01, abs=1e-6)


def test_topmetal2_width_threshold(tmp_path):
    with pytest.raises(layout_rules.RulesError, match="no wide line"):
        margin(tmp_path, pair("TopMetal2", 5.0, 4.99, 50.01))


def test_other_layers_ignored(tmp_path):
    # TopMetal1 (126/0) has no wide-line rule here, however close its lines are
    boxes = pair("Metal1", 0.5, 0.27, 5) + [((126, 0), 100, 0, 120, 20), ((126, 0), 120.1, 0, 140, 20)]
    assert margin(tmp_path, boxes) == pytest.approx(0.05, abs=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_pair_either_order(tmp_path, order):
    # Metal1 pair at 0.27 (margin 0.05), Metal3 pair at 0.26 (margin 0.02)
    first = pair("Metal1", 0.5, 0.27, 5)
    second = [(layer, x0, 20 + y0, x1, 20 + y1) for layer, x0, y0, x1, y1 in pair("Metal3", 0.5, 0.26, 5)]
    boxes = (first + second) if order == 1 else (second + first)
    assert margin(tmp_path, boxes) == pytest.approx(0.02, abs=1e-6)


def test_needs_wide_line(tmp_path):
    with pytest.raises(layout_rules.RulesError, match="no wide line"):
        margin(tmp_path, pair("Metal1", 0.3, 0.18, 5))


# FILES AND OUTPUT
def test_prints_both_figures(tmp_path):
    path = draw(tmp_path / "good.gds", nmos_area(0, 0, 2, 2) + tie(19.99, 0, 21, 2) + pair("Metal2", 0.4, 0.25, 5))
    result = run_script(path)
    assert result.returncode == 0, result.stderr
    assert figures(result) == ["lu_b_um = 19.990", "wide_space_margin_um = 0.010"]


def test_prints_the_worst_of_every_layout(tmp_path):
    # the first block has the farther tie, the second the tighter wide-line spacing
    far = draw(tmp_path / "far.gds", nmos_area(0, 0, 2, 2) + tie(15, 0, 16, 2) + pair("Metal2", 0.4, 0.3, 5))
    tight = draw(tmp_path / "tight.gds", nmos_area(0, 0, 2, 2) + tie(5, 0, 6, 2) + pair("Metal2", 0.4, 0.25, 5))
    result = run_script(far, tight)
    assert result.returncode == 0, result.stderr
    assert figures(result) == ["lu_b_um = 15.000", "wide_space_margin_um = 0.010"]
    assert len(result.stdout.splitlines()) == 4


def test_one_missing_layout_of_several_fails(tmp_path):
    good = draw(tmp_path / "good.gds", nmos_area(0, 0, 2, 2) + tie(5, 0, 6, 2) + pair("Metal2", 0.4, 0.25, 5))
    result = run_script(good, tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "no such GDS" in result.stderr and figures(result) == []


def test_missing_gds_fails(tmp_path):
    result = run_script(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "no such GDS" in result.stderr and result.stdout == ""


def test_garbled_gds_fails(tmp_path):
    good = draw(tmp_path / "good.gds", nmos_area(0, 0, 2, 2) + tie(5, 0, 6, 2) + pair("Metal2", 0.4, 0.25, 5))
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(good.read_bytes()[:200] + b"\x7f" * 64)
    result = run_script(garbled)
    assert result.returncode != 0
    assert "unreadable GDS" in result.stderr and result.stdout == ""


def test_text_file_fails(tmp_path):
    text = tmp_path / "text.gds"
    text.write_text("not a layout\n")
    result = run_script(text)
    assert result.returncode != 0 and result.stdout == ""


def test_no_top_cell_fails(tmp_path):
    path = tmp_path / "empty.gds"
    gdstk.Library().write_gds(str(path))
    with pytest.raises(layout_rules.RulesError, match="no top cell"):
        layout_rules.measure(path)


def test_two_top_cells_fail(tmp_path):
    library = gdstk.Library()
    library.new_cell("one").add(gdstk.rectangle((0, 0), (1, 1), layer=1))
    library.new_cell("two").add(gdstk.rectangle((0, 0), (1, 1), layer=8))
    path = tmp_path / "two.gds"
    library.write_gds(str(path))
    with pytest.raises(layout_rules.RulesError, match="several top cells"):
        layout_rules.measure(path)

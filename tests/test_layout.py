import os
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

LAYOUT = Path(__file__).resolve().parents[1] / "layout"
sys.path.insert(0, str(LAYOUT))

import kit  # noqa: E402
BLOCKS = ["ormira_ppf", "ormira_follower", "ormira_summer", "ormira_bias", "ormira_side", "ormira"]


def run(block, arguments, environment=None):
    return subprocess.run([sys.executable, str(LAYOUT / f"{block}.py"), *arguments], capture_output=True,
                          text=True, env=environment, timeout=60)


@pytest.mark.parametrize("block", BLOCKS)
@pytest.mark.parametrize("names", [[], ["block.txt"], ["a.gds", "b.gds"]])
def test_wrong_arguments_fail(block, names, tmp_path):
    result = run(block, [str(tmp_path / name) for name in names])
    assert result.returncode != 0
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("block", BLOCKS)
def test_missing_kit_fails(block, tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = run(block, [str(tmp_path / "block.gds")], environment)
    assert result.returncode != 0
    assert "PDK_ROOT" in result.stderr
    assert not (tmp_path / "block.gds").exists()


def no_fill_area(cell, layer):
    return sum(polygon.area() for polygon in cell.get_polygons(layer=layer[0], datatype=kit.NO_FILL))


def test_no_fill_is_cut_back_around_its_own_layer():
    # Drawing shapes needs no kit library, so the block skips its constructor
    block = kit.Block.__new__(kit.Block)
    block.top = gdstk.Cell("case")
    block.hwire(kit.METAL2, 0.0, 10.0, 0.0, 0.5)
    via = gdstk.Cell("via")
    via.add(gdstk.rectangle((-0.5, -0.5), (0.5, 0.5), layer=kit.METAL1[0]))
    block.place(via, 5.0, 0.0)
    block.no_fill(-5.0, -5.0, 15.0, 5.0)
    block.cut_no_fill()

    halo = kit.FILL_HALO
    assert no_fill_area(block.top, kit.METAL2) == pytest.approx(200.0 - (10.0 + 2 * halo) * (0.5 + 2 * halo))
    assert no_fill_area(block.top, kit.METAL1) == pytest.approx(200.0 - (1.0 + 2 * halo) ** 2)
    assert no_fill_area(block.top, kit.METAL3) == pytest.approx(200.0)
    wire = block.top.get_polygons(layer=kit.METAL2[0], datatype=0)
    near = gdstk.offset(wire, halo - 0.01)
    assert not gdstk.boolean(block.top.get_polygons(layer=kit.METAL2[0], datatype=kit.NO_FILL), near, "and")

import os
import subprocess
import sys
from pathlib import Path

import pytest

LAYOUT = Path(__file__).resolve().parents[1] / "layout"
BLOCKS = ["ormira_ppf", "ormira_follower", "ormira_summer", "ormira_bias", "ormira_side"]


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

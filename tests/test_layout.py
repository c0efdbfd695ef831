import os
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "ormira_ppf.py"


def run(arguments, environment=None):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True,
                          env=environment, timeout=60)


@pytest.mark.parametrize("names", [[], ["core.txt"], ["a.gds", "b.gds"]])
def test_wrong_arguments_fail(names, tmp_path):
    result = run([str(tmp_path / name) for name in names])
    assert result.returncode != 0
    assert not list(tmp_path.iterdir())


def test_missing_kit_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = run([str(tmp_path / "core.gds")], environment)
    assert result.returncode != 0
    assert "PDK_ROOT" in result.stderr
    assert not (tmp_path / "core.gds").exists()

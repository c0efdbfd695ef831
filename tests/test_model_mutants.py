import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MUTANTS = sorted((ROOT / "tests" / "faults").glob("model_*.patch"))


def copy_project(target):
    shutil.copytree(ROOT / "model", target / "model", ignore=shutil.ignore_patterns("__pycache__"))
    (target / "tests").mkdir()
    for name in ("test_model.py", "conftest.py"):
        shutil.copy(ROOT / "tests" / name, target / "tests")


def run_tests(folder):
    return subprocess.run([sys.executable, "-m", "pytest", "-q", "-x", "-p", "no:cacheprovider",
                           "tests/test_model.py"], cwd=folder, capture_output=True, text=True)


def test_the_copy_passes(tmp_path):
    copy_project(tmp_path)
    result = run_tests(tmp_path)
    assert result.returncode == 0, result.stdout[-2000:]


def test_there_are_mutants():
    assert len(MUTANTS) >= 4


@pytest.mark.parametrize("mutant", MUTANTS, ids=lambda p: p.stem)
def test_each_mutant_fails_the_model_tests(tmp_path, mutant):
    copy_project(tmp_path)
    assert mutant.read_text().lower().startswith("deliberate test bug")
    subprocess.run(["patch", "-p1", "-s", "-i", str(mutant)], cwd=tmp_path, check=True)
    result = run_tests(tmp_path)
    assert result.returncode == 1, result.stdout[-2000:]

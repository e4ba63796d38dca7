"""Planted bugs in the model and the trim procedure."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"

# Each planted bug, with the tests that must catch it.
PLANTED = {
    "fit_factor_two.patch": ["tests/test_trim_model.py"],
    "dac_sign_reversed.patch": ["tests/test_model.py", "tests/test_trim_model.py"],
    "tie_to_higher_code.patch": ["tests/test_trim.py", "tests/test_trim_model.py"],
    "tie_to_lower_code.patch": ["tests/test_trim.py", "tests/test_trim_model.py"],
    "scan_truncated.patch": ["tests/test_trim_model.py"],
}


def copy_project(folder):
    """The package and its tests, without built files."""
    ignore = shutil.ignore_patterns("__pycache__", "*.egg-info", ".pytest_cache")
    shutil.copytree(ROOT / "kosa_pulse", folder / "kosa_pulse", ignore=ignore)
    shutil.copytree(ROOT / "tests", folder / "tests", ignore=ignore)


def run_tests(folder, tests):
    environment = dict(os.environ, PYTHONPATH=str(folder))
    command = [sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", *tests]
    return subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True)


@pytest.mark.parametrize("name", sorted(PLANTED))
def test_planted_bug_is_caught(name, tmp_path):
    patch = FAULTS / name
    assert patch.read_text().lower().startswith("deliberate test bug")
    copy_project(tmp_path)

    # Apply the bug to the copy alone.
    applied = subprocess.run(
        ["patch", "-p1", "--no-backup-if-mismatch", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True
    )
    assert applied.returncode == 0, f"{name} does not apply: {applied.stdout}{applied.stderr}"

    # Check that the copy is the one under test, then run the tests that must catch the bug.
    probe = run_tests(tmp_path, ["--co", PLANTED[name][0]])
    assert probe.returncode == 0, probe.stdout + probe.stderr
    result = run_tests(tmp_path, PLANTED[name])
    summary = result.stdout.strip().splitlines()[-1] if result.stdout.strip() else result.stderr
    print(f"{name}: {summary}")
    assert result.returncode == 1, f"{name} was not caught (exit {result.returncode}): {summary}"
    assert " failed" in summary


def test_copy_imports_its_own_package(tmp_path):
    copy_project(tmp_path)
    result = subprocess.run(
        [sys.executable, "-c", "import kosa_pulse; print(kosa_pulse.__file__)"],
        cwd=tmp_path,
        env=dict(os.environ, PYTHONPATH=str(tmp_path)),
        capture_output=True,
        text=True,
    )
    assert result.returncode == 0, result.stderr
    assert Path(result.stdout.strip()).resolve().is_relative_to(tmp_path.resolve())

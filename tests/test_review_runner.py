import os
import subprocess

import pytest


def run(root, tmp_path, *arguments, pdk=True):
    environment = {**os.environ, "REVIEW_RUNS": str(tmp_path)}
    if not pdk:
        environment.pop("PDK_ROOT", None)
    return subprocess.run(["bash", str(root / "benches" / "review" / "run.sh"), *arguments],
                          capture_output=True, text=True, env=environment, cwd=root)


def test_prints_figures(root, tmp_path):
    result = run(root, tmp_path, "tests/cases/review/divider.sp", "tt")
    assert result.returncode == 0, result.stderr
    assert "half = 0.5" in result.stdout


def test_no_deck(root, tmp_path):
    assert run(root, tmp_path).returncode == 2


def test_unfilled_placeholder(root, tmp_path):
    result = run(root, tmp_path, "tests/cases/review/placeholder.sp", "tt")
    assert result.returncode == 2
    assert "no value for @LEVEL@" in result.stderr


def test_filled_placeholder(root, tmp_path):
    result = run(root, tmp_path, "tests/cases/review/placeholder.sp", "tt", "LEVEL=1")
    assert result.returncode == 0, result.stderr
    assert "level = 1" in result.stdout


def test_garbled_deck(root, tmp_path):
    result = run(root, tmp_path, "tests/cases/review/garbled.sp", "tt")
    assert result.returncode == 1
    assert "ngspice reported a problem" in result.stderr


def test_no_kit(root, tmp_path):
    if "PDK_ROOT" not in os.environ:
        pytest.fail("PDK_ROOT must be set for the tests")
    result = run(root, tmp_path, "tests/cases/review/divider.sp", "tt", pdk=False)
    assert result.returncode != 0
    assert "PDK_ROOT" in result.stderr


def test_silent_deck(root, tmp_path):
    result = run(root, tmp_path, "tests/cases/review/silent.sp", "tt")
    assert result.returncode == 1
    assert "printed no figure" in result.stderr

"""rowguard's planted cases: each patch applied to a copy of the sources, built and checked there."""

import json
import shutil
import subprocess

import pytest

from conftest import python

CELLS = ["on12_fill_1", "on12_fill_2", "on12_inv_1", "on12_tap_1"]

# patch, and the findings it must give: check, rule, cell, message
CASES = {
    "pin_off_track": ("tests/cases/grid/pin_off_track.patch", [
        ("grid", "tracks.li_offset", "on12_inv_1",
         "pin A is centred at x = 0.695 um, 0.005 um right of li1 track 1 at x = 0.690 um")]),
    "nwell_edge_high": ("tests/cases/wells/nwell_edge_high.patch", [
        ("wells", "wells.nwell_bottom", "on12_inv_1",
         "nwell bottom edge at y = 1.785 um, where the template puts it at 1.780 um")]),
    "nwell_edge_low": ("tests/cases/wells/nwell_edge_low.patch", [
        ("wells", "wells.nwell_bottom", "on12_inv_1",
         "nwell bottom edge at y = 1.775 um, where the template puts it at 1.780 um")]),
    # the moved pin also leaves a sliver of its own shape uncovered
    "lef_pin_outside": ("tests/cases/lef/lef_pin_outside.patch", [
        ("lef_gds", "lef.obs", "on12_inv_1", "li1 over 0.005 x 0.670 um is under no LEF PIN or OBS"),
        ("lef_gds", "lef.pin", "on12_inv_1",
         "LEF pin A on li1 lies outside its labelled shape over 0.005 x 0.670 um")]),
    "tap_beyond_15um": ("tests/cases/wells/tap_beyond_15um.patch", [
        ("wells", "LU.2", "tap_reach",
         "n-diffusion 15.005 um from a tap licon centre, beyond the 15.000 um latch-up distance"),
        ("wells", "LU.3", "tap_reach",
         "p-diffusion 15.005 um from a tap licon centre, beyond the 15.000 um latch-up distance")]),
}


def checked(root, tmp_path, patch):
    """Copy the sources, apply the patch, build every view there and run rowguard; returns code and report."""
    copy = tmp_path / "copy"
    shutil.copytree(root, copy, ignore=shutil.ignore_patterns("build", ".git", "__pycache__", ".pytest_cache"))
    if patch:
        result = subprocess.run(["patch", "-p1", "-s", "-i", str(root / patch)], cwd=copy,
                                capture_output=True, text=True)
        assert result.returncode == 0, result.stdout + result.stderr
    built = copy / "build"
    gds = []
    for name in CELLS:
        result = python(copy, copy / "cells" / name / "layout.py", built / f"{name}.gds")
        assert result.returncode == 0, result.stderr
        gds.append(built / f"{name}.gds")
    result = python(copy, copy / "lef" / "write_lef.py", "--out", built / "on12.lef", *gds)
    assert result.returncode == 0, result.stderr
    result = python(copy, copy / "tests" / "cases" / "wells" / "tap_reach.py", copy / "rules" / "on12.toml",
                    built / "on12_tap_1.gds", built / "on12_inv_1.gds", built / "tap_reach.gds")
    assert result.returncode == 0, result.stderr
    report = built / "rowguard.json"
    result = python(copy, "-m", "rowguard", "check", "--rules", copy / "rules" / "on12.toml", "--gds", *gds,
                    "--lef", built / "on12.lef", "--block", built / "tap_reach.gds", "--json", report, cwd=copy)
    assert result.returncode in (0, 1), result.stderr
    return result.returncode, json.loads(report.read_text())


def test_twin_inside_every_limit(root, tmp_path):
    code, report = checked(root, tmp_path, None)
    assert code == 0
    assert report["findings"] == []
    assert report["figures"]["tap_reach.LU.2_farthest_um"] == 15.0
    assert report["figures"]["tap_reach.LU.3_farthest_um"] == 15.0


@pytest.mark.parametrize("case", sorted(CASES))
def test_planted_case_caught(root, tmp_path, case):
    patch, expected = CASES[case]
    assert (root / patch).read_text().lower().startswith("deliberate test bug")
    code, report = checked(root, tmp_path, patch)
    assert code == 1
    found = sorted((item["check"], item["rule"], item["cell"], item["message"]) for item in report["findings"])
    assert found == sorted(expected)

"""rowguard's planted cases: each patch applied to a copy of the sources, built and checked there."""

import pytest

from conftest import ROOT
from rowguard import planted

SETUP = planted.load(ROOT / "tests" / "cases" / "planted.toml")


def distinct(findings):
    """Findings as check, rule and message, without an abutment finding's pair, flips and joint."""
    found = set()
    for item in findings:
        message = item["message"].split(": ", 1)[1] if item["check"] == "abutment" else item["message"]
        found.add((item["check"], item["rule"], message))
    return sorted(found)


def test_twin_inside_every_limit(root, tmp_path):
    report, _ = planted.judge(root, SETUP, None, tmp_path)
    assert report["findings"] == []
    assert sorted(report["checks"]) == ["abutment", "grid", "lef_gds", "pin_access", "wells"]
    assert report["figures"]["tap_reach.LU.2_farthest_um"] == 15.0
    assert report["figures"]["tap_reach.LU.3_farthest_um"] == 14.915
    assert report["figures"]["on12_inv_1.A.access_points"] == 2


@pytest.mark.parametrize("case", SETUP["case"], ids=[case["name"] for case in SETUP["case"]])
def test_planted_case_caught(root, tmp_path, case):
    report, _ = planted.judge(root, SETUP, case["patch"], tmp_path)
    assert all(planted.involves(item, case["cell"]) for item in report["findings"])
    expected = sorted((item["check"], item["rule"], item["message"]) for item in case["finding"])
    assert distinct(report["findings"]) == expected
    for name, value in case.get("figures", {}).items():
        assert report["figures"][name] == value


# the case file and the copies

@pytest.mark.parametrize("text, message", [
    ("build = 'make'\n", "needs 'report' as text"),
    ("build = 'make'\nreport = 'r.json'\nlayout = 'x'\n", "holds no [[case]]"),
    ("build = 'make'\nreport = 'r.json'\nlayout = 'x'\n[[case]]\nname = 'a'\ncell = 'c'\n", "needs 'patch'"),
    ("build = 'make'\nreport = 'r.json'\nlayout = 'x'\n[[case]]\nname = 'a'\npatch = 'p'\ncell = 'c'\n"
     "[[case]]\nname = 'a'\npatch = 'p'\ncell = 'c'\n", "case a is listed twice"),
    ("build = 'make'\nreport = [", "not a valid case file"),
], ids=["no_report", "no_case", "no_patch", "twice", "garbled"])
def test_case_file_refused(tmp_path, text, message):
    path = tmp_path / "cases.toml"
    path.write_text(text)
    with pytest.raises(planted.CaseError, match=message.replace("[", r"\[")):
        planted.load(path)


def test_case_file_missing(tmp_path):
    with pytest.raises(planted.CaseError, match="cannot be read"):
        planted.load(tmp_path / "cases.toml")


@pytest.mark.parametrize("first, message", [
    ("A patch that moves pin A.\n", "must say that it is a deliberate test bug"),
    ("Deliberate test bug, on a file that is not there.\n--- a/none.py\n+++ b/none.py\n@@ -1 +1 @@\n-a\n+b\n",
     "does not apply"),
], ids=["not_marked", "not_applying"])
def test_patch_refused(root, tmp_path, first, message):
    patch = tmp_path / "case.patch"
    patch.write_text(first)
    with pytest.raises(planted.CaseError, match=message):
        planted.judge(root, SETUP, patch, tmp_path / "work")


def test_build_without_report(root, tmp_path):
    with pytest.raises(planted.CaseError, match="wrote no build/qa/rowguard.json"):
        planted.judge(root, {**SETUP, "build": "true"}, None, tmp_path)


def test_renamed_lef(library, tmp_path):
    from rowguard import views
    out = tmp_path / "copy.lef"
    planted.renamed_lef(library / "on12.lef", "on12_inv_1", "on12_inv_1_copy", out)
    macros = views.read_lef([out])
    original = views.read_lef([library / "on12.lef"])["on12_inv_1"]
    assert list(macros) == ["on12_inv_1_copy"]
    assert macros["on12_inv_1_copy"].size == original.size
    assert sorted(macros["on12_inv_1_copy"].pins) == sorted(original.pins)
    with pytest.raises(planted.CaseError, match="no single MACRO on12_nand_1"):
        planted.renamed_lef(library / "on12.lef", "on12_nand_1", "x", tmp_path / "x.lef")

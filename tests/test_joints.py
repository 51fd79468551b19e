"""rowguard's abutment and pin_access checks, each just inside and just past its limits."""

import json

import klayout.db as kdb
import pytest

from rowguard import cli
from conftest import edited, findings, gds, layer


def cut(rules, names, box):
    def change(layout, cell):
        for name in names:
            shapes = cell.shapes(layer(layout, rules, name))
            kept = kdb.Region(shapes) - kdb.Region(box)
            shapes.clear()
            shapes.insert(kept)
    return change


def added(rules, *shapes):
    def change(layout, cell):
        for name, box in shapes:
            cell.shapes(layer(layout, rules, name)).insert(box)
    return change


# abutment

@pytest.mark.parametrize("start, end, text", [
    (1150, 1380, "by 0.005 um over 0.230 um left of the joint"),
    (1000, 1155, "by 0.005 um over 0.005 um left of the joint"),
    (1000, 1150, None),
], ids=["half_site", "one_step_into_the_half_site", "up_to_the_half_site"])
def test_rail_at_the_joint(check, library, tmp_path, rules, start, end, text):
    # a VPWR rail 5 nm narrow from x = start to end; the joint is judged over half a site
    box = kdb.Box(start, 3840, end, 3845)
    cell = edited(library, tmp_path, "on12_inv_1", cut(rules, ["met1", "met1_pin"], box))
    code, out, _ = check("--gds", *gds(library, on12_inv_1=cell), "--only", "abutment")
    if text is None:
        assert code == 0, out
        return
    assert code == 1
    rows = [row for row in findings(out) if row.startswith("on12_inv_1|on12_fill_1 ")]
    assert len(rows) == 2
    assert f"N|N, joint at x = 1.380 um: VPWR rail short of its 0.480 um width {text}" in out


@pytest.mark.parametrize("gap, found", [(375, True), (380, False)])
def test_implant_gap_at_the_joint(check, library, tmp_path, rules, gap, found):
    one = edited(library, tmp_path, "on12_fill_1", added(rules, ("hvtp", kdb.Box(0, 1780, 460, 4080))))
    two = edited(library, tmp_path, "on12_fill_2", added(rules, ("hvtp", kdb.Box(0, 1780, 920 - gap, 4080))))
    code, out, _ = check("--gds", *gds(library, on12_fill_1=one, on12_fill_2=two), "--only", "abutment")
    if not found:
        assert code == 0, out
        return
    assert code == 1
    assert {row.split()[0] for row in findings(out)} == {
        "on12_fill_2|on12_fill_1", "on12_fill_1|on12_fill_2", "on12_fill_2|on12_fill_2"}
    assert all(" hvtp.2 " in row and "hvtp closer than 0.380 um" in row for row in findings(out))
    assert "on12_fill_2|on12_fill_1  abutment  hvtp.2" in out and "N|N, joint at x = 0.920 um" in out


def test_nwell_spans_differ(check, library, tmp_path, rules):
    cell = edited(library, tmp_path, "on12_fill_1", cut(rules, ["nwell"], kdb.Box(0, 4265, 460, 4270)))
    code, out, _ = check("--gds", *gds(library, on12_fill_1=cell), "--only", "abutment")
    assert code == 1
    assert "nwell spans y = 1.780 to 4.265 um left of the joint and 1.780 to 4.270 um right of it" in out


# pin_access

def access(library, tmp_path, check, rules, change, *extra):
    cell = edited(library, tmp_path, "on12_inv_1", change)
    report = tmp_path / "report.json"
    code, out, _ = check("--gds", *gds(library, on12_inv_1=cell), "--only", "pin_access", "--json", report, *extra)
    return code, out, json.loads(report.read_text())["figures"] if report.exists() else None


def strap(right):
    """A VGND strap on met1, its right edge at x = right (dbu), up past met1 track 5."""
    return kdb.Box(right - 140, 0, right, 2210)


@pytest.mark.parametrize("right, count", [(440, 0), (435, 2)], ids=["135nm", "140nm"])
def test_landing_spacing(check, library, tmp_path, rules, right, count):
    code, out, figures = access(library, tmp_path, check, rules, added(rules, ("met1", strap(right))))
    assert figures["on12_inv_1.A.access_points"] == count
    assert figures["on12_inv_1.Y.access_points"] == 10
    if count:
        assert code == 0, out
        return
    [row] = findings(out)
    assert "pin A has no legal landing at any of its 2 crossings; at the nearest, (0.690, 1.530), the met1 " \
           "landing lies 0.135 um from other met1, under m1.2 (0.140 um)" in row


@pytest.mark.parametrize("top, count", [(1955, 2), (1950, 1)])
def test_mcon_inside_the_pin(check, library, tmp_path, rules, top, count):
    change = cut(rules, ["li1", "li1_pin"], kdb.Box(605, top, 775, 2035))
    code, out, figures = access(library, tmp_path, check, rules, change)
    assert code == 0, out
    assert figures["on12_inv_1.A.access_points"] == count


@pytest.mark.parametrize("gap, count", [(190, 2), (185, 1)])
def test_mcon_spacing(check, library, tmp_path, rules, gap, count):
    right = 605 - gap
    code, out, figures = access(library, tmp_path, check, rules,
                                added(rules, ("mcon", kdb.Box(right - 170, 1785, right, 1955))))
    assert code == 0, out
    assert figures["on12_inv_1.A.access_points"] == count


@pytest.mark.parametrize("low, high", [(100, 130), (130, 100)])
def test_nearest_crossing_either_order(check, library, tmp_path, rules, low, high):
    # track 4 blocked from the left, track 5 from the right; the report keeps the nearer miss
    left = kdb.Box(575 - low - 140, 1460, 575 - low, 1600)
    right = kdb.Box(805 + high, 1800, 805 + high + 140, 1940)
    code, out, figures = access(library, tmp_path, check, rules, added(rules, ("met1", left), ("met1", right)))
    assert code == 1
    assert figures["on12_inv_1.A.access_points"] == 0
    place = "(0.690, 1.530)" if low > high else "(0.690, 1.870)"
    assert f"at the nearest, {place}, the met1 landing lies 0.130 um from other met1" in out


@pytest.mark.parametrize("enclosure, count", [(0.145, 2), (0.15, 0)])
def test_landing_inside_the_cell(library, tmp_path, rules, table_text, capsys, enclosure, count):
    # pin B on li1 track 0: a landing 0.235 um either side of its mcon leaves the cell
    table = tmp_path / "on12.toml"
    table.write_text(table_text.replace('"m1.4" = 0.03 ', f'"m1.4" = {enclosure} ')
                     .replace('"m1.5" = 0.06 ', f'"m1.5" = {enclosure} '))
    change = added(rules, ("li1", kdb.Box(145, 1365, 315, 2035)), ("li1_pin", kdb.Box(145, 1365, 315, 2035)))

    def label(layout, cell):
        change(layout, cell)
        cell.shapes(layer(layout, rules, "li1_label")).insert(kdb.Text("B", kdb.Trans(230, 1530)))
    cell = edited(library, tmp_path, "on12_inv_1", label)
    report = tmp_path / "report.json"
    code = cli.main(["check", "--rules", str(table), "--gds", *map(str, gds(library, on12_inv_1=cell)),
                     "--only", "pin_access", "--json", str(report)])
    out = capsys.readouterr().out
    figures = json.loads(report.read_text())["figures"]
    assert figures["on12_inv_1.B.access_points"] == count
    assert figures["on12_inv_1.A.access_points"] == 2
    if count:
        assert code == 0, out
    else:
        assert code == 1
        assert "the met1 landing reaches 0.005 um past the cell edge" in out


# inputs

@pytest.mark.parametrize("only, text", [
    ("abutment", "abuts nothing: on12_inv_1 has no prBoundary to place it by"),
    ("pin_access", "no prBoundary, so no track of the cell is known and no pin is judged"),
])
def test_cell_without_boundary(check, library, tmp_path, rules, only, text):
    cell = edited(library, tmp_path, "on12_inv_1", cut(rules, ["boundary"], kdb.Box(0, 0, 1380, 4080)))
    code, out, _ = check("--gds", *gds(library, on12_inv_1=cell), "--only", only)
    assert code == 1
    [row] = findings(out)
    assert text in row


@pytest.mark.parametrize("line, key", [('"ct.2" = 0.19 ', "ct.2"), ('"hvtp.2" = 0.38 ', "hvtp.2"),
                                       ('"m1.5" = 0.06 ', "m1.5")])
def test_missing_kit_rule(root, library, tmp_path, capsys, table_text, line, key):
    assert line in table_text
    table = tmp_path / "on12.toml"
    table.write_text(table_text.replace(line, "# "))
    code = cli.main(["check", "--rules", str(table), "--gds", *map(str, gds(library)), "--only", "pin_access"])
    assert code == 2
    assert f"missing key '{key}' in [kit]" in capsys.readouterr().err

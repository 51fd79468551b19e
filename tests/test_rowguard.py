import json
import os
import subprocess

import klayout.db as kdb
import pytest

from rowguard import cli, grid, row, views
from rowguard.report import Finding

from conftest import CELLS, RULES, edited, findings, gds, layer


# the library as built

def test_library_is_clean(check, library, tmp_path):
    report = tmp_path / "report.json"
    code, out, _ = check("--gds", *gds(library), "--lef", library / "on12.lef", "--json", report)
    assert code == 0, out
    assert out.splitlines()[-1] == "rowguard: PASS, grid, wells, lef_gds, abutment, pin_access on 4 cells"
    data = json.loads(report.read_text())
    assert data["findings"] == []
    assert {check: sorted(cells) for check, cells in data["judged"].items()} == {
        "grid": CELLS, "wells": CELLS, "lef_gds": CELLS, "abutment": CELLS, "pin_access": CELLS}
    assert data["figures"]["on12_inv_1.LU.2_farthest_um"] == pytest.approx(0.745)


def test_command_line(root, library):
    result = subprocess.run([str(root / "bin" / "rowguard"), "check", "--rules", str(root / RULES),
                             "--gds", *map(str, gds(library)), "--only", "grid"],
                            capture_output=True, text=True, env={**os.environ, "PYTHON": os.sys.executable})
    assert result.returncode == 0, result.stderr
    assert "grid: 4 cells, 0 findings" in result.stdout


def test_only_selects(check, library):
    code, out, _ = check("--gds", *gds(library), "--only", "wells")
    assert code == 0
    assert "wells: 4 cells" in out and "grid:" not in out


# grid

@pytest.mark.parametrize("order", [(2001, 3002), (3002, 2001)])
def test_off_grid_lowest_point_either_order(check, library, tmp_path, rules, order):
    def change(layout, cell):
        for x in order:
            cell.shapes(layer(layout, rules, "met1")).insert(kdb.Box(x, 2000, x + 170, 2170))
    code, out, _ = check("--gds", *gds(library, on12_inv_1=edited(library, tmp_path, "on12_inv_1", change)),
                         "--only", "grid")
    assert code == 1
    [row] = findings(out)
    assert "template.grid" in row
    assert "8 points of layer 68/20 off the 0.005 um grid, the lowest-left at (2.001, 2.000)" in row


def test_label_off_grid(check, library, tmp_path, rules):
    def change(layout, cell):
        cell.shapes(layer(layout, rules, "met1_label")).insert(kdb.Text("note", kdb.Trans(1001, 2000)))
    code, out, _ = check("--gds", *gds(library, on12_inv_1=edited(library, tmp_path, "on12_inv_1", change)),
                         "--only", "grid")
    assert code == 1
    assert "1 points of layer 68/5 off the 0.005 um grid" in out


def boundary_to(rules, box):
    def change(layout, cell):
        shapes = cell.shapes(layer(layout, rules, "boundary"))
        shapes.clear()
        if box is not None:
            shapes.insert(box)
    return change


@pytest.mark.parametrize("box, rule, text", [
    (kdb.Box(0, 0, 1385, 4080), "site.width", "width 1.385 um is 3.011 sites"),
    (kdb.Box(0, 0, 1375, 4080), "site.width", "width 1.375 um is 2.989 sites"),
    (kdb.Box(0, 0, 1380, 4085), "template.height", "height 4.085 um, where the template is 4.080 um"),
    (kdb.Box(0, 0, 1380, 4075), "template.height", "height 4.075 um"),
    (kdb.Box(5, 0, 1385, 4080), "layers.boundary", "starts at (0.005, 0.000)"),
    (None, "layers.boundary", "no prBoundary (235/4)"),
])
def test_frame_one_step_off(check, library, tmp_path, rules, box, rule, text):
    cell = edited(library, tmp_path, "on12_inv_1", boundary_to(rules, box))
    code, out, _ = check("--gds", *gds(library, on12_inv_1=cell), "--only", "grid")
    assert code == 1
    [row] = findings(out)
    assert rule in row and text in row


def shift_pin(rules, net, dx, move_shape=True):
    def change(layout, cell):
        labels = [shape for shape in cell.shapes(layer(layout, rules, "li1_label")).each()
                  if shape.text.string == net]
        point = kdb.Point(labels[0].text.x, labels[0].text.y)
        if move_shape:
            for name in ("li1", "li1_pin"):
                shapes = cell.shapes(layer(layout, rules, name))
                for shape in list(shapes.each()):
                    if shape.polygon.inside(point):
                        polygon = shape.polygon.moved(dx, 0)
                        shapes.erase(shape)
                        shapes.insert(polygon)
        for shape in labels:
            shape.text = shape.text.moved(dx, 0)
    return change


@pytest.mark.parametrize("dx, side", [(5, "right"), (-5, "left")])
def test_pin_one_step_off_track(check, library, tmp_path, rules, dx, side):
    cell = edited(library, tmp_path, "on12_inv_1", shift_pin(rules, "A", dx))
    code, out, _ = check("--gds", *gds(library, on12_inv_1=cell), "--only", "grid")
    assert code == 1
    [row] = findings(out)
    assert f"pin A is centred at x = {0.69 + dx / 1000:.3f} um, 0.005 um {side} of li1 track 1" in row


def test_pin_label_moved_along_its_shape_passes(check, library, tmp_path, rules):
    cell = edited(library, tmp_path, "on12_inv_1", shift_pin(rules, "A", 5, move_shape=False))
    code, out, _ = check("--gds", *gds(library, on12_inv_1=cell), "--only", "grid")
    assert code == 0, out


def test_pin_label_on_no_shape(check, library, tmp_path, rules):
    cell = edited(library, tmp_path, "on12_inv_1", shift_pin(rules, "A", 300, move_shape=False))
    code, out, _ = check("--gds", *gds(library, on12_inv_1=cell), "--only", "grid")
    assert code == 1
    assert "pin A: its label lies on no li1 shape" in out


# wells

@pytest.mark.parametrize("name, box, text", [
    ("nwell", kdb.Box(0, 1775, 460, 1780), "nwell bottom edge at y = 1.775 um"),
    ("dnwell", kdb.Box(0, 1000, 1380, 4080), "deep nwell is drawn, and rowguard cannot judge tap reach in it"),
])
def test_one_wells_finding(check, library, tmp_path, rules, name, box, text):
    def change(layout, cell):
        cell.shapes(layer(layout, rules, name)).insert(box)
    code, out, _ = check("--gds", *gds(library, on12_inv_1=edited(library, tmp_path, "on12_inv_1", change)),
                         "--only", "wells")
    assert code == 1
    [row] = findings(out)
    assert text in row


def block(rules, library, tmp_path, inverters, bridge=True, name="block"):
    """A tap at x = 0 and inverters at the given x (um), with one nwell across unless bridge is false."""
    cells = views.read_gds(gds(library))
    placements = [("on12_tap_1", 0.0, False)] + [("on12_inv_1", x, False) for x in inverters]
    if not inverters:
        placements = []
    layout, top, _ = row.place(rules, cells, placements or [("on12_inv_1", 5.0, False)], name)
    if bridge and inverters:
        top.shapes(layer(layout, rules, "nwell")).insert(kdb.Box(0, 1780, int(max(inverters) * 1000), 4270))
    path = tmp_path / f"{name}.gds"
    row.write(layout, path)
    return path


@pytest.mark.parametrize("inverters", [[4.0, 9.0], [9.0, 4.0]])
def test_farthest_diffusion_either_order(check, library, tmp_path, rules, inverters):
    report = tmp_path / "report.json"
    code, out, _ = check("--gds", *gds(library), "--block", block(rules, library, tmp_path, inverters),
                         "--only", "wells", "--json", report)
    assert code == 0, out
    figures = json.loads(report.read_text())["figures"]
    # the nfet's diffusion ends at 1.130 um in the cell and the pfet's at 1.045 um
    assert figures["block.LU.2_farthest_um"] == pytest.approx(9.9)
    assert figures["block.LU.3_farthest_um"] == pytest.approx(9.815)


@pytest.mark.parametrize("inverters", [[14.19, 16.0], [16.0, 14.19]])
def test_each_far_diffusion_reported_either_order(check, library, tmp_path, rules, inverters):
    report = tmp_path / "report.json"
    code, out, _ = check("--gds", *gds(library), "--block", block(rules, library, tmp_path, inverters),
                         "--only", "wells", "--json", report)
    assert code == 1
    data = json.loads(report.read_text())
    messages = sorted((item["rule"], item["message"].split(",")[0]) for item in data["findings"])
    # the far inverter's diffusion is beyond on both sides of its gate
    assert messages == [("LU.2", "n-diffusion 15.090 um from a tap licon centre"),
                        ("LU.2", "n-diffusion 16.285 um from a tap licon centre"),
                        ("LU.2", "n-diffusion 16.900 um from a tap licon centre"),
                        ("LU.3", "p-diffusion 15.005 um from a tap licon centre"),
                        ("LU.3", "p-diffusion 16.370 um from a tap licon centre"),
                        ("LU.3", "p-diffusion 16.815 um from a tap licon centre")]
    assert data["figures"]["block.LU.2_farthest_um"] == pytest.approx(16.9)


def test_p_diffusion_exactly_at_the_limit(check, library, tmp_path, rules):
    """The inverter at 14.185 um puts its p-diffusion at 15.000 um and its longer n-diffusion at 15.085 um."""
    report = tmp_path / "report.json"
    code, out, _ = check("--gds", *gds(library), "--block", block(rules, library, tmp_path, [14.185]),
                         "--only", "wells", "--json", report)
    assert code == 1
    data = json.loads(report.read_text())
    assert [(item["rule"], item["message"].split(",")[0]) for item in data["findings"]] == \
        [("LU.2", "n-diffusion 15.085 um from a tap licon centre")]
    assert data["figures"]["block.LU.3_farthest_um"] == pytest.approx(15.0)


def test_reach_stops_at_the_well_edge(check, library, tmp_path, rules):
    code, out, _ = check("--gds", *gds(library), "--block", block(rules, library, tmp_path, [5.0], bridge=False),
                         "--only", "wells")
    assert code == 1
    rows = findings(out)
    assert len(rows) == 2
    assert all("LU.3" in row and "p-diffusion no tap reaches it" in row for row in rows)


def test_block_without_taps(check, library, tmp_path, rules):
    code, out, _ = check("--gds", *gds(library), "--block", block(rules, library, tmp_path, []), "--only", "wells")
    assert code == 1
    assert "n-diffusion with no p-tap licon in the layout" in out
    assert "p-diffusion with no n-tap licon in the layout" in out


def test_mirrored_cell_finding_in_its_own_coordinates(library, rules):
    cells = views.read_gds(gds(library))
    _, _, placed = row.place(rules, cells, [("on12_tap_1", 0.0, False), ("on12_inv_1", 1.0, True)], "pair")
    moved = row.attribute(Finding("pair", "wells", "LU.2", 1.335, 0.55, "far"), placed)
    assert (moved.cell, moved.x) == ("on12_inv_1", pytest.approx(1.045))
    assert "mirrored" in moved.message


# lef_gds

def lef_edit(library, tmp_path, old, new, count=1):
    text = (library / "on12.lef").read_text()
    assert old in text
    path = tmp_path / "edited.lef"
    path.write_text(text.replace(old, new, count))
    return path


def inverter_macro(library):
    text = (library / "on12.lef").read_text()
    return text[text.index("MACRO on12_inv_1"):text.index("END on12_inv_1")]


def macro_edit(library, tmp_path, change):
    """The library LEF with the inverter's macro text passed through change."""
    macro = inverter_macro(library)
    path = tmp_path / "edited.lef"
    path.write_text((library / "on12.lef").read_text().replace(macro, change(macro)))
    return path


@pytest.mark.parametrize("old, new, text", [
    ("SIZE 1.380 BY 4.080", "SIZE 1.385 BY 4.080",
     "LEF SIZE 1.385 x 4.080 at (0.000, 0.000) differs from the prBoundary 1.380 x 4.080"),
    ("RECT 0.605 1.365 0.775 2.035", "RECT 0.605 1.365 0.775 2.040",
     "LEF pin A on li1 lies outside its labelled shape over 0.170 x 0.005 um"),
])
def test_lef_one_step_off(check, library, tmp_path, old, new, text):
    lef = lef_edit(library, tmp_path, old, new)
    code, out, _ = check("--gds", *gds(library), "--lef", lef, "--only", "lef_gds")
    assert code == 1
    [row] = findings(out)
    assert text in row


def test_pin_on_another_net(check, library, tmp_path):
    def rename(macro):
        start = macro.index("  PIN A")
        return macro[:start] + macro[start:].replace("  PIN A", "  PIN Q", 1).replace("  END A", "  END Q", 1)
    code, out, _ = check("--gds", *gds(library), "--lef", macro_edit(library, tmp_path, rename), "--only", "lef_gds")
    assert code == 1
    assert "LEF pin Q on li1 has no labelled li1 shape of its net" in out
    assert "li1 label A has no LEF PIN" in out


def label_inner_net(rules, net):
    """A plain li1 label on the inverter's li1 outside every pin shape, as a bench probe would have."""
    def change(layout, cell):
        drawn = kdb.Region(cell.begin_shapes_rec(layer(layout, rules, "li1"))).merged()
        pins = kdb.Region(cell.begin_shapes_rec(layer(layout, rules, "li1_pin")))
        spot = next((drawn - pins).each()).decompose_trapezoids()[0].bbox().center()
        cell.shapes(layer(layout, rules, "li1_label")).insert(kdb.Text(net, kdb.Trans(spot.x, spot.y)))
    return change


def test_inner_net_label_is_no_pin(check, library, tmp_path, rules):
    cell = edited(library, tmp_path, "on12_inv_1", label_inner_net(rules, "M"))
    code, out, _ = check("--gds", *gds(library, on12_inv_1=cell), "--lef", library / "on12.lef")
    assert code == 0, out


def test_pin_shape_lost_under_its_label(check, library, tmp_path, rules):
    def change(layout, cell):
        shapes = cell.shapes(layer(layout, rules, "li1_pin"))
        point = next(shape.text for shape in cell.shapes(layer(layout, rules, "li1_label")).each()
                     if shape.text.string == "A")
        for shape in list(shapes.each()):
            if shape.polygon.inside(kdb.Point(point.x, point.y)):
                shapes.erase(shape)
    cell = edited(library, tmp_path, "on12_inv_1", change)
    code, out, _ = check("--gds", *gds(library, on12_inv_1=cell), "--lef", library / "on12.lef",
                         "--only", "lef_gds")
    assert code == 1
    [row] = findings(out)
    assert "LEF pin A on li1 has no li1 pin shape in the GDS, only a label of an inner net" in row


def test_obstruction_missing(check, library, tmp_path):
    lef = macro_edit(library, tmp_path, lambda macro: macro[:macro.index("  OBS")])
    code, out, _ = check("--gds", *gds(library), "--lef", lef, "--only", "lef_gds")
    assert code == 1
    rows = findings(out)
    assert len(rows) == 2
    assert all("lef.obs" in row and "under no LEF PIN or OBS" in row for row in rows)


def test_pin_on_a_metal_the_table_lacks(check, library, tmp_path):
    def move(macro):
        start = macro.index("  PIN A")
        return macro[:start] + macro[start:].replace("LAYER li1 ;", "LAYER met2 ;", 1)
    code, out, _ = check("--gds", *gds(library), "--lef", macro_edit(library, tmp_path, move), "--only", "lef_gds")
    assert code == 1
    assert "LEF pin A is on met2, which is none of the rule table's metals" in out


def test_macro_missing(check, library, tmp_path):
    lef = lef_edit(library, tmp_path, inverter_macro(library) + "END on12_inv_1\n", "")
    code, out, _ = check("--gds", *gds(library), "--lef", lef, "--only", "lef_gds")
    assert code == 1
    [row] = findings(out)
    assert "on12_inv_1" in row and "no LEF macro of this name" in row


def test_macro_without_gds_is_noted(check, library):
    names = [name for name in CELLS if name != "on12_fill_2"]
    code, out, _ = check("--gds", *[library / f"{name}.gds" for name in names], "--lef", library / "on12.lef",
                         "--only", "lef_gds")
    assert code == 0
    assert "note: LEF macros with no GDS cell, not judged: on12_fill_2" in out


# GDS pin shapes

def shapes_of(layout, rules, name):
    return layout.top_cell().shapes(layer(layout, rules, name))


def move_pin_shape(rules, right, dx):
    """The li1 pin shape whose right edge is at x = right (dbu), moved dx along x."""
    def change(layout, cell):
        shapes = cell.shapes(layer(layout, rules, "li1_pin"))
        [shape] = [shape for shape in shapes.each() if shape.bbox().right == right]
        polygon = shape.polygon.moved(dx, 0)
        shapes.erase(shape)
        shapes.insert(polygon)
    return change


def test_pin_shape_flush_with_its_metal_passes(check, library, rules):
    layout = kdb.Layout()
    layout.read(str(library / "on12_inv_1.gds"))
    drawn = kdb.Region(shapes_of(layout, rules, "li1")).merged()
    [pin] = [shape.polygon for shape in shapes_of(layout, rules, "li1_pin").each() if shape.bbox().right == 1235]
    # Y's pin shape is the whole of its li1, so every edge is flush
    assert (kdb.Region(pin) - drawn).is_empty()
    assert [polygon for polygon in drawn.each() if polygon.bbox().right == 1235] == [pin]
    code, out, _ = check("--gds", *gds(library), "--lef", library / "on12.lef", "--only", "lef_gds")
    assert code == 0, out


@pytest.mark.parametrize("dx, texts", [
    (5, ["pin Y on li1 lies off its labelled li1 over 0.005 x 3.320 um"]),
    (-5, ["pin Y on li1 lies off its labelled li1 over 0.005 x 0.330 um",
          "pin Y on li1 lies off its labelled li1 over 0.005 x 1.350 um",
          "pin Y on li1 lies off its labelled li1 over 0.005 x 1.640 um"]),
], ids=["right", "left"])
def test_pin_shape_one_step_off_its_metal(check, library, tmp_path, rules, dx, texts):
    cell = edited(library, tmp_path, "on12_inv_1", move_pin_shape(rules, 1235, dx))
    code, out, _ = check("--gds", *gds(library, on12_inv_1=cell), "--lef", library / "on12.lef", "--only", "lef_gds")
    assert code == 1
    rows = findings(out)
    assert all("layers.li1_pin" in row for row in rows)
    assert sorted(row.split("  ")[-1] for row in rows) == texts


@pytest.mark.parametrize("label, text", [
    ("A", "pin A on li1 lies off its labelled li1 over 0.170 x 1.000 um"),
    (None, "li1 pin shape of 0.170 x 1.000 um carries no label of any net"),
], ids=["labelled", "unlabelled"])
def test_pin_shape_over_no_metal(check, library, tmp_path, rules, label, text):
    def change(layout, cell):
        cell.shapes(layer(layout, rules, "li1_pin")).insert(kdb.Box(50, 1000, 220, 2000))
        if label:
            cell.shapes(layer(layout, rules, "li1_pin")).insert(kdb.Text(label, kdb.Trans(135, 1500)))
    cell = edited(library, tmp_path, "on12_inv_1", change)
    code, out, _ = check("--gds", *gds(library, on12_inv_1=cell), "--lef", library / "on12.lef", "--only", "lef_gds")
    assert code == 1
    [row] = findings(out)
    assert "layers.li1_pin" in row and text in row


def test_pin_shape_over_another_net(check, library, tmp_path, rules):
    # Y's own pin shape is taken away first, because A's would merge with it
    def change(layout, cell):
        shapes = cell.shapes(layer(layout, rules, "li1_pin"))
        [shape] = [shape for shape in shapes.each() if shape.bbox().right == 1235]
        shapes.erase(shape)
        shapes.insert(kdb.Box(1065, 2300, 1235, 2500))
        shapes.insert(kdb.Text("A", kdb.Trans(1150, 2400)))
    cell = edited(library, tmp_path, "on12_inv_1", change)
    code, out, _ = check("--gds", *gds(library, on12_inv_1=cell), "--lef", library / "on12.lef", "--only", "lef_gds")
    assert code == 1
    # Y's label, left on its li1 with no pin shape under it, now names an inner net
    overlap, lost = sorted(findings(out), key=lambda row: "lef.pin" in row)
    assert "layers.li1_pin" in overlap and "pin A on li1 overlaps li1 of net Y over 0.170 x 0.200 um" in overlap
    assert "LEF pin Y on li1 has no li1 pin shape in the GDS, only a label of an inner net" in lost


def test_met1_pin_shape_off_its_rail(check, library, tmp_path, rules):
    def change(layout, cell):
        shapes = cell.shapes(layer(layout, rules, "met1_pin"))
        [shape] = [shape for shape in shapes.each() if shape.bbox().bottom == 3840]
        box = shape.box
        shapes.erase(shape)
        shapes.insert(box.moved(0, 5))
    cell = edited(library, tmp_path, "on12_inv_1", change)
    code, out, _ = check("--gds", *gds(library, on12_inv_1=cell), "--lef", library / "on12.lef", "--only", "lef_gds")
    assert code == 1
    assert "pin VPWR on met1 lies off its labelled met1 over 1.380 x 0.005 um" in out


# several macros in one LEF

def two_cells(tmp_path, rules):
    """The GDS of tests/cases/lef/two_macros.lef: pin A on li1 in both, and one more li1 shape in the first."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    for name, width in (("macro_with_obs", 920), ("macro_without_obs", 460)):
        cell = layout.create_cell(name)
        cell.shapes(layer(layout, rules, "boundary")).insert(kdb.Box(0, 0, width, 4080))
        for purpose in ("li1", "li1_pin"):
            cell.shapes(layer(layout, rules, purpose)).insert(kdb.Box(145, 1000, 315, 2000))
        cell.shapes(layer(layout, rules, "li1_label")).insert(kdb.Text("A", kdb.Trans(230, 1500)))
        if name == "macro_with_obs":
            cell.shapes(layer(layout, rules, "li1")).insert(kdb.Box(605, 1000, 775, 2000))
    path = tmp_path / "two_macros.gds"
    layout.write(str(path))
    return path


def findings_by_cell(report):
    found = {}
    for item in json.loads(report.read_text())["findings"]:
        found.setdefault(item["cell"], []).append((item["rule"], item["message"]))
    return found


def test_macros_keep_their_own_obstructions(root):
    macros = views.read_lef([root / "tests" / "cases" / "lef" / "two_macros.lef"])
    assert sorted(macros["macro_with_obs"].obstructions) == ["li1", "met2"]
    assert macros["macro_without_obs"].obstructions == {}
    assert {net: sorted(shapes) for net, shapes in macros["macro_without_obs"].pins.items()} == {"A": ["li1"]}


def test_macro_without_obs_beside_one_with(check, root, tmp_path, rules):
    report = tmp_path / "report.json"
    lef = root / "tests" / "cases" / "lef" / "two_macros.lef"
    code, _, _ = check("--gds", two_cells(tmp_path, rules), "--lef", lef, "--only", "lef_gds", "--json", report)
    assert code == 1
    assert findings_by_cell(report) == {
        "macro_with_obs": [("lef.metals", "LEF OBS on met2, which is none of the rule table's metals")]}


def test_missing_obstruction_beside_a_macro_without(check, root, tmp_path, rules):
    lef = tmp_path / "edited.lef"
    text = (root / "tests" / "cases" / "lef" / "two_macros.lef").read_text()
    old = "    LAYER li1 ;\n      RECT 0.605 1.000 0.775 2.000 ;\n"
    assert old in text
    lef.write_text(text.replace(old, ""))
    report = tmp_path / "report.json"
    code, _, _ = check("--gds", two_cells(tmp_path, rules), "--lef", lef, "--only", "lef_gds", "--json", report)
    assert code == 1
    assert findings_by_cell(report) == {
        "macro_with_obs": [("lef.metals", "LEF OBS on met2, which is none of the rule table's metals"),
                           ("lef.obs", "li1 over 0.170 x 1.000 um is under no LEF PIN or OBS")]}


# inputs that cannot be judged

def test_missing_gds(check, library, tmp_path):
    code, _, err = check("--gds", tmp_path / "none.gds", "--only", "grid")
    assert code == 2
    assert "none.gds: no such file" in err


@pytest.mark.parametrize("content", [b"not a layout\n", None])
def test_garbled_gds(check, library, tmp_path, content):
    path = tmp_path / "garbled.gds"
    path.write_bytes(content if content is not None else (library / "on12_inv_1.gds").read_bytes()[:300])
    code, _, err = check("--gds", path, "--only", "grid")
    assert code == 2
    assert "garbled.gds: cannot be read" in err


def test_gds_without_cells(check, tmp_path):
    path = tmp_path / "empty.gds"
    layout = kdb.Layout()
    layout.write(str(path))
    code, _, err = check("--gds", path, "--only", "grid")
    assert code == 2
    assert "empty.gds: holds no cell" in err


def test_cell_in_two_files(check, library, tmp_path):
    copy = tmp_path / "again.gds"
    copy.write_bytes((library / "on12_inv_1.gds").read_bytes())
    code, _, err = check("--gds", *gds(library), copy, "--only", "grid")
    assert code == 2
    assert "cell on12_inv_1 is in" in err


@pytest.mark.parametrize("case, text", [
    ("garbled.lef", "Not a floating-point value"),
    ("truncated.lef", "Unexpected end of file"),
    ("no_macro.lef", "no MACRO could be read"),
])
def test_unreadable_lef(check, root, library, case, text):
    code, _, err = check("--gds", *gds(library), "--lef", root / "tests" / "cases" / "views" / case)
    assert code == 2
    assert case in err and text in err


def test_missing_lef(check, library, tmp_path):
    code, _, err = check("--gds", *gds(library), "--lef", tmp_path / "none.lef")
    assert code == 2
    assert "none.lef: no such file" in err


def test_lef_needed_for_lef_gds(check, library):
    code, _, err = check("--gds", *gds(library))
    assert code == 2
    assert "lef_gds needs --lef" in err


def test_unknown_check(check, library):
    code, _, err = check("--gds", *gds(library), "--only", "grid,drc")
    assert code == 2
    assert "--only takes checks from grid, wells, lef_gds" in err


@pytest.mark.parametrize("case, text", [
    ("garbled.toml", "not a valid rule table"),
    ("truncated.toml", "missing section [site]"),
])
def test_unreadable_rule_table(root, library, capsys, case, text):
    code = cli.main(["check", "--rules", str(root / "tests" / "cases" / "rules" / case), "--gds", *map(str, gds(library)),
                     "--only", "grid"])
    assert code == 2
    assert case in capsys.readouterr().err


def test_missing_rule_key(root, library, tmp_path, capsys, table_text):
    path = tmp_path / "on12.toml"
    path.write_text(table_text.replace("tap_distance = 15.0", ""))
    code = cli.main(["check", "--rules", str(path), "--gds", *map(str, gds(library)), "--only", "wells"])
    assert code == 2
    assert "on12.toml: missing key 'tap_distance' in [wells]" in capsys.readouterr().err


def test_unknown_kit_refused(library, tmp_path, capsys, table_text):
    path = tmp_path / "on12.toml"
    path.write_text(table_text.replace('kit = "sky130"', 'kit = "nokit"'))
    code = cli.main(["check", "--rules", str(path), "--gds", *map(str, gds(library)), "--only", "grid"])
    assert code == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err


def test_tap_cell_missing(check, library):
    code, _, err = check("--gds", library / "on12_inv_1.gds", "--only", "wells")
    assert code == 2
    assert "the tap cell on12_tap_1 is not among the GDS cells" in err


def test_block_with_two_top_cells(check, library, tmp_path):
    layout = kdb.Layout()
    layout.create_cell("one")
    layout.create_cell("two")
    path = tmp_path / "two.gds"
    layout.write(str(path))
    code, _, err = check("--gds", *gds(library), "--block", path, "--only", "wells")
    assert code == 2
    assert "a block must have one top cell, not 2" in err


def test_crash_is_no_pass(check, library, monkeypatch):
    def broken(rules, cells):
        raise ZeroDivisionError("planted")
    monkeypatch.setattr(grid, "check", broken)
    code, _, err = check("--gds", *gds(library), "--only", "grid")
    assert code == 3
    assert "crashed, so nothing was judged" in err


def test_twenty_cell_row_against_hand_figure(check, library, tmp_path, capsys):
    """Taps at both ends of 18 inverters: licons at 0.230 and 25.530 um, midway 12.880 um.

    The diffusion edges nearest the midpoint are the outer edges of inverters 8 and 9, which
    start at 11.500 and 12.880 um. The nfet's diffusion runs from 0.250 to 1.130 um in the cell,
    so its edges lie at 12.630 and 13.130 um and the farthest n-diffusion is 12.630 - 0.230 =
    12.400 um from a licon centre. The pfet's runs from 0.335 to 1.045 um, which gives
    12.545 - 0.230 = 12.315 um.
    """
    out = tmp_path / "row20.gds"
    code = cli.main(["row", "--rules", RULES, "--gds", *map(str, gds(library)), "--cells", "on12_inv_1",
                     "--repeat", "18", "--name", "row20", "--out", str(out)])
    assert code == 0
    assert "rowguard: 20 cells" in capsys.readouterr().out
    report = tmp_path / "report.json"
    code, _, _ = check("--gds", *gds(library), "--block", out, "--only", "wells", "--json", report)
    assert code == 0
    figures = json.loads(report.read_text())["figures"]
    assert figures["row20.LU.2_farthest_um"] == pytest.approx(12.4)
    assert figures["row20.LU.3_farthest_um"] == pytest.approx(12.315)


def test_row_of_unknown_cell(library, capsys, tmp_path, root, monkeypatch):
    monkeypatch.chdir(root)
    code = cli.main(["row", "--rules", RULES, "--gds", *map(str, gds(library)), "--cells", "on12_nand2_1",
                     "--out", str(tmp_path / "x.gds")])
    assert code == 2
    assert "no cell on12_nand2_1 among the GDS cells" in capsys.readouterr().err


@pytest.mark.parametrize("old, new", [
    ("  CLASS CORE ;\n  FOREIGN on12_inv_1 ;", "  CLAS CORE ;\n  FOREIGN on12_inv_1 ;"),
    ("    DIRECTION INPUT ;", "    DIRECTION INPUT ;\n    PORTS A ;"),
], ids=["class_misspelt", "stray_in_pin"])
def test_lef_unknown_statement_refused(check, library, tmp_path, old, new):
    lef = lef_edit(library, tmp_path, old, new)
    code, _, err = check("--gds", *gds(library), "--lef", lef, "--only", "lef_gds")
    assert code == 2
    assert "edited.lef" in err


def test_cell_without_boundary_in_wells(check, library, tmp_path, rules):
    cell = edited(library, tmp_path, "on12_inv_1", boundary_to(rules, None))
    code, out, _ = check("--gds", *gds(library, on12_inv_1=cell), "--only", "wells")
    assert code == 1
    [row] = findings(out)
    assert "no row could be built: on12_inv_1 has no prBoundary" in row


def test_block_needs_wells(check, library, tmp_path, rules):
    code, _, err = check("--gds", *gds(library), "--block", block(rules, library, tmp_path, [4.0]), "--only", "grid")
    assert code == 2
    assert "--block is judged by wells alone" in err


# another library's template

def nine_track_cell(tmp_path, name, pin_x):
    """A two-site cell of the nine-track template: boundary, nwell and one li1 pin."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(235, 4)).insert(kdb.Box(0, 0, 920, 3060))
    cell.shapes(layout.layer(64, 20)).insert(kdb.Box(0, 1320, 920, 3250))
    cell.shapes(layout.layer(67, 20)).insert(kdb.Box(pin_x - 85, 500, pin_x + 85, 1500))
    cell.shapes(layout.layer(67, 5)).insert(kdb.Text("A", kdb.Trans(pin_x, 1000)))
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def test_another_template(root, library, tmp_path, capsys):
    rules = str(root / "tests" / "cases" / "rules" / "nine_track.toml")
    cells = [nine_track_cell(tmp_path, "nine_tap_1", 230), nine_track_cell(tmp_path, "nine_buf_1", 690)]
    assert cli.main(["check", "--rules", rules, "--gds", *map(str, cells), "--only", "grid,wells"]) == 0
    capsys.readouterr()

    # an on12 cell is too tall for it, and its nwell sits elsewhere
    code = cli.main(["check", "--rules", rules, "--gds", *map(str, cells), str(library / "on12_fill_1.gds"),
                     "--only", "grid,wells"])
    out = capsys.readouterr().out
    assert code == 1
    assert "height 4.080 um, where the template is 3.060 um" in out
    assert "nwell bottom edge at y = 1.780 um, where the template puts it at 1.320 um" in out


def test_generator_sections_not_needed_by_rowguard(root):
    from rowguard import rules as rule_table
    path = root / "tests" / "cases" / "rules" / "nine_track.toml"
    assert rule_table.load(path).height == 3.06
    with pytest.raises(rule_table.RuleError, match=r"missing key 'li_width' in \[rails\]"):
        rule_table.load(path, generator=True)

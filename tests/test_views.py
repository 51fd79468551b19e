import importlib.util

import klayout.db as kdb
import pytest

from conftest import python as run


def test_lef_macro(root, library, tmp_path):
    out = tmp_path / "on12.lef"
    result = run(root, root / "lef" / "write_lef.py", "--out", out,
                 library / "on12_inv_1.gds", library / "on12_tap_1.gds")
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert "SITE on12site\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE 0.460 BY 4.080 ;" in text
    assert "MACRO on12_inv_1\n  CLASS CORE ;" in text
    assert "  SIZE 1.380 BY 4.080 ;" in text
    assert "MACRO on12_tap_1\n  CLASS CORE WELLTAP ;" in text
    inverter = text[text.index("MACRO on12_inv_1"):text.index("END on12_inv_1")]
    # pins in the schematic's port order
    order = [line.split()[1] for line in inverter.splitlines() if line.startswith("  PIN ")]
    assert order == ["A", "VGND", "VPWR", "Y"]
    assert "RECT 0.605 1.365 0.775 2.035 ;" in inverter
    assert "RECT 0.000 -0.240 1.380 0.240 ;" in inverter


def test_lef_garbled_gds(root, tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout\n")
    result = run(root, root / "lef" / "write_lef.py", "--out", tmp_path / "x.lef", garbled)
    assert result.returncode == 2
    assert "garbled.gds" in result.stderr
    assert not (tmp_path / "x.lef").exists()


def test_lef_missing_gds(root, tmp_path):
    result = run(root, root / "lef" / "write_lef.py", "--out", tmp_path / "x.lef", tmp_path / "none.gds")
    assert result.returncode == 2
    assert "none.gds" in result.stderr


TYPICAL = "lib/on12_tt_025C_0v50.lib"


def test_verilog(root, tmp_path):
    result = run(root, root / "verilog" / "write_verilog.py", "--out", tmp_path, "--liberty", root / TYPICAL,
                 root / "cells" / "on12_inv_1" / "card.toml")
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "on12_inv_1.v").read_text()
    assert "assign Y = ~A;" in text
    assert "module on12_inv_1 (" in text
    assert "(A => Y) = (" in text


def test_verilog_delays_are_the_middle_table_entries(root):
    from liberty.parser import parse_liberty
    spec = importlib.util.spec_from_file_location("write_verilog", root / "verilog" / "write_verilog.py")
    write_verilog = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(write_verilog)
    library = parse_liberty((root / TYPICAL).read_text())
    paths = write_verilog.delays(library, "on12_inv_1")
    cell = next(group for group in library.get_groups("cell") if group.args[0] == "on12_inv_1")
    timing = cell.get_groups("pin")[1].get_groups("timing")[0]
    rise, fall = (timing.get_group(f"cell_{edge}").get_array("values")[2][2] for edge in ("rise", "fall"))
    assert paths[("A", "Y")] == {("combinational", "rise"): rise, ("combinational", "fall"): fall}
    assert rise != fall


def test_verilog_needs_liberty_for_a_cell_with_outputs(root, tmp_path):
    result = run(root, root / "verilog" / "write_verilog.py", "--out", tmp_path,
                 root / "cells" / "on12_inv_1" / "card.toml")
    assert result.returncode == 2
    assert "typical Liberty" in result.stderr


def test_verilog_garbled_liberty(root, tmp_path):
    result = run(root, root / "verilog" / "write_verilog.py", "--out", tmp_path,
                 "--liberty", root / "tests" / "cases" / "views" / "garbled.lib",
                 root / "cells" / "on12_inv_1" / "card.toml")
    assert result.returncode == 2
    assert "not readable Liberty" in result.stderr
    assert not (tmp_path / "on12_inv_1.v").exists()


def test_verilog_garbled_card(root, tmp_path):
    result = run(root, root / "verilog" / "write_verilog.py", "--out", tmp_path,
                 root / "tests" / "cases" / "rules" / "garbled.toml")
    assert result.returncode == 2


def test_verilog_output_without_function(root, tmp_path):
    card = root / "tests" / "cases" / "cards" / "no_function.toml"
    result = run(root, root / "verilog" / "write_verilog.py", "--out", tmp_path, card)
    assert result.returncode == 2
    assert "output Y has no function" in result.stderr


def test_verilog_refuses_unknown_syntax(root):
    spec = importlib.util.spec_from_file_location("write_verilog", root / "verilog" / "write_verilog.py")
    write_verilog = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(write_verilog)
    assert write_verilog.expression("!(A & B)") == "~(A & B)"
    with pytest.raises(write_verilog.ViewError, match="A\\*B"):
        write_verilog.expression("A*B")


def test_lef_label_off_its_pin(root, library, tmp_path):
    layout = kdb.Layout()
    layout.read(str(library / "on12_inv_1.gds"))
    cell = layout.top_cell()
    labels = cell.shapes(layout.find_layer(67, 5))
    for shape in list(labels.each()):
        if shape.text.string == "A":
            labels.erase(shape)
    labels.insert(kdb.Text("A", kdb.Trans(100, 2500)))
    moved = tmp_path / "on12_inv_1.gds"
    layout.write(str(moved))
    result = run(root, root / "lef" / "write_lef.py", "--out", tmp_path / "x.lef", moved)
    assert result.returncode == 2
    assert "label A lies on no li1_pin shape" in result.stderr


def test_lef_skips_a_label_of_an_inner_net(root, library, tmp_path):
    layout = kdb.Layout()
    layout.read(str(library / "on12_inv_1.gds"))
    cell = layout.top_cell()
    drawn = kdb.Region(cell.begin_shapes_rec(layout.find_layer(67, 20))).merged()
    pins = kdb.Region(cell.begin_shapes_rec(layout.find_layer(67, 16)))
    spot = next((drawn - pins).each()).decompose_trapezoids()[0].bbox().center()
    cell.shapes(layout.find_layer(67, 5)).insert(kdb.Text("M", kdb.Trans(spot.x, spot.y)))
    labelled = tmp_path / "on12_inv_1.gds"
    layout.write(str(labelled))
    result = run(root, root / "lef" / "write_lef.py", "--out", tmp_path / "x.lef", labelled)
    assert result.returncode == 0, result.stderr
    result = run(root, root / "lef" / "write_lef.py", "--out", tmp_path / "plain.lef", library / "on12_inv_1.gds")
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "x.lef").read_text() == (tmp_path / "plain.lef").read_text()

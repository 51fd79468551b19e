import tomllib
from pathlib import Path

import pytest

from characterize import datasheet, liberty, rst
from conftest import make_targets

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ["tt_025C_0v50", "ss_n40C_0v50", "ff_100C_0v50", "sf_n40C_0v50", "fs_n40C_0v50", "sf_100C_0v50",
           "fs_100C_0v50"]
CARD = tomllib.loads((ROOT / "cells" / "on12_inv_1" / "card.toml").read_text())
VDD = {corner: 0.5 for corner in CORNERS}


@pytest.fixture(scope="module")
def libraries():
    return {corner: liberty.read(ROOT / "lib" / f"on12_{corner}.lib") for corner in CORNERS}


def record(**changes):
    corners = {corner: {"lowest_v": 0.1, "failing_v": 0.09, "reason": "Y low"} for corner in CORNERS}
    found = {"on12_inv_1": {"corner": "tt_025C_0v50", "highest_v": 0.1, **corners}}
    found["on12_inv_1"].update(changes)
    return found


# energy a cycle, against a hand calculation

def test_cycle_adds_the_load_to_both_edges():
    # 0.5 fJ in, -0.05 fJ back, and 3 fF at 0.5 V is 0.75 fJ
    assert datasheet.cycle({"rise_power": 0.5, "fall_power": -0.05}, 3.0, 0.5) == "1.2"


def test_cycle_without_an_edge():
    assert datasheet.cycle({"rise_power": 0.5}, 3.0, 0.5) == "none"


# the tables from the committed Liberty

def test_tables_of_the_inverter(libraries):
    text = datasheet.write({"on12_inv_1": CARD}, ["on12_inv_1"], libraries, CORNERS, VDD, record(), 3.0)
    assert "nfet_01v8_lvt 0.42/0.35, pfet_01v8 1.5/0.18" in text
    assert "0.10 V at tt_025C_0v50" in text
    assert text.count("     - A to Y") == len(CORNERS)


def test_failing_cell_is_written_failing(libraries):
    found = record(fails=True, corner="fs_100C_0v50")
    del found["on12_inv_1"]["highest_v"]
    del found["on12_inv_1"]["fs_100C_0v50"]["lowest_v"]
    text = datasheet.write({"on12_inv_1": CARD}, ["on12_inv_1"], libraries, CORNERS, VDD, found, 3.0)
    assert "fails at 0.5 V at fs_100C_0v50" in text
    assert "   * - fs_100C_0v50\n     - fails at 0.5 V\n" in text
    assert "0.00 V" not in text


def test_entry_off_the_table_is_refused(libraries):
    with pytest.raises(datasheet.DatasheetError, match="no entry at"):
        datasheet.write({"on12_inv_1": CARD}, ["on12_inv_1"], libraries, CORNERS, VDD, record(), 2.5)


@pytest.mark.parametrize("search, message", [
    ({}, "no on12_inv_1"),
    ({"on12_inv_1": {"corner": "tt_025C_0v50", "highest_v": 0.1}}, "has no tt_025C_0v50"),
])
def test_missing_supply_record(libraries, search, message):
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.write({"on12_inv_1": CARD}, ["on12_inv_1"], libraries, CORNERS, VDD, search, 3.0)


def test_transfer_curve_at_some_corners_only(libraries):
    found = record()
    found["on12_inv_1"]["tt_025C_0v50"].update(transfer_v=0.1, transfer_reason="at 0.09 V")
    with pytest.raises(datasheet.DatasheetError, match="some corners only"):
        datasheet.write({"on12_inv_1": CARD}, ["on12_inv_1"], libraries, CORNERS, VDD, found, 3.0)


def test_cell_missing_from_a_liberty(libraries):
    with pytest.raises(liberty.ReadError, match="no cell nocell"):
        datasheet.write({"nocell": CARD}, ["nocell"], libraries, CORNERS, VDD, record(), 3.0)


def test_garbled_liberty(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text("library (x) { cell (y) { area : ; }")
    with pytest.raises(liberty.ReadError, match="not readable as Liberty"):
        liberty.read(path)


def test_like_devices_counted_once():
    card = {"name": "cell", "device": [
        {"model": "nfet_01v8_lvt", "w": 0.42, "l": 0.35}, {"model": "pfet_01v8", "w": 1.5, "l": 0.18},
        {"model": "nfet_01v8_lvt", "w": 0.42, "l": 0.35}, {"model": "pfet_01v8", "w": 1.0, "l": 0.18}]}
    assert datasheet.devices(card) == "nfet_01v8_lvt 0.42/0.35 (2), pfet_01v8 1.5/0.18, pfet_01v8 1/0.18"


def test_card_without_devices(libraries):
    card = {key: value for key, value in CARD.items() if key != "device"}
    with pytest.raises(datasheet.DatasheetError, match="no device"):
        datasheet.write({"on12_inv_1": card}, ["on12_inv_1"], libraries, CORNERS, VDD, record(), 3.0)


# splicing

def test_splice_and_read_back(tmp_path):
    doc, tables = tmp_path / "doc.rst", tmp_path / "tables.rst"
    doc.write_text(f"Title\n=====\n\n{rst.BEGIN}\n\nold\n\n{rst.END}\n")
    tables.write_text("new table\n")
    rst.splice(tables, doc)
    assert rst.spliced(doc) == "new table\n"
    assert doc.read_text().startswith("Title")


@pytest.mark.parametrize("text", ["no markers\n", f"{rst.END}\n{rst.BEGIN}\n", f"{rst.BEGIN}\n{rst.BEGIN}\n{rst.END}\n"])
def test_splice_needs_its_markers(tmp_path, text):
    doc, tables = tmp_path / "doc.rst", tmp_path / "tables.rst"
    doc.write_text(text)
    tables.write_text("table\n")
    with pytest.raises(rst.SpliceError):
        rst.splice(tables, doc)


# the committed datasheet against a fresh run

def test_committed_datasheet_is_the_build():
    result = make_targets("datasheet")
    assert result.returncode == 0, result.stdout + result.stderr
    assert rst.spliced(ROOT / "doc" / "datasheet.rst") == (ROOT / "build" / "datasheet" / "tables.rst").read_text()


@pytest.mark.parametrize("text", [None, "\n"])
def test_kit_comparison_missing_or_empty(tmp_path, text):
    path = tmp_path / "comparison.rst"
    if text is not None:
        path.write_text(text)
    with pytest.raises(datasheet.DatasheetError, match="comparison.rst"):
        datasheet.read_text(path)


# spec values from signoff sim

VALUES = ROOT / "tests" / "cases" / "datasheet"


def test_values_read_by_row_and_corner():
    found = datasheet.read_values([VALUES / "values.csv"])
    assert found == {("gdi_swing", "tt_025C_0v50"): 210.5, ("gdi_swing", "ss_n40C_0v50"): 120.0}


@pytest.mark.parametrize("case, message", [("garbled", "reads '21O.5'"), ("twice", "not one finite value"),
                                           ("schematic", "on the schematic"), ("columns", "no row, where"),
                                           ("absent", "No such file")])
def test_bad_values_are_refused(case, message):
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_values([VALUES / f"{case}.csv"])


def test_node_table_needs_every_row_at_every_corner():
    rows = [key for key, _ in datasheet.NODE_ROWS["on12_gdimux2_1"]]
    values = {(key, corner): 1.0 for key in rows for corner in CORNERS}
    assert "1.0" in datasheet.node_table("on12_gdimux2_1", values, CORNERS)
    del values[(rows[-1], CORNERS[-1])]
    with pytest.raises(datasheet.DatasheetError, match=f"no {rows[-1]} at {CORNERS[-1]}"):
        datasheet.node_table("on12_gdimux2_1", values, CORNERS)


# on12_gdimux2_1's hold table from make gdi-hold

def test_hold_table_follows_the_node_table(libraries):
    name = "on12_gdimux2_1"
    card = tomllib.loads((ROOT / "cells" / name / "card.toml").read_text())
    search = {name: record()["on12_inv_1"]}
    values = {(key, corner): 1.0 for key, _ in datasheet.NODE_ROWS[name] for corner in CORNERS}
    hold = datasheet.read_hold(ROOT / "tests" / "cases" / "gdi_hold" / "hold.csv")
    text = datasheet.write({name: card}, [name], libraries, CORNERS, VDD, search, 3.0, values=values, hold=hold)
    node = text.index("Inner node and DC margins (make gdi-figures):")
    caption = text.index("against the time S was held high before it (make gdi-hold):\n\n.. list-table::")
    assert node < caption
    assert text.endswith(datasheet.hold_table(hold))
    assert "make gdi-hold" not in datasheet.write({name: card}, [name], libraries, CORNERS, VDD, search, 3.0,
                                                  values=values)

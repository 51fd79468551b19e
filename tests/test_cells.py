import importlib.util
import os
import subprocess
import sys
import tomllib

import klayout.db as kdb
import pytest

from pcells import template

CELLS = ["on12_inv_1", "on12_tap_1", "on12_fill_1", "on12_fill_2"]


def generator(root, name):
    spec = importlib.util.spec_from_file_location(f"layout_{name}", root / "cells" / name / "layout.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def built(root, rules):
    cells = {}
    for name in CELLS:
        if "fill" in name:
            layout, cell = template.filler(rules, name, int(name[-1]))
        else:
            layout, cell = generator(root, name).build(rules)
        cells[name] = (layout, cell, tomllib.loads((root / "cells" / name / "card.toml").read_text()))
    return cells


def region(cell, rules, name):
    index = cell.layout().find_layer(*rules.layer(name))
    return kdb.Region() if index is None else kdb.Region(cell.begin_shapes_rec(index))


@pytest.mark.parametrize("name", CELLS)
def test_frame(built, rules, name):
    layout, cell, card = built[name]
    boundary = region(cell, rules, "boundary").bbox().to_dtype(layout.dbu)
    assert boundary.width() == pytest.approx(card["sites"] * 0.46)
    assert boundary.height() == pytest.approx(4.08)
    assert region(cell, rules, "nwell").bbox().to_dtype(layout.dbu).bottom == pytest.approx(1.78)


@pytest.mark.parametrize("name", CELLS)
def test_taps_only_in_tap_cell(built, rules, name):
    _, cell, _ = built[name]
    taps = region(cell, rules, "tap")
    assert taps.is_empty() == (name != "on12_tap_1")


def test_inverter_pins_on_tracks(built, rules):
    layout, cell, _ = built["on12_inv_1"]
    pins = region(cell, rules, "li1_pin").merged()
    labels = cell.shapes(layout.find_layer(*rules.layer("li1_label")))
    free = [rules.met1_track(k) for k in range(1, 11)]
    seen = set()
    for text in labels.each():
        point = kdb.Point(text.text.x, text.text.y)
        [shape] = [polygon for polygon in pins.each() if polygon.inside(point)]
        # the column the label sits on is the pin's track
        column = kdb.Region(shape) & kdb.Region(kdb.Box(point.x - 85, -1000, point.x + 85, 5000))
        stripe = column.bbox().to_dtype(layout.dbu)
        assert stripe.center().x in [pytest.approx(rules.li_track(i)) for i in range(3)]
        assert stripe.width() == pytest.approx(0.17)
        assert any(stripe.bottom + 0.085 <= y <= stripe.top - 0.085 for y in free)
        seen.add(text.text.string)
    assert seen == {"A", "Y"}


def test_generator_refuses_garbled_rules(root, tmp_path):
    result = subprocess.run(
        [sys.executable, str(root / "cells" / "on12_inv_1" / "layout.py"), str(tmp_path / "x.gds"),
         str(root / "tests" / "cases" / "rules" / "garbled.toml")],
        capture_output=True, text=True, env={**os.environ, "PYTHONPATH": str(root)})
    assert result.returncode == 2
    assert "not a valid rule table" in result.stderr
    assert not (tmp_path / "x.gds").exists()

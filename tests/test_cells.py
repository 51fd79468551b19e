import importlib.util
import os
import re
import subprocess
import sys
import tomllib

import klayout.db as kdb
import pytest

from pcells import geometry, template

CELLS = ["on12_inv_1", "on12_mux2_1", "on12_gdimux2_1", "on12_tap_1", "on12_fill_1", "on12_fill_2"]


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


def pins_on_tracks(layout, cell, rules, sites):
    """Each pin label's li1 stripe: 0.17 um wide, centred on a track of the cell, across a free met1 track.
    Labels on no pin shape name inner nets and are passed over."""
    pins = region(cell, rules, "li1_pin").merged()
    labels = cell.shapes(layout.find_layer(*rules.layer("li1_label")))
    free = [rules.met1_track(k) for k in range(1, 11)]
    seen = set()
    for text in labels.each():
        point = kdb.Point(text.text.x, text.text.y)
        under = [polygon for polygon in pins.each() if polygon.inside(point)]
        if not under:
            continue
        [shape] = under
        # the column the label sits on is the pin's track
        column = kdb.Region(shape) & kdb.Region(kdb.Box(point.x - 85, -1000, point.x + 85, 5000))
        stripe = column.bbox().to_dtype(layout.dbu)
        assert stripe.center().x in [pytest.approx(rules.li_track(i)) for i in range(sites)]
        assert stripe.width() == pytest.approx(0.17)
        assert any(stripe.bottom + 0.085 <= y <= stripe.top - 0.085 for y in free)
        seen.add(text.text.string)
    return seen


def test_inverter_pins_on_tracks(built, rules):
    layout, cell, _ = built["on12_inv_1"]
    assert pins_on_tracks(layout, cell, rules, 3) == {"A", "Y"}


def test_mux_pins_on_tracks(built, rules):
    layout, cell, card = built["on12_mux2_1"]
    assert pins_on_tracks(layout, cell, rules, card["sites"]) == {"A0", "A1", "S", "X"}


# the mux generator takes its sizes from the card

def gates(cell, rules):
    """Drawn (model, w, l) of every transistor, from poly over diffusion and the band it sits in."""
    layout = cell.layout()
    found = []
    for gate in (region(cell, rules, "poly") & region(cell, rules, "diff")).each():
        box = gate.bbox().to_dtype(layout.dbu)
        model = "nfet_01v8_lvt" if box.top < rules["regions"]["n_top"] + 1e-6 else "pfet_01v8"
        found.append((model, round(box.height(), 3), round(box.width(), 3)))
    return sorted(found)


def sized(card, nfet, pfet, gate_pfet=None):
    card = {**card, "device": [dict(device) for device in card["device"]]}
    for device in card["device"]:
        if device["model"].startswith("nfet"):
            device["w"] = nfet
        elif device["name"] in ("XT0P", "XT1P") and gate_pfet is not None:
            device["w"] = gate_pfet
        else:
            device["w"] = pfet
    return card


def expected(card):
    return sorted((device["model"], device["w"], device["l"]) for device in card["device"])


def test_mux_draws_the_card_sizes(built, rules):
    _, cell, card = built["on12_mux2_1"]
    assert len(card["device"]) == 10
    assert gates(cell, rules) == expected(card)


@pytest.mark.parametrize("nfet, pfet, gate_pfet", [(0.84, 1.5, 1.5), (0.42, 0.42, 0.42), (0.6, 0.8, 0.65)])
def test_mux_builds_across_the_width_range(root, rules, nfet, pfet, gate_pfet):
    module = generator(root, "on12_mux2_1")
    card = sized(module.CARD, nfet, pfet, gate_pfet)
    layout, cell = module.build(rules, card)
    boundary = region(cell, rules, "boundary").bbox().to_dtype(layout.dbu)
    assert boundary.width() == pytest.approx(card["sites"] * 0.46)
    assert gates(cell, rules) == expected(card)
    assert pins_on_tracks(layout, cell, rules, card["sites"]) == {"A0", "A1", "S", "X"}


def test_mux_refuses_unmatched_widths_on_shared_diffusion(root, rules):
    module = generator(root, "on12_mux2_1")
    card = sized(module.CARD, 0.42, 1.5)
    next(device for device in card["device"] if device["name"] == "XB2N")["w"] = 0.84
    with pytest.raises(geometry.SizeError, match="XB1N and XB2N share diffusion"):
        module.build(rules, card)


def test_mux_generator_reads_a_card_given_to_it(root, tmp_path):
    text = (root / "cells" / "on12_mux2_1" / "card.toml").read_text()
    card = tmp_path / "card.toml"

    def gates_at(width):
        """The card with both transmission-gate pfets at width."""
        return re.sub(r'(name = "XT[01]P"\nmodel = "pfet_01v8"\n)w = [\d.]+', rf"\g<1>w = {width}", text)
    assert gates_at(1.7) != text
    card.write_text(gates_at(1.7))
    command = [sys.executable, str(root / "cells" / "on12_mux2_1" / "layout.py"), str(tmp_path / "x.gds"),
               "--card", str(card)]
    result = subprocess.run(command, capture_output=True, text=True, env={**os.environ, "PYTHONPATH": str(root)})
    assert result.returncode == 2
    assert "leaves no li1 channel" in result.stderr
    assert not (tmp_path / "x.gds").exists()

    card.write_text(gates_at(0.9))
    result = subprocess.run(command, capture_output=True, text=True, env={**os.environ, "PYTHONPATH": str(root)})
    assert result.returncode == 0, result.stderr
    layout = kdb.Layout()
    layout.read(str(tmp_path / "x.gds"))
    assert ("pfet_01v8", 0.9, 0.18) in gates(layout.top_cell(), template.load_rules())


def test_generator_refuses_garbled_rules(root, tmp_path):
    result = subprocess.run(
        [sys.executable, str(root / "cells" / "on12_inv_1" / "layout.py"), str(tmp_path / "x.gds"),
         str(root / "tests" / "cases" / "rules" / "garbled.toml")],
        capture_output=True, text=True, env={**os.environ, "PYTHONPATH": str(root)})
    assert result.returncode == 2
    assert "not a valid rule table" in result.stderr
    assert not (tmp_path / "x.gds").exists()


# the GDI mux: fingers from the card's widths, lvtn off its standard-threshold nfet, labels of N and NB

def threshold_gates(cell, rules):
    """Drawn (model, finger width, length) of every gate, the nfet's threshold told by lvtn over it."""
    layout = cell.layout()
    lvtn = region(cell, rules, "lvtn")
    found = []
    for gate in (region(cell, rules, "poly") & region(cell, rules, "diff")).each():
        box = gate.bbox().to_dtype(layout.dbu)
        if box.top > rules["regions"]["n_top"] + 1e-6:
            model = "pfet_01v8"
        else:
            model = "nfet_01v8" if (kdb.Region(gate) & lvtn).is_empty() else "nfet_01v8_lvt"
        found.append((model, round(box.height(), 3), round(box.width(), 3)))
    return sorted(found)


def totals(entries):
    summed = {}
    for model, w, l in entries:
        summed[(model, l)] = round(summed.get((model, l), 0.0) + w, 3)
    return summed


def gdimux_card(card, **sizes):
    card = {**card, "device": [dict(device) for device in card["device"]]}
    for device in card["device"]:
        if device["name"] in sizes:
            device["w"], device["l"] = sizes[device["name"]]
    return card


def test_gdimux_draws_the_card_sizes_in_fingers(built, rules):
    _, cell, card = built["on12_gdimux2_1"]
    drawn = threshold_gates(cell, rules)
    # the GDI nfet of 1.68 um in two fingers of 0.84, and each branch pfet of 1.8 um in two of 0.9
    assert drawn.count(("nfet_01v8_lvt", 0.84, 0.35)) == 4
    assert drawn.count(("pfet_01v8", 0.9, 0.16)) == 4
    expected = totals((device["model"], device["w"], device["l"]) for device in card["device"])
    for key, width in totals(drawn).items():
        assert width == pytest.approx(expected[key], rel=0.01)
    assert set(totals(drawn)) == set(expected)


def test_gdimux_pins_and_inner_labels(built, rules):
    layout, cell, card = built["on12_gdimux2_1"]
    assert pins_on_tracks(layout, cell, rules, card["sites"]) == {"A0", "A1", "S", "X"}
    drawn = region(cell, rules, "li1").merged()
    pins = region(cell, rules, "li1_pin")
    inner = {}
    for text in cell.shapes(layout.find_layer(*rules.layer("li1_label"))).each():
        point = kdb.Point(text.text.x, text.text.y)
        if not any(polygon.inside(point) for polygon in pins.each()):
            assert any(polygon.inside(point) for polygon in drawn.each())
            inner[text.text.string] = point
    assert set(inner) == {"N", "NB"}


def test_gdimux_lvtn_band(built, rules):
    layout, cell, card = built["on12_gdimux2_1"]
    lvtn = region(cell, rules, "lvtn").merged()
    width = geometry.dbu(card["sites"] * rules.site_width)
    for x1, x2 in ((0, 380), (width - 380, width)):
        assert (kdb.Region(kdb.Box(x1, 0, x2, 1400)) - lvtn).is_empty()
    assert (kdb.Region(kdb.Box(0, 0, width, 380)) - lvtn).is_empty()
    assert [model for model, _, _ in threshold_gates(cell, rules)].count("nfet_01v8") == 1


def test_gdimux_has_its_fewest_sites(root, rules):
    module = generator(root, "on12_gdimux2_1")
    assert module.least_sites(rules) == module.CARD["sites"] == 14


@pytest.mark.parametrize("sizes", [
    {},
    {"XGN": (1.5, 0.5), "XGP": (3.0, 0.18), "XRN": (1.5, 0.5), "XRP": (2.0, 0.25), "XON": (3.0, 0.35),
     "XOP": (3.0, 0.18)},
    {"XSN1": (3.0, 1.0), "XSN2": (3.0, 1.0), "XSP1": (0.42, 1.0), "XSP2": (0.42, 1.0), "XRN": (0.42, 0.15)},
    {"XSN1": (0.42, 0.35), "XSN2": (0.42, 0.35), "XSP1": (3.0, 0.15), "XSP2": (3.0, 0.15), "XON": (0.84, 1.0)},
], ids=["card", "wide", "long_n_stack", "wide_p_stack"])
def test_gdimux_builds_across_the_size_range(root, rules, sizes):
    module = generator(root, "on12_gdimux2_1")
    card = gdimux_card(module.CARD, **sizes)
    card["sites"] = module.least_sites(rules, card)
    layout, cell = module.build(rules, card)
    expected = totals((device["model"], device["w"], device["l"]) for device in card["device"])
    drawn = totals(threshold_gates(cell, rules))
    assert set(drawn) == set(expected)
    for key, width in drawn.items():
        assert width == pytest.approx(expected[key], rel=0.01)
    assert pins_on_tracks(layout, cell, rules, card["sites"]) == {"A0", "A1", "S", "X"}


@pytest.mark.parametrize("sizes, message", [
    ({"XSN2": (1.5, 0.35)}, "XSN1 and XSN2 share diffusion"),
    ({"XGN": (2.0, 0.35)}, "XGN: 3 fingers would split its input"),
    ({"XRN": (0.355, 0.5)}, "XRN: nfet_01v8: finger width 0.355 um is outside the model range"),
])
def test_gdimux_refuses(root, rules, sizes, message):
    module = generator(root, "on12_gdimux2_1")
    with pytest.raises(geometry.SizeError, match=message):
        module.build(rules, gdimux_card(module.CARD, **sizes))


def test_gdimux_refuses_too_few_sites(root, rules):
    module = generator(root, "on12_gdimux2_1")
    with pytest.raises(geometry.SizeError, match="do not fit in 13 sites"):
        module.build(rules, {**module.CARD, "sites": 13})

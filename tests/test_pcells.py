import klayout.db as kdb
import pytest

from pcells import geometry, library, template
from rowguard import rules as rule_table

DEVICES = ["nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_hvt"]


def shapes(cell, rules, name):
    index = cell.layout().find_layer(*rules.layer(name))
    if index is None:
        return []
    region = kdb.Region(cell.begin_shapes_rec(index)).merged()
    return [polygon.bbox().to_dtype(0.001) for polygon in region.each()]


_layouts = []


def build(rules, name, parameters):
    layout = kdb.Layout()
    _layouts.append(layout)
    layout.dbu = 0.001
    top = layout.create_cell("top")
    library.place(top, rules, name, parameters, 0.0, 0.0)
    return top


# model ranges, both sides of each limit

@pytest.mark.parametrize("device", DEVICES)
def test_narrowest_finger_passes(rules, device):
    top = build(rules, device, {"w": 0.42, "l": 0.15, "nf": 1})
    [diff] = shapes(top, rules, "diff")
    assert diff.height() == pytest.approx(0.42)


@pytest.mark.parametrize("device", DEVICES)
def test_finger_under_model_refused(rules, device):
    with pytest.raises(geometry.SizeError, match=rf"{device}: finger width 0.415 um is outside the model range"):
        build(rules, device, {"w": 0.415, "l": 0.15, "nf": 1})


@pytest.mark.parametrize("device", DEVICES)
def test_shortest_gate_passes(rules, device):
    top = build(rules, device, {"w": 0.42, "l": 0.15, "nf": 1})
    [diff] = shapes(top, rules, "diff")
    gate = kdb.Region(top.begin_shapes_rec(top.layout().find_layer(*rules.layer("poly"))))
    assert gate.bbox().to_dtype(0.001).width() == pytest.approx(0.15)
    assert diff.width() == pytest.approx(0.15 + 2 * 0.28)


@pytest.mark.parametrize("device", DEVICES)
def test_gate_under_model_refused(rules, device):
    with pytest.raises(geometry.SizeError, match="length 0.145 um is outside the model range"):
        build(rules, device, {"w": 0.42, "l": 0.145, "nf": 1})


def test_widest_finger_limit(rules):
    geometry.check_fet(rules, "pfet_01v8", 100.0, 0.15, 1)
    with pytest.raises(geometry.SizeError, match="finger width 100.005 um"):
        geometry.check_fet(rules, "pfet_01v8", 100.005, 0.15, 1)


def test_longest_gate_limit(rules):
    geometry.check_fet(rules, "nfet_01v8_lvt", 0.42, 20.0, 1)
    with pytest.raises(geometry.SizeError, match="length 20.005 um"):
        geometry.check_fet(rules, "nfet_01v8_lvt", 0.42, 20.005, 1)


def test_pcell_draws_nothing_when_refused(rules):
    # KLayout reports a PCell error and leaves the variant empty, so place() checks first
    lib, _ = library.register(rules)
    layout = kdb.Layout()
    _layouts.append(layout)
    variant = layout.create_cell("nfet_01v8_lvt", lib.name(), {"w": 0.415, "l": 0.15, "nf": 1})
    assert shapes(variant, rules, "diff") == []
    variant = layout.create_cell("nfet_01v8_lvt", lib.name(), {"w": 0.42, "l": 0.15, "nf": 1})
    assert len(shapes(variant, rules, "diff")) == 1


@pytest.mark.parametrize("fingers", [0, 1.5])
def test_fingers_must_be_whole(rules, fingers):
    with pytest.raises(geometry.SizeError, match="fingers"):
        geometry.check_fet(rules, "nfet_01v8_lvt", 0.42, 0.15, fingers)


def test_off_grid_width_refused(rules):
    with pytest.raises(geometry.SizeError, match="w = 0.4225 um is off the 0.005 um grid"):
        geometry.check_fet(rules, "nfet_01v8_lvt", 0.4225, 0.15, 1)


def test_endcap_limit(rules):
    build(rules, "nfet_01v8_lvt", {"w": 0.42, "l": 0.15, "nf": 1, "poly_below": 0.13})
    with pytest.raises(geometry.SizeError, match="poly.8"):
        build(rules, "nfet_01v8_lvt", {"w": 0.42, "l": 0.15, "nf": 1, "poly_below": 0.125})


def test_unknown_pcell(rules):
    with pytest.raises(geometry.SizeError, match="no PCell 'pfet_01v8_lvt'"):
        build(rules, "pfet_01v8_lvt", {})


def test_standard_nfet_model_range(rules):
    top = build(rules, "nfet_01v8", {"w": 0.36, "l": 0.15, "nf": 1})
    [diff] = shapes(top, rules, "diff")
    assert diff.height() == pytest.approx(0.36)
    with pytest.raises(geometry.SizeError, match="nfet_01v8: finger width 0.355 um is outside the model range"):
        build(rules, "nfet_01v8", {"w": 0.355, "l": 0.15, "nf": 1})


# drawn geometry

def test_fingers_share_columns(rules):
    top = build(rules, "pfet_01v8", {"w": 1.0, "l": 0.15, "nf": 3})
    gates = shapes(top, rules, "poly")
    assert len(gates) == 3
    assert [round(gate.center().x, 3) for gate in gates] == [0.23, 0.69, 1.15]
    contacts = shapes(top, rules, "licon")
    # three rows of contacts in a 1 um finger, four columns
    assert len(contacts) == 12
    assert sorted({round(c.center().x, 3) for c in contacts}) == [0.0, 0.46, 0.92, 1.38]


def test_contacts_keep_enclosure(rules):
    top = build(rules, "nfet_01v8_lvt", {"w": 0.625, "l": 0.15, "nf": 1})
    [diff] = shapes(top, rules, "diff")
    for contact in shapes(top, rules, "licon"):
        assert contact.bottom - diff.bottom >= rules.kit("licon.5c") - 1e-9
        assert diff.top - contact.top >= rules.kit("licon.5c") - 1e-9
        assert contact.width() == pytest.approx(0.17)


def test_long_gate_widens_pitch(rules):
    geometry_long = geometry.fet_geometry(rules, "nfet_01v8_lvt", 0.42, 0.5, 2)
    spacing = geometry_long.columns[1] - geometry_long.columns[0]
    assert spacing == pytest.approx(0.78)
    assert geometry_long.columns[1] - 0.085 - (geometry_long.gates[0] + 0.25) >= rules.kit("licon.11") - 1e-9


# taps, rails, contacts

def test_tap_limits(rules):
    build(rules, "ptap", {"width": 0.19, "height": 0.41})
    with pytest.raises(geometry.SizeError, match="licon.7"):
        build(rules, "ptap", {"width": 0.19, "height": 0.405})
    build(rules, "ntap", {"width": 0.17, "height": 0.6})
    with pytest.raises(geometry.SizeError, match="under the licon size"):
        build(rules, "ntap", {"width": 0.165, "height": 0.6})


def test_tap_polarity(rules):
    layout = kdb.Layout()
    with pytest.raises(geometry.SizeError, match="polarity"):
        geometry.tap(layout.create_cell("t"), rules, "x", 0.0, 0.0, 0.19, 0.6)


def test_rails(rules):
    top = build(rules, "rails", {"sites": 3})
    metal = shapes(top, rules, "met1")
    assert [(m.bottom, m.top) for m in metal] == [(-0.24, 0.24), (3.84, 4.32)]
    assert len(shapes(top, rules, "mcon")) == 6
    with pytest.raises(geometry.SizeError, match="whole number of sites"):
        build(rules, "rails", {"sites": 0})


def test_contact_array(rules):
    top = build(rules, "mcon", {"rows": 2, "columns": 1})
    centres = sorted(round(c.center().y, 3) for c in shapes(top, rules, "mcon"))
    assert centres == [-0.18, 0.18]
    with pytest.raises(geometry.SizeError, match="rows = 0"):
        build(rules, "licon", {"rows": 0})


def test_diffusion_follows_the_larger_rule(rules, tmp_path, table_text):
    # licon.5a sets the diffusion end today; a larger poly.7 must take over
    assert geometry.fet_geometry(rules, "nfet_01v8_lvt", 0.42, 0.15, 1).diff[2] == pytest.approx(0.46 + 0.125)
    path = tmp_path / "on12.toml"
    path.write_text(table_text.replace('"poly.7" = 0.25', '"poly.7" = 0.3'))
    wide = geometry.fet_geometry(rule_table.load(path), "nfet_01v8_lvt", 0.42, 0.15, 1)
    assert wide.diff[2] - (wide.gates[0] + 0.075) == pytest.approx(0.3)


# lvtn left off a standard-threshold nfet

def framed(rules, standard_x, standard_y=None, lvt_x=None, sites=6):
    """A logic frame with one nfet_01v8 and maybe one nfet_01v8_lvt, the lvtn window cut for the first."""
    layout, cell = template.new_cell(rules, "probe")
    _layouts.append(layout)
    template.frame(cell, rules, sites, npc=True)
    y = template.standard_nfet_bottom(rules) if standard_y is None else standard_y
    library.place(cell, rules, "nfet_01v8", {"w": 0.42, "l": 0.5, "nf": 1}, standard_x, y)
    if lvt_x is not None:
        library.place(cell, rules, "nfet_01v8_lvt", {"w": 0.42, "l": 0.35, "nf": 1}, lvt_x,
                      rules["regions"]["n_bottom"])
    fet = geometry.fet_geometry(rules, "nfet_01v8", 0.42, 0.5, 1, standard_x, y)
    template.standard_threshold(cell, rules, fet)
    return cell


def region(cell, rules, name):
    return kdb.Region(cell.begin_shapes_rec(cell.layout().find_layer(*rules.layer(name))))


def test_standard_nfet_has_no_lvtn_over_its_gate(rules):
    cell = framed(rules, 1.2, lvt_x=0.3)
    lvtn = region(cell, rules, "lvtn")
    gates = region(cell, rules, "poly") & region(cell, rules, "diff")
    standard = gates.interacting(kdb.Region(kdb.Box(1500, 0, 1700, 1400)))
    lvt = gates - standard
    assert (standard & lvtn).is_empty()
    assert (standard.sized(180) & lvtn).is_empty()
    assert (lvt.sized(180) - lvtn).is_empty()


def test_lvtn_band_stays_whole_at_the_cell_edges(rules):
    cell = framed(rules, 1.2, lvt_x=0.3)
    lvtn = region(cell, rules, "lvtn").merged()
    assert lvtn.count() == 1
    width = 6 * 460
    for x1, x2 in ((0, 380), (width - 380, width)):
        edge = kdb.Region(kdb.Box(x1, 0, x2, 1400))
        assert (edge - lvtn).is_empty()
    # a whole strip runs under the window, so the flipped row below meets an unbroken band
    assert (kdb.Region(kdb.Box(0, 0, width, 380)) - lvtn).is_empty()


@pytest.mark.parametrize("standard_x, standard_y, lvt_x, message", [
    (0.36, None, None, "less than lvtn.1a of the band at a cell edge"),
    (1.2, 0.34, None, "less than lvtn.1a of lvtn below its gate"),
    (1.2, None, 0.67, "within lvtn.4b of the lvtn window"),
])
def test_lvtn_window_refused(rules, standard_x, standard_y, lvt_x, message):
    with pytest.raises(geometry.SizeError, match=message):
        framed(rules, standard_x, standard_y, lvt_x)

"""The on12 cell frame: boundary, wells, implants, rails, pins and GDS output."""

import sys
import tomllib
from pathlib import Path

import klayout.db as kdb

from rowguard import rules as rule_table
from pcells import geometry, library


def load_rules(path=None):
    return rule_table.load(path or library.DEFAULT_RULES, generator=True)


def new_cell(rules, name):
    layout = kdb.Layout()
    layout.dbu = rules.dbu
    return layout, layout.create_cell(name)


def frame(cell, rules, sites, kind="logic", hvtp=False, npc=False):
    """Draw what every cell of a kind shares; kind is logic, tap or fill."""
    if kind not in ("logic", "tap", "fill"):
        raise geometry.SizeError(f"no cell kind '{kind}'")
    width = round(sites * rules.site_width, 6)
    height = rules.height
    wells, implants, taps = rules["wells"], rules["implants"], rules["taps"]
    box = geometry.box

    box(cell, rules, "boundary", 0.0, 0.0, width, height)

    # nwell, shared with the flipped row above
    side = wells["tap_nwell_side_overhang"] if kind == "tap" else 0.0
    box(cell, rules, "nwell", -side, wells["nwell_bottom"], width + side,
        height + wells["nwell_top_overhang"])

    # select implants
    boundary = implants["select_boundary"]
    bottom, top = -implants["edge_overhang"], height + implants["edge_overhang"]
    if kind == "tap":
        box(cell, rules, "nsdm", 0.0, bottom, width, taps["psdm_bottom"])
        box(cell, rules, "psdm", 0.0, taps["psdm_bottom"], width, taps["psdm_top"])
        box(cell, rules, "nsdm", 0.0, taps["psdm_top"], width, boundary)
        box(cell, rules, "psdm", 0.0, boundary, width, taps["nsdm_bottom"])
        box(cell, rules, "nsdm", 0.0, taps["nsdm_bottom"], width, taps["nsdm_top"])
        box(cell, rules, "psdm", 0.0, taps["nsdm_top"], width, top)
    else:
        box(cell, rules, "nsdm", 0.0, bottom, width, boundary)
        box(cell, rules, "psdm", 0.0, boundary, width, top)

    # threshold bands
    box(cell, rules, "lvtn", 0.0, implants["lvtn_bottom"], width, implants["lvtn_top"])
    if hvtp:
        box(cell, rules, "hvtp", 0.0, implants["hvtp_bottom"], width, implants["hvtp_top"])
    if npc:
        regions = rules["regions"]
        box(cell, rules, "npc", 0.0, regions["npc_bottom"], width, regions["npc_top"])

    library.place(cell, rules, "rails", {"sites": sites}, 0.0, 0.0)
    power_pins(cell, rules, width)
    return width


def standard_nfet_bottom(rules):
    """Lowest diffusion edge of an nfet_01v8, which leaves a whole lvtn strip along the row edge below it."""
    return round(rules["implants"]["lvtn_bottom"] + rules.kit("lvtn.1a") + lvtn_clearance(rules), 6)


def lvtn_clearance(rules):
    # Magic keeps a standard gate lvtn.3a from any lvt gate, which sits lvtn.4b inside the band, so the band
    # stays the difference away from a standard gate; the KLayout deck asks the same 0.18 um (its lvtn.3a)
    return round(rules.kit("lvtn.3a") - rules.kit("lvtn.4b"), 6)


def standard_threshold(cell, rules, fet):
    """Open the lvtn band over the gates of a placed nfet_01v8.

    The window reaches up through the band's top, and a whole strip of the band runs below it and past both cell
    edges, so that neither a neighbour in the row nor one in the flipped row below sees any change.
    """
    implants = rules["implants"]
    clearance = lvtn_clearance(rules)
    left = geometry._down(rules, min(fet.gates) - fet.l / 2 - clearance)
    right = geometry._up(rules, max(fet.gates) + fet.l / 2 + clearance)
    strip_top = round(implants["lvtn_bottom"] + rules.kit("lvtn.1a"), 6)
    top = implants["lvtn_top"]
    width = cell.bbox_per_layer(cell.layout().layer(*rules.layer("boundary"))).to_dtype(cell.layout().dbu).right

    if fet.diff[1] < standard_nfet_bottom(rules) - 1e-9:
        raise geometry.SizeError(f"{fet.device} at y = {fet.diff[1]} um leaves less than lvtn.1a of lvtn below "
                                 f"its gate; it must start at {standard_nfet_bottom(rules)} um or above")
    if right - left < rules.kit("lvtn.2") - 1e-9:
        raise geometry.SizeError(f"lvtn window of {right - left:.3f} um is under lvtn.2")
    if left < rules.kit("lvtn.1a") - 1e-9 or width - right < rules.kit("lvtn.1a") - 1e-9:
        raise geometry.SizeError(f"lvtn window from x = {left} to {right} um leaves less than lvtn.1a of the "
                                 "band at a cell edge")

    # every other n gate stays lvt: lvtn.4b inside the band, and lvtn.3b from the standard gates along the row
    layout = cell.layout()
    gates = (kdb.Region(cell.begin_shapes_rec(layout.layer(*rules.layer("poly"))))
             & kdb.Region(cell.begin_shapes_rec(layout.layer(*rules.layer("diff"))))).merged()
    window = kdb.Box(geometry.dbu(left), geometry.dbu(strip_top), geometry.dbu(right), geometry.dbu(top))
    own = kdb.Box(geometry.dbu(min(fet.gates) - fet.l / 2), geometry.dbu(fet.diff[1]),
                  geometry.dbu(max(fet.gates) + fet.l / 2), geometry.dbu(fet.diff[3]))
    for gate in gates.each():
        box = gate.bbox()
        if box.top > geometry.dbu(implants["select_boundary"]) or own.contains(box.center()):
            continue
        if box.enlarged(geometry.dbu(rules.kit("lvtn.4b"))).overlaps(window):
            raise geometry.SizeError(f"lvt gate at x = {box.left / 1000:.3f} um lies within lvtn.4b of the "
                                     f"lvtn window of {fet.device}")
        along = box.top > own.bottom and box.bottom < own.top
        if along and box.enlarged(geometry.dbu(rules.kit("lvtn.3b")), 0).overlaps(own):
            raise geometry.SizeError(f"lvt gate at x = {box.left / 1000:.3f} um lies within lvtn.3b of "
                                     f"{fet.device} along the row")

    index = layout.layer(*rules.layer("lvtn"))
    band = kdb.Region(cell.shapes(index)) - kdb.Region(window)
    cell.shapes(index).clear()
    cell.shapes(index).insert(band.merged())
    return left, right


def logic_cell(rules, card):
    """A logic cell framed from its card: the layout, the cell, its width and its devices by name."""
    layout, cell = new_cell(rules, card["name"])
    width = frame(cell, rules, card["sites"], kind="logic", npc=True)
    return layout, cell, width, {device["name"]: device for device in card["device"]}


def power_pins(cell, rules, width):
    layout = cell.layout()
    half = rules["rails"]["width"] / 2
    for net, y in ((rules["rails"]["ground"], 0.0), (rules["rails"]["power"], rules.height)):
        geometry.box(cell, rules, "met1_pin", 0.0, y - half, width, y + half)
        label = layout.layer(*rules.layer("met1_label"))
        cell.shapes(label).insert(kdb.Text(net, kdb.Trans(geometry.dbu(width / 2), geometry.dbu(y))))


def pin(cell, rules, net, boxes, label_at=None):
    """An li1 pin: drawn shapes, the pin layer over them, and a label."""
    layout = cell.layout()
    for shape in boxes:
        geometry.box(cell, rules, "li1", *shape)
        geometry.box(cell, rules, "li1_pin", *shape)
    x1, y1, x2, y2 = boxes[0]
    x, y = label_at or ((x1 + x2) / 2, (y1 + y2) / 2)
    label = layout.layer(*rules.layer("li1_label"))
    cell.shapes(label).insert(kdb.Text(net, kdb.Trans(geometry.dbu(x), geometry.dbu(y))))


def write(layout, cell, path):
    """Flatten the PCells, merge each drawn layer and write one top cell."""
    cell.flatten(-1, True)
    for index in layout.layer_indexes():
        shapes = cell.shapes(index)
        region = kdb.Region(shapes)
        if region.is_empty():
            continue
        texts = [shape.text for shape in shapes.each() if shape.is_text()]
        shapes.clear()
        shapes.insert(region.merged())
        for text in texts:
            shapes.insert(text)
    for other in [c.cell_index() for c in layout.each_cell() if c.cell_index() != cell.cell_index()]:
        layout.delete_cell(other)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    options = kdb.SaveLayoutOptions()
    options.format = "GDS2"
    layout.write(str(path), options)


def main(build):
    """Command line of every generator: layout.py OUT.gds [RULES] [--card CARD], where a generator that reads
    a cell card may be given another one (a sizing candidate) in place of its own."""
    arguments = sys.argv[1:]
    card = None
    if "--card" in arguments:
        at = arguments.index("--card")
        if at + 1 >= len(arguments):
            arguments = []
        else:
            card = arguments[at + 1]
            del arguments[at:at + 2]
    if len(arguments) not in (1, 2):
        sys.stderr.write(f"usage: {sys.argv[0]} OUT.gds [RULES] [--card CARD]\n")
        sys.exit(2)
    try:
        rules = load_rules(arguments[1] if len(arguments) == 2 else None)
        if card is None:
            layout, cell = build(rules)
        else:
            layout, cell = build(rules, tomllib.loads(Path(card).read_text()))
        write(layout, cell, arguments[0])
    except (rule_table.RuleError, geometry.SizeError) as error:
        sys.stderr.write(f"{sys.argv[0]}: {error}\n")
        sys.exit(2)
    except (OSError, tomllib.TOMLDecodeError, TypeError) as error:
        sys.stderr.write(f"{sys.argv[0]}: card {card}: {error}\n")
        sys.exit(2)


def filler(rules, name, sites):
    """A fill cell: the frame alone."""
    layout, cell = new_cell(rules, name)
    frame(cell, rules, sites, kind="fill")
    return layout, cell

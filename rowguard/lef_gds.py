"""lef_gds: each LEF macro against its GDS cell (SIZE, pins inside labelled shapes of their nets, OBS), and
the cell's pin shapes on metal of their own nets."""

import klayout.db as kdb

from rowguard.grid import length
from rowguard.report import Finding

NAME = "lef_gds"


def check(rules, cells, macros):
    findings, notes = [], []
    for view in cells.values():
        macro = macros.get(view.name)
        if macro is None:
            findings.append(Finding(view.name, NAME, "lef.macro", 0.0, 0.0, "no LEF macro of this name"))
            continue
        findings += size(rules, view, macro)
        findings += pins(rules, view, macro)
        findings += obstructions(rules, view, macro)
        findings += pin_shapes(rules, view)
    extra = sorted(set(macros) - set(cells))
    if extra:
        notes.append(f"LEF macros with no GDS cell, not judged: {', '.join(extra)}")
    return findings, notes


def size(rules, view, macro):
    boundary = view.region(rules, "boundary").bbox()
    if macro.size is None:
        return [Finding(view.name, NAME, "lef.size", 0.0, 0.0, "the LEF macro has no SIZE")]
    if boundary.empty():
        return [Finding(view.name, NAME, "lef.size", 0.0, 0.0, "the GDS cell has no prBoundary to hold SIZE to")]
    if macro.size == boundary:
        return []
    return [Finding(view.name, NAME, "lef.size", boundary.left / 1000, boundary.bottom / 1000,
                    f"LEF SIZE {box_text(macro.size)} differs from the prBoundary {box_text(boundary)}")]


def box_text(box):
    return (f"{length(box.width())} x {length(box.height())} at "
            f"({length(box.left)}, {length(box.bottom)})")


def pins(rules, view, macro):
    metals = rules["lef"]["metals"]
    findings = []
    nets = {metal: view.labelled(rules, metal) for metal in metals}
    for net in sorted(macro.pins):
        for metal, shapes in sorted(macro.pins[net].items()):
            if metal not in metals:
                box = shapes.bbox()
                findings.append(Finding(view.name, NAME, "lef.metals", box.left / 1000, box.bottom / 1000,
                                        f"LEF pin {net} is on {metal}, which is none of the rule table's metals"))
                continue
            own = nets[metal].get(net)
            if own is None or own.is_empty():
                box = shapes.bbox()
                findings.append(Finding(view.name, NAME, "lef.pin", box.left / 1000, box.bottom / 1000,
                                        f"LEF pin {net} on {metal} has no labelled {metal} shape of its net"))
                continue
            for piece in (shapes.merged() - own).each():
                box = piece.bbox()
                findings.append(Finding(view.name, NAME, "lef.pin", box.left / 1000, box.bottom / 1000,
                                        f"LEF pin {net} on {metal} lies outside its labelled shape over "
                                        f"{length(box.width())} x {length(box.height())} um"))

    # labelled as a pin in the GDS but not in the LEF, or a LEF pin whose every label names an inner net
    for metal in metals:
        inner = {(net, point.x, point.y) for net, point in view.net_labels(rules, metal)}
        labels = view.texts(rules, f"{metal}_label") + view.texts(rules, f"{metal}_pin")
        pinned = {net for net, point in labels if (net, point.x, point.y) not in inner}
        for net in sorted((set(nets[metal]) & pinned) - set(macro.pins)):
            findings.append(Finding(view.name, NAME, "lef.pin", 0.0, 0.0,
                                    f"{metal} label {net} has no LEF PIN"))
        for net in sorted(({net for net, _, _ in inner} - pinned) & set(macro.pins)):
            if metal in macro.pins[net]:
                box = macro.pins[net][metal].bbox()
                findings.append(Finding(view.name, NAME, "lef.pin", box.left / 1000, box.bottom / 1000,
                                        f"LEF pin {net} on {metal} has no {metal} pin shape in the GDS, only a "
                                        "label of an inner net"))
    return findings


def obstructions(rules, view, macro):
    findings = []
    for metal in sorted(macro.obstructions):
        if metal not in rules["lef"]["metals"]:
            box = macro.obstructions[metal].bbox()
            findings.append(Finding(view.name, NAME, "lef.metals", box.left / 1000, box.bottom / 1000,
                                    f"LEF OBS on {metal}, which is none of the rule table's metals"))
    for metal in rules["lef"]["metals"]:
        cover = macro.obstructions.get(metal, kdb.Region()).dup()
        for shapes in macro.pins.values():
            cover += shapes.get(metal, kdb.Region())
        for piece in (view.region(rules, metal).merged() - cover.merged()).each():
            box = piece.bbox()
            findings.append(Finding(view.name, NAME, "lef.obs", box.left / 1000, box.bottom / 1000,
                                    f"{metal} over {length(box.width())} x {length(box.height())} um is under "
                                    "no LEF PIN or OBS"))
    return findings


def pin_shapes(rules, view):
    """Each pin-purpose shape on drawn metal of its own layer that carries a label of its net."""
    findings = []
    for metal in rules["lef"]["metals"]:
        purpose = f"{metal}_pin"
        rule = f"layers.{purpose}"
        nets = view.labelled(rules, metal)
        labels = view.texts(rules, f"{metal}_label") + view.texts(rules, purpose)
        for shape in view.region(rules, purpose).merged().each():
            pin = kdb.Region(shape)
            owners = sorted({net for net, point in labels if shape.inside(point)})
            if not owners:
                box = shape.bbox()
                findings.append(Finding(view.name, NAME, rule, box.left / 1000, box.bottom / 1000,
                                        f"{metal} pin shape of {length(box.width())} x {length(box.height())} um "
                                        "carries no label of any net"))
            for net in owners:
                others = kdb.Region()
                for other in sorted(set(nets) - {net}):
                    others += nets[other]
                    for piece in (pin & nets[other]).each():
                        findings.append(over(view, rule, piece,
                                             f"pin {net} on {metal} overlaps {metal} of net {other}"))
                for piece in (pin - nets[net] - others).each():
                    findings.append(over(view, rule, piece, f"pin {net} on {metal} lies off its labelled {metal}"))
    return findings


def over(view, rule, piece, message):
    """A finding at a piece's lowest-left corner, with the size of its box."""
    box = piece.bbox()
    return Finding(view.name, NAME, rule, box.left / 1000, box.bottom / 1000,
                   f"{message} over {length(box.width())} x {length(box.height())} um")

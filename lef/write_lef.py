"""Write the on12 cell LEF (site and macros) from the generated GDS and the cell cards."""

import argparse
import sys
import tomllib
from pathlib import Path

import klayout.db as kdb

from rowguard import rules as rule_table

ROOT = Path(__file__).resolve().parents[1]
METALS = (("li1", "li1_pin", "li1_label"), ("met1", "met1_pin", "met1_label"))


class ViewError(Exception):
    pass


def um(value):
    return f"{value / 1000:.3f}"


def rectangles(region):
    boxes = []
    for polygon in region.merged().each():
        for piece in polygon.decompose_trapezoids():
            box = piece.bbox()
            if piece.area() != box.area():
                raise ViewError(f"a non-rectangular shape at {box} cannot be written as RECT")
            boxes.append(box)
    return sorted(boxes, key=lambda box: (box.bottom, box.left))


def card_of(name):
    path = ROOT / "cells" / name / "card.toml"
    try:
        return tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ViewError(f"{path}: {error}") from None


def macro(rules, gds):
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise ViewError(f"{gds}: {error}") from None
    cell = layout.top_cell()
    if cell is None:
        raise ViewError(f"{gds}: no top cell")
    card = card_of(cell.name)

    def region(name):
        index = layout.find_layer(*rules.layer(name))
        return kdb.Region() if index is None else kdb.Region(cell.begin_shapes_rec(index))

    boundary = region("boundary").bbox()
    if boundary.empty():
        raise ViewError(f"{gds}: no prBoundary")

    # pins from labels on the pin layers; a label of no pin on drawn metal names an inner net for probing
    pins = {}
    ports = {pin["name"] for pin in card.get("pin", [])}
    for drawn, pin_layer, label_layer in METALS:
        shapes = region(pin_layer)
        metal = region(drawn).merged()
        index = layout.find_layer(*rules.layer(label_layer))
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if not shape.is_text():
                continue
            point = kdb.Point(shape.text.x, shape.text.y)
            hit = [polygon for polygon in shapes.merged().each() if polygon.inside(point)]
            if not hit:
                inner = shape.text.string not in ports and any(polygon.inside(point) for polygon in metal.each())
                if inner:
                    continue
                raise ViewError(f"{gds}: label {shape.text.string} lies on no {pin_layer} shape")
            pins.setdefault(shape.text.string, []).append((drawn, kdb.Region(hit[0])))

    lines = [f"MACRO {cell.name}",
             f"  CLASS {card.get('lef_class', 'CORE')} ;",
             f"  FOREIGN {cell.name} ;",
             "  ORIGIN 0.000 0.000 ;",
             f"  SIZE {um(boundary.width())} BY {um(boundary.height())} ;",
             "  SYMMETRY X Y ;",
             f"  SITE {rules['site']['name']} ;"]
    described = {pin["name"]: pin for pin in card.get("pin", [])}
    if set(described) != set(pins):
        raise ViewError(f"{gds}: labelled pins {sorted(pins)} differ from the card's {sorted(described)}")
    covered = {drawn: kdb.Region() for drawn, _, _ in METALS}
    order = card.get("ports", "").split()
    if sorted(order) != sorted(pins):
        raise ViewError(f"{gds}: the card's ports '{card.get('ports', '')}' differ from the labelled pins")
    for name in order:
        pin = described[name]
        lines.append(f"  PIN {name}")
        lines.append(f"    DIRECTION {pin['direction'].upper()} ;")
        lines.append(f"    USE {pin.get('use', 'signal').upper()} ;")
        if pin.get("use") in ("power", "ground"):
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        for drawn, shape in pins[name]:
            covered[drawn] += shape
            lines.append(f"      LAYER {drawn} ;")
            for box in rectangles(shape):
                lines.append(f"        RECT {um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)} ;")
        lines.append("    END")
        lines.append(f"  END {name}")

    # everything else on li1 and met1
    obstruction = []
    for drawn, _, _ in METALS:
        rest = region(drawn) - covered[drawn]
        if rest.is_empty():
            continue
        obstruction.append(f"    LAYER {drawn} ;")
        for box in rectangles(rest):
            obstruction.append(f"      RECT {um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)} ;")
    if obstruction:
        lines += ["  OBS"] + obstruction + ["  END"]
    lines.append(f"END {cell.name}")
    return lines


def write(rules, gds_files, out):
    site = rules["site"]
    lines = [f"# on12 cells, written by lef/write_lef.py from the GDS and cell cards",
             "VERSION 5.7 ;",
             'BUSBITCHARS "[]" ;',
             'DIVIDERCHAR "/" ;',
             "",
             f"SITE {site['name']}",
             f"  CLASS {site['class']} ;",
             f"  SYMMETRY {site['symmetry']} ;",
             f"  SIZE {site['width']:.3f} BY {site['height']:.3f} ;",
             f"END {site['name']}",
             ""]
    for gds in sorted(gds_files, key=lambda path: Path(path).stem):
        lines += macro(rules, gds) + [""]
    lines.append("END LIBRARY")
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rules", default=str(ROOT / "rules" / "on12.toml"))
    parser.add_argument("--out", required=True)
    parser.add_argument("gds", nargs="+")
    arguments = parser.parse_args()
    try:
        write(rule_table.load(arguments.rules), arguments.gds, arguments.out)
    except (rule_table.RuleError, ViewError) as error:
        sys.stderr.write(f"write_lef: {error}\n")
        sys.exit(2)


if __name__ == "__main__":
    main()

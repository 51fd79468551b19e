"""Rows and small blocks placed from library cells, for the checks that need neighbours."""

from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from rowguard.report import Finding


class RowError(Exception):
    """A row that cannot be built from the cells given."""


@dataclass
class Placed:
    name: str
    x: int            # dbu
    width: int        # dbu
    mirrored: bool


def width_of(view, rules):
    index = view.layout.find_layer(*rules.layer("boundary"))
    box = kdb.Region() if index is None else kdb.Region(view.cell.begin_shapes_rec(index))
    box = box.bbox()
    if box.empty():
        raise RowError(f"{view.name} has no prBoundary to place it by")
    return box.left, box.width()


def orientation(left, width, origin, mirrored):
    """The transform that puts a cell's boundary at x = origin, as drawn or mirrored about its vertical axis."""
    return kdb.Trans(kdb.Trans.M90, origin + left + width, 0) if mirrored else kdb.Trans(origin - left, 0)


def place(rules, cells, placements, name):
    """Cells at given x (um), each as drawn or mirrored about its vertical axis; returns layout, top, placed."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    copies, placed = {}, []
    for cell_name, x, mirrored in placements:
        if cell_name not in cells:
            raise RowError(f"no cell {cell_name} among the GDS cells")
        view = cells[cell_name]
        if cell_name not in copies:
            copy = layout.create_cell(cell_name)
            copy.copy_tree(view.cell)
            copies[cell_name] = copy
        left, width = width_of(view, rules)
        origin = int(round(x * 1000))
        top.insert(kdb.CellInstArray(copies[cell_name].cell_index(), orientation(left, width, origin, mirrored)))
        placed.append(Placed(cell_name, origin, width, mirrored))
    return layout, top, placed


def build(rules, cells, names, name):
    """Cells abutted from x = 0 in the order given, all as drawn."""
    placements, x = [], 0
    for cell_name in names:
        if cell_name not in cells:
            raise RowError(f"no cell {cell_name} among the GDS cells")
        placements.append((cell_name, x / 1000, False))
        x += width_of(cells[cell_name], rules)[1]
    return place(rules, cells, placements, name)


def attribute(finding, placed):
    """A finding of a row, moved to the cell under its place and into that cell's coordinates."""
    x = int(round(finding.x * 1000))
    for item in placed:
        if item.x <= x < item.x + item.width or (x == item.x + item.width and item is placed[-1]):
            local = item.x + item.width - x if item.mirrored else x - item.x
            where = "mirrored, " if item.mirrored else ""
            return Finding(item.name, finding.check, finding.rule, local / 1000, finding.y,
                           f"{finding.message} ({where}in a row from {item.x / 1000:.3f} um)")
    return finding


def write(layout, path):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))

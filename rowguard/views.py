"""GDS and LEF readers, both through klayout.db."""

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb


class ReadError(Exception):
    """An input that cannot be judged: missing, unreadable or garbled."""


@dataclass
class GdsCell:
    name: str
    path: Path
    layout: kdb.Layout
    cell: kdb.Cell

    def region(self, rules, name):
        """A layer of the rule table, flattened; an absent layer is empty."""
        index = self.layout.find_layer(*rules.layer(name))
        if index is None:
            return kdb.Region()
        return kdb.Region(self.cell.begin_shapes_rec(index))

    def texts(self, rules, name):
        """Labels of one layer as (string, point) in the cell's own coordinates."""
        index = self.layout.find_layer(*rules.layer(name))
        if index is None:
            return []
        found = []
        shapes = self.cell.begin_shapes_rec(index)
        shapes.shape_flags = kdb.Shapes.STexts
        for item in shapes.each():
            text = item.shape().text.transformed(item.trans())
            found.append((text.string, kdb.Point(text.x, text.y)))
        return found


    def net_labels(self, rules, metal):
        """Labels on the label datatype that lie on drawn metal outside every pin shape: names of inner nets,
        which Magic reads as plain labels, not pins."""
        drawn = self.region(rules, metal).merged()
        pins = self.region(rules, f"{metal}_pin").merged()
        found = []
        for net, point in self.texts(rules, f"{metal}_label"):
            on_drawn = any(polygon.inside(point) for polygon in drawn.each())
            if on_drawn and not any(polygon.inside(point) for polygon in pins.each()):
                found.append((net, point))
        return found

    def labelled(self, rules, metal):
        """Drawn shapes of one metal that carry a label on its label or pin datatype, merged by net."""
        drawn = self.region(rules, metal).merged()
        shapes = {}
        for purpose in (f"{metal}_label", f"{metal}_pin"):
            for net, point in self.texts(rules, purpose):
                shapes.setdefault(net, kdb.Region())
                for polygon in drawn.each():
                    if polygon.inside(point):
                        shapes[net].insert(polygon)
        return {net: region.merged() for net, region in shapes.items()}


@dataclass
class LefMacro:
    name: str
    path: Path
    dbu: float
    size: kdb.Box = None
    pins: dict = field(default_factory=dict)           # net: {layer: Region}
    obstructions: dict = field(default_factory=dict)   # layer: Region


def _read(path, options=None):
    path = Path(path)
    if not path.is_file():
        raise ReadError(f"{path}: no such file")
    layout = kdb.Layout()
    try:
        if options is None:
            layout.read(str(path))
        else:
            layout.read(str(path), options)
    except RuntimeError as error:
        reason = str(error).split(" in Layout.read")[0]
        raise ReadError(f"{path}: cannot be read ({reason})") from None
    return layout


def read_gds(paths, dbu=0.001):
    """Every top cell of every file, by name; a name met twice is an error."""
    cells = {}
    for path in paths:
        layout = _read(path)
        if abs(layout.dbu - dbu) > 1e-12:
            raise ReadError(f"{path}: database unit {layout.dbu} um, where the rule table works in {dbu} um")
        tops = list(layout.top_cells())
        if not tops:
            raise ReadError(f"{path}: holds no cell")
        for cell in tops:
            if cell.name in cells:
                raise ReadError(f"{path}: cell {cell.name} is in {cells[cell.name].path} too")
            cells[cell.name] = GdsCell(cell.name, Path(path), layout, cell)
    return cells


def read_lef(paths, dbu=0.001):
    """Macros of every file: SIZE as the outline box, pins per net and layer, OBS per layer."""
    macros = {}
    for path in paths:
        options = kdb.LoadLayoutOptions()
        config = options.lefdef_config
        config.dbu = dbu
        config.pin_property_name = "pin"
        config.produce_cell_outlines = True
        config.cell_outline_layer = "OUTLINE"
        options.lefdef_config = config
        if Path(path).suffix.lower() != ".lef":
            raise ReadError(f"{path}: a LEF file must end in .lef")
        layout = _read(path, options)
        found = 0
        for cell in layout.each_cell():
            if cell.name in macros:
                raise ReadError(f"{path}: macro {cell.name} is in {macros[cell.name].path} too")
            macro = LefMacro(cell.name, Path(path), layout.dbu)
            for index in layout.layer_indexes():
                name = layout.get_info(index).name
                shapes = cell.shapes(index)
                # Skip the layers that this macro leaves empty, because every macro of the file
                # shares the layout's layers, and an empty OBS layer would still be judged.
                if shapes.is_empty():
                    continue
                if name == "OUTLINE":
                    macro.size = kdb.Region(shapes).bbox()
                    continue
                metal, _, purpose = name.rpartition(".")
                if purpose == "OBS":
                    macro.obstructions.setdefault(metal, kdb.Region()).insert(shapes)
                elif purpose == "PIN":
                    for shape in shapes.each():
                        net = shape.property("pin")
                        if net is None:
                            raise ReadError(f"{path}: a {metal} pin shape of {cell.name} has no pin name")
                        macro.pins.setdefault(str(net), {}).setdefault(metal, kdb.Region()).insert(shape.polygon)
            macros[cell.name] = macro
            found += 1
        if not found:
            raise ReadError(f"{path}: no MACRO could be read")
    return macros

"""The on12 PCell library: transistors, taps, rails and contacts."""

from pathlib import Path

import klayout.db as kdb

from rowguard import rules as rule_table
from pcells import geometry

NAME = "on12"
DEFAULT_RULES = Path(__file__).resolve().parents[1] / "rules" / "on12.toml"
DEVICES = ("nfet_01v8_lvt", "nfet_01v8", "pfet_01v8", "pfet_01v8_hvt")


def _fet_class(device):
    class Fet(kdb.PCellDeclarationHelper):
        def __init__(self, rules):
            super().__init__()
            self.rules = rules
            spec = rules.device(device)
            self.param("w", self.TypeDouble, "Finger width (um)", default=spec["w_min"])
            self.param("l", self.TypeDouble, "Length (um)", default=spec["l_min"])
            self.param("nf", self.TypeInt, "Fingers", default=1)
            self.param("poly_below", self.TypeDouble, "Poly below the gate (um)", default=rules.kit("poly.8"))
            self.param("poly_above", self.TypeDouble, "Poly above the gate (um)", default=rules.kit("poly.8"))

        def display_text_impl(self):
            return f"{device} w={self.w} l={self.l} nf={self.nf}"

        def produce_impl(self):
            geometry.fet(self.cell, self.rules, device, self.w, self.l, self.nf,
                         poly_below=self.poly_below, poly_above=self.poly_above)

    Fet.__name__ = device
    return Fet


class Tap(kdb.PCellDeclarationHelper):
    def __init__(self, rules, polarity):
        super().__init__()
        self.rules = rules
        self.polarity = polarity
        self.param("width", self.TypeDouble, "Width (um)", default=rules["taps"]["width"])
        self.param("height", self.TypeDouble, "Height (um)",
                   default=round(rules["taps"]["ptap_top"] - rules["taps"]["ptap_bottom"], 6))

    def produce_impl(self):
        geometry.tap(self.cell, self.rules, self.polarity, 0.0, 0.0, self.width, self.height)


class Rails(kdb.PCellDeclarationHelper):
    def __init__(self, rules):
        super().__init__()
        self.rules = rules
        self.param("sites", self.TypeInt, "Sites", default=1)

    def produce_impl(self):
        geometry.rails(self.cell, self.rules, self.sites)


class Contact(kdb.PCellDeclarationHelper):
    def __init__(self, rules, layer):
        super().__init__()
        self.rules = rules
        self.layer = layer
        self.param("rows", self.TypeInt, "Rows", default=1)
        self.param("columns", self.TypeInt, "Columns", default=1)

    def produce_impl(self):
        geometry.contacts(self.cell, self.rules, self.layer, 0.0, 0.0, self.rows, self.columns)


def check(rules, name, parameters):
    """Refuse a size before KLayout builds it, because a PCell error only leaves an empty cell."""
    if name in DEVICES:
        spec = rules.device(name)
        geometry.check_fet(rules, name, parameters.get("w", spec["w_min"]),
                           parameters.get("l", spec["l_min"]), parameters.get("nf", 1))
        endcap = rules.kit("poly.8")
        for key in ("poly_below", "poly_above"):
            if parameters.get(key, endcap) < endcap:
                raise geometry.SizeError(f"{name}: {key} under {endcap} um (poly.8)")
    elif name in ("ntap", "ptap"):
        width = parameters.get("width", rules["taps"]["width"])
        height = parameters.get("height", rules["taps"]["ptap_top"] - rules["taps"]["ptap_bottom"])
        probe = kdb.Layout()
        geometry.tap(probe.create_cell("probe"), rules, name[0], 0.0, 0.0, width, height)
    elif name == "rails":
        sites = parameters.get("sites", 1)
        if int(sites) != sites or sites < 1:
            raise geometry.SizeError(f"rails need a whole number of sites, not {sites}")
    elif name in ("licon", "mcon"):
        for key in ("rows", "columns"):
            count = parameters.get(key, 1)
            if int(count) != count or count < 1:
                raise geometry.SizeError(f"{name}: {key} = {count} must be a whole number of at least 1")
    else:
        raise geometry.SizeError(f"no PCell '{name}' in the {NAME} library")


_registered = {}


def register(rules=None):
    """Register the library once per rule table and return it."""
    rules = rules or rule_table.load(DEFAULT_RULES, generator=True)
    key = str(rules.path.resolve())
    if key in _registered:
        return _registered[key]
    library = kdb.Library()
    library.description = "on12 transistors, taps, rails and contacts"
    layout = library.layout()
    for device in DEVICES:
        layout.register_pcell(device, _fet_class(device)(rules))
    layout.register_pcell("ntap", Tap(rules, "n"))
    layout.register_pcell("ptap", Tap(rules, "p"))
    layout.register_pcell("rails", Rails(rules))
    layout.register_pcell("licon", Contact(rules, "licon"))
    layout.register_pcell("mcon", Contact(rules, "mcon"))
    library.register(NAME if not _registered else f"{NAME}_{len(_registered)}")
    _registered[key] = (library, rules)
    return _registered[key]


def place(cell, rules, name, parameters, x, y):
    """Check, build and place one PCell variant at (x, y) um."""
    check(rules, name, parameters)
    library, _ = register(rules)
    variant = cell.layout().create_cell(name, library.name(), parameters)
    if variant is None:
        raise geometry.SizeError(f"KLayout built no '{name}' variant for {parameters}")
    cell.insert(kdb.DCellInstArray(variant.cell_index(), kdb.DTrans(x, y)))
    return variant

"""Device, tap, contact and rail drawing shared by the PCells and the cell generators."""

import math
from dataclasses import dataclass, field

import klayout.db as kdb


class SizeError(ValueError):
    """A size that the kit has no model or rule for."""


def dbu(value):
    return int(round(value * 1000))


def box(cell, rules, layer, x1, y1, x2, y2):
    index = cell.layout().layer(*rules.layer(layer))
    cell.shapes(index).insert(kdb.Box(dbu(x1), dbu(y1), dbu(x2), dbu(y2)))


def _up(rules, value):
    return round(math.ceil(value / rules.grid - 1e-6) * rules.grid, 6)


def _down(rules, value):
    return round(math.floor(value / rules.grid + 1e-6) * rules.grid, 6)


def _require_grid(rules, name, value):
    if not rules.on_grid(value):
        raise SizeError(f"{name} = {value} um is off the {rules.grid} um grid")


# contacts

def contact_count(rules, span):
    """Diffusion licons that fit in a span with the one-direction enclosure at both ends."""
    size, space = rules.kit("licon.1"), rules.kit("licon.2")
    return max(0, int((span - 2 * rules.kit("licon.5c") + space) / (size + space) + 1e-6))


def contacts(cell, rules, layer, cx, cy, rows=1, columns=1):
    """A centred array of licon or mcon squares at their minimum pitch."""
    if layer not in ("licon", "mcon"):
        raise SizeError(f"no contact layer '{layer}'")
    if rows < 1 or columns < 1 or int(rows) != rows or int(columns) != columns:
        raise SizeError(f"contact array {rows} x {columns} must be whole and at least 1 x 1")
    size = rules.kit("licon.1") if layer == "licon" else rules.kit("ct.1")
    space = rules.kit("licon.2") if layer == "licon" else rules.kit("ct.2")
    pitch = size + space
    for row in range(rows):
        for column in range(columns):
            x = cx + (column - (columns - 1) / 2) * pitch
            y = cy + (row - (rows - 1) / 2) * pitch
            box(cell, rules, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    return pitch


# transistors

@dataclass
class Fet:
    device: str
    w: float
    l: float
    fingers: int
    columns: list = field(default_factory=list)     # contact column centres
    gates: list = field(default_factory=list)       # gate centres
    diff: tuple = ()                                 # x1, y1, x2, y2
    li: tuple = ()                                   # y1, y2 of the column li1
    contact_rows: int = 0


def check_fet(rules, device, w, l, fingers):
    spec = rules.device(device)
    if int(fingers) != fingers or fingers < 1:
        raise SizeError(f"{device}: fingers = {fingers} must be a whole number of at least 1")
    _require_grid(rules, f"{device} w", w)
    _require_grid(rules, f"{device} l", l)
    if not spec["w_min"] <= w <= spec["w_max"]:
        raise SizeError(f"{device}: finger width {w} um is outside the model range "
                        f"{spec['w_min']} to {spec['w_max']} um")
    if not spec["l_min"] <= l <= spec["l_max"]:
        raise SizeError(f"{device}: length {l} um is outside the model range "
                        f"{spec['l_min']} to {spec['l_max']} um")


def fet_pitch(rules, l):
    least = l + 2 * rules.kit("licon.11") + rules.kit("licon.1")
    return max(rules["regions"]["sd_pitch"], _up(rules, least))


def fet_geometry(rules, device, w, l, fingers, x0=0.0, y0=0.0):
    """Positions only: x0 is the first contact column, y0 the bottom of the diffusion."""
    check_fet(rules, device, w, l, fingers)
    pitch = fet_pitch(rules, l)
    columns = [round(x0 + pitch * index, 6) for index in range(fingers + 1)]
    gates = [round(x0 + pitch * (index + 0.5), 6) for index in range(fingers)]
    contact = rules.kit("licon.1")

    # diffusion past the outer columns: licon.5a, or more where poly.7 needs it
    reach = contact / 2 + rules.kit("licon.5a")
    gate_to_column = pitch / 2 - l / 2
    beyond_column = max(reach, rules.kit("poly.7") - gate_to_column)

    # one grid step kept back, as the column centre may be snapped down by that much
    rows = contact_count(rules, w - rules.grid)
    if rows < 1:
        raise SizeError(f"{device}: finger width {w} um takes no contact")
    span = rows * contact + (rows - 1) * rules.kit("licon.2")
    li_reach = rules.kit("li.5")
    return Fet(device=device, w=w, l=l, fingers=fingers, columns=columns, gates=gates,
               diff=(round(columns[0] - beyond_column, 6), y0, round(columns[-1] + beyond_column, 6),
                     round(y0 + w, 6)),
               li=(round(_down(rules, y0 + w / 2) - span / 2 - li_reach, 6),
                   round(_down(rules, y0 + w / 2) + span / 2 + li_reach, 6)),
               contact_rows=rows)


def fet(cell, rules, device, w, l, fingers, x0=0.0, y0=0.0, poly_below=None, poly_above=None):
    """Draw a fingered transistor: diffusion, gates, contact columns and li1 over them.

    Implants, wells and the lvtn or hvtp marker belong to the cell frame, which draws them as bands.
    """
    geometry = fet_geometry(rules, device, w, l, fingers, x0, y0)
    endcap = rules.kit("poly.8")
    poly_below = endcap if poly_below is None else poly_below
    poly_above = endcap if poly_above is None else poly_above
    if poly_below < endcap or poly_above < endcap:
        raise SizeError(f"{device}: poly past the gate must be at least {endcap} um (poly.8)")
    box(cell, rules, "diff", *geometry.diff)
    for gate in geometry.gates:
        left = _down(rules, gate - l / 2)
        box(cell, rules, "poly", left, y0 - poly_below, left + l, y0 + w + poly_above)
    half = rules.kit("li.1") / 2
    for column in geometry.columns:
        contacts(cell, rules, "licon", column, _down(rules, y0 + w / 2), rows=geometry.contact_rows)
        box(cell, rules, "li1", column - half, geometry.li[0], column + half, geometry.li[1])
    return geometry


# poly contact

def poly_contact(cell, rules, cx, cy):
    """Poly pad and licon; li1 and npc are left to the cell."""
    half = rules.kit("licon.1") / 2
    side = half + rules.kit("licon.8")
    end = half + rules.kit("licon.8a")
    box(cell, rules, "poly", cx - side, cy - end, cx + side, cy + end)
    contacts(cell, rules, "licon", cx, cy)
    return (cx - side, cy - end, cx + side, cy + end)


# taps

def tap(cell, rules, polarity, x1, y1, x2, y2):
    """An ntap or ptap with one licon column and li1 over it."""
    if polarity not in ("n", "p"):
        raise SizeError(f"tap polarity must be 'n' or 'p', not {polarity!r}")
    for name, value in (("x1", x1), ("y1", y1), ("x2", x2), ("y2", y2)):
        _require_grid(rules, f"tap {name}", value)
    contact = rules.kit("licon.1")
    width, height = round(x2 - x1, 6), round(y2 - y1, 6)
    if width < max(rules.kit("difftap.1"), contact):
        raise SizeError(f"tap width {width} um is under the licon size {contact} um")
    rows = max(0, int((height - 2 * rules.kit("licon.7") + rules.kit("licon.2"))
                      / (contact + rules.kit("licon.2")) + 1e-6))
    if rows < 1:
        raise SizeError(f"tap height {height} um leaves no room for a licon (licon.7)")
    if width * height < rules.area("nsd.10b") - 1e-9:
        raise SizeError(f"tap area {width * height:.4f} um2 is under nsd.10b")
    box(cell, rules, "tap", x1, y1, x2, y2)
    cx, cy = _down(rules, (x1 + x2) / 2), _down(rules, (y1 + y2) / 2)
    contacts(cell, rules, "licon", cx, cy, rows=rows)
    span = rows * contact + (rows - 1) * rules.kit("licon.2")
    half = rules.kit("li.1") / 2
    reach = rules.kit("li.5")
    box(cell, rules, "li1", cx - half, cy - span / 2 - reach, cx + half, cy + span / 2 + reach)
    return cx, cy, rows


# rails

def rails(cell, rules, sites):
    """VGND and VPWR on met1 with li1 under them, stitched by mcon."""
    if int(sites) != sites or sites < 1:
        raise SizeError(f"rails need a whole number of sites, not {sites}")
    width = round(sites * rules.site_width, 6)
    height = rules.height
    met1 = rules["rails"]["width"] / 2
    li = rules["rails"]["li_width"] / 2
    for y in (0.0, height):
        box(cell, rules, "met1", 0.0, y - met1, width, y + met1)
        box(cell, rules, "li1", 0.0, y - li, width, y + li)
        count = int(round((width - rules["rails"]["mcon_offset"]) / rules["rails"]["mcon_pitch"] + 0.5))
        for index in range(count):
            contacts(cell, rules, "mcon", rules["rails"]["mcon_offset"] + index * rules["rails"]["mcon_pitch"], y)
    return width

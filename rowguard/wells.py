"""wells: the nwell bottom edge of every cell, and the tap distance of rows and blocks."""

import math

import klayout.db as kdb

from rowguard import row as rows
from rowguard.views import GdsCell
from rowguard.grid import length, to_dbu
from rowguard.report import Finding

NAME = "wells"
POLARITIES = (
    # rule, diffusion, its implant, tap implant, step rule, in the nwell
    ("LU.2", "n-diffusion", "nsdm", "psdm", "nwell.1", False),
    ("LU.3", "p-diffusion", "psdm", "nsdm", "nwell.2a", True),
)


def check(rules, cells, blocks=()):
    findings, figures = [], {}
    for view in cells.values():
        findings += nwell_edges(rules, view)

    # every cell between two taps
    tap = rules["taps"]["cell"]
    if tap not in cells:
        raise rows.RowError(f"the tap cell {tap} is not among the GDS cells")
    for name in cells:
        try:
            layout, top, placed = rows.build(rules, cells, [tap, name, tap], f"row_{name}")
        except rows.RowError as error:
            findings.append(Finding(name, NAME, "layers.boundary", 0.0, 0.0, f"no row could be built: {error}"))
            continue
        found, worst = tap_distance(rules, layers(rules, GdsCell(top.name, None, layout, top)), top.name)
        findings += [rows.attribute(item, placed) for item in found]
        figures.update({f"{name}.{key}": value for key, value in worst.items()})

    for view in blocks:
        found, worst = tap_distance(rules, layers(rules, view), view.name)
        findings += found
        figures.update({f"{view.name}.{key}": value for key, value in worst.items()})
    return findings, figures


def nwell_edges(rules, view):
    """Every bottom edge of the nwell lies at the template's height."""
    height = to_dbu(rules["wells"]["nwell_bottom"])
    findings = []
    for polygon in view.region(rules, "nwell").merged().each():
        for edge in polygon.each_edge():
            if edge.dy() != 0:
                continue
            middle = kdb.Point((edge.p1.x + edge.p2.x) // 2, edge.p1.y)
            above = polygon.inside(kdb.Point(middle.x, middle.y + 1))
            below = polygon.inside(kdb.Point(middle.x, middle.y - 1))
            if above and not below and edge.p1.y != height:
                left = min(edge.p1.x, edge.p2.x)
                findings.append(Finding(view.name, NAME, "wells.nwell_bottom", left / 1000, edge.p1.y / 1000,
                                        f"nwell bottom edge at y = {length(edge.p1.y)} um, where the template "
                                        f"puts it at {length(height)} um"))
    return findings


def layers(rules, view):
    names = ("diff", "tap", "poly", "licon", "li1", "nwell", "dnwell", "nsdm", "psdm")
    return {name: view.region(rules, name).merged() for name in names}


def reach(contacts, well, step, total, inside):
    """Contacts grown by total dbu in steps, each cut back to (inside) or out of (not inside) the well.

    Magic's sky130A deck grows tap reach this way, in steps no wider than a well or a well gap,
    so that reach never jumps a well edge. We copy it so that our verdicts can be held to its.
    """
    region = contacts.dup()
    steps, rest = divmod(total, step)
    for size in [step] * steps + ([rest] if rest else []):
        region = region.sized(size, size, 2)
        region = (region & well) if inside else (region - well)
    return region


class Taps:
    """One polarity of a layout: its diffusion, its tap licons and the reach at any distance."""

    def __init__(self, rules, regions, polarity):
        rule, label, implant, tap_implant, step_rule, inside = polarity
        self.rule, self.label, self.inside = rule, label, inside
        self.step = to_dbu(rules.kit(step_rule))
        self.half = to_dbu(rules.kit("licon.1")) // 2
        self.well = regions["nwell"]
        active = regions["diff"] | regions["tap"]
        contacts = regions["licon"] & regions["li1"] & active & regions[tap_implant]
        self.contacts = (contacts & self.well) if inside else (contacts - self.well)
        diffusion = (regions["diff"] & regions[implant]) - regions["poly"]
        self.diffusion = (diffusion & self.well) if inside else (diffusion - self.well)

    def reach(self, distance):
        return reach(self.contacts, self.well, self.step, max(0, distance - self.half), self.inside)

    def covers(self, region, distance):
        return (region - self.reach(distance)).is_empty()

    def distance(self, region, low, high, grid):
        """Least distance on the grid, between low (not covering) and high, at which the reach covers region."""
        if not self.covers(region, high):
            return None
        for _ in range(max(1, math.ceil(math.log2(max(1, (high - low) / grid)))) + 1):
            if high - low <= grid:
                break
            middle = low + (high - low) // 2 // grid * grid
            if middle <= low:
                middle = low + grid
            if self.covers(region, middle):
                high = middle
            else:
                low = middle
        if high - low > grid:
            raise RuntimeError(f"the reach search stopped {high - low} dbu short of the grid")
        return high


def tap_distance(rules, regions, name):
    """Findings for diffusion beyond the latch-up distance, and the farthest distance of each polarity."""
    limit = to_dbu(rules["wells"]["tap_distance"])
    grid = to_dbu(rules.grid)
    extent = regions["diff"].bbox() + regions["tap"].bbox()
    span = extent.width() + extent.height() + limit if not extent.empty() else limit
    findings, worst = [], {}

    # Magic grows reach in deep nwell by LU.2.1, which is not modelled here
    if not regions["dnwell"].is_empty():
        box = regions["dnwell"].bbox()
        findings.append(Finding(name, NAME, "LU.2.1", box.left / 1000, box.bottom / 1000,
                                "deep nwell is drawn, and rowguard cannot judge tap reach in it"))
        return findings, worst
    for polarity in POLARITIES:
        taps = Taps(rules, regions, polarity)
        key = f"{taps.rule}_farthest_um"
        if taps.diffusion.is_empty():
            continue
        beyond = taps.diffusion - taps.reach(limit)
        if beyond.is_empty():
            farthest = taps.distance(taps.diffusion, 0, limit, grid)
            worst[key] = round(farthest / 1000, 4)
            continue
        distances = []
        for piece in beyond.each():
            box = piece.bbox()
            where = box.center()
            if taps.contacts.is_empty():
                message = f"{taps.label} with no {'n' if taps.inside else 'p'}-tap licon in the layout"
                distances.append(math.inf)
            else:
                found = taps.distance(kdb.Region(piece), limit, limit + span, grid)
                distances.append(math.inf if found is None else found)
                reached = "no tap reaches it" if found is None else f"{length(found)} um from a tap licon centre"
                message = f"{taps.label} {reached}, beyond the {length(limit)} um latch-up distance"
            findings.append(Finding(name, NAME, taps.rule, where.x / 1000, where.y / 1000, message))
        farthest = max(distances)
        worst[key] = None if farthest == math.inf else round(farthest / 1000, 4)
    return findings, worst

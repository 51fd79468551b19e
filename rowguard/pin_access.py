"""pin_access: an mcon and a met1 landing on a free met1 track for every pin on the pin layer."""

from dataclasses import dataclass

import klayout.db as kdb

from rowguard.grid import length, pin_labels, to_dbu
from rowguard.report import Finding

NAME = "pin_access"


@dataclass
class Attempt:
    """One crossing of an li1 track and a free met1 track: what stops it, and how close it came."""
    x: int
    y: int
    rule: str = ""
    margin: float = 0.0       # dbu short of the rule; 0 when legal
    reason: str = ""

    @property
    def legal(self):
        return not self.rule


def check(rules, cells):
    findings, figures = [], {}
    for view in cells.values():
        found, counts = judge(rules, view)
        findings += found
        figures.update({f"{view.name}.{pin}.access_points": count for pin, count in counts.items()})
    return findings, figures


def crossings(rules, boundary):
    tracks = rules["tracks"]
    pitch, site = to_dbu(rules["template"]["track_pitch"]), to_dbu(rules.site_width)
    xs = range(to_dbu(tracks["li_offset"]), boundary.right, site)
    ys = [to_dbu(tracks["met1_offset"]) + pitch * k for k in range(tracks["met1_first_free"],
                                                                   tracks["met1_last_free"] + 1)]
    return [(x, y) for x in xs if x > boundary.left for y in ys]


def landings(rules, x, y):
    """The two met1 landings of an mcon at (x, y): long side along x, and along y."""
    half = to_dbu(rules.kit("ct.1")) // 2
    least = to_dbu(rules.kit("m1.1"))
    long_side = max(half + to_dbu(rules.kit("m1.5")), (least + 1) // 2)
    short_side = max(half + to_dbu(rules.kit("m1.4")), (least + 1) // 2)
    return [kdb.Box(x - long_side, y - short_side, x + long_side, y + short_side),
            kdb.Box(x - short_side, y - long_side, x + short_side, y + long_side)]


def clearance(shape, others, distance):
    """Distance of a shape to the nearest of others when under distance; None when clear."""
    if not (shape & others).is_empty():
        return 0
    pairs = shape.separation_check(others, distance)
    if pairs.is_empty():
        return None
    return min(pair.distance() for pair in pairs.each())


def attempt(rules, x, y, pin, mcons, met1, boundary):
    """Judge one crossing; the first rule it breaks is kept."""
    half = to_dbu(rules.kit("ct.1")) // 2
    contact = kdb.Region(kdb.Box(x - half, y - half, x + half, y + half))
    if not (contact - pin).is_empty():
        return Attempt(x, y, "ct.1", reason="the mcon does not fit inside the pin")
    spacing = to_dbu(rules.kit("ct.2"))
    near = clearance(contact, mcons, spacing)
    if near is not None:
        return Attempt(x, y, "ct.2", spacing - near,
                       f"the mcon lies {length(near)} um from another mcon, under ct.2 ({length(spacing)} um)")
    spacing = to_dbu(rules.kit("m1.2"))
    best = None
    for box in landings(rules, x, y):
        if box.left < boundary.left or box.right > boundary.right:
            outside = max(boundary.left - box.left, box.right - boundary.right)
            found = Attempt(x, y, "layers.boundary", outside,
                            f"the met1 landing reaches {length(outside)} um past the cell edge")
        else:
            near = clearance(kdb.Region(box), met1, spacing)
            if near is None:
                return Attempt(x, y)
            found = Attempt(x, y, "m1.2", spacing - near,
                            f"the met1 landing lies {length(near)} um from other met1, under m1.2 "
                            f"({length(spacing)} um)")
        if best is None or found.margin < best.margin:
            best = found
    return best


def judge(rules, view):
    """Findings for pins with no legal crossing, and the count of legal crossings of every pin."""
    boundary = view.region(rules, "boundary").bbox()
    labels = pin_labels(rules, view)
    if boundary.empty():
        if not labels:
            return [], {}
        return [Finding(view.name, NAME, "layers.boundary", 0.0, 0.0,
                        "no prBoundary, so no track of the cell is known and no pin is judged")], {}
    layer = rules["tracks"]["pin_layer"]
    pins = view.labelled(rules, layer)
    mcons = view.region(rules, "mcon").merged()
    metal = view.region(rules, "met1").merged()
    nets = view.labelled(rules, "met1")
    points = crossings(rules, boundary)
    findings, counts = [], {}
    for name in sorted({net for net, _ in labels}):
        pin = pins[name]
        others = metal - nets.get(name, kdb.Region())
        attempts = [attempt(rules, x, y, pin, mcons, others, boundary) for x, y in points]
        legal = [item for item in attempts if item.legal]
        counts[name] = len(legal)
        if legal:
            continue
        box = pin.bbox()
        fitting = [item for item in attempts if item.rule != "ct.1"]
        if not fitting:
            findings.append(Finding(view.name, NAME, "ct.1", box.left / 1000, box.bottom / 1000,
                                    f"pin {name}: no free met1 track crosses its {layer} on an {layer} track "
                                    f"with room for a {length(to_dbu(rules.kit('ct.1')))} um mcon"))
            continue
        nearest = min(fitting, key=lambda item: (item.margin, item.x, item.y))
        findings.append(Finding(view.name, NAME, nearest.rule, nearest.x / 1000, nearest.y / 1000,
                                f"pin {name} has no legal landing at any of its {len(fitting)} crossings; "
                                f"at the nearest, ({length(nearest.x)}, {length(nearest.y)}), {nearest.reason}"))
    return findings, counts

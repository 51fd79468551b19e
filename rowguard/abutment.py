"""abutment: every pair of cells side by side in both flips, with rails and wells continuous across the joint."""

import klayout.db as kdb

from rowguard import row as rows
from rowguard.grid import length, to_dbu
from rowguard.report import Finding

NAME = "abutment"
ORIENTATIONS = ((False, "N"), (True, "FN"))

# well and implant layers, with the kit's width and spacing rules
WELL_RULES = (("nwell", "nwell.1", "nwell.2a"),
              ("nsdm", "nsdm.1", "nsdm.2"),
              ("psdm", "psdm.1", "psdm.2"),
              ("lvtn", "lvtn.1a", "lvtn.2"),
              ("hvtp", "hvtp.1", "hvtp.2"))


class Side:
    """One cell in one orientation, its layers in a frame from x = 0 to its width."""

    def __init__(self, rules, view, mirrored):
        left, self.width = rows.width_of(view, rules)
        trans = rows.orientation(left, self.width, 0, mirrored)
        names = [rules["rails"]["layer"]] + [layer for layer, _, _ in WELL_RULES]
        self.layers = {name: view.region(rules, name).merged().transformed(trans) for name in names}
        self.markers = {}

    def alone(self, layer, rule, kind, distance):
        """Width or spacing markers of this cell alone, cached."""
        key = (layer, rule)
        if key not in self.markers:
            self.markers[key] = markers(self.layers[layer], kind, distance)
        return self.markers[key]


def markers(region, kind, distance):
    found = region.width_check(distance) if kind == "width" else region.space_check(distance)
    return {normal(pair) for pair in found.each()}


def normal(pair):
    edges = sorted([(pair.first.p1.x, pair.first.p1.y, pair.first.p2.x, pair.first.p2.y),
                    (pair.second.p1.x, pair.second.p1.y, pair.second.p2.x, pair.second.p2.y)])
    return tuple(edges)


def moved(marker, dx):
    return tuple(sorted((x1 + dx, y1, x2 + dx, y2) for x1, y1, x2, y2 in marker))


def check(rules, cells):
    findings, sides = [], {}
    for name in sorted(cells):
        try:
            for mirrored, _ in ORIENTATIONS:
                sides[name, mirrored] = Side(rules, cells[name], mirrored)
        except rows.RowError as error:
            findings.append(Finding(name, NAME, "layers.boundary", 0.0, 0.0, f"abuts nothing: {error}"))
    names = sorted({name for name, _ in sides})
    for left in names:
        for right in names:
            for left_mirrored, left_flip in ORIENTATIONS:
                for right_mirrored, right_flip in ORIENTATIONS:
                    pair = Pair(rules, (left, left_flip, sides[left, left_mirrored]),
                                (right, right_flip, sides[right, right_mirrored]))
                    findings += pair.rails() + pair.wells() + pair.spacing()
    return findings


class Pair:
    def __init__(self, rules, left, right):
        self.rules = rules
        self.left_name, self.left_flip, self.left = left
        self.right_name, self.right_flip, self.right = right
        self.joint = self.left.width
        self.layers = {name: (self.left.layers[name] + self.right.layers[name].moved(self.joint, 0)).merged()
                       for name in self.left.layers}

    def finding(self, rule, x, y, message):
        flips = f"{self.left_flip}|{self.right_flip}"
        return Finding(f"{self.left_name}|{self.right_name}", NAME, rule, x / 1000, y / 1000,
                       f"{flips}, joint at x = {length(self.joint)} um: {message}")

    def rails(self):
        """Each rail at full width over half a site either side of the joint."""
        rails = self.rules["rails"]
        reach = to_dbu(self.rules.site_width) // 2
        half = to_dbu(rails["width"]) // 2
        found = []
        for net, y in ((rails["ground"], 0), (rails["power"], to_dbu(self.rules.height))):
            for side, low, high in (("left", self.joint - reach, self.joint), ("right", self.joint, self.joint + reach)):
                band = kdb.Region(kdb.Box(low, y - half, high, y + half))
                for piece in (band - self.layers[rails["layer"]]).each():
                    box = piece.bbox()
                    centre = box.center()
                    found.append(self.finding("rails.width", centre.x, centre.y,
                                              f"{net} rail short of its {length(2 * half)} um width by "
                                              f"{length(box.height())} um over {length(box.width())} um "
                                              f"{side} of the joint"))
        return found

    def wells(self):
        """The nwell spans the same heights on both sides of the joint."""
        nwell = self.layers["nwell"]
        spans = []
        for low, high in ((self.joint - 1, self.joint), (self.joint, self.joint + 1)):
            cut = nwell & kdb.Region(kdb.Box(low, nwell.bbox().bottom - 1, high, nwell.bbox().top + 1))
            spans.append(sorted((box.bottom, box.top) for box in (piece.bbox() for piece in cut.each())))
        if spans[0] == spans[1]:
            return []
        text = [" and ".join(f"{length(bottom)} to {length(top)}" for bottom, top in span) or "nothing"
                for span in spans]
        lowest = min(edge for span in spans for edge, _ in span)
        return [self.finding("wells.nwell_bottom", self.joint, lowest,
                             f"nwell spans y = {text[0]} um left of the joint and {text[1]} um right of it")]

    def spacing(self):
        """Width and spacing markers that the joint adds to either cell alone."""
        found = []
        for layer, width_rule, space_rule in WELL_RULES:
            for rule, kind in ((width_rule, "width"), (space_rule, "space")):
                distance = to_dbu(self.rules.kit(rule))
                alone = self.left.alone(layer, rule, kind, distance) | {
                    moved(marker, self.joint) for marker in self.right.alone(layer, rule, kind, distance)}
                window = (self.joint - distance, self.joint + distance)
                for marker in sorted(markers(self.layers[layer], kind, distance) - alone):
                    xs = [x for edge in marker for x in (edge[0], edge[2])]
                    if max(xs) < window[0] or min(xs) > window[1]:
                        continue
                    ys = [y for edge in marker for y in (edge[1], edge[3])]
                    x, y = (min(xs) + max(xs)) // 2, (min(ys) + max(ys)) // 2
                    found.append(self.finding(rule, x, y, f"{layer} {'narrower' if kind == 'width' else 'closer'} "
                                              f"than {length(distance)} um"))
        return found

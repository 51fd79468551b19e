"""grid: shapes on the manufacturing grid, whole sites, template height, pins centred on their tracks."""

import klayout.db as kdb

from rowguard.report import Finding

NAME = "grid"


def length(value):
    """um from dbu, with as many decimals as the value needs (3 to 4)."""
    text = f"{value / 1000:.4f}"
    return text[:-1] if text.endswith("0") else text


def to_dbu(value):
    return int(round(value * 1000))


def check(rules, cells):
    findings = []
    for view in cells.values():
        findings += on_grid(rules, view)
        boundary = frame(rules, view, findings)
        findings += pins_on_tracks(rules, view, boundary)
    return findings


def on_grid(rules, view):
    step = to_dbu(rules.grid)
    findings = []
    layout = view.layout
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        points = []
        region = kdb.Region(view.cell.begin_shapes_rec(index))
        for pair in region.grid_check(step, step).each():
            points.append(pair.first.p1)
        texts = view.cell.begin_shapes_rec(index)
        texts.shape_flags = kdb.Shapes.STexts
        for item in texts.each():
            text = item.shape().text.transformed(item.trans())
            if text.x % step or text.y % step:
                points.append(kdb.Point(text.x, text.y))
        if points:
            first = min(points, key=lambda point: (point.x, point.y))
            findings.append(Finding(view.name, NAME, "template.grid", first.x / 1000, first.y / 1000,
                                    f"{len(points)} points of layer {info.layer}/{info.datatype} off the "
                                    f"{length(step)} um grid, the lowest-left at ({length(first.x)}, "
                                    f"{length(first.y)})"))
    return findings


def frame(rules, view, findings):
    """The prBoundary box, after its width, height and origin are judged; None where there is none."""
    boundary = view.region(rules, "boundary").merged()
    if boundary.is_empty():
        layer, datatype = rules.layer("boundary")
        findings.append(Finding(view.name, NAME, "layers.boundary", 0.0, 0.0,
                                f"no prBoundary ({layer}/{datatype}), so width, height and tracks cannot be judged"))
        return None
    box = boundary.bbox()
    if boundary.count() != 1 or boundary[0].area() != box.area():
        findings.append(Finding(view.name, NAME, "layers.boundary", box.left / 1000, box.bottom / 1000,
                                "the prBoundary is not one rectangle"))
    if box.left != 0 or box.bottom != 0:
        findings.append(Finding(view.name, NAME, "layers.boundary", box.left / 1000, box.bottom / 1000,
                                f"the prBoundary starts at ({length(box.left)}, {length(box.bottom)}), "
                                "not at the origin"))
    site = to_dbu(rules.site_width)
    if box.width() % site:
        findings.append(Finding(view.name, NAME, "site.width", box.right / 1000, box.bottom / 1000,
                                f"width {length(box.width())} um is {box.width() / site:.3f} sites of "
                                f"{length(site)} um, not a whole number"))
    height = to_dbu(rules.height)
    if box.height() != height:
        findings.append(Finding(view.name, NAME, "template.height", box.left / 1000, box.top / 1000,
                                f"height {length(box.height())} um, where the template is {length(height)} um"))
    return box


def pin_labels(rules, view):
    """Signal pins: labels on the pin layer's label and pin datatypes, once per name and place, less the names
    of inner nets."""
    layer = rules["tracks"]["pin_layer"]
    inner = {(name, point.x, point.y) for name, point in view.net_labels(rules, layer)}
    seen = {}
    for purpose in (f"{layer}_label", f"{layer}_pin"):
        for name, point in view.texts(rules, purpose):
            if (name, point.x, point.y) not in inner:
                seen.setdefault((name, point.x, point.y), (name, point))
    supplies = {rules["rails"]["ground"], rules["rails"]["power"]}
    return [(name, point) for name, point in seen.values() if name not in supplies]


def column(region, point):
    """The x interval of the shape under a point, cut along the point's row."""
    for polygon in region.each():
        if not polygon.inside(point):
            continue
        box = polygon.bbox()
        for low, high in ((point.y, point.y + 1), (point.y - 1, point.y)):
            cut = kdb.Region(polygon) & kdb.Region(kdb.Box(box.left, low, box.right, high))
            for piece in cut.each():
                extent = piece.bbox()
                if extent.left <= point.x <= extent.right:
                    return extent.left, extent.right
    return None


def pins_on_tracks(rules, view, boundary):
    layer = rules["tracks"]["pin_layer"]
    drawn = view.region(rules, layer).merged()
    offset, pitch = to_dbu(rules["tracks"]["li_offset"]), to_dbu(rules.site_width)
    findings = []
    for name, point in sorted(pin_labels(rules, view), key=lambda item: (item[0], item[1].x, item[1].y)):
        x, y = point.x / 1000, point.y / 1000
        interval = column(drawn, point)
        if interval is None:
            findings.append(Finding(view.name, NAME, "tracks.li_offset", x, y,
                                    f"pin {name}: its label lies on no {layer} shape"))
            continue
        twice = interval[0] + interval[1]
        track = round((twice / 2 - offset) / pitch)
        off = twice - 2 * (offset + track * pitch)
        if off:
            side = "right" if off > 0 else "left"
            findings.append(Finding(view.name, NAME, "tracks.li_offset", x, y,
                                    f"pin {name} is centred at x = {length(twice / 2)} um, {length(abs(off) / 2)} um "
                                    f"{side} of {layer} track {track} at x = {length(offset + track * pitch)} um"))
        elif boundary is not None and not boundary.left < offset + track * pitch < boundary.right:
            findings.append(Finding(view.name, NAME, "tracks.li_offset", x, y,
                                    f"pin {name} is centred on {layer} track {track}, outside the cell"))
    return findings

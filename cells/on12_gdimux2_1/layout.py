"""on12_gdimux2_1 generator."""

import math
import tomllib
from pathlib import Path

import klayout.db as kdb

from pcells import geometry, library, template

CARD = tomllib.loads((Path(__file__).parent / "card.toml").read_text())

# left to right: GDI stage, restoring inverter, the S-steered stacks, output inverter; each pair is (nfet, pfet)
GDI = ("XGN", "XGP")
RESTORE = ("XRN", "XRP")
STACKS = (("XSN1", "XSN2"), ("XSP1", "XSP2"))    # the device gated by N first, the one at the rail second
OUTPUT = ("XON", "XOP")


class Drawing:
    """Boxes on li1 and met1, with mcon pads and thin met1 wires."""

    def __init__(self, cell, rules):
        self.cell, self.rules = cell, rules
        self.half = rules.kit("li.1") / 2
        self.mcon_half = rules.kit("ct.1") / 2
        self.wire_half = rules.kit("m1.1") / 2

    def li(self, x1, y1, x2, y2):
        geometry.box(self.cell, self.rules, "li1", x1, y1, x2, y2)

    def stripe(self, x, y1, y2):
        self.li(x - self.half, min(y1, y2), x + self.half, max(y1, y2))

    def mcon(self, x, y):
        """An mcon with its met1 pad, the wider enclosure (m1.5) along x."""
        geometry.contacts(self.cell, self.rules, "mcon", x, y)
        across = self.mcon_half + self.rules.kit("m1.5")
        up = self.mcon_half + self.rules.kit("m1.4")
        geometry.box(self.cell, self.rules, "met1", x - across, y - up, x + across, y + up)

    def wire(self, x1, x2, y):
        half = self.wire_half
        geometry.box(self.cell, self.rules, "met1", min(x1, x2) - half, y - half, max(x1, x2) + half, y + half)

    def label(self, net, x, y):
        """A plain li1 label of an inner net, which extraction keeps as the net's name."""
        layer = self.cell.layout().layer(*self.rules.layer("li1_label"))
        self.cell.shapes(layer).insert(kdb.Text(net, kdb.Trans(geometry.dbu(x), geometry.dbu(y))))


class Rows:
    """Heights between the bands: the poly contact row with its li1 pads, and one li1 channel above it."""

    def __init__(self, rules):
        regions = rules["regions"]
        space = rules.kit("li.3")
        self.contact_y = regions["poly_contact_y"]
        reach = rules.kit("licon.1") / 2 + rules.kit("li.5")
        self.pad_bottom = round(self.contact_y - reach, 6)
        self.pad_top = round(self.contact_y + reach, 6)
        self.channel_bottom = round(self.pad_top + space, 6)
        self.channel_top = round(self.channel_bottom + rules.kit("li.1"), 6)
        self.channel_y = round((self.channel_bottom + self.channel_top) / 2, 6)
        self.n_li_top = round(self.pad_bottom - space, 6)
        self.p_li_bottom = round(self.channel_top + space, 6)
        self.poly_reach = rules.kit("licon.1") / 2 + rules.kit("licon.8a")
        self.poly_side = rules.kit("licon.1") / 2 + rules.kit("licon.8")


def bottom_of(rules, model, w):
    """Diffusion bottom of a finger: nfets sit on the n band's floor, an nfet_01v8 higher to clear the lvtn strip,
    and pfets hang from the p band's roof."""
    regions = rules["regions"]
    if model.startswith("pfet"):
        return round(regions["p_top"] - w, 6)
    if model == "nfet_01v8":
        return template.standard_nfet_bottom(rules)
    return regions["n_bottom"]


def fits(rules, rows, model, w, l):
    """Whether one finger of width w stays inside its band and clear of the li1 rows between the bands."""
    regions = rules["regions"]
    bottom = bottom_of(rules, model, w)
    try:
        fet = geometry.fet_geometry(rules, model, w, l, 1, 0.0, bottom)
    except geometry.SizeError:
        return False
    if model.startswith("pfet"):
        return bottom >= regions["p_bottom"] - 1e-9 and fet.li[0] >= rows.p_li_bottom - 1e-9
    return bottom + w <= regions["n_top"] + 1e-9 and fet.li[1] <= rows.n_li_top + 1e-9


def fingers(rules, rows, device):
    """The fewest fingers whose width, rounded to the grid, fits the band: (fingers, finger width)."""
    model, w, l = device["model"], device["w"], device["l"]
    try:
        geometry.check_fet(rules, model, w, l, 1)
    except geometry.SizeError as error:
        raise geometry.SizeError(f"{device['name']}: {error}") from None
    for count in range(1, 17):
        finger = rules.snap(w / count)
        if finger < rules.device(model)["w_min"] - 1e-9:
            break
        if fits(rules, rows, model, finger, l):
            return count, finger
    raise geometry.SizeError(f"{device['name']}: {model} of w = {w} um fits its band in no number of fingers "
                             f"of at least {rules.device(model)['w_min']} um")


def stack(devices, names):
    """The card entry of a stack's devices, which share diffusion and so must match in size."""
    first, second = (devices[name] for name in names)
    if (first["model"], first["w"], first["l"]) != (second["model"], second["w"], second["l"]):
        raise geometry.SizeError(f"{names[0]} and {names[1]} share diffusion, so their model, width and length "
                                 "must match")
    return first


def stack_nets(count, outer, middle, rail):
    """Nets of the contact columns of a stack, count fingers each: gated by N from outer to middle, then by S from
    middle to rail. The columns of middle are joined above the diffusion."""
    nets = [outer if count % 2 else middle]
    for _ in range(count):
        nets.append(middle if nets[-1] == outer else outer)
    for _ in range(count):
        nets.append(rail if nets[-1] == middle else middle)
    return nets


def alternate(count, first, second):
    """Nets of the contact columns of a device of count fingers, starting from first."""
    return [first if index % 2 == 0 else second for index in range(count + 1)]


def columns_of(fet, nets, net):
    return [x for x, name in zip(fet.columns, nets) if name == net]


class Strip:
    """One PCell instance: model, finger width, length, fingers and its position, with the drawn geometry."""

    def __init__(self, rules, model, w, l, count):
        self.rules, self.model, self.w, self.l, self.count = rules, model, w, l, count
        self.pitch = geometry.fet_pitch(rules, l)
        self.bottom = bottom_of(rules, model, w)
        probe = geometry.fet_geometry(rules, model, w, l, count)
        self.overhang = -probe.diff[0]
        self.fet = None

    def at(self, x0):
        self.fet = geometry.fet_geometry(self.rules, self.model, self.w, self.l, self.count, round(x0, 6),
                                         self.bottom)
        return self.fet

    def gate_edges(self, indices):
        return (min(self.fet.gates[i] for i in indices) - self.l / 2,
                max(self.fet.gates[i] for i in indices) + self.l / 2)

    def place(self, cell, contact_y):
        fet = self.fet
        if self.model.startswith("pfet"):
            reach = {"poly_below": round(self.bottom - contact_y, 6)}
        else:
            reach = {"poly_above": round(contact_y - self.bottom - self.w, 6)}
        library.place(cell, self.rules, self.model, {"w": self.w, "l": self.l, "nf": self.count, **reach},
                      fet.columns[0], self.bottom)
        return fet


def single(rules, rows, devices, name):
    device = devices[name]
    count, finger = fingers(rules, rows, device)
    return Strip(rules, device["model"], finger, device["l"], count)


def bar(cell, rules, rows, left, right, contact_x=None):
    """Poly along the contact row from left to right, with a poly contact at contact_x."""
    geometry.box(cell, rules, "poly", down(rules, left), rows.contact_y - rows.poly_reach,
                 up(rules, right), rows.contact_y + rows.poly_reach)
    if contact_x is not None:
        geometry.poly_contact(cell, rules, contact_x, rows.contact_y)


def up(rules, value):
    return geometry._up(rules, value)


def down(rules, value):
    return geometry._down(rules, value)


def build(rules, card=CARD):
    layout, cell, width, devices = template.logic_cell(rules, card)
    sites = card["sites"]
    regions = rules["regions"]
    rows = Rows(rules)
    draw = Drawing(cell, rules)
    half = draw.half
    space = rules.kit("li.3")
    poly_space = rules.kit("poly.2")
    diff_space = rules.kit("difftap.3")
    pad_pitch = round(2 * half + space, 6)
    track = rules.li_track
    met1 = rules.met1_track

    # strips, with every device wider than its band split into fingers
    gdi_n, gdi_p = (single(rules, rows, devices, name) for name in GDI)
    restore_n, restore_p = (single(rules, rows, devices, name) for name in RESTORE)
    out_n, out_p = (single(rules, rows, devices, name) for name in OUTPUT)
    stacks = []
    for names in STACKS:
        device = stack(devices, names)
        count, finger = fingers(rules, rows, device)
        stacks.append(Strip(rules, device["model"], finger, device["l"], 2 * count))
    stack_n, stack_p = stacks
    n_half, p_half = stack_n.count // 2, stack_p.count // 2

    # GDI stage at the left edge, each device in one or two fingers: A1 and A0 on one column, with N on the
    # other one or on both outer ones, and a two-finger input column on an li1 track
    for strip, name in ((gdi_n, GDI[0]), (gdi_p, GDI[1])):
        if strip.count > 2:
            raise geometry.SizeError(f"{name}: {strip.count} fingers would split its input over several columns, "
                                     "which then need met1 that blocks the pin's landings")
    edge = regions["edge_diff"]

    def gdi_at(strip):
        x0 = edge + strip.overhang
        if strip.count == 2:
            steps = math.ceil((x0 + strip.pitch - rules["tracks"]["li_offset"]) / rules.site_width - 1e-6)
            x0 = track(steps) - strip.pitch
        return strip.at(x0)

    gn, gp = gdi_at(gdi_n), gdi_at(gdi_p)
    gn_nets = ["A1", "N"] if gdi_n.count == 1 else ["N", "A1", "N"]
    gp_nets = ["A0", "N"] if gdi_p.count == 1 else ["N", "A0", "N"]
    gdi_left = min(gdi_n.gate_edges(range(gdi_n.count))[0], gdi_p.gate_edges(range(gdi_p.count))[0])
    gdi_right = max(gdi_n.gate_edges(range(gdi_n.count))[1], gdi_p.gate_edges(range(gdi_p.count))[1])
    n_columns = columns_of(gn, gn_nets, "N") + columns_of(gp, gp_nets, "N")
    [a1_column], [a0_column] = columns_of(gn, gn_nets, "A1"), columns_of(gp, gp_nets, "A0")
    s_gdi = up(rules, max(a1_column, regions["edge_poly"] + rows.poly_side,
                          regions["edge_met1"] + draw.mcon_half + rules.kit("m1.5")))
    if any(abs(s_gdi - x) < pad_pitch - 1e-9 for x in columns_of(gn, gn_nets, "N")):
        raise geometry.SizeError("no room for the GDI stage's S contact beside N")
    n_pad = up(rules, max(gdi_right + poly_space + rows.poly_side, max(n_columns)))

    # restoring inverter: rails on the outer columns, NB clear of N's contact and of the GDI stage's poly
    rn_nets = alternate(restore_n.count, "VGND", "NB")
    rp_nets = alternate(restore_p.count, "VPWR", "NB")
    rn, rp = (strip.at(up(rules, max(diff_right + diff_space + strip.overhang,
                                     n_pad + pad_pitch - strip.pitch,
                                     gdi_right + poly_space - strip.pitch / 2 + strip.l / 2)))
              for strip, diff_right in ((restore_n, gn.diff[2]), (restore_p, gp.diff[2])))

    # stacks: the p stack's middle column over the n stack's, which keeps the N and S poly apart
    offset = stack_n.pitch * n_half - stack_p.pitch * p_half
    first = up(rules, max(rn.diff[2] + diff_space + stack_n.overhang,
                          rp.diff[2] + diff_space + stack_p.overhang - offset))
    sn = stack_n.at(first)
    sp = stack_p.at(first + offset)
    sn_nets = stack_nets(n_half, "NB", "DN", "VGND")
    sp_nets = stack_nets(p_half, "NB", "DP", "VPWR")
    n_gates, s_gates = range(n_half), range(n_half, 2 * n_half)
    n_gates_p, s_gates_p = range(p_half), range(p_half, 2 * p_half)
    n_bar_right = max(stack_n.gate_edges(n_gates)[1], stack_p.gate_edges(n_gates_p)[1])
    s_bar_left = min(stack_n.gate_edges(s_gates)[0], stack_p.gate_edges(s_gates_p)[0])
    if s_bar_left - n_bar_right < poly_space - 1e-9:
        raise geometry.SizeError("the stacks' N and S gates come closer than poly.2 in the contact row")

    # two contacts on the stacks' S poly: one takes the met1 from the GDI stage, and the S pin sits on the next
    # li1 track far enough along that a landing on it clears that met1
    s_join = up(rules, max(columns_of(sn, sn_nets, "NB")[-1] + pad_pitch,
                           n_bar_right + poly_space + rows.poly_side))
    clear = 2 * (draw.mcon_half + rules.kit("m1.5")) + rules.kit("m1.2")
    s_track = math.ceil((s_join + max(pad_pitch, clear) - rules["tracks"]["li_offset"]) / rules.site_width - 1e-6)
    s_x = round(track(s_track), 6)
    s_bar = (min(s_bar_left, s_join - rows.poly_side),
             max(stack_n.gate_edges(s_gates)[1], stack_p.gate_edges(s_gates_p)[1], s_x + rows.poly_side))

    # output inverter at the right edge, with X on the last columns and the last track
    x_x = round(track(sites - 1), 6)
    on, op = (strip.at(width - edge - strip.overhang - strip.pitch * strip.count) for strip in (out_n, out_p))
    on_nets = alternate(out_n.count, "VGND" if out_n.count % 2 else "X", "X" if out_n.count % 2 else "VGND")
    op_nets = alternate(out_p.count, "VPWR" if out_p.count % 2 else "X", "X" if out_p.count % 2 else "VPWR")
    x_columns = columns_of(on, on_nets, "X") + columns_of(op, op_nets, "X")
    nb_pad = down(rules, min(x_columns) - pad_pitch)
    out_gates = [out_n.gate_edges(range(out_n.count)), out_p.gate_edges(range(out_p.count))]
    out_bar = (min([edges[0] for edges in out_gates] + [nb_pad - rows.poly_side]),
               max([edges[1] for edges in out_gates] + [nb_pad + rows.poly_side]))
    if (on.diff[0] - sn.diff[2] < diff_space - 1e-9 or op.diff[0] - sp.diff[2] < diff_space - 1e-9
            or out_bar[0] - s_bar[1] < poly_space - 1e-9 or nb_pad - s_x < pad_pitch - 1e-9):
        raise geometry.SizeError(f"the devices do not fit in {sites} sites")

    for strip in (gdi_n, gdi_p, restore_n, restore_p, stack_n, stack_p, out_n, out_p):
        strip.place(cell, rows.contact_y)
    template.standard_threshold(cell, rules, rn)
    n_side = ((gn, gn_nets), (rn, rn_nets), (sn, sn_nets), (on, on_nets))
    p_side = ((gp, gp_nets), (rp, rp_nets), (sp, sp_nets), (op, op_nets))

    # gate poly: S of the GDI stage, N of the restoring inverter and the stacks, S of the stacks, NB of the output
    bar(cell, rules, rows, min(gdi_left, s_gdi - rows.poly_side), gdi_right, s_gdi)
    bar(cell, rules, rows, n_pad - rows.poly_side, n_bar_right, n_pad)
    bar(cell, rules, rows, *s_bar, s_x)
    geometry.poly_contact(cell, rules, s_join, rows.contact_y)
    bar(cell, rules, rows, *out_bar, nb_pad)
    for x in (s_gdi, s_join):
        draw.li(x - half, rows.pad_bottom, x + half, rows.pad_top)

    # supplies
    for fet, nets in n_side:
        for x in columns_of(fet, nets, "VGND"):
            draw.li(x - half, 0.0, x + half, fet.li[1])
    for fet, nets in p_side:
        for x in columns_of(fet, nets, "VPWR"):
            draw.li(x - half, fet.li[0], x + half, rules.height)

    # N and NB: every column up or down into the channel, and from the channel to the contact of each gate poly
    for net, pad in (("N", n_pad), ("NB", nb_pad)):
        columns = []
        for fet, nets in n_side:
            for x in columns_of(fet, nets, net):
                draw.stripe(x, fet.li[0], rows.channel_top)
                columns.append(x)
        for fet, nets in p_side:
            for x in columns_of(fet, nets, net):
                draw.stripe(x, rows.channel_bottom, fet.li[1])
                columns.append(x)
        draw.li(min(columns) - half, rows.channel_bottom, pad + half, rows.channel_top)
        draw.stripe(pad, rows.pad_bottom, rows.channel_top)
        near = [x for fet, nets in n_side for x in columns_of(fet, nets, net) if abs(pad - x) < pad_pitch - 1e-9]
        if near:
            draw.li(min(near + [pad]) - half, rows.pad_bottom, max(near + [pad]) + half, rows.channel_top)
        draw.label(net, down(rules, (min(columns) + pad) / 2), rows.channel_y)

    # DN and DP: the stacks' middle columns joined on met1 tracks 1 and 10
    straps = ((sn, sn_nets, "DN", met1(rules["tracks"]["met1_first_free"])),
              (sp, sp_nets, "DP", met1(rules["tracks"]["met1_last_free"])))
    for fet, nets, net, y in straps:
        columns = columns_of(fet, nets, net)
        if len(columns) < 2:
            continue
        for x in columns:
            draw.li(x - half, min(fet.li[0], y - draw.mcon_half), x + half, max(fet.li[1], y + draw.mcon_half))
            draw.mcon(x, y)
        draw.wire(columns[0], columns[-1], y)

    # S: the GDI stage's contact to the stacks' on met1 along the contact row
    draw.mcon(s_gdi, rows.contact_y)
    draw.mcon(s_join, rows.contact_y)
    draw.wire(s_gdi, s_join, rows.contact_y)

    # A1 below the contact row and A0 above it, on track 0 beside a single finger's first column; A0 stays out of
    # the channel where N runs over it
    rail_clear = round(rules["rails"]["li_width"] / 2 + space, 6)
    a1_x = round(track(0), 6) if gdi_n.count == 1 else a1_column
    a0_x = round(track(0), 6) if gdi_p.count == 1 else a0_column
    draw.li(min(a1_x, a1_column) - half, gn.li[0], max(a1_x, a1_column) + half, gn.li[1])
    draw.li(min(a0_x, a0_column) - half, gp.li[0], max(a0_x, a0_column) + half, gp.li[1])
    a0_bottom = rows.channel_bottom if a0_x + pad_pitch <= min(n_columns) + 1e-9 else rows.p_li_bottom
    a0_top = round(rules.height - rail_clear, 6)

    # X on the last track: the n columns join it along the contact row and the p columns along the channel
    draw.li(min(columns_of(on, on_nets, "X")) - half, rows.pad_bottom, x_x + half, rows.pad_top)
    for x in columns_of(on, on_nets, "X"):
        draw.stripe(x, on.li[0], rows.pad_top)
    draw.li(min(columns_of(op, op_nets, "X")) - half, rows.channel_bottom, x_x + half, rows.channel_top)
    for x in columns_of(op, op_nets, "X"):
        draw.stripe(x, rows.channel_bottom, op.li[1])

    # pins
    template.pin(cell, rules, "A1", [(a1_x - half, rail_clear, a1_x + half, rows.n_li_top)],
                 label_at=(a1_x, down(rules, (rail_clear + gn.li[0]) / 2)))
    template.pin(cell, rules, "A0", [(a0_x - half, a0_bottom, a0_x + half, a0_top)],
                 label_at=(a0_x, down(rules, (gp.li[1] + a0_top) / 2)))
    template.pin(cell, rules, "S", [(s_x - half, rows.pad_bottom, s_x + half, rows.pad_top)],
                 label_at=(s_x, rows.contact_y))
    template.pin(cell, rules, "X", [(x_x - half, rail_clear, x_x + half, round(rules.height - rail_clear, 6))],
                 label_at=(x_x, down(rules, (rail_clear + on.li[0]) / 2)))
    assert round(width, 6) == round(sites * rules.site_width, 6)
    return layout, cell


def least_sites(rules, card=CARD):
    """The fewest sites that the card's devices fit in."""
    for sites in range(1, 129):
        try:
            build(rules, {**card, "sites": sites})
        except geometry.SizeError as error:
            if "do not fit" not in str(error):
                raise
            continue
        return sites
    raise geometry.SizeError("the devices fit in no row of up to 128 sites")


if __name__ == "__main__":
    template.main(build)

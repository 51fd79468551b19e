"""on12_mux2_1 generator."""

import tomllib
from pathlib import Path

from pcells import geometry, library, template

CARD = tomllib.loads((Path(__file__).parent / "card.toml").read_text())

# shared diffusion strips, left to right: nfets and pfets in gate order
SELECT = (("XMSN",), ("XMSP",))
GATES = (("XT0N", "XT1N"), ("XT1P", "XT0P"))
BUFFER = (("XB1N", "XB2N"), ("XB1P", "XB2P"))


class Drawing:
    """Boxes on li1 and met1, with the mcon pads and thin wires of the internal routing."""

    def __init__(self, cell, rules):
        self.cell, self.rules = cell, rules
        self.half = rules.kit("li.1") / 2
        self.mcon_half = rules.kit("ct.1") / 2
        self.wire_half = rules.kit("m1.1") / 2

    def li(self, x1, y1, x2, y2):
        geometry.box(self.cell, self.rules, "li1", x1, y1, x2, y2)

    def stripe(self, x, y1, y2):
        self.li(x - self.half, y1, x + self.half, y2)

    def mcon(self, x, y, along):
        """An mcon with its met1 pad, the wider enclosure (m1.5) along x or y."""
        geometry.contacts(self.cell, self.rules, "mcon", x, y)
        wide = self.mcon_half + self.rules.kit("m1.5")
        narrow = self.mcon_half + self.rules.kit("m1.4")
        across, up = (wide, narrow) if along == "x" else (narrow, wide)
        geometry.box(self.cell, self.rules, "met1", x - across, y - up, x + across, y + up)

    def drop(self, x, y1, y2):
        """A met1 leg as wide as an mcon pad, which leaves no notch where a wire turns under the pad."""
        side = self.mcon_half + self.rules.kit("m1.4")
        geometry.box(self.cell, self.rules, "met1", x - side, min(y1, y2) - self.wire_half,
                     x + side, max(y1, y2))

    def wire(self, *points):
        """A thin met1 path through points, each leg horizontal or vertical."""
        half = self.wire_half
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            if x1 != x2 and y1 != y2:
                raise geometry.SizeError(f"met1 leg from ({x1}, {y1}) to ({x2}, {y2}) is not straight")
            geometry.box(self.cell, self.rules, "met1", min(x1, x2) - half, min(y1, y2) - half,
                         max(x1, x2) + half, max(y1, y2) + half)


def strip(rules, devices, names):
    """Model, width and length of a strip whose devices share diffusion, so must match in size."""
    first = devices[names[0]]
    for name in names[1:]:
        other = devices[name]
        if (other["model"], other["w"], other["l"]) != (first["model"], first["w"], first["l"]):
            raise geometry.SizeError(f"{names[0]} and {name} share diffusion, so their model, width and "
                                     "length must match")
    return first["model"], first["w"], first["l"], len(names)


def place_pair(cell, rules, devices, names, n_x, p_x):
    """One strip of nfets and the pfets above it, with every gate run up or down to the contact row."""
    regions = rules["regions"]
    contact_y = regions["poly_contact_y"]
    for band, side in (("n", names[0]), ("p", names[1])):
        w = devices[side[0]]["w"]
        if w > regions[f"{band}_top"] - regions[f"{band}_bottom"] + 1e-9:
            raise geometry.SizeError(f"{side[0]}: width {w} um is taller than the {band} band")
    model, w, l, fingers = strip(rules, devices, names[0])
    n = geometry.fet_geometry(rules, model, w, l, fingers, n_x, regions["n_bottom"])
    library.place(cell, rules, model, {"w": w, "l": l, "nf": fingers,
                                       "poly_above": round(contact_y - regions["n_bottom"] - w, 6)},
                  n_x, regions["n_bottom"])
    model, w, l, fingers = strip(rules, devices, names[1])
    p_bottom = round(regions["p_top"] - w, 6)
    p = geometry.fet_geometry(rules, model, w, l, fingers, p_x, p_bottom)
    library.place(cell, rules, model, {"w": w, "l": l, "nf": fingers,
                                       "poly_below": round(p_bottom - contact_y, 6)},
                  p_x, p_bottom)
    return n, p


def gate_contact(cell, rules, n, p, index, x):
    """The poly contact of one gate column at x, joined to the column by poly along the contact row."""
    contact_y = rules["regions"]["poly_contact_y"]
    reach = rules.kit("licon.1") / 2 + rules.kit("licon.8a")
    side = rules.kit("licon.1") / 2 + rules.kit("licon.8")
    left = min(n.gates[index] - n.l / 2, p.gates[index] - p.l / 2, x - side)
    right = max(n.gates[index] + n.l / 2, p.gates[index] + p.l / 2, x + side)
    geometry.box(cell, rules, "poly", round(left, 6), contact_y - reach, round(right, 6), contact_y + reach)
    geometry.poly_contact(cell, rules, x, contact_y)


def build(rules, card=CARD):
    layout, cell, width, devices = template.logic_cell(rules, card)
    sites = card["sites"]
    regions = rules["regions"]
    draw = Drawing(cell, rules)
    half, space = draw.half, rules.kit("li.3")
    contact_y = regions["poly_contact_y"]
    track = rules.li_track
    met1 = rules.met1_track

    # strips: select inverter at the left edge, output buffer at the right edge, gates centred on li1 track 4
    def pitches(names):
        return tuple(geometry.fet_pitch(rules, devices[side[0]]["l"]) for side in names)

    def overhang(names):
        device = devices[names[0][0]]
        return -geometry.fet_geometry(rules, device["model"], device["w"], device["l"], 1).diff[0]

    n_pitch, p_pitch = pitches(SELECT)
    select_x = round(regions["edge_diff"] + overhang(SELECT), 6)
    select_gate = round(select_x + n_pitch / 2, 6)
    ns, ps = place_pair(cell, rules, devices, SELECT, select_x, round(select_gate - p_pitch / 2, 6))

    n_pitch, p_pitch = pitches(GATES)
    gates_mid = track(4)
    nt, pt = place_pair(cell, rules, devices, GATES, round(gates_mid - n_pitch, 6), round(gates_mid - p_pitch, 6))

    n_pitch, p_pitch = pitches(BUFFER)
    buffer_mid = round(width - regions["edge_diff"] - overhang(BUFFER) - n_pitch, 6)
    nb, pb = place_pair(cell, rules, devices, BUFFER, round(buffer_mid - n_pitch, 6), round(buffer_mid - p_pitch, 6))

    # rows of li1 between the bands: poly contact pads, then one free channel above them
    reach = rules.kit("licon.1") / 2 + rules.kit("li.5")
    pad_bottom, pad_top = round(contact_y - reach, 6), round(contact_y + reach, 6)
    channel_bottom = round(pad_top + space, 6)
    channel_top = round(channel_bottom + rules.kit("li.1"), 6)
    channel_y = round((channel_bottom + channel_top) / 2, 6)
    for fet in (ns, nt, nb):
        if fet.li[1] > pad_bottom - space + 1e-9:
            raise geometry.SizeError(f"nfet width {fet.w} um leaves no li1 space below the poly contacts")
    for fet in (ps, pt, pb):
        if fet.li[0] < channel_top + space - 1e-9:
            raise geometry.SizeError(f"pfet width {fet.w} um leaves no li1 channel above the poly contacts")

    # pins reach down to met1 track 1 wherever the nfet contacts sit
    pin_bottom = min(nt.li[0], round(met1(1) - draw.mcon_half, 6))

    # gate contacts: SB and S of the transmission gates are brought out sideways on poly
    sb_pad, s_pad = track(2), track(6)
    link = rules.kit("li.1") + space
    m_pad = round(nb.columns[0] + link, 6)
    gate_contact(cell, rules, ns, ps, 0, select_gate)
    gate_contact(cell, rules, nt, pt, 0, sb_pad)
    gate_contact(cell, rules, nt, pt, 1, s_pad)
    gate_contact(cell, rules, nb, pb, 0, m_pad)
    gate_contact(cell, rules, nb, pb, 1, nb.gates[1])
    for x in (select_gate, sb_pad, s_pad, m_pad):
        draw.li(x - half, pad_bottom, x + half, pad_top)

    # supplies
    for x, top in ((ns.columns[0], ns.li[1]), (nb.columns[1], nb.li[1])):
        draw.li(x - half, 0.0, x + half, top)
    for x, bottom in ((ps.columns[0], ps.li[0]), (pb.columns[1], pb.li[0])):
        draw.li(x - half, bottom, x + half, rules.height)

    # SB: select output up past the gate contact of the select, then along the contact row to its pad
    sb_x = round(select_gate + link, 6)
    draw.li(ns.columns[1] - half, ns.li[0], sb_x + half, ns.li[1])
    draw.stripe(sb_x, ns.li[0], ps.li[1])
    draw.li(ps.columns[1] - half, ps.li[0], sb_x + half, ps.li[1])
    draw.li(sb_x - half, pad_bottom, sb_pad + half, pad_top)

    # S: pin at the cell edge, on met1 track 3 under the gates to the pad of the second gate column
    s_x = track(0)
    draw.li(s_x - half, pad_bottom, select_gate + half, pad_top)
    s_y = round(pad_bottom + draw.mcon_half, 6)
    draw.mcon(select_gate, s_y, "y")
    draw.mcon(s_pad, s_y, "y")
    draw.drop(select_gate, met1(3), s_y)
    draw.drop(s_pad, met1(3), s_y)
    draw.wire((select_gate, met1(3)), (s_pad, met1(3)))

    # M: straight up between the gate columns, and on met1 track 2 to the buffer
    m_x = nt.columns[1]
    draw.stripe(m_x, nt.li[0], pt.li[1])
    draw.mcon(m_x, met1(2), "x")
    draw.mcon(m_pad, contact_y, "y")
    draw.wire((m_x, met1(2)), (m_pad, met1(2)), (m_pad, contact_y))

    # A0: left nfet column up into the channel, then over M on met1 to the right pfet column
    a0_x = track(3)
    draw.li(nt.columns[0] - half, pin_bottom, a0_x + half, nt.li[1])
    a0_end = round(m_x - half - space, 6)
    draw.li(a0_x - half, channel_bottom, a0_end, channel_top)
    a0_p = pt.columns[2]
    draw.li(a0_p - half, channel_bottom, a0_p + half, pt.li[1])
    a0_hop = round(a0_end - draw.mcon_half, 6)
    draw.mcon(a0_hop, channel_y, "y")
    draw.mcon(a0_p, channel_y, "x")
    draw.wire((a0_hop, channel_y), (a0_p, channel_y))

    # A1: right nfet column up to the contact row, then on met1 round the A0 hop to the left pfet column
    a1_x = track(5)
    draw.li(a1_x - half, pin_bottom, nt.columns[2] + half, nt.li[1])
    a1_p = pt.columns[0]
    a1_y = met1(7)
    draw.li(a1_p - half, min(pt.li[0], round(a1_y - draw.mcon_half, 6)), a1_p + half, pt.li[1])
    turn = round(a0_hop - draw.mcon_half - rules.kit("m1.4") - rules.kit("m1.2") - draw.wire_half, 6)
    draw.mcon(a1_x, contact_y, "x")
    draw.mcon(a1_p, a1_y, "x")
    draw.wire((a1_x, contact_y), (turn, contact_y), (turn, a1_y), (a1_p, a1_y))

    # Y1: buffer's first output up the left column, then along the channel to the second gate
    y1_x = nb.columns[0]
    draw.stripe(y1_x, nb.li[0], pb.li[1])
    draw.li(y1_x - half, pb.li[0], pb.columns[0] + half, pb.li[1])
    y1_gate = nb.gates[1]
    draw.li(y1_x - half, channel_bottom, y1_gate + half, channel_top)
    draw.li(y1_gate - half, pad_bottom, y1_gate + half, channel_top)

    # X on the last track, joined to both output columns
    x_x = track(sites - 1)
    draw.li(nb.columns[2] - half, nb.li[0], x_x + half, nb.li[1])
    draw.li(pb.columns[2] - half, pb.li[0], x_x + half, pb.li[1])

    # pins
    template.pin(cell, rules, "A0", [(a0_x - half, pin_bottom, a0_x + half, channel_top)],
                 label_at=(a0_x, contact_y))
    template.pin(cell, rules, "A1", [(a1_x - half, pin_bottom, a1_x + half, pad_top)],
                 label_at=(a1_x, contact_y))
    template.pin(cell, rules, "S", [(s_x - half, pad_bottom, s_x + half, channel_top)],
                 label_at=(s_x, met1(5)))
    template.pin(cell, rules, "X", [(x_x - half, nb.li[0], x_x + half, pb.li[1])],
                 label_at=(x_x, contact_y))
    assert round(width, 6) == round(sites * rules.site_width, 6)
    return layout, cell


if __name__ == "__main__":
    template.main(build)

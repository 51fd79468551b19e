"""on12_inv_1 generator."""

import tomllib
from pathlib import Path

from pcells import geometry, library, template

CARD = tomllib.loads((Path(__file__).parent / "card.toml").read_text())


def build(rules, card=CARD):
    layout, cell = template.new_cell(rules, card["name"])
    sites = card["sites"]
    width = template.frame(cell, rules, sites, kind="logic", npc=True)
    regions = rules["regions"]
    devices = {device["name"]: device for device in card["device"]}
    nfet, pfet = devices["MN"], devices["MP"]
    contact_y = regions["poly_contact_y"]

    # transistors on one gate column, each device's columns set round it by its own pitch
    gate_x = rules.li_track(1)
    n_x = round(gate_x - geometry.fet_pitch(rules, nfet["l"]) / 2, 6)
    p_x = round(gate_x - geometry.fet_pitch(rules, pfet["l"]) / 2, 6)
    n = geometry.fet_geometry(rules, nfet["model"], nfet["w"], nfet["l"], 1, n_x, regions["n_bottom"])
    library.place(cell, rules, nfet["model"],
                  {"w": nfet["w"], "l": nfet["l"], "nf": 1,
                   "poly_above": round(contact_y - regions["n_bottom"] - nfet["w"], 6)},
                  n_x, regions["n_bottom"])
    p_bottom = round(regions["p_top"] - pfet["w"], 6)
    p = geometry.fet_geometry(rules, pfet["model"], pfet["w"], pfet["l"], 1, p_x, p_bottom)
    library.place(cell, rules, pfet["model"],
                  {"w": pfet["w"], "l": pfet["l"], "nf": 1,
                   "poly_below": round(p_bottom - contact_y, 6)},
                  p_x, p_bottom)
    geometry.poly_contact(cell, rules, n.gates[0], contact_y)

    # sources to the rails
    half = rules.kit("li.1") / 2
    geometry.box(cell, rules, "li1", n.columns[0] - half, 0.0, n.columns[0] + half, n.li[1])
    geometry.box(cell, rules, "li1", p.columns[0] - half, p.li[0], p.columns[0] + half, rules.height)

    # A on the gate column, crossing met1 tracks 4 and 5
    a_x = rules.li_track(1)
    reach = rules.kit("licon.1") / 2 + rules.kit("li.5")
    a_top = rules.met1_track(5) + rules.kit("ct.1") / 2 + rules.kit("li.5")
    template.pin(cell, rules, "A", [(a_x - half, contact_y - reach, a_x + half, a_top)],
                 label_at=(a_x, contact_y))

    # Y on the next track, joined to both drains
    y_x = rules.li_track(2)
    template.pin(cell, rules, "Y", [
        (y_x - half, n.li[0], y_x + half, p.li[1]),
        (n.columns[1] - half, n.li[0], y_x + half, n.li[1]),
        (p.columns[1] - half, p.li[0], y_x + half, p.li[1]),
    ], label_at=(y_x, contact_y))
    assert round(width, 6) == round(sites * rules.site_width, 6)
    return layout, cell


if __name__ == "__main__":
    template.main(build)

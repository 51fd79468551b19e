"""on12_tap_1 generator: the library's only well and substrate ties."""

from pcells import geometry, library, template


def build(rules):
    layout, cell = template.new_cell(rules, "on12_tap_1")
    template.frame(cell, rules, 1, kind="tap")
    taps = rules["taps"]
    x = rules.li_track(0) - taps["width"] / 2
    half = rules.kit("li.1") / 2
    reach = rules.kit("li.5")
    contact = rules.kit("licon.1") / 2

    # ptap to VGND
    height = round(taps["ptap_top"] - taps["ptap_bottom"], 6)
    library.place(cell, rules, "ptap", {"width": taps["width"], "height": height}, x, taps["ptap_bottom"])
    centre = rules.snap((taps["ptap_bottom"] + taps["ptap_top"]) / 2)
    geometry.box(cell, rules, "li1", rules.li_track(0) - half, 0.0,
                 rules.li_track(0) + half, centre + contact + reach)

    # ntap to VPWR
    height = round(taps["ntap_top"] - taps["ntap_bottom"], 6)
    library.place(cell, rules, "ntap", {"width": taps["width"], "height": height}, x, taps["ntap_bottom"])
    centre = rules.snap((taps["ntap_bottom"] + taps["ntap_top"]) / 2)
    geometry.box(cell, rules, "li1", rules.li_track(0) - half, centre - contact - reach,
                 rules.li_track(0) + half, rules.height)
    return layout, cell


if __name__ == "__main__":
    template.main(build)

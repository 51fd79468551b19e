"""A tap and an on12_inv_1 whose far n-diffusion edge lies exactly at the latch-up distance."""

import sys

import klayout.db as kdb

from rowguard import row, rules as rule_table, views

# far n-diffusion edge 15.000 um from the tap licon centres; the longer nfet's diffusion
# reaches 0.085 um past the pfet's, so the p-diffusion ends at 14.915 um
INVERTER_X = 14.100


def main(rules_path, tap_gds, inverter_gds, out):
    rules = rule_table.load(rules_path)
    cells = views.read_gds([tap_gds, inverter_gds])
    layout, top, _ = row.place(rules, cells, [("on12_tap_1", 0.0, False), ("on12_inv_1", INVERTER_X, False)],
                               "tap_reach")

    # one nwell from the tap to the inverter, as fill cells would give
    wells = rules["wells"]
    bottom = int(round(wells["nwell_bottom"] * 1000))
    top_edge = int(round((rules.height + wells["nwell_top_overhang"]) * 1000))
    nwell = layout.layer(*rules.layer("nwell"))
    top.shapes(nwell).insert(kdb.Box(0, bottom, int(round(INVERTER_X * 1000)), top_edge))
    row.write(layout, out)


if __name__ == "__main__":
    main(*sys.argv[1:])

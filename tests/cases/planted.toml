# rowguard's planted cases. Each patch is applied to a copy of the sources, which is built and judged
# there. A case lists every distinct finding on the cell that the patch breaks (an abutment finding
# without its pair, flips and joint), and figures that must hold.
build = "make -s qa"
report = "build/qa/rowguard.json"
layout = "build/gds/{cell}.gds"
lef = "build/lef/on12.lef"
link = ["build/venv"]

[[case]]
name = "pin_off_track"
patch = "tests/cases/grid/pin_off_track.patch"
cell = "on12_inv_1"

[[case.finding]]
check = "grid"
rule = "tracks.li_offset"
message = "pin A is centred at x = 0.695 um, 0.005 um right of li1 track 1 at x = 0.690 um"

# an mcon on the track no longer fits in A's li1
[[case.finding]]
check = "pin_access"
rule = "ct.1"
message = "pin A: no free met1 track crosses its li1 on an li1 track with room for a 0.170 um mcon"

[[case]]
name = "nwell_edge_high"
patch = "tests/cases/wells/nwell_edge_high.patch"
cell = "on12_inv_1"

[[case.finding]]
check = "wells"
rule = "wells.nwell_bottom"
message = "nwell bottom edge at y = 1.785 um, where the template puts it at 1.780 um"

[[case.finding]]
check = "abutment"
rule = "wells.nwell_bottom"
message = "nwell spans y = 1.780 to 4.270 um left of the joint and 1.785 to 4.270 um right of it"

[[case.finding]]
check = "abutment"
rule = "wells.nwell_bottom"
message = "nwell spans y = 1.785 to 4.270 um left of the joint and 1.780 to 4.270 um right of it"

# a one-site neighbour's nwell hangs 5 nm below the inverter's
[[case.finding]]
check = "abutment"
rule = "nwell.1"
message = "nwell narrower than 0.840 um"

[[case]]
name = "nwell_edge_low"
patch = "tests/cases/wells/nwell_edge_low.patch"
cell = "on12_inv_1"

[[case.finding]]
check = "wells"
rule = "wells.nwell_bottom"
message = "nwell bottom edge at y = 1.775 um, where the template puts it at 1.780 um"

[[case.finding]]
check = "abutment"
rule = "wells.nwell_bottom"
message = "nwell spans y = 1.775 to 4.270 um left of the joint and 1.780 to 4.270 um right of it"

[[case.finding]]
check = "abutment"
rule = "wells.nwell_bottom"
message = "nwell spans y = 1.780 to 4.270 um left of the joint and 1.775 to 4.270 um right of it"

# the moved pin also leaves a sliver of its own shape uncovered
[[case]]
name = "lef_pin_outside"
patch = "tests/cases/lef/lef_pin_outside.patch"
cell = "on12_inv_1"

[[case.finding]]
check = "lef_gds"
rule = "lef.obs"
message = "li1 over 0.005 x 0.670 um is under no LEF PIN or OBS"

[[case.finding]]
check = "lef_gds"
rule = "lef.pin"
message = "LEF pin A on li1 lies outside its labelled shape over 0.005 x 0.670 um"

[[case]]
name = "tap_beyond_15um"
patch = "tests/cases/wells/tap_beyond_15um.patch"
cell = "tap_reach"
layout = "build/qa/tap_reach.gds"
lef = false

[[case.finding]]
check = "wells"
rule = "LU.2"
message = "n-diffusion 15.005 um from a tap licon centre, beyond the 15.000 um latch-up distance"

[[case]]
name = "rail_narrowed"
patch = "tests/cases/abutment/rail_narrowed.patch"
cell = "on12_inv_1"

[[case.finding]]
check = "abutment"
rule = "rails.width"
message = "VPWR rail short of its 0.480 um width by 0.005 um over 0.230 um left of the joint"

[[case.finding]]
check = "abutment"
rule = "rails.width"
message = "VPWR rail short of its 0.480 um width by 0.005 um over 0.230 um right of the joint"

[[case]]
name = "pin_no_landing"
patch = "tests/cases/pin_access/pin_no_landing.patch"
cell = "on12_inv_1"
figures = { "on12_inv_1.A.access_points" = 0, "on12_inv_1.Y.access_points" = 10 }

[[case.finding]]
check = "pin_access"
rule = "m1.2"
message = "pin A has no legal landing at any of its 2 crossings; at the nearest, (0.690, 1.530), the met1 landing lies 0.135 um from other met1, under m1.2 (0.140 um)"

# the LEF writer takes Y's rectangles from the moved pin shape, so the LEF pin is off too
[[case]]
name = "pin_shape_off_metal"
patch = "tests/cases/lef/pin_shape_off_metal.patch"
cell = "on12_inv_1"

[[case.finding]]
check = "lef_gds"
rule = "layers.li1_pin"
message = "pin Y on li1 lies off its labelled li1 over 0.005 x 3.320 um"

[[case.finding]]
check = "lef_gds"
rule = "lef.pin"
message = "LEF pin Y on li1 lies outside its labelled shape over 0.005 x 3.320 um"

# a template of another library: nine tracks, and only the sections that rowguard reads
[template]
name = "nine"
kit = "sky130"
grid = 0.005
height = 3.06
track_pitch = 0.34
tracks = 9

[site]
name = "ninesite"
width = 0.46
height = 3.06
class = "CORE"
symmetry = "Y"

[rails]
layer = "met1"
width = 0.48
ground = "VGND"
power = "VPWR"

[tracks]
met1_offset = 0.17
met1_first_free = 1
met1_last_free = 7
li_offset = 0.23
pin_layer = "li1"

[wells]
nwell_bottom = 1.32
tap_distance = 15.0

[taps]
cell = "nine_tap_1"

[lef]
metals = ["li1", "met1"]

[layers]
nwell = [64, 20]
dnwell = [64, 18]
diff = [65, 20]
tap = [65, 44]
poly = [66, 20]
licon = [66, 44]
li1 = [67, 20]
li1_label = [67, 5]
li1_pin = [67, 16]
mcon = [67, 44]
met1 = [68, 20]
met1_label = [68, 5]
met1_pin = [68, 16]
nsdm = [93, 44]
psdm = [94, 20]
lvtn = [125, 44]
hvtp = [78, 44]
boundary = [235, 4]

[kit]
"licon.1" = 0.17
"nwell.1" = 0.84
"nwell.2a" = 1.27
"ct.1" = 0.17
"ct.2" = 0.19
"m1.1" = 0.14
"m1.2" = 0.14
"m1.4" = 0.03
"m1.5" = 0.06
"nsdm.1" = 0.38
"nsdm.2" = 0.38
"psdm.1" = 0.38
"psdm.2" = 0.38
"lvtn.1a" = 0.38
"lvtn.2" = 0.38
"hvtp.1" = 0.38
"hvtp.2" = 0.38

# a rule table cut short after its first section
[template]
name = "on12"
kit = "sky130"
grid = 0.005
height = 4.08
track_pitch = 0.34
tracks = 12

# tg_mux2 with a pilot window of A0>Y only
name = "tg_mux2"
ports = "A0 A1 S VGND VPWR Y"

[window."A0>Y"]
tt_025C_0v50 = 320.0

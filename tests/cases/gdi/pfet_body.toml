# a pfet with its body on VGND
settings = "characterize/settings.toml"
rules = "rules/on12.toml"
diffusion_um = 0.28
step_mv = 1.0
dc_options = "reltol=1e-3"
spread_mv = 3.0
aim_mv = 50.0

[arcs]
corners = ["ss_n40C_0v50"]
load_ff = 3.0
edge_ns = 1.0
settle_share = 0.1
settle_delays = 20
doublings = 2

[arcs.window_us]
ss_n40C_0v50 = 100.0

[[candidate]]
name = "body"
devices = [
    {name = "XGP", nodes = "N S A0 VGND", model = "pfet_01v8", w = 0.84, l = 0.18},
    {name = "XGN", nodes = "N S A1 VGND", model = "nfet_01v8_lvt", w = 0.84, l = 0.35},
    {name = "XRP", nodes = "NB N VPWR VPWR", model = "pfet_01v8", w = 0.42, l = 0.18},
    {name = "XRN", nodes = "NB N VGND VGND", model = "nfet_01v8_lvt", w = 0.42, l = 0.35},
    {name = "XOP", nodes = "X NB VPWR VPWR", model = "pfet_01v8", w = 1.5, l = 0.18},
    {name = "XON", nodes = "X NB VGND VGND", model = "nfet_01v8_lvt", w = 0.42, l = 0.35},
]

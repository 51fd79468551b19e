# an nfet just past the n band
cell = "on12_mux2_1"
settings = "characterize/settings.toml"

nfet_length = 0.35
pfet_length = 0.18
nfet_band = [0.42, 0.88]
pfet_band = [0.42, 1.82]

diffusion_um = 0.29

load_ff = 3.0
reference = { nfet = 0.42, pfet = 1.5 }

[pick]
level_share = 0.1
delay_bound = 1.25

[[candidate]]
name = "wide"
select = [0.42, 0.42]
gates = [0.885, 0.42]
first = [0.42, 1.0]
output = [0.42, 1.5]

# a candidate named twice
# on12_inv_1 sizing candidates for the length rule; widths and lengths in um, one finger each.
# inv_l15 is the inverter as first drawn, and every aim is a ratio to it.
baseline = "inv_l15"
kit = "sky130_fd_sc_hd__inv_1"

# aims of the redraw, as ratios to the baseline
[aims]
leakage_tt = 0.2        # average leakage at tt_025C_0v50, at most
leakage_ff = 0.2        # average leakage at ff_100C_0v50, at most
delay_tt = 3.0          # FO4 delay at tt_025C_0v50, mean of rise and fall, at most
energy = 1.5            # FO4 switching energy a cycle at tt_025C_0v50, at most
levels = 0.1            # outputs within this share of the rails at every locked corner

[[candidate]]
name = "inv_l15"
nfet = [0.42, 0.15]
pfet = [1.0, 0.15]

[[candidate]]
name = "inv_p18"
nfet = [0.42, 0.15]
pfet = [1.0, 0.18]

[[candidate]]
name = "inv_p18"
nfet = [0.42, 0.15]
pfet = [1.0, 0.20]

[[candidate]]
name = "inv_n25_p18"
nfet = [0.42, 0.25]
pfet = [1.0, 0.18]

[[candidate]]
name = "inv_n35_p18"
nfet = [0.42, 0.35]
pfet = [1.0, 0.18]

[[candidate]]
name = "inv_n35_p20"
nfet = [0.42, 0.35]
pfet = [1.0, 0.20]

[[candidate]]
name = "inv_n35_p18w"
nfet = [0.42, 0.35]
pfet = [1.5, 0.18]

[[candidate]]
name = "inv_n35_p20w"
nfet = [0.42, 0.35]
pfet = [1.8, 0.20]

# a small grid for tests of the characteriser itself
library = "probe"
config = "signoff/on12.toml"
loads_ff = [1.0, 2.0]
slew_factors = [0.2, 1.0]
full_grid = ["tt_025C_0v50"]
reduced = [0, 1]
pilot_doublings = 12
delay_share = 0.5
slew_low = 0.2
slew_high = 0.8
settle_share = 0.1
energy_share = 0.01

[spice]
options = "gmin=1e-18 abstol=1e-18 chgtol=1e-18 reltol=1e-4 method=trap"
leakage = "gmin=1e-22 abstol=1e-20"
op_reltol = 1e-3
gmin_check_corner = "ss_n40C_0v50"
gmin_check = "gmin=1e-23"
gmin_agreement = 0.01
resolved_a = 3e-18
parallel_instances = 2000
parallel_rounds = 3

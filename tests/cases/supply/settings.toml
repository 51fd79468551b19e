# supply search in 50 mV steps, for tests
library = "on12"
config = "signoff/on12.toml"

# loads are the same wires at every corner; slews follow the pilot's output transition
loads_ff = [0.5, 1.2, 3.0, 7.0, 16.0]
slew_factors = [0.05, 0.15, 0.4, 0.8, 1.6]

# the five extra corners take every other point
full_grid = ["tt_025C_0v50", "ss_n40C_0v50"]
reduced = [0, 2, 4]

pilot_doublings = 12

# thresholds, as shares of the swing
delay_share = 0.5
slew_low = 0.2
slew_high = 0.8
settle_share = 0.1
energy_share = 0.01

[spice]
options = "gmin=1e-18 abstol=1e-18 chgtol=1e-18 reltol=1e-4 method=trap"
# Leakage points run far below the transients' gmin. ngspice reads branch currents in steps of
# about 2.7e-20 A, so a point under resolved_a is measured again on instances of the cell in parallel.
leakage = "gmin=1e-22 abstol=1e-20"
op_reltol = 1e-3
gmin_check_corner = "ss_n40C_0v50"
gmin_check = "gmin=1e-23"
gmin_agreement = 0.01
resolved_a = 3e-18
parallel_instances = 2000
parallel_rounds = 3

# lowest working supply: outputs within level_share of their rails, window_delays after each edge
[supply]
step_v = 0.05
floor_v = 0.05
window_delays = 20
level_share = 0.1
load_ff = 3.0
next_slot_delays = 30
# A step's delay is a few times the step above's at most, so an output that has not crossed after
# four doublings (480 delays of the step above) is stuck.
slot_doublings = 4
# At reltol 1e-4 the transfer curve fell back to stepping and a transient op at ss_n40C from 0.25 V
# down, and its gain jumped between points. At 1e-3 every point converges and the levels move by 1 uV.
transfer_options = "reltol=1e-3"

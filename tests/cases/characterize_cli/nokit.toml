# a configuration whose kit has no models here
kind = "cells"
kit = "nokit"

[[corner]]
name = "tt_025C_0v50"
process = "tt"
temp = 25
vdd = 0.5

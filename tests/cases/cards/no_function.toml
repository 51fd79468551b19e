# a card whose output has no function
name = "x"

[[pin]]
name = "Y"
direction = "output"

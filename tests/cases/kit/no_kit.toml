[[pair]]
ours = "on12_inv_1"
made = true
outputs = { Y = "!A" }

# a candidates file cut off in a table
baseline = "inv_l15"
[aims
leakage_tt = 0.2

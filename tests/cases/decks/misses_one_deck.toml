[[deck]]
cell = "on12_inv_1_li_notch"
reason = "a notch in li1 that rowguard has no rule for, and which only one deck flags"

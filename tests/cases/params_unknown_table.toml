[[inductor]]
name = "l1"

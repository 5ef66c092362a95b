[[row]]
name = "row_no_units"
device = "nfet_01v8"
w = 1.0
l = 0.15
fingers = 2
units = 0
dummies = 1

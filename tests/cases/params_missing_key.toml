[[row]]
name = "row_no_fingers"
device = "nfet_01v8"
w = 1.0
l = 0.15
units = 1
dummies = 1

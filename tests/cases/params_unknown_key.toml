[[row]]
name = "row_colour"
device = "nfet_01v8"
w = 1.0
l = 0.15
fingers = 2
units = 1
dummies = 1
colour = "red"

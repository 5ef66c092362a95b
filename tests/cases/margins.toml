# One-row arrays of one device at four lengths, a PMOS pair of lengths, an array with a tap row
# and a series stack. Within a group, the template's edge to the ring and the ring to the first
# diffusion must not change with L.

[base]
w = 1.0
fingers = 1
units = {A = 2}
gates = "common"
pattern = "AA"
dummies = 1

[[case]]
name = "nfet_l0p15"
group = "nfet_01v8"
device = "nfet_01v8"
l = 0.15

[[case]]
name = "nfet_l0p5"
group = "nfet_01v8"
device = "nfet_01v8"
l = 0.5

[[case]]
name = "nfet_l4"
group = "nfet_01v8"
device = "nfet_01v8"
l = 4.0

[[case]]
name = "nfet_l20"
group = "nfet_01v8"
device = "nfet_01v8"
l = 20.0

# the latch-up case of 4.44 um fingers in four rows, which takes a tap row across the ring
[[case]]
name = "nfet_tap_row"
group = "nfet_01v8"
device = "nfet_01v8"
w = 4.44
l = 0.5
fingers = 4
units = {A = 32}
pattern = "AAAAAAAA/AAAAAAAA/AAAAAAAA/AAAAAAAA"

# bigrid_tia's I_B stack: MB1A over MB1B, each with its own source net
[[case]]
name = "nfet_stack_l20"
group = "nfet_01v8"
device = "nfet_01v8"
w = 0.5
l = 20.0
units = {A = 1, B = 1}
pattern = "AB"
nets = {A = {d = "IB", g = "G", s = "NB1"}, B = {d = "NB1", g = "G", s = "VSS"}}
bulk = "VSS"

[[case]]
name = "pfet_l0p15"
group = "pfet_01v8"
device = "pfet_01v8"
l = 0.15

[[case]]
name = "pfet_l4"
group = "pfet_01v8"
device = "pfet_01v8"
l = 4.0

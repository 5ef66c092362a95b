# Pin cases. Each edit finds the pin shape that holds the label of NET on met2, in a built cell.

# the IB pin of tia_ib_sink drawn to the end of its met2 line, then 5 nm past it
[[case]]
name = "pin_to_the_end_of_its_metal"
cell = "tia_ib_sink"
edit = "stretch_pin"
net = "IB"
past = 0
fails = []

[[case]]
name = "pin_5nm_past_its_metal"
cell = "tia_ib_sink"
edit = "stretch_pin"
net = "IB"
past = 5
fails = ["pins"]
says = ["met2 pin of IB", "runs off its met2", "0.005 um by 0.260 um, has no met2 under it"]

# the ID pin and label of tia_filter_d moved onto the met2 route of GD in the gap between its parts
[[case]]
name = "pin_on_metal_of_another_net"
cell = "tia_filter_d"
edit = "move_pin"
net = "ID"
dx = 14000
dy = 10920
fails = ["pins"]
says = ["met2 pin of ID lies on met2 of net GD/ID", "met2 pin of GD lies on met2 of net GD/ID"]

[[case]]
name = "pin_without_label"
cell = "tia_ib_sink"
edit = "delete_label"
net = "NB1"
fails = ["pins"]
says = ["carries no label", "port NB1 of the sidecar has no labelled pin on metal"]

[[case]]
name = "label_without_pin"
cell = "tia_ib_sink"
edit = "delete_pin"
net = "NB1"
fails = ["pins"]
says = ["label NB1 on met2 lies on no met2 pin", "port NB1 of the sidecar has no labelled pin on metal"]

[[case]]
name = "pin_of_no_width"
cell = "tia_filter_d"
edit = "flatten_pin"
net = "ID"
fails = ["pins"]
says = ["met2 pin of ID (1.450, 2.810)-(1.450, 3.070) has no area",
        "port ID of the sidecar has no labelled pin on metal"]

# the P pin and label of a resistor moved onto J1, the joint of its two segments: the metal under
# the pin is named P alone, so the pins check passes it, and the grid check fails the J1 wire
# that now carries P
[[case]]
name = "pin_on_an_unlabelled_net_of_the_cell"
cell = "res_xhigh_po_0p35_sq20_seg2"
edit = "move_pin"
net = "P"
dx = 840
dy = 5460
fails = ["grid"]
says = ["wires recorded as J1 are drawn on one net, P"]

# listed miss: the ID pin and label of tia_filter_d moved onto J1 inside its resistor part. The
# metal under the pin is named ID alone, and the grid check compares a part's recorded nets with
# no label of the block, so every check passes it; the same move in a resistor cell (the case
# above) fails the grid check
[[case]]
name = "pin_on_an_unlabelled_net_of_a_part"
cell = "tia_filter_d"
edit = "move_pin"
net = "ID"
dx = 840
dy = 10920
fails = ["grid"]
says = ["wires recorded as J1 are drawn on one net, ID"]
miss = "signoff/pending, bigrid:check:pins:part_net"

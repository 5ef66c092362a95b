# Grid cases: an instance origin 5 nm off its placement grid (sidecar edit) and a routed wire
# drawn 5 nm off its track (GDS edit).

[[case]]
name = "instance_off_grid"
cell = "mirror_n_1to4"
edit = "shift_instance"
role = "unit"
dx = 5
fails = ["grid"]
says = ["origin is off placement_p1280_o1090 by 5 nm in x and 0 nm in y"]

[[case]]
name = "wire_off_track"
cell = "mirror_n_1to4"
edit = "shift_wire"
layer = "met1"
direction = "vertical"
dx = 5
fails = ["grid"]
says = ["is drawn 5 nm in x and 0 nm in y off track"]

# the wire leaves its pin 5 nm off metal, which the pins check fails too
[[case]]
name = "met2_wire_off_track"
cell = "row_nfet_01v8_w2_l1"
edit = "shift_wire"
layer = "met2"
direction = "horizontal"
dy = -5
fails = ["grid", "pins"]
says = ["is drawn 0 nm in x and -5 nm in y off track", "met2 pin of S (1.090, 1.130)-(16.450, 1.390) runs off its met2"]

# the sidecar records a grid pitch that the technology module does not give
[[case]]
name = "grid_record_disagrees"
cell = "mirror_n_1to4"
edit = "edit_grid_record"
grid = "routing_12_p1280_o1090"
key = "pitch"
index = 1
delta = 5
fails = ["grid"]
says = ["grid routing_12_p1280_o1090 is recorded with pitch [1280, 425], the technology gives [1280, 420]"]

# the strips' offset comes from the technology layer for the sidecar's device and L, never from the
# sidecar: an offset recorded 5 nm off, a PMOS cell whose grids carry the NMOS offset of the same
# pitch (nfet_01v8 and pfet_01v8 at L = 1 um share the 1.28 um pitch, at offsets of 1.09 and
# 1.15 um), and a missing or garbled offset
[[case]]
name = "grid_offset_off"
cell = "mirror_n_1to4"
edit = "edit_grid_record"
grid = "placement_p1280_o1090"
key = "offset"
index = 0
delta = 5
fails = ["grid"]
says = ["grid placement_p1280_o1090 is recorded with offset [1095, 0], the technology gives [1090, 0]"]

[[case]]
name = "grid_of_another_device"
cell = "row_pfet_01v8_w2_l1"
edit = "rename_grids"
old = "_p1280_o1150"
new = "_p1280_o1090"
offset = 1090
fails = ["grid"]
says = ["grid placement_p1280_o1090 does not follow the finger pitch and offset of pfet_01v8 at L = 1000 nm"]

[[case]]
name = "grid_offset_missing"
cell = "mirror_n_1to4"
edit = "set_grid_record"
grid = "routing_12_p1280_o1090"
key = "offset"
fails = ["grid"]
says = ["grid routing_12_p1280_o1090 is recorded with offset None, the technology gives [1090, 0]"]

[[case]]
name = "grid_offset_garbled"
cell = "mirror_n_1to4"
edit = "set_grid_record"
grid = "routing_12_p1280_o1090"
key = "offset"
value = "1090 nm"
fails = ["grid"]
says = ["grid routing_12_p1280_o1090 is recorded with offset 1090 nm, the technology gives [1090, 0]"]

# A row whose end dummy is missing: the poly of the outermost dummy at one end is deleted.

[[case]]
name = "missing_left_dummy"
cell = "row_nfet_01v8_w2_l1"
edit = "delete_dummy"
end = "left"
fails = ["dummies"]
says = ["begins with a finger that is not an off, shorted dummy", "has no transistor drawn"]

[[case]]
name = "missing_right_dummy"
cell = "mirror_n_1to4"
edit = "delete_dummy"
end = "right"
fails = ["dummies"]
says = ["ends with a finger that is not an off, shorted dummy", "has no transistor drawn"]

# A dummy beside a break whose strips cross its gate bar is tied to them by a contact under each
# strip; with both contacts deleted its gate floats.

[[case]]
name = "untied_break_dummy"
cell = "array_id_a1b4_pfet_01v8_lvt_w1_l0p35_nf1_bulk_s"
edit = "untie_dummy"
fails = ["dummies"]
says = ["is not off and shorted (its gate is on"]

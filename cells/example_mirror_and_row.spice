* example_mirror_and_row: hand-written netlist of examples/mirror_and_row.py (an NMOS mirror with a PMOS row as its load)
.subckt example_mirror_and_row IN OUT G S B VSS
Xmirror IN OUT VSS mirror_n_1to4
Xload OUT G S B row_pfet_01v8_w2_l1
.ends example_mirror_and_row

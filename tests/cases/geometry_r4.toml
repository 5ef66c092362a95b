# Review item R4: the drains of the outermost A unit and the farthest B unit of an ABBA mirror are
# exchanged on their tracks (vias moved, straps lengthened, sidecar wires and vias kept in step),
# so the wires make it BBAA while the sidecar's units still say ABBA.

[[case]]
name = "abba_wired_bbaa"
cell = "mirror_n_1to1"
edit = "swap_drains"
letters = ["A", "B"]
fails = ["centroid"]
says = ["unit U1A (A) is wired as gate IN, source and drain", "device A: gate centroid 2.560 um right"]

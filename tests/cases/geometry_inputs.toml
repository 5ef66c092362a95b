# Missing or garbled inputs: every check named must fail, never pass or skip.

[[case]]
name = "missing_gds"
cell = "mirror_n_1to4"
edit = "remove_gds"
fails = ["grid", "centroid", "dummies", "ring", "pins"]
says = ["cannot run, GDS"]

[[case]]
name = "garbled_gds"
cell = "mirror_n_1to4"
edit = "garble_gds"
fails = ["grid", "centroid", "dummies", "ring", "pins"]
says = ["cannot run, GDS"]

[[case]]
name = "missing_sidecar"
cell = "mirror_n_1to4"
edit = "remove_sidecar"
fails = ["grid", "centroid", "dummies", "ring", "pins"]
says = ["cannot run, sidecar"]

[[case]]
name = "garbled_sidecar"
cell = "mirror_n_1to4"
edit = "garble_sidecar"
fails = ["grid", "centroid", "dummies", "ring", "pins"]
says = ["cannot run, sidecar"]

[[case]]
name = "sidecar_without_rings"
cell = "mirror_n_1to4"
edit = "drop_key"
key = "rings"
fails = ["centroid", "dummies", "ring"]
says = ["has no key 'rings'"]

[[case]]
name = "example_without_its_mirror_sidecar"
cell = "example_mirror_and_row"
edit = "remove_child_sidecar"
child = "mirror_n_1to4"
fails = ["grid", "centroid", "dummies", "ring", "pins"]
says = ["mirror_n_1to4.json is missing"]

[[case]]
name = "sidecar_without_ports"
cell = "tia_ib_sink"
edit = "drop_key"
key = "ports"
checks = ["pins"]
fails = ["pins"]
says = ["has no key 'ports'"]

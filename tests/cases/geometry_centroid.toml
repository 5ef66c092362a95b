# Centroid cases on a synthetic array of one-finger units, each on its own diffusion and labelled
# on li1 (gate G<letter>, source S, drain D<letter>). nfet_01v8 at L = 150 nm has a finger pitch of
# 430 nm. Gate centres are in nm; the C units fix the array's bounding box.

[synthetic]
device = "nfet_01v8"
l_nm = 150
w_nm = 500

# x: the C units span -75 to 4075 nm, so the array centre is at x = 2000 nm
[[case]]
name = "x_one_pitch"
edit = "synthetic"
checks = ["centroid"]
units = [["C", 0, 0], ["A", 2430, 0], ["C", 4000, 0]]
fails = []

[[case]]
name = "x_one_pitch_plus_5"
edit = "synthetic"
checks = ["centroid"]
units = [["C", 0, 0], ["A", 2435, 0], ["C", 4000, 0]]
fails = ["centroid"]
says = ["device A: gate centroid 0.435 um right of the array centre in x"]

# y: the C units span -250 to 8250 nm, so the array centre is at y = 4000 nm
[[case]]
name = "y_one_pitch"
edit = "synthetic"
checks = ["centroid"]
units = [["C", 0, 0], ["A", 0, 4430], ["C", 0, 8000]]
fails = []

[[case]]
name = "y_one_pitch_plus_5"
edit = "synthetic"
checks = ["centroid"]
units = [["C", 0, 0], ["A", 0, 3565], ["C", 0, 8000]]
fails = ["centroid"]
says = ["device A: gate centroid 0.435 um below the array centre in y"]

# two devices off by unequal amounts, in both orders: each is reported with its own offset
[[case]]
name = "two_devices_a_first"
edit = "synthetic"
checks = ["centroid"]
units = [["C", 0, 0], ["A", 2435, 0], ["B", 1560, 0], ["C", 4000, 0]]
fails = ["centroid"]
says = ["device A: gate centroid 0.435 um right", "device B: gate centroid 0.440 um left"]

[[case]]
name = "two_devices_b_first"
edit = "synthetic"
checks = ["centroid"]
units = [["C", 0, 0], ["B", 2440, 0], ["A", 1565, 0], ["C", 4000, 0]]
fails = ["centroid"]
says = ["device A: gate centroid 0.435 um left", "device B: gate centroid 0.440 um right"]

# the drawing against the recorded pattern: the traced units, top row first and left to right,
# must spell the pattern without its dummies, and the upper half of the rows face their drains down
[[case]]
name = "pattern_as_drawn"
edit = "synthetic"
checks = ["centroid"]
units = [["A", 0, 4000], ["B", 1000, 4000], ["B", 0, 0], ["A", 1000, 0]]
fails = []

[[case]]
name = "pattern_rows_swapped"
edit = "synthetic"
checks = ["centroid"]
units = [["A", 0, 4000], ["B", 1000, 4000], ["B", 0, 0], ["A", 1000, 0]]
pattern = "DBAD/DABD"
fails = ["centroid"]
says = ["the traced units read AB/BA from the top row down, left to right, but the sidecar records the pattern DBAD/DABD"]

[[case]]
name = "pattern_one_unit_moved"
edit = "synthetic"
checks = ["centroid"]
units = [["A", 0, 0], ["B", 1000, 0], ["B", 2000, 0], ["A", 3000, 0]]
pattern = "BABA"
fails = ["centroid"]
says = ["the traced units read ABBA"]

[[case]]
name = "pattern_upper_row_unflipped"
edit = "synthetic"
checks = ["centroid"]
units = [["A", 0, 4000], ["B", 1000, 4000], ["B", 0, 0], ["A", 1000, 0]]
drains_up = [true, true]
fails = ["centroid"]
says = ["row 0 of the pattern (from the top) faces the drains of 2 of its fingers up, but a row in the upper half of the rows faces them down"]

[[case]]
name = "pattern_lower_row_flipped"
edit = "synthetic"
checks = ["centroid"]
units = [["A", 0, 4000], ["B", 1000, 4000], ["B", 0, 0], ["A", 1000, 0]]
drains_up = [false, false]
fails = ["centroid"]
says = ["row 1 of the pattern (from the top) faces the drains of 2 of its fingers down, but a row in the lower half of the rows faces them up"]

[[case]]
name = "pattern_missing"
edit = "synthetic"
checks = ["centroid"]
units = [["A", 0, 0], ["B", 1000, 0]]
pattern = ""
fails = ["centroid"]
says = ["cannot run", "pattern '' is not a string of unit letters"]

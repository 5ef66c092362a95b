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

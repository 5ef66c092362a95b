# Arrays at the latch-up reach. The base is four rows of eight one-device units of four fingers
# (nfet_01v8, L = 0.5 um), 33.2 um wide, so that a row's distance to the nearest tap is its
# distance in y. The second row from the bottom lies farthest; its diffusion's upper edge sits
# 15.000 um above the ring's lower tap line at W = 4.435 um.

[base]
device = "nfet_01v8"
l = 0.5
fingers = 4
dummies = 1

[[case]]
name = "just_inside"
w = 4.435
units = {A = 32}
gates = "common"
pattern = "AAAAAAAA/AAAAAAAA/AAAAAAAA/AAAAAAAA"
tap_rows = []
farthest_nm = 15000

[[case]]
name = "just_past"
w = 4.44
units = {A = 32}
gates = "common"
pattern = "AAAAAAAA/AAAAAAAA/AAAAAAAA/AAAAAAAA"
tap_rows = [2]

# two devices in common centroid, with and without the tap row; their own tracks space the rows
# apart, and 5 nm more of W takes the unit one track line taller, so the distance jumps past the
# reach from 14.635 um
[[case]]
name = "centroid_inside"
w = 3.65
units = {A = 16, B = 16}
gates = "separate"
pattern = "ABBAABBA/BAABBAAB/BAABBAAB/ABBAABBA"
tap_rows = []
farthest_nm = 14635

[[case]]
name = "centroid_past"
w = 3.655
units = {A = 16, B = 16}
gates = "separate"
pattern = "ABBAABBA/BAABBAAB/BAABBAAB/ABBAABBA"
tap_rows = [2]

# A takes two units in the lowest row and six in the third, so its mean row is the centre row.
# One tap row above the second row would move A's centroid up by a quarter of the three lines it
# adds to that gap, so the array takes one in every gap, where the rows sit evenly again
[[case]]
name = "uneven_inside"
w = 4.015
units = {A = 8, B = 24}
gates = "separate"
pattern = "BBBBBBBB/BAAAAAAB/BBBBBBBB/BBBAABBB"
tap_rows = []
farthest_nm = 15000

[[case]]
name = "uneven_past"
w = 4.02
units = {A = 8, B = 24}
gates = "separate"
pattern = "BBBBBBBB/BAAAAAAB/BBBBBBBB/BBBAABBB"
tap_rows = [1, 2, 3]

# one row of fingers 25.5 um wide lies 15.12 um from the ring's sides, which tap rows cannot mend
# (at 25 um it lies 14.7 um from them)
[[case]]
name = "one_row_just_inside"
w = 25.0
units = {A = 8}
gates = "common"
pattern = "AAAAAAAA"
tap_rows = []
farthest_nm = 14700

[[case]]
name = "one_row_too_tall"
w = 25.5
units = {A = 8}
gates = "common"
pattern = "AAAAAAAA"
refused = "row 0 of the pattern lies 15.12 um from the nearest tap, past the latch-up reach of 15 um .* tap strips along a row are not drawn"

# Guard ring cases. Contact offsets are in nm along one side's centre line, from its left (or
# lower) corner point; the two corner contacts of that side are kept, the others removed. The
# corner points of ring_ptap_4x3's lower side are 4410 nm apart.

[[case]]
name = "gap_2um"
cell = "ring_ptap_4x3"
edit = "licon_gap"
side = "bottom"
at = [2000, 3000]
fails = []

[[case]]
name = "gap_2um_plus_5"
cell = "ring_ptap_4x3"
edit = "licon_gap"
side = "bottom"
at = [2005, 3000]
fails = ["ring"]
says = ["contacts are 2.005 um apart along the ring"]

[[case]]
name = "gap_2um_plus_5_on_the_left_side"
cell = "ring_ntap_4x3"
edit = "licon_gap"
side = "left"
at = [2005, 3000]
fails = ["ring"]
says = ["contacts are 2.005 um apart along the ring"]

# the widest gap is picked, whichever comes first
[[case]]
name = "gaps_wider_second"
cell = "ring_ptap_4x3"
edit = "licon_gap"
side = "bottom"
at = [2005, 4015]
fails = ["ring"]
says = ["contacts are 2.010 um apart along the ring", "(2 gaps over the limit)"]

[[case]]
name = "gaps_wider_first"
cell = "ring_ptap_4x3"
edit = "licon_gap"
side = "bottom"
at = [2010, 4015]
fails = ["ring"]
says = ["contacts are 2.010 um apart along the ring", "(2 gaps over the limit)"]

# a corner: contacts within 1010 nm of the lower-left corner point are removed and one is put on
# each side, so the gap runs along the lower side, through the corner and up the left side
[[case]]
name = "corner_2um"
cell = "ring_ptap_4x3"
edit = "licon_corner"
along = 1000
up = 1000
fails = []

[[case]]
name = "corner_2um_plus_5"
cell = "ring_ptap_4x3"
edit = "licon_corner"
along = 1000
up = 1005
fails = ["ring"]
says = ["contacts are 2.005 um apart along the ring"]

[[case]]
name = "open_ring"
cell = "ring_ptap_4x3"
edit = "cut_tap"
side = "left"
length = 400
fails = ["ring"]
says = ["tap has no hole, so the ring is open"]

[[case]]
name = "two_holes"
cell = "ring_ntap_4x3"
edit = "tap_bar"
fails = ["ring"]
says = ["tap has 2 holes"]

[[case]]
name = "no_psdm"
cell = "ring_ptap_4x3"
edit = "delete_layer"
layer = "psdm"
fails = ["ring"]
says = ["tap in the substrate is not covered by psdm"]

# review item R5: the vias that join the ring's met1 to its labelled met2 strap
[[case]]
name = "strap_vias_deleted"
cell = "ring_ptap_4x3"
edit = "delete_ring_vias"
count = 2
fails = ["ring"]
says = ["28 of 28 contacts reach no VSS pin through li1 and metal"]

[[case]]
name = "one_strap_via_deleted"
cell = "ring_ptap_4x3"
edit = "delete_ring_vias"
count = 1
fails = []

# TAP ROWS (review item D29): the four-row pair holds one tap row across its ring
[[case]]
name = "tap_row_passes"
cell = "diffpair_nfet_03v3_nvt_w6p95_l2p82"
edit = "cut_tap_row_tie"
ends = 0
fails = []

[[case]]
name = "tap_row_tie_cut"
cell = "diffpair_nfet_03v3_nvt_w6p95_l2p82"
edit = "cut_tap_row_tie"
ends = 2
fails = ["ring"]
says = ["contacts reach no VSS pin through li1 and metal"]

# the other end still joins the row to the ring
[[case]]
name = "tap_row_tie_cut_at_one_end"
cell = "diffpair_nfet_03v3_nvt_w6p95_l2p82"
edit = "cut_tap_row_tie"
ends = 1
fails = []

[[case]]
name = "tap_row_deleted"
cell = "diffpair_nfet_03v3_nvt_w6p95_l2p82"
edit = "delete_tap_row"
fails = ["ring"]
says = ["tap has 1 hole, the sidecar gives 2"]

[[case]]
name = "tap_row_gap_2um"
cell = "diffpair_nfet_03v3_nvt_w6p95_l2p82"
edit = "tap_row_licon_gap"
at = [2000, 3000]
fails = []

[[case]]
name = "tap_row_gap_2um_plus_5"
cell = "diffpair_nfet_03v3_nvt_w6p95_l2p82"
edit = "tap_row_licon_gap"
at = [2005, 3000]
fails = ["ring"]
says = ["hole 0 contacts are 2.005 um apart along the ring", "hole 1 contacts are 2.005 um apart along the ring"]


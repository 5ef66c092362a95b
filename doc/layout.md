# bigrid_tia layout

bigrid_tia is drawn from seven sub-blocks, each generated from
cells/bigrid_tia.toml by `python3 -m bigrid.tia.blocks` and signed off as a
cell of signoff/prims.toml. Each is a bigrid primitive in its own guard ring,
or a row or column of two such primitives joined on met2 and met3. No
sub-block joins two gates that the schematic keeps apart (review item D33).

| sub-block | primitive | devices | ports |
|---|---|---|---|
| tia_input | array of one device, 14 units of 3 fingers in 2 rows | M1 | X, IN, VSS |
| tia_cascode | row of 3 units of 3 fingers | M2 | OUTV, VCAS, X, VSS |
| tia_feedback | array A1 B4, separate gates, source on the bulk in its own n-well | MP_f (A), MP_0 (B) | FB, OUTI, VF, V0, OUTV |
| tia_id_source | array A1 B16, separate gates, source on the bulk | MD1 (A, gate on its drain ID), MD2 (B) | ID, OUTV, GD, VDD |
| tia_ib_sink | two series stacks, one above the other, VSS joined on met3 | MB1A on MB1B, MB2A on MB2B | IB, NB1, VSS, IN, NB2, GB |
| tia_filter_d | xhigh_po resistor in 15 segments beside a PMOS capacitor in 4 rows, GD joined | RFD, CFD | ID, GD, VSS, VDD |
| tia_filter_b | the same with an NMOS capacitor, GB and VSS joined | RFB, CFB | IB, GB, VSS |

The resistor is drawn as whole squares of its 0.35 um body. A block takes the
number of squares whose drawn value, heads included, lies nearest the
schematic device's resistance in the kit's model (389 squares for the
135.605 um of cells/bigrid_tia.toml). Each capacitor holds the schematic's 84
fingers of 5 by 4 um as one-finger units in four rows of 21, with a tap row
between the second and third rows that keeps every diffusion within the
latch-up reach.

## Devices against the schematic

`bigrid.tia.blocks.compare` reads a sub-block's netlist and the devices of
cells/bigrid_tia.spice of the same instance names. A MOS device must match in
model, W a finger, L, the number of fingers and its four nets. The
segments of a resistor must run in series from the schematic's first terminal
to its second, on its body net, with a resistance in the kit's model within
1 % of the schematic device's. tests/test_tia_blocks.py runs it on every
sub-block, and on copies that must fail: the I_D source drawn as a 1:16 mirror
(MD2's gate on ID), the sink with NB1 on VSS, a lost finger, a wrong L or W, a
missing or foreign device, a resistor short of a segment or on another body.

## Floorplan

![floorplan](layout_floorplan.png)

The sketch is written by `python3 -m bigrid.tia.floorplan --png
doc/layout_floorplan.png` from the built sizes of the sub-blocks. The top
level of bigrid_tia will place them in four rows, 4 um apart for the routing
between them.

- The signal row holds M1, MP_f with MP_0, M2 and MD1 with MD2, left to right.
  M1 sits at the left edge beside the IN and FB pins, so that IN stays short
  and wide. Its capacitance adds to the series noise at about 67 e per pF
  (doc/sizing.md).
- MP_f and MP_0 sit between M1 and the cascode. Their array is mirror
  symmetric about MP_f, so that the OUTV, FB and OUTI wires reach it
  symmetrically.
- OUTV joins the cascode's drain, MD2's drains and the feedback pair's source
  within the signal row, and reaches the right edge beside MD2, so that its
  wiring adds little to C_L.
- The I_B sink lies under the signal row, its MB2A drain on IN at the left.
- Each RC filter lies beside the rail its capacitor returns to, CFD with VDD
  on top and CFB with VSS at the bottom.

Every pin lies on the left or the right edge. IN, FB and VSS are on the left,
and OUTV, OUTI, the bias pins (VCAS, VF, V0, IB and ID, together) and VDD on
the right. Eight cells can then abut top to bottom in a tile of eight
channels, with the sensor strips on one side and the bias lines and outputs
on the other.

## Areas

Template sizes are from `python3 -m bigrid.tia.floorplan` (klayout backend)
at commit ef460c7. Signoff's own area figures (CELL.area_um2 from
`signoff run signoff/prims.toml` on the tree of commit ef460c7) are smaller,
because they take the drawn shapes without the template's keep-out.

| sub-block | devices | width (um) | height (um) | template area (um2) | signoff area_um2 |
|---|---|---|---|---|---|
| tia_input | M1 | 15.08 | 20.16 | 304 | 281 |
| tia_cascode | M2 | 21.00 | 11.34 | 238 | 212 |
| tia_feedback | MPF, MP0 | 11.87 | 9.24 | 110 | 79 |
| tia_id_source | MD1, MD2 | 52.72 | 13.02 | 686 | 580 |
| tia_ib_sink | MB1A, MB1B, MB2A, MB2B | 83.68 | 13.86 | 1160 | 1070 |
| tia_filter_d | RFD, CFD | 119.62 | 40.32 | 4823 | 4625 |
| tia_filter_b | RFB, CFB | 118.60 | 39.48 | 4682 | 4547 |
| sum | | | | 12003 | 11393 |

The sum of the template areas is 60 % of the stretch row's 20,000 um2. The
four rows of the floorplan, with their 4 um channels, span 119.6 um by
125.8 um (15,051 um2) before any top-level routing. The two filters take
four fifths of the area and set the width. The area row stays pending until
the top level is drawn.

## Widths

Each cell's margins from its ring to its first S/D strip, and from the ring
to the template's edge, are the rules' reach rounded up to 10 nm (review
items D37, D39 and D41). Before commit ef460c7 they were whole finger
pitches, which cost the most at long L: the I_B stacks at L = 20 um were
162.24 um wide and are now 83.30 um. The table gives each cell's template
width from the sidecars of `make build` at commits aeeba57 and ef460c7.
No cell grew, and the heights did not change.

| cell | width at aeeba57 (um) | width at ef460c7 (um) |
|---|---|---|
| array_1d_nfet_01v8_w1_l0p15 | 6.88 | 6.48 |
| array_2row_pfet_01v8_w5_l0p5 | 26.52 | 25.70 |
| array_4row_pfet_01v8_lvt_w5_l4 | 132.68 | 117.96 |
| array_cc_nfet_01v8_lvt_w1_l0p15 | 6.02 | 5.72 |
| array_cc_nfet_01v8_w1_l0p15_nf1 | 6.02 | 5.62 |
| array_cc_nfet_01v8_w1_l0p5_nf1 | 7.80 | 6.86 |
| array_cc_pfet_01v8_w1_l0p5_nf3 | 17.16 | 16.34 |
| array_cc_pfet_01v8_w2_l0p5 | 12.48 | 11.66 |
| array_id_a1b16_pfet_01v8_w5_l0p5_nf3_bulk_s | 52.26 | 51.44 |
| array_id_a1b4_pfet_01v8_lvt_w1_l0p35_nf1_bulk_s | 11.97 | 10.59 |
| array_id_a3b3c3_pfet_01v8_lvt_w1_l0p35_nf3 | 30.24 | 28.86 |
| array_id_a4b4c4_nfet_01v8_w1_l0p15_nf1 | 15.48 | 15.08 |
| array_id_a4b4c4_nfet_01v8_w1_l0p5_nf1 | 23.40 | 22.46 |
| array_id_a4b4c4_nfet_03v3_nvt_w1_l0p5_nf1 | 24.96 | 22.88 |
| array_id_nfet_03v3_nvt_w1_l0p5 | 14.04 | 11.96 |
| array_id_pfet_01v8_lvt_w1_l0p35 | 16.38 | 15.00 |
| array_stack_nfet_01v8_w0p5_l20_gb | 162.24 | 83.30 |
| array_stack_nfet_01v8_w0p5_l20_ib | 162.24 | 83.30 |
| cap_nfet_01v8_lvt_w2_l2_f8 | 22.80 | 15.96 |
| cap_nfet_01v8_lvt_w5_l4_f84 | 115.56 | 100.72 |
| cap_pfet_01v8_lvt_w2_l2_f8 | 22.80 | 16.08 |
| cap_pfet_01v8_lvt_w5_l4_f84 | 115.56 | 100.84 |
| diffpair_nfet_01v8_lvt_w1_l0p5 | 14.04 | 11.64 |
| diffpair_nfet_01v8_w1_l0p15 | 7.74 | 7.34 |
| diffpair_nfet_01v8_w1_l0p5_nf1 | 7.80 | 6.86 |
| diffpair_nfet_01v8_w1_l0p5_pair2_nf1 | 7.80 | 6.86 |
| diffpair_nfet_01v8_w1_l0p5_pair6_nf1 | 9.36 | 8.42 |
| diffpair_nfet_01v8_w2_l1 | 15.36 | 12.42 |
| diffpair_nfet_03v3_nvt_w6p95_l2p82 | 49.60 | 39.80 |
| diffpair_pfet_01v8_lvt_w1_l0p5 | 14.04 | 11.76 |
| diffpair_pfet_01v8_lvt_w1_l0p5_nf3 | 14.04 | 11.76 |
| diffpair_pfet_01v8_lvt_w6p59_l3p265 | 70.90 | 59.12 |
| diffpair_pfet_01v8_w2_l0p5 | 9.36 | 8.54 |
| mirror_n_1to1 | 20.48 | 17.54 |
| mirror_n_1to1_cc | 10.92 | 8.52 |
| mirror_n_1to1_nf1 | 7.80 | 6.86 |
| mirror_n_1to2_nf1 | 11.70 | 10.76 |
| mirror_n_1to4 | 23.04 | 20.10 |
| mirror_n_1to4_nf3 | 24.18 | 23.24 |
| mirror_n_1to4_w8_l4 | 77.04 | 62.10 |
| mirror_n_1to8 | 20.28 | 19.34 |
| mirror_n_1to8_cc | 12.04 | 11.64 |
| mirror_p_1to1 | 15.36 | 12.54 |
| mirror_p_1to1_cc_nf3 | 12.48 | 11.66 |
| mirror_p_1to4 | 23.04 | 20.22 |
| mirror_p_1to8 | 21.84 | 19.56 |
| res_xhigh_po_0p35_sq20_seg2 | 4.20 | 4.20 |
| res_xhigh_po_0p35_sq389_seg15 | 15.12 | 15.12 |
| res_xhigh_po_0p35_sq6_seg3 | (new) | 5.04 |
| ring_ntap_4x3 | 5.19 | 5.19 |
| ring_ntap_least | 1.82 | 1.82 |
| ring_ptap_4x3 | 5.07 | 5.07 |
| ring_ptap_least | 1.70 | 1.70 |
| row_nfet_01v8_lvt_w0p42_l0p15 | 5.16 | 4.86 |
| row_nfet_01v8_lvt_w1_l1 | 15.36 | 12.52 |
| row_nfet_01v8_lvt_w5_l0p15 | 9.46 | 9.16 |
| row_nfet_01v8_w0p5_l0p15 | 5.16 | 4.76 |
| row_nfet_01v8_w2_l1 | 20.48 | 17.54 |
| row_nfet_01v8_w5_l0p5 | 19.50 | 18.56 |
| row_nfet_03v3_nvt_w0p42_l0p5 | 9.36 | 7.28 |
| row_nfet_03v3_nvt_w4_l1 | 15.36 | 12.84 |
| row_nfet_03v3_nvt_w5_l0p9 | 18.88 | 16.76 |
| row_pfet_01v8_lvt_w0p42_l0p35 | 7.56 | 6.18 |
| row_pfet_01v8_lvt_w1_l1 | 37.12 | 34.40 |
| row_pfet_01v8_lvt_w4_l0p5 | 17.16 | 14.88 |
| row_pfet_01v8_w0p42_l0p15 | 5.16 | 4.88 |
| row_pfet_01v8_w2_l1 | 20.48 | 17.66 |
| row_pfet_01v8_w5_l0p5 | 12.48 | 11.66 |
| tia_cascode | 22.42 | 20.30 |
| tia_feedback | 11.97 | 10.59 |
| tia_filter_b | 133.44 | 118.60 |
| tia_filter_b_c | 115.56 | 100.72 |
| tia_filter_b_r | 15.12 | 15.12 |
| tia_filter_d | 134.34 | 119.62 |
| tia_filter_d_c | 115.56 | 100.84 |
| tia_filter_d_r | 15.12 | 15.12 |
| tia_ib_sink | 162.62 | 83.68 |
| tia_ib_sink_mb1 | 162.24 | 83.30 |
| tia_ib_sink_mb2 | 162.24 | 83.30 |
| tia_id_source | 52.26 | 51.44 |
| tia_input | 15.18 | 14.70 |

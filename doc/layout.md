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
at commit 79a53b5. Signoff's own area figures (CELL.area_um2 from
`signoff run signoff/prims.toml --only drc,lvs,pex,lef,rebuilt` on the tree
of commit 7833a9a) are smaller, because they take the drawn shapes without
the template's keep-out.

| sub-block | devices | width (um) | height (um) | template area (um2) | signoff area_um2 |
|---|---|---|---|---|---|
| tia_input | M1 | 15.56 | 20.16 | 314 | 286 |
| tia_cascode | M2 | 23.12 | 11.34 | 262 | 217 |
| tia_feedback | MPF, MP0 | 13.25 | 9.24 | 122 | 86 |
| tia_id_source | MD1, MD2 | 53.54 | 13.02 | 697 | 580 |
| tia_ib_sink | MB1A, MB1B, MB2A, MB2B | 162.62 | 13.86 | 2254 | 1571 |
| tia_filter_d | RFD, CFD | 134.34 | 40.32 | 5417 | 5047 |
| tia_filter_b | RFB, CFB | 133.44 | 39.48 | 5268 | 4966 |
| sum | | | | 14334 | 12753 |

The sum of the template areas is 72 % of the stretch row's 20,000 um2. The
four rows of the floorplan, with their 4 um channels, span 162.6 um by
125.8 um (20,461 um2), 2 % over the stretch row before any top-level routing.
The two filters take three quarters of the area, and the I_B sink's width is
set by its L = 20 um devices and their end dummies. The area row stays
pending until the top level is drawn.

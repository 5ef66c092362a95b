# bigrid

bigrid is a Python library of layout primitives for SKY130, drawn on laygo2's
template-and-grid objects: MOS rows, interdigitated and common-centroid
arrays in one and two dimensions, current mirrors of both polarities and
differential pairs with their tail, each with end dummies inside its guard
ring. It is proved on bigrid_tia, an active
current-feedback transimpedance preamplifier for strip and pixel sensors at
1.2 V and C_IN = 5 pF ("A Transimpedance Amplifier Using a Novel Current Mode
Feedback Loop", sections 2 and 3).

## Commands

On a fresh machine, from the repository's root:

| command | what it does |
|---|---|
| `make` | the main job: sets up the venv, draws every cell with its views into build/, runs the geometry checks on them, runs the sizing of bigrid_tia at tt, ss and ff (build/sizing/report.md), runs `signoff run signoff/prims.toml` and prints signoff/pending |
| `make test` | what CI runs: draws every cell and netlist from source, runs pytest (the sizing and bench tests among them), the geometry checks and `signoff run signoff/prims.toml`, and prints signoff/pending |

Other targets, each run as needed:

| target | what it does |
|---|---|
| `python3 -m bigrid.tia.blocks` | draws the sub-blocks of bigrid_tia from cells/bigrid_tia.toml into build/ (part of `make build`) |
| `python3 -m bigrid.tia.floorplan --png doc/layout_floorplan.png` | the floorplan sketch and area table of doc/layout.md, from the sub-blocks' built sizes, not run in CI |
| `make check-geometry` | `bigrid check build/gds/*.gds`: the grid, centroid, dummies, ring and pins checks on every built cell |
| `make views` | copies the primitives' netlists and LEFs from build/ over the committed ones in cells/ and lef/, after a change to a generator; signoff's rebuilt group then holds the two equal |
| `make sizing` | `bigrid sizing --faults --lin`: the sized netlist of bigrid_tia at tt, ss and ff beside the two-pole equations, device regions, both ENC figures (chain and input-referred, the row on the larger) device by device, the two spec faults predicted and the linearity train |
| `make tia` | sizes bigrid_tia again (`python3 -m bigrid.tia`): cells/bigrid_tia.toml, benches/bias.inc, xschem/bigrid_tia.sch and the netlist cells/bigrid_tia.spice that xschem writes from it |
| `make tia-views` | writes xschem/bigrid_tia.sch and its netlist cells/bigrid_tia.spice from cells/bigrid_tia.toml as it stands (`python3 -m bigrid.tia --views-only`), without sizing and without writing benches/bias.inc, and refuses a missing or garbled sizes file |
| `make tables` | the gm/ID tables in bigrid/sizing/tables from ngspice sweeps of the kit's models, each device at the finger width bigrid_tia draws it at |
| `make study` | the long noise study of doc/sizing.md (`python3 -m bigrid.tia.study --out doc`: ENC against M1's W and L, I_D and C_IN), not run in CI |
| `make attempts` | the sizing attempts of doc/sizing.md (`python3 -m bigrid.tia.attempts`, into doc/sizing_attempts.md), not run in CI |

## Tools the project needs

- `signoff`, the machine's sign-off command. It runs DRC (the kit's KLayout
  deck and Magic's full rules), LVS (Magic and netgen), extraction, the LEF
  check, the lock on the specification and the comparison of rebuilt views.
  Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
  means that everything that failed stands in signoff/pending.
- Python 3.11 with venv, and make. The venv takes laygo2 0.6.9, PyYAML and
  matplotlib (laygo2 imports both; the noise study plots with it), NumPy and
  klayout from PyPI.
- ngspice (45 here) for the gm/ID tables, the sizing runs and the ENC
  reference decks, one thread a run, always in the kit's compatibility mode:
  the runner writes the kit's settings (`set ngbehavior=hsa`) into a
  .spiceinit in each run folder and fails a run whose log lacks
  "Compatibility modes selected: hs a", as signoff's own runs print.
- xschem, which netlists xschem/bigrid_tia.sch with the kit's xschemrc.
- The SKY130 kit under `$PDK_ROOT` (sky130A): signoff reads it, ngspice loads
  its combined model library and xschem its device symbols.

## Layout

bigrid is written in laygo2's three layers.

| layer | module | coordinates |
|---|---|---|
| technology | `bigrid.tech.templates(design)`: a TemplateLibrary with a MOS unit of nf fingers, a dummy and the implant across a diffusion break for each device type, the p+ and n+ tap pieces, the guard ring and the li1, via and via2 stacks. `bigrid.tech.grids(design)`: a GridLibrary with the placement grid (10 nm by 0.42 um), the block grid `routing_23` (met2 along x on 0.42 um, met3 along y on 0.7 um) and, for each row, the grids whose columns follow the finger pitch of its L, offset by the device's reach from its ring (`bigrid.tech.row_grids`, named such as `placement_p1280_o1090`) | nm, from the rules in bigrid/tech/sky130.py |
| primitives | bigrid/prims: the array (array.py), with the row, the mirror and the differential pair drawn as arrays, the ring, and the passives (passives.py: the xhigh_po resistor and the MOS capacitor), place unit templates with `Design.place` and wire them with `route` and `via`, by mn | mn only |
| blocks | bigrid/tia/blocks.py: the seven sub-blocks of bigrid_tia, each a primitive or two generated from cells/bigrid_tia.toml, and `bigrid.tia.blocks.templates()` with each as a template (doc/layout.md) | mn only |
| templates | `bigrid.templates()`: each primitive as a laygo2 template whose `generate(name, params=...)` gives an instance with its pins and its bounding box on the placement grid | mn |

The two technology modules are bigrid/tech/units.py and bigrid/tech/tracks.py.
They are not named templates.py and grids.py, because those names would hide
the functions `bigrid.tech.templates()` and `bigrid.tech.grids()` in the
package. Below them sits bigrid/backend.py, the namespace of laygo2's classes
(or the fallback's) that they draw with, so each takes the Design or Backend
it draws for. Above them sits bigrid/design.py with the probe that chooses the
backend, the Cell that records every placement and wire, and the sidecar
writer of a generator script. `bigrid.templates()` with no design takes the
probe's choice.

A row's strips sit on columns of the finger pitch (L + 0.28 um) and its wires
on lines 0.42 um apart (the met2 pitch that leaves room for a via2 beside a
wire on the next line). The columns carry an x offset, computed by the
technology layer from the device and L, so that the first strip sits at the
rules' reach from the ring (0.76 um from the tap's centre line for the
1.8 V devices, rounded up to 10 nm) whatever the pitch. The ring is drawn on
the 10 nm placement step and placed on the block placement grid, the
template's edge lies at the ring's own reach, and the end dummies' gates
reach the ring through li1 ties that the technology layer draws in nm. A
cell's margins are therefore the same at L = 0.15 um and at L = 20 um
(doc/layout.md, Widths). Strips strap in met1 to met2 tracks above and below
the row. An array stacks rows in one ring, listed top to bottom as in its
pattern. Rows in the lower half send their drains up and their sources down;
rows in the upper half are flipped, so that the outer rows' sources face the
ring. A row holds at most two gate nets: the first (by unit letter) joins on
a poly bar on the drain side, the second on a bar on the source side, each
with a met1 pad on every strip that leaves the bar's side. The bars are
centred on track lines. The gaps between rows all take the lines of the
widest, so rows sit one pitch apart. A net on tracks of several rows is
joined by a met3 line of `routing_23` with a via2 on each of its tracks.
An array whose diffusion would lie farther than the latch-up reach from a
tap (15 um from a tap contact's centre, measured square as Magic grows it for
LU.2 and LU.3) gets tap rows of its ring's type between its rows. It takes the
fewest that bring every diffusion within reach, cutting the rows into bands as
equal as they can be and placed symmetrically about the array centre, so that
no centroid moves. A tap row runs across the ring's hole and joins both sides,
so the ring holds one hole a band. It sits on the middle track line of its
gap with the ring's two-line clearance to each row's tracks, which adds two or
three track lines to that gap. Where the fewest tap rows would move a device's
centroid in y (a pattern whose units are not spread evenly row by row), the
array takes the next choice, and a tap row in every gap spaces the rows evenly
again. A row that lies past the reach with a tap row in every gap is refused
(tap strips along a row are not drawn). The sidecar's
`latchup` entry gives the farthest distance and the rows the tap rows lie
above. An end dummy is off and shorted. Its gate goes to the bulk rail on a bar on
the side away from its neighbour's, which reaches the ring in li1, and both
of its diffusions take the outer unit's outer net, so it never shorts that
terminal to the rail.

A unit of an odd finger count ends on the strip it did not start on, so each
unit starts on its source or its drain, whichever lets it share a strip with
its neighbours. A row that reads the same both ways with an even number of
units is built from its left half and mirrored. Any other row is searched.
Each row's orientations are read for the fewest breaks and for up to four
more, keeping at most 64 sets of break places for each number. The choice
over all rows of an array takes the fewest breaks that keep every centroid
within one finger pitch, then the centroids nearest the centre. Past 4096
combinations the rows are chosen one at a time with the others held, in
three rounds. DABBAD at nf = 1 or 3 draws as IN, VSS, OUT, VSS, IN with no break.
Only where no orientation shares a strip does the row break its diffusion.
The two strips either side of a break stay on their columns, one finger pitch
apart at L of 0.24 um or more and two below (difftap.3 between the two
diffusion ends, 0.30 um for nfet_03v3_nvt), and each side ends on a one-finger
dummy that takes the net of the strip it touches. The dummy's bar lies on the
side away from its unit's bar. Where the dummy's strips leave that side, its bar
takes a met1 pad on each strip, strapped to a bulk track of that side. Where
they cross it (beside the source of a unit on a row's first gate net, or beside
the drain of a unit on its second), the bar takes a contact under each strip
instead, so the dummy's gate, source and drain are one net and it stays off at
V_GS = 0. The choice over the rows prefers the pads where the centroids allow.
A break therefore costs 2 + 1 finger pitches of row
width at L of 0.24 um or more (2.34 um at L = 0.5 um) and 2 + 2 below, two dummy
fingers of capacitance on the nets it touches, and, where a dummy takes pads in
an array whose bulk is not its source, one bulk track line (0.42 um) on the
side of the dummies' bars. A lone unit among N at odd finger counts therefore
draws centred with a break each side (DBBABBD for A1 B4 at nf = 1, with the
source on the bulk or not). Two devices of equal odd counts take neighbour
pairs (ABBAAB, ABBAABBAAB), which share every strip at odd finger counts, both
in `interdigitated` and in each row of `common_centroid` (a pair of six draws
as DABBAABD/DBAABBAD between its tail rows with no break). The named orders
(`interdigitated`, `common_centroid`) are expanded before the nets and the
finger count are known, so an order can take breaks where a written pattern of
the same counts takes none: A2 B3 C4 with a common gate at nf = 1, L = 0.15 um
draws as DCBACBCABCD with four breaks, where BBCCAACCB draws with none.
The centroid
prediction that refuses a pattern places the units with their breaks, and the
sidecar's `breaks` entry lists each break's row, the pattern place it follows
and its width in pitches. Every pin is a met2 line on the placement grid, the
ring's supply included (a strap along its lower side with vias onto its
met1), so a block routes to any pin on `routing_23`. A primitive's template
keeps a margin inside its bounding box on every side (half the n-well spacing
around PMOS, half the implant spacing around NMOS, half the hvi spacing around
thick-oxide devices), so templates placed edge to edge, as laygo2 places a
list, keep their outer layers apart. The cell written for sign-off and its LEF
have no such margin.

An array's devices may take nets of their own (the `nets` key): a device
whose source is the next one's drain forms a series stack with it, and the two
share that middle strip, which both draw as a drain. A stack's middle net joins
the upper device's source and the lower device's drain and nothing else, and a
middle net on a third terminal is refused, and so is a device whose drain is
its source. The `bulk` key names the net of the ring, the tap rows, the end
dummies' gates and the break dummies' pads. It is B, a port of its own, unless
given, and `bulk = "S"` puts it on the common source, with no B port, as MP_f
with MP_0 in their own n-well on OUTV and MD1 with MD2 on VDD need. A bulk on
a gate or a drain net is refused, since it would turn the end dummies on.

Nets that span rows each take a met3 line of `routing_23` (0.7 um apart)
between the ends of the rows' tracks. Where the strip columns give fewer lines
than such nets, the array adds the fewest columns that give enough, the same
number on each side inside the ring, and runs the tracks, the bulk straps and
the met3 lines over them. Each added column costs one finger pitch of width on
each side (0.78 um at L = 0.5 um), and the sidecar's `met3` entry lists the
nets and the columns added on each side.

A cell's parameters live in cells/prims.toml. `bigrid build` draws each cell
and writes build/gds/CELL.gds, its sidecar build/gds/CELL.json (backend, each
instance's grid and mn, each wire's grid and track, each via's mn, units,
dummies with their gate boxes, rings, in nm), the netlist
build/spice/CELL.spice from the generator's device list, and
build/lef/CELL.lef from the GDS.

| cell | what it is |
|---|---|
| row_DEVICE_wW_lL | one device of `units` units of `fingers` fingers, with end dummies, in its ring; ports D G S B |
| ring_ptap_4x3, ring_ntap_4x3 | a p+ tap ring in the substrate and an n+ tap ring in an n-well around a hole of at least 4 um by 3 um |
| ring_ptap_least, ring_ntap_least | the same around the least legal hole, 0.63 um by 0.63 um (a smaller hole is refused) |
| mirror_n_1to1, mirror_n_1to4, mirror_n_1to8 | NMOS mirrors (nfet_01v8) interdigitated as DABBAD, DBBABBD and DBBBBABBBBD, in a p+ ring; ports IN OUT VSS |
| mirror_n_1to4_w8_l4 | the mirror bench's NMOS reference: 1:4 at 16 times the unit area of mirror_n_1to4 and the same W/L |
| mirror_n_1to1_cc, mirror_n_1to8_cc | NMOS mirrors in 2-D common centroid (DABD/DBAD, and 1:8 as two rows of DBBBBABBBBD, at L = 0.15 um) |
| mirror_p_1to1, mirror_p_1to4, mirror_p_1to8 | PMOS mirrors (pfet_01v8, pfet_01v8_lvt) in an n+ ring, sources and well on VDD; ports IN OUT VDD |
| array_cc_*, array_id_*, array_1d_* | devices A, B (and C) with drains DA, DB, gates GA, GB (or one gate G) and a common source S: common centroid in two rows, interdigitated in one, and the written 1-D pattern DAABBAABBD; ports D*, G*, S, B |
| array_id_a1b4_pfet_01v8_lvt_w1_l0p35_nf1_bulk_s, array_id_a1b16_pfet_01v8_w5_l0p5_nf3_bulk_s | bigrid_tia's MP_f with MP_0 (A1 B4, 1 finger of 1 / 0.35 um) and MD1 with MD2 (A1 B16, 3 fingers of 5 / 0.5 um), separate gates, the source on the bulk, each lone unit centred with a break each side; ports DA, DB, GA, GB, S |
| array_stack_nfet_01v8_w0p5_l20_ib, array_stack_nfet_01v8_w0p5_l20_gb | the series stacks of bigrid_tia's I_B sink, nfet_01v8 0.5 / 20 um at 1 finger: MB1A on MB1B (gate IB, ports IB NB1 VSS) and MB2A on MB2B (gate GB, ports IN NB2 GB VSS), each sharing its middle strip, bulk VSS |
| mirror_n_1to2_nf1, mirror_n_1to4_nf3 | NMOS mirrors of one reference unit at 1 and 3 fingers, the reference centred with a break each side |
| diffpair_nfet_01v8_w1_l0p5_pair6_nf1 | a pair of six at 1 finger, rows of neighbour pairs, no break |
| diffpair_nfet_01v8_w1_l0p5_pair2_nf1, array_cc_nfet_01v8_w1_l0p15_nf1 | a pair of 2 with its tail of 4 at 1 finger, widened by one column a side, and a 2 x 2 common centroid with separate gates at L = 0.15 um, widened by two |
| mirror_n_1to1_nf1, mirror_p_1to1_cc_nf3, array_cc_*_nf1, array_cc_*_nf3, diffpair_*_nf1, diffpair_*_nf3 | a mirror, a common-centroid array and a pair at one and at three fingers a unit, each drawn with no break |
| array_id_a4b4c4_nfet_01v8_w1_l0p5_nf1, array_id_a3b3c3_pfet_01v8_lvt_w1_l0p35_nf3 | three devices with a common gate, interdigitated as DABCCBAABCCBAD with four breaks and as DABCCABBCAD with three |
| array_id_a4b4c4_nfet_01v8_w1_l0p15_nf1, array_id_a4b4c4_nfet_03v3_nvt_w1_l0p5_nf1 | the same A4 B4 C4 order with its four breaks of two finger pitches (L below 0.24 um) and on thick oxide (0.30 um between the diffusion ends), so that drc reads both break widths |
| array_2row_pfet_01v8_w5_l0p5, array_4row_pfet_01v8_lvt_w5_l4 | one device in several rows, the size of bigrid_tia's large devices: 40 fingers of 5/0.5 um in two rows (MD2 as it was sized before the kit's compatibility mode; it now has 48, still within the reach with no tap row), and 84 fingers of 5/4 um in four rows with one tap row (as each filter capacitor); ports DA, G, S, B |
| diffpair_DEVICE_wW_lL | A (gate INP, drain OUTN) and B (gate INN, drain OUTP) in 2-D common centroid between two rows of the tail T (gate VB), as DTTTTD/DABBAD/DBAABD/DTTTTD; ports INP INN OUTP OUTN VB and VSS or VDD. diffpair_nfet_03v3_nvt_w6p95_l2p82 and diffpair_pfet_01v8_lvt_w6p59_l3p265 are the two pairs that failed LU.2 and LU.3 with no tap row, and each now holds one |
| example_mirror_and_row | the example below: mirror_n_1to4 loaded by row_pfet_01v8_w2_l1; ports IN OUT G S B VSS |

Rows are drawn for nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_lvt
(L of at least 0.35 um) and nfet_03v3_nvt (L of at least 0.5 um), three sizes
each, among them odd finger counts, six units, W of 5 um and L of 1 um. Every
other primitive is drawn at two sizes or more.

A pattern has one letter a unit, D a dummy and `/` between rows.
`interdigitated` gives two devices of equal count a mirror-symmetric order
(ABBA, ABBAABBA). Three devices of even counts take a mirrored order
(ABCCBA and its repeats, or the half spread and mirrored for unequal counts,
CBACCABC for A2 B2 C4), and `common_centroid` takes three or more devices in
turn (ABC/CBA for A2 B2 C2, ABCCCBA for A2 B2 C3). With two or three odd
counts no interdigitated order is mirrored,
so the centred order is searched (ABCCABBCA for A3 B3 C3, the least largest
offset, then the least sum of squares, then the most neighbours of one
device). A1 B1 C1 is refused, and so is a row of three gate nets. `common_centroid` puts every device's centroid on the
centre: with every count even, two rows, the second the first reversed (AB/BA,
ABBA/BAAB); with one odd count, one row mirrored about that device's middle
unit (BBABB). Counts with two odd devices are refused, since in a full
rectangle of units only the centre place maps onto itself. A pattern whose
centroid lies more than one finger pitch off the array centre is refused.

### Geometry checks

`bigrid check build/gds/CELL.gds` (bigrid/checks) reads the GDS, the sidecar
and the technology's grids, and prints one line a failure naming the cell, the
check and the place. `make check-geometry` runs it on every built cell, and a
check that cannot run (a missing or garbled GDS or sidecar) fails.

| check | passes when |
|---|---|
| grid | every recorded grid has the pitch and offset that the technology layer gives for the sidecar's device and L (never the sidecar's own offset), every instance origin lies on its placement grid, every recorded wire and via is drawn on its track, and each recorded net lies on one traced net of its own |
| centroid | each finger's gate, source and drain nets, traced with klayout's LayoutToNetlist, agree with the sidecar's unit, each device's area-weighted gate centroid lies within one finger pitch of the array centre in x and in y, the traced units read top row first and left to right spell the sidecar's pattern without its dummies, and the met1 on every drain strip runs up in the lower half of the rows and down in the upper half |
| dummies | every row of transistors begins and ends with a finger whose gate is on the ring's net and whose source equals its drain, and every dummy of the sidecar is off and shorted, a dummy beside a break with its gate on the ring's net or on its own diffusion's |
| ring | the tap of each ring is one polygon with one hole a band between its tap rows, each hole as the sidecar records it, every gate lies in a hole, licons lie along all four sides of every hole at most 2 um apart, the implant matches the well, and every licon on a tap inside the ring reaches the ring's supply label through li1, metal and vias alone |

Two faults, planted by patches in a copy, must fail `make check-geometry`:
tests/faults/cc_unit_swapped.patch swaps the outermost A unit with the
farthest B unit in the array generator, and
tests/faults/ring_segment_deleted.patch leaves one side out of the ring
template. Two more patches, tests/faults/rows_stacked_reversed.patch (the
rows stacked in the reverse of the pattern's order) and
tests/faults/upper_rows_unflipped.patch (the upper rows left unflipped), must
fail `make check-geometry` with "centroid". signoff's faults group runs all
four. tests/test_pattern_faults.py also runs the two pattern faults cell by
cell: every array, mirror and pair that the patched generator draws otherwise
than a clean copy must fail the centroid check. (Before the arrays widened for
their met3 lines, the unflipped rows left diffpair_nfet_01v8_w1_l0p5_nf1 with
more nets than lines, `make build` stopped, and so the two were not signoff
faults.)

### Benches

benches/mirror.sp holds the NMOS reference mirror (mirror_n_1to4_w8_l4 at
10 uA) and the PMOS one (mirror_p_1to4 at 0.5 uA) at 1:4, each output drain
held at its reference drain's voltage, and prints `ratio_err_pct` for each and
`ratio` for the NMOS one. benches/diffpair.sp loads
diffpair_nfet_01v8_lvt_w1_l0p5 with 40 kOhm to VDD at a 0.8 V common mode and
VB = 0.55 V, and finds the input that zeroes the output difference. signoff
runs both on the extracted netlists (R and C) at tt, ss and ff.
tests/test_prim_benches.py compares the figures at tt on the schematic with
the unit counts (ratio 4 within 0.1 %, which a copy with one output unit
deleted fails) and with zero offset (within 0.05 mV, which a copy with one B
unit deleted fails by 14.9 mV).

| row | limit | figure | run |
|---|---|---|---|---|
| mirror_ratio | 1 % | 0.022 % at worst (ff) | `signoff run signoff/prims.toml` inside `bash .ci/run` on a clean clone at commit cd831fe |
| diffpair_offset | 0.5 mV | 0.11 uV at worst (ff) | the same run |
| mirror_spread (stretch) | 1 % | 0.69 % (sigma/mean, 30 samples at tt) | the same run |

The extracted cells carry no layout-dependent stress, so the two systematic
figures come only from the wiring's R and C, and the benches and the layouts
are symmetric. Under mismatch the PMOS mirror at 0.5 uA spreads much more
(its ratio error reached 12.5 % in the 30 samples of the bench's writer);
no row judges it.

With mirror_n_1to4 (the same W/L at a sixteenth of the area) as the NMOS
reference, the ratio spread 3.3 % over 30 samples (`signoff sim
signoff/prims.toml mirror --schematic` in a scratch copy of the working tree
before commit 49ba80d), which is why the bench's reference is the larger cell.

### A generator script

examples/mirror_and_row.py is a laygo2 script as a user writes one:

```python
dsn = backend.Design(name="example_mirror_and_row", libname="bigrid_examples")
templates = bigrid.templates(dsn)          # on the design's own backend
grids = tech.grids(dsn)
pg, r23 = grids["placement"], grids["routing_23"]
mirror = templates["mirror"].generate(name="MN", params=MIRROR)
load = templates["row"].generate(name="MP", params=LOAD)
dsn.place(mirror, pg, [0, 0])
dsn.place(load, pg, pg.mn.bottom_right(mirror) + [GAP, RISE])
out_right, d_left = r23.mn(mirror.pins["OUT"])[1], r23.mn(load.pins["D"])[0]
dsn.route_via_track(r23, [out_right, d_left], track=[(out_right[0] + d_left[0]) // 2, None])
```

`make build` runs it after `bigrid build`; it writes
build/gds/example_mirror_and_row.gds with its sidecar and the LEF. Its
netlist, cells/example_mirror_and_row.spice, is hand-written, so lvs compares
the script's wiring with an independent reference.

The example's sidecar lists its two instances by cell name, and the geometry
checks read each child's units, dummies and rings from the sidecar of that
name beside the GDS, build/gds/mirror_n_1to4.json and
build/gds/row_pfet_01v8_w2_l1.json, which `bigrid build` writes from
cells/prims.toml. The example's parameters must therefore equal those two
entries of cells/prims.toml, and the example must run after `bigrid build`
into the same folder. tests/test_sidecar.py compares the parameters.

### Backends

laygo2 0.6.9's objects (grids, templates, designs, rectangles, pins,
instances) are the layout database, and bigrid writes the GDS with klayout.db.
laygo2's own GDS export needs gdspy, which has no wheel here, so it is not
used. A probe draws a routed cell from a unit template through the whole
laygo2 path (place, route with a via, pin) and reads the GDS back; if that
fails, bigrid's own classes in bigrid/grid.py, which copy laygo2's names,
signatures and rounding, take over. `BIGRID_BACKEND=klayout` forces them. The
build log and each sidecar name the backend. The templates and grids are
built on the backend of the design they are given, and tests/test_backends.py
requires that both backends draw the same GDS for every cell and for the
example, each run under its own backend.

### Passives

`[[resistor]]` draws sky130_fd_pr__res_xhigh_po_0p35 as whole squares of its
0.35 um body, in straight segments side by side joined end to end in met2,
inside a p+ tap ring on its body net B. Each segment has a poly head at each
end with one 0.19 by 2.0 um licon slot. The netlist gives one device a
segment, with the L that Magic extracts (the length of the poly.res marker).
`bigrid.prims.passives.squares_for(ohm, segments)` gives the whole squares
whose drawn value (the kit model's formula, heads included) lies within 1 % of
a resistance, and refuses fewer than two squares a segment or a value no
whole number of squares reaches within 1 %. A segment of one square fails
Magic's poly.1a, because Magic sets the body 0.08 um in from each end of
poly.res.

`[[capacitor]]` draws a MOS capacitor of one-finger units in equal rows, as
an array whose drain, source and bulk all sit on the rail (VSS for
nfet_01v8_lvt, VDD for pfet_01v8_lvt in its n-well) and whose gate is G. The
array's tap rows keep it within the latch-up reach.
`bigrid.prims.passives.capacitor_fingers(device, w, l, farads)` gives the
whole fingers within 1 % of a capacitance, taken from the capacitance per
area of the technology module (an ngspice .ac of one 5 by 4 um finger at tt
and |V_GS| = 1.05 V), and refuses a finger below the kit's least W or L and a
capacitance below one finger.

## bigrid_tia at schematic level

`bigrid.tia.sizer.size(c_in, i_d, i_f, kappa, c_out)` turns the input capacitance,
the amplifier current, the feedback current of the nominal 300 kOhm and the
target kappa at 450 kOhm into every device's W, L, fingers and units, the
gate filters and the fixed bias, through the gm/ID tables and the equations of
"A Transimpedance Amplifier Using a Novel Current Mode Feedback Loop"
(sections 2 and 3). The design, its sizing run, the noise budget and the
fault predictions are written up in doc/sizing.md. The rows are specified at
1.2 V and 27 °C at tt, ss and ff, and of the plan's crossings ss at −40 °C and
ff at 85 °C with 1.14 V fail on the sized schematic (doc/sizing.md).

The amplifier's code is one package, bigrid/tia, placed above bigrid/sizing.
The sizing package holds the gm/ID tables, the equations, the ENC figures and
the ngspice runner, and none of its modules imports bigrid.tia
(tests/test_tia_package.py reads their imports and loads them). In bigrid/tia,
sizer.py holds size() and the writers of the sizes file, the bias, the
schematic and the netlist, and report.py, study.py and attempts.py run
bigrid_tia's own benches. size() reads its design choices (RATIO, MD, CORNER
and the others) from the globals of bigrid.tia.sizer at each call, so a choice
is changed on that module, as the attempts do. The package's `__init__` binds
no names.

| pin | use |
|---|---|
| VDD, VSS | 1.2 V supply |
| IN | sensor input |
| FB | drain of MP_f, joined to IN by the level above and through a 0 V source in the benches |
| OUTV | voltage output, for a load of at most C_OUT = 200 fF |
| OUTI | current output, held at VSS by the benches |
| VCAS, VF, V0 | bias voltages (benches/bias.inc) |
| IB | I_B, sourced into MB1; sets R_f |
| ID | I_D reference, sunk from MD1 (I_D / 16) |

## Open items

signoff/pending lists every figure not yet met and every cell, view, bench,
check and fault of the specification not built yet, each with its reason.
`make test` prints it. The rows keyed `prims:` are judged by signoff; the rows
keyed `tia:` and `bigrid:` are the project's own.

The design review table is doc/design_review.rst.

## Measured times

A clean clone with an empty HOME and a copy of the shared folder beside it,
`bash .ci/run` on the 8-core development machine at commit 2c0ab71, and under
`taskset -c 0,1` at commit 4570e10, which moved the amplifier's code into
bigrid/tia, at commit 7833a9a, which added the passives and the seven
sub-blocks of bigrid_tia, and at commit 759af1b, which drew the margins in nm
and added the pins check and two planted faults. All drew with the laygo2 backend (probe passed).
The pytest and group times are those printed inside each run. signoff runs
its groups side by side, so they overlap. pytest runs in one process, so the
columns differ there by the machine's load and by the cells added. The
sizing, study and attempts runs were timed on the development machine at the
commits named, with two ngspice processes each.

| what | 8 cores, 2c0ab71 | 2 cores, 4570e10 | 2 cores, 7833a9a | 2 cores, 759af1b |
|---|---|---|---|---|
| .ci/run, whole | 205 s | 272 s | 296 s | 385 s |
| make test (venv, build, example, sub-blocks, pytest, geometry checks, signoff) | 202 s | 269 s | 294 s | 381 s |
| pytest (both backends draw every cell, the example and, from 7833a9a, the sub-blocks; two pattern-fault patches each rebuild a copy; the sizing and bench tests run ngspice with about 5 s of model loading a run) | 131 s, 587 passed and 1 listed miss | 150 s, 621 passed and 2 listed misses | 151 s, 698 passed and 2 listed misses | 193 s, 746 passed and 3 listed misses |
| signoff drc (62 cells at the first two commits, 75 at 7833a9a, 76 at 759af1b) | 12 s | 20 s | 26 s | 24 s |
| signoff lvs | 7 s | 31 s | 36 s | 37 s |
| signoff pex | 7 s | 31 s | 36 s | 37 s |
| signoff spec (mirror and diffpair benches, 3 corners and 30 samples) | 8 s | 32 s | 35 s | 36 s |
| signoff faults (four patched copies, six from 759af1b, each rebuilt and checked) | 26 s | 45 s | 66 s | 104 s |
| signoff lock, lef, rebuilt | 2 s or less each | 3 s or less each | 4 s or less each | 4 s or less each |
| `make sizing` (not in CI) | 58 s at commit 598100a | | | |
| `make study` (not in CI) | 119 s at commit 598100a | | | |
| `make attempts` (not in CI) | 270 s at commit 9b5659c | | | |
| `make tables` (not in CI) | 53 s, with the tables committed at 598100a | | | |

The three listed misses of pytest are strict xfails, and none fails CI. One
is the weak-inversion slope at ff in tests/test_report.py, one is an import
of bigrid.tia by a name built at run time inside a function of a sizing
module, which neither direction test in tests/test_tia_package.py finds, and
one is a block pin moved onto its resistor part's inner net, which no
geometry check fails (tests/cases/geometry_pins.toml). tests/test_pattern_faults.py
also lists the four MOS capacitors and the two filter sub-blocks that hold
them as cells that the fault upper_rows_unflipped draws otherwise without a
failing check. Their drain and source are one net, so the unflipped rows are
the same capacitor. signoff/pending gives a row for each of the last two.

# bigrid

bigrid is a Python library of layout primitives for SKY130, drawn on laygo2's
template-and-grid objects: MOS rows with end dummies, guard rings and current
mirrors so far, with common-centroid and interdigitated arrays and the
differential pair to follow. It is proved on bigrid_tia, an active
current-feedback transimpedance preamplifier for strip and pixel sensors at
1.2 V and C_IN = 5 pF ("A Transimpedance Amplifier Using a Novel Current Mode
Feedback Loop", sections 2 and 3).

## Commands

On a fresh machine, from the repository's root:

| command | what it does |
|---|---|
| `make` | the main job: sets up the venv, draws every cell with its views into build/, runs the sizing of bigrid_tia at tt, ss and ff (build/sizing/report.md), runs `signoff run signoff/prims.toml` and prints signoff/pending |
| `make test` | what CI runs: draws every cell and netlist from source, runs pytest (the sizing tests among them), runs `signoff run signoff/prims.toml` and prints signoff/pending |

Other targets, each run as needed:

| target | what it does |
|---|---|
| `make views` | copies the primitives' netlists and LEFs from build/ over the committed ones in cells/ and lef/, after a change to a generator; signoff's rebuilt group then holds the two equal |
| `make sizing` | `bigrid sizing --faults`: the sized netlist of bigrid_tia at tt, ss and ff beside the two-pole equations, device regions, the ENC device by device and the two spec faults predicted |
| `make tia` | sizes bigrid_tia again (`python3 -m bigrid.tia`): cells/bigrid_tia.toml, benches/bias.inc, xschem/bigrid_tia.sch and the netlist cells/bigrid_tia.spice that xschem writes from it |
| `make tables` | the gm/ID tables in bigrid/sizing/tables from ngspice sweeps of the kit's models |
| `make study` | the long noise study of doc/sizing.md (ENC against M1's W and L, I_D and C_IN), not run in CI |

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
  reference decks, one thread a run.
- xschem, which netlists xschem/bigrid_tia.sch with the kit's xschemrc.
- The SKY130 kit under `$PDK_ROOT` (sky130A): signoff reads it, ngspice loads
  its combined model library and xschem its device symbols.

## Layout

bigrid is written in laygo2's three layers.

| layer | module | coordinates |
|---|---|---|
| technology | `bigrid.tech.templates()`: a TemplateLibrary with a MOS unit of nf fingers and an end dummy for each device type, the p+ and n+ tap pieces, the guard ring and the li1, via and via2 stacks. `bigrid.tech.grids()`: a GridLibrary with the placement grid (10 nm by 0.42 um), the block grid `routing_23` (met2 along x on 0.42 um, met3 along y on 0.7 um) and, for each row, the grids whose columns follow the finger pitch of its L (`bigrid.tech.row_grids`) | nm, from the rules in bigrid/tech/sky130.py |
| primitives | bigrid/prims: the row, the ring and the mirror place unit templates with `Design.place` and wire them with `route` and `via`, by mn | mn only |
| templates | `bigrid.templates()`: each primitive as a laygo2 template whose `generate(name, params=...)` gives an instance with its pins and its bounding box on the placement grid | mn |

The two technology modules are bigrid/tech/units.py and bigrid/tech/tracks.py.
They are not named templates.py and grids.py, because those names would hide
the functions `bigrid.tech.templates()` and `bigrid.tech.grids()` in the
package.

A row's strips sit on columns of the finger pitch (L + 0.28 um) and its wires
on lines 0.42 um apart (the met2 pitch that leaves room for a via2 beside a
wire on the next line). Sources strap down and drains up, in met1, to met2
tracks. The gates of a row join on a poly bar above the diffusion with a pad
on each source strip, and the end dummies' gates on a bar below that reaches
the ring in li1. An end dummy is off and shorted. Its gate goes to the bulk
rail, and both of its diffusions take the outer unit's outer net, so it never
shorts that terminal to the rail. Every pin is a met2 line on the placement
grid, the ring's supply included (a strap along its lower side with vias onto
its met1), so a block routes to any pin on `routing_23`. A primitive's template
keeps a margin inside its bounding box on every side (half the n-well spacing
around PMOS, half the implant spacing around NMOS, half the hvi spacing around
thick-oxide devices), so templates placed edge to edge, as laygo2 places a
list, keep their outer layers apart. The cell written for sign-off and its LEF
have no such margin.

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
| mirror_n_1to1, mirror_n_1to4 | NMOS mirrors (nfet_01v8, 2/1 um fingers) interdigitated as DABBAD and DBBABBD, in a p+ ring; ports IN OUT VSS |
| example_mirror_and_row | the example below: mirror_n_1to4 loaded by row_pfet_01v8_w2_l1; ports IN OUT G S B VSS |

Rows are drawn for nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_lvt
(L of at least 0.35 um) and nfet_03v3_nvt (L of at least 0.5 um), three sizes
each, among them odd finger counts, six units, W of 5 um and L of 1 um.
`interdigitated` gives two devices of equal count a mirror-symmetric order
(ABBA, ABBAABBA), and a pattern whose centroid lies more than one finger pitch
off the array centre is refused.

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

## bigrid_tia at schematic level

`bigrid.tia.size(c_in, i_d, i_f, kappa, c_out)` turns the input capacitance,
the amplifier current, the feedback current of the nominal 300 kOhm and the
target kappa at 450 kOhm into every device's W, L, fingers and units, the
gate filters and the fixed bias, through the gm/ID tables and the equations of
"A Transimpedance Amplifier Using a Novel Current Mode Feedback Loop"
(sections 2 and 3). The design, its sizing run, the noise budget and the
fault predictions are written up in doc/sizing.md.

| pin | use |
|---|---|
| VDD, VSS | 1.2 V supply |
| IN | sensor input |
| FB | drain of MP_f, joined to IN by the level above and through a 0 V source in the benches |
| OUTV | voltage output, for a load of at most C_OUT = 200 fF |
| OUTI | current output, held at VSS by the benches |
| VCAS, VF, V0 | bias voltages (benches/bias.inc) |
| IB | I_B, sourced into MB1; sets R_f |
| ID | I_D reference, sunk from MD1 (I_D / 8) |

## Open items

signoff/pending lists every figure not yet met and every cell, view, bench,
check and fault of the specification not built yet, each with its reason.
`make test` prints it. The rows keyed `prims:` are judged by signoff; the rows
keyed `tia:` and `bigrid:` are the project's own.

The design review table is doc/design_review.rst.

## Measured times

Commit 08f6bf8, a clean clone with an empty HOME and a copy of the shared
folder beside it, `bash .ci/run` on the 8-core development machine and, in a
second clean clone, under `taskset -c 0,1`. Both drew with the laygo2 backend
(probe passed). The pytest and group times are those printed inside each run.
The sizing and study runs were timed at earlier commits with the same sizing
code.

| what | 8 cores | 2 cores |
|---|---|---|
| .ci/run, whole | 65 s | 70 s |
| make test (venv, build, example, pytest, signoff) | 61 s | 66 s |
| pytest (the sizing tests run ngspice about 30 times) | 29 s | 30 s |
| signoff drc, 22 cells | 5 s | 8 s |
| signoff lvs | 2 s | 9 s |
| signoff pex | 2 s | 9 s |
| signoff lock, lef, rebuilt, spec | 1 s or less each | under 1 s each |
| `bigrid sizing --faults --lin` (not in CI) | | 54 s at commit 9699f8e |
| `make study` (not in CI) | 107 s at commit ec6abac, two ngspice processes | |

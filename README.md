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

A cell's parameters live in cells/prims.toml. `bigrid build` draws each cell,
writes build/gds/CELL.gds with its sidecar build/gds/CELL.json (backend, units,
dummies, rings, wires and grids, in nm), the netlist build/spice/CELL.spice
from the generator's device list, and build/lef/CELL.lef from the GDS.

| cell | what it is |
|---|---|
| row_DEVICE_wW_lL | one device of `units` units of `fingers` fingers, one dummy unit at each end, in its ring; ports D G S B |
| ring_ptap_4x3, ring_ntap_4x3 | a p+ tap ring in the substrate and an n+ tap ring in an n-well around a 4 um by 3 um hole |
| mirror_n_1to1, mirror_n_1to4 | NMOS mirrors (nfet_01v8, 2/1 um fingers) interdigitated as DBABAD and DBBABBD, in a p+ ring; ports IN OUT VSS |

Rows are drawn for nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_lvt
(L of at least 0.35 um) and nfet_03v3_nvt (L of at least 0.5 um), two sizes
each. The gates of a row sit on a finger pitch of L + 0.28 um. Sources strap
down and drains up, in met1, to met2 tracks on a 0.4 um pitch. The gates of a
device join on a poly bar above the row, and the dummies' gates on bars below
it that reach the ring in li1.

An end dummy is off and shorted. Its gate goes to the bulk rail, and both of
its diffusions take the outer unit's outer net, so it never shorts that
terminal to the rail.

### Backends

laygo2's objects (grids, designs, rectangles, pins, texts, instances) are the
layout database, and bigrid writes the GDS with klayout.db. laygo2's own GDS
export needs gdspy, which has no wheel here, so it is not used. A probe draws
a one-rectangle cell through the whole laygo2 path and reads the GDS back; if
that fails, bigrid's own classes in bigrid/grid.py, which have the same
methods, take over. `BIGRID_BACKEND=klayout` forces them. The build log and
each sidecar name the backend, and tests/test_backends.py requires that both
backends draw the same GDS for every cell.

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

Commit 9699f8e, a clean clone with an empty HOME and a copy of the shared
folder beside it, `bash .ci/run` on the 8-core development machine and,
in a second clean clone, under `taskset -c 0,1`. The pytest and group times
are those printed inside each run. The sizing run was timed once more in the
2-core clone.

| what | 8 cores | 2 cores |
|---|---|---|
| .ci/run, whole | 66 s | 61 s |
| make test (venv, build, pytest, signoff) | 63 s | 58 s |
| pytest (the sizing tests run ngspice about 30 times) | 27 s | 25 s |
| signoff drc | 5 s | 8 s |
| signoff lvs | 1 s | 6 s |
| signoff pex | 2 s | 6 s |
| signoff lock, lef, rebuilt, spec | under 1 s each | under 1 s each |
| `bigrid sizing --faults --lin` (not in CI) | | 54 s |
| `make study` (not in CI) | 107 s at commit ec6abac, two ngspice processes | |

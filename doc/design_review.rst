Design review table
===================

This table follows each finding of the plan's design review ("Design review of
the plan", items D1 to D12, of its second round, items D13 to D18 and D20 so
far, of its third round, items D21 to D30, of its fourth round, items D31 to
D36, and of its fifth round, items D37, D39, D41 and D44 so far)
and of the second review of the plan (items R1 to R5) to the test or run that
covers it. Rows L1 to L9 come from a reading review of the template layer at
commit 6951853, which also ran a sweep of 35 generated cells through
``signoff run --only drc,lvs`` in a scratch clone. Rows L10 to L18 come from a
reading review of the array generator at commit 0808cd7, which built 66
parameter sets and ran 46 of them through ``signoff run --only drc,lvs`` and
the geometry checks in a scratch clone; after the fixes, 78 cells (the
shipped ones and the review's cases) passed ``signoff run --only drc,lvs`` in
a scratch clone of the working tree that became commit 49ba80d. Rows L19 to
L23 come from a reading review of the tap rows and the layering at commit
4502603, which ran its cases in scratch copies (row D23 gives its runs). Rows
L24 to L31 come from a reading review of the unit orientation, the breaks and
the pattern comparison at commit fae39fe, which built its cases in a scratch
copy and ran 62 of them through ``signoff run --only drc,lvs`` and
``bigrid check``. Rows L32 to L35 come from a reading review of the array
repair for bigrid_tia's devices at commit 655a6b8, which ran two random sweeps
of 150 parameter sets each (seeds 1 and 2), a sweep of widened arrays and a
targeted sweep of 288 cells through ``bigrid check`` and ``signoff run
--only drc,lvs`` in a scratch copy. Rows S1 to S8 come from a reading review of the kit's
compatibility mode, the tables at the drawn finger width, the two ENC figures
and the sizing attempts at commit 1e28169, which ran its cases in scratch
copies through the project's runner. Rows P1 to P5 come from a reading review
of the uncommitted move of the amplifier's code into bigrid/tia on top of
commit d83ea2e, which ran its cases in a scratch copy (not signoff, not the
full pytest run). After the fixes of rows D37, D39, D41 and D44, two random draws of array
parameter sets (60 and 150 rows, mirrors, arrays and series stacks of all
five devices at L from the least to 20 um, from a generator in a scratch
clone with fixed seeds 7 and 8) were built at commit 627ed05, and all 210
passed ``bigrid check`` and ``signoff run --only drc,lvs`` there. Rows M1 and M2 come from the generator mutations that a random draw of 30 at
commit aeeba57 left uncaught, and row M3 from the pins check that M2 brought
in, whose first run failed the two filter sub-blocks. Rows F1 and F2 come from drawing the filter passives on
top of commit c0219e6 (an ngspice .ac of the MOS capacitor's finger and
Magic's extraction of the resistor in ``signoff run``). Where that test is not built yet, the
row names the part of the work that will build it, and signoff/pending holds
the open item. The figures in rows D3, D10, D12 and D15 to D17 come from
``make sizing`` (``bigrid sizing --faults``) at commit 0a0576e, and those in
rows D6, D21, D22 and D28 from ``make sizing`` at commit 598100a, in the
kit's compatibility mode. All are on the sized schematic and not on an
extracted layout. The figures in rows R1 to R3 come from the decks in
benches/review at commit 3e39ad8, run with the commands that "Second review
of the bigrid_tia plan, five cases" gives beside each deck. That note's last
section gives cases 1 and 2 run again in the kit's compatibility mode at
commit 7052c5e, where both verdicts stand.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - An end dummy sharing diffusion with the outer unit, with its source and
       drain on the bulk rail, shorts the outer terminal (the tail of a pair,
       node X or OUTV in bigrid_tia).
     - high
     - A dummy's gate goes to the off rail and both of its diffusions take the
       outer unit's outer net (bigrid.prims.row, strips_of and the device
       list). The netlist holds each dummy with that wiring. A row without
       its dummies, and dummies = 0, are refused.
     - The dummies geometry check (``make check-geometry``) on every cell:
       each row of extracted transistors must begin and end with a finger
       whose gate is on the ring's net and whose source equals its drain;
       tests/test_checks.py fails a cell with its left dummy removed and one
       with its right dummy removed, and tests/test_arrays.py checks the
       dummies of a differential pair on TAIL and VSS.
       ``signoff run signoff/prims.toml``, group lvs, on every row, array,
       mirror and pair (each has one dummy unit at each end of every row). A netlist of mirror_n_1to4 with
       one dummy's gate moved to IN, and one with a dummy's drain moved to IN,
       each failed lvs against the layout (each edit was run once with
       ``signoff run signoff/prims.toml --only lvs`` and then undone).
   * - D2
     - The loop probe had no place on the extracted cell, because MP_f's drain
       is an inner net.
     - high
     - FB is a pin of bigrid_tia, joined to IN through a 0 V source in the
       benches.
     - Not built yet: the loop bench and its comparison with the step
       overshoot and the two-pole prediction (pending rows tia:bench:loop and
       tia:spec:phase_margin).
   * - D3
     - MP_0 at four times its width raises the phase margin in the two-pole
       model, so the fault as written may not fail.
     - high
     - The fault keeps its written form. A second entry with the same patch
       must fail the rise time. Neither MP_0 nor kappa is retuned to catch it.
     - ``bigrid sizing --faults`` (``make sizing``) runs the sized netlist with
       MP_0 at four times its width at tt, ss and ff and prints the phase
       margin and rise time beside the two-pole prediction. Neither row
       fails: the phase margin rises and the rise time falls, because the
       fast pole moves out while omega_c holds (tests/test_equations.py,
       test_wider_mp0_at_fixed_load). Both entries are listed misses in
       signoff/pending (tia:fault:mp0_four_times_width_pm and
       tia:fault:mp0_four_times_width_rise), and the fault entries are not
       planted yet.
   * - D4
     - Adding the I_D reference to I(VDD) counts MD1's current twice.
     - medium
     - The supply bench has one 1.2 V source for VDD and the I_B reference,
       and the I_D sink returns to VSS.
     - Not built yet: the supply bench and its comparison with the .op branch
       currents (pending row tia:bench:supply).
   * - D5
     - The datasheet, written after sign-off, cannot be held by
       ``[[rebuilt]]`` on a clean clone.
     - medium
     - ``[[rebuilt]]`` holds only the views built before sign-off. In
       signoff/prims.toml these are the netlists in cells/ and the LEFs in
       lef/.
     - ``make test`` on a clean clone (.ci/run), group rebuilt. The datasheet
       is not built yet (pending row tia:view:datasheet).
   * - D6
     - M1 at a quarter of its width may lower the ENC in weak inversion.
     - high
     - The sizing report prints the faulted ENC beside the clean one. A fault
       that the clean design does not fail is a listed miss.
     - ``bigrid sizing --faults`` runs the netlist with M1 at W/4 at tt, ss
       and ff and judges it on the larger of the two ENC figures (D28). That
       figure rises by 6 to 9 % to 561 to 571 e and stays under 600 e, so
       the fault is a listed miss (pending row
       tia:fault:input_quarter_width). On the sizes of commit 2ca23c8 it
       reached 607 e at tt. The fault entry is not planted yet.
   * - D7
     - A CI budget set on 8 cores overruns 60 minutes on 2.
     - high
     - Budget on 2 cores, runs by count, and the measured time of every
       signoff group is recorded.
     - .ci/run prints the time of ``make test``, and signoff prints each
       group's time. The figures measured for the primitive cells, on this
       machine and under ``taskset -c 0,1``, are in the README section
       "Measured times".
   * - D8
     - laygo2 imports but its GDS export needs gdspy, so the fallback never
       runs; without matplotlib the import fails silently.
     - medium
     - laygo2's objects are the database and bigrid writes GDS with
       klayout.db. A probe builds a one-rectangle cell through the whole
       laygo2 path and reads the GDS back (since D13 a routed cell drawn from a
       unit template, with a via and a pin); ``BIGRID_BACKEND=klayout`` forces
       the fallback. The build log and each sidecar name the backend.
     - tests/test_backends.py: the probe must pass (the test fails when laygo2
       cannot run), both backends' GDS of every cell XOR to nothing, and the
       XOR sees one added rectangle.
   * - D9
     - The ENC depends on whether CR-RC² acts on OUTV or on the equivalent
       charge signal.
     - high
     - The shaper acts on the charge signal (weighting 1/(1 + s tau)^3 on
       OUTV, tau = 25 ns), and the other figure is printed for information.
     - bigrid/sizing/enc.py with tests/test_enc.py: the closed forms of
       CR-RC^n against numerical integration, 4kT/R of a lone resistor and
       its parallel ENC, and a white series noise, each within 2 % of the
       closed form through ngspice (benches/enc). The sizing report prints
       both figures. The noise bench is not built yet (pending row
       tia:bench:noise).
   * - D10
     - The bias mirrors' noise, with gain N through a 1:N mirror, dominates
       the ENC.
     - high
     - Both mirrors filter their gate with an RC whose pole is below 50 kHz,
       MB runs at low g_m/I, and the sizing report gives the ENC device by
       device.
     - The sizing report's ENC table, device by device at tt, ss and ff,
       with MD1 and MB1 behind their gate filters (16 kHz), and
       tests/test_report.py, which compares the ENC of M1 and of MP_f in
       the split with closed forms from the gm/ID table and 2qI_f within
       30 %. The ENC on the extracted netlist is issue work still open
       (pending row tia:spec:enc).
   * - D11
     - Rows with samples were judged at tt only, so the binding rows never ran
       at ss and ff.
     - high
     - The locked specification has corner rows and separate mismatch rows.
     - The locked specification (group lock of every signoff run).
   * - D12
     - The output conductance of MD2 and the cascode at OUTV takes kappa's
       place, so eq. 3 to 6 are about six times off.
     - high
     - The sizing uses kappa = g_msf/(g_msf + g_ms0 + g_o) and keeps g_o small
       with a long or cascoded I_D source.
     - ``bigrid sizing`` predicts kappa, omega_d, omega_N, omega_c and xi
       from the .op of the netlist with g_o = g_ds of MD2, the cascode's
       output conductance and the filtered-gate term of D17, and compares
       them with poles fitted to the .ac at 150, 300 and 450 kOhm. At
       tt, ss and ff they agree within 12 %. g_o is ten times g_msf, so
       V_0 - V_F has little authority, as the finding says, and the loop is
       overdamped (phase margin above 80 deg). tests/test_report.py holds
       the fit and the Tian probe against known loops.
   * - R1
     - At ss the ID pin was said to have no room left for a real sink, while
       the benches' ideal sink hides the loss. At ss and 27 °C this is wrong:
       a diode-connected pfet_01v8 at 30 µA keeps V(ID) at 0.137 to 0.139 V
       against 0.150 V at tt, and an nfet_01v8 mirror sink still delivers 27
       µA of 30. The collapse does occur at the ss, −40 °C crossing (V(ID)
       25 to 27 mV, the sink 28 to 37 % short), and at every corner the sink
       runs 7 to 10 % short because its V_DS is only about 0.15 V.
     - high
     - Every bigrid_tia bench must print no figure when v(ID) is below a
       stated sink compliance, and the ss, −40 °C crossing must be run before
       the corners count as closed. The choice between pfet_01v8 and
       pfet_01v8_lvt for MD1 and MD2 belongs to the sizing study, which must
       weigh the lvt device's noise and output conductance (not simulated
       here).
     - benches/review/case1_md1_width.sp and case1_md1_headroom.sp, reported
       in "Second review of the bigrid_tia plan, five cases". Not built yet: the compliance guard in the
       benches (pending row bigrid:review:id_compliance).
   * - R2
     - With V_F fixed at its tt value, MP_f leaves saturation at the kit's
       ``fs`` corner (slow NMOS, fast PMOS; the case named it ``sf``). V_SD
       falls to 0.04 to 0.10 V for I_f of 100 to 300 nA, below V_DSsat,
       where ff costs only 30 to 55 mV. No signoff corner runs ``fs``.
     - high
     - The sf and fs corners, at the fixed bias, join the crossings that
       ``make characterise`` runs before the corners count as closed, and V_F
       is chosen with them in view.
     - benches/review/case2_mpf_headroom.sp, reported in "Second review of the bigrid_tia plan, five cases".
       Not built yet (pending row bigrid:review:cross_corners).
   * - R3
     - Phase margin and rise time are judged with nothing on OUTV. In the
       two-pole model a design at exactly 60° with 200 fF of its own falls to
       46.1° with 200 fF more, by a closed-form crossover and by an ngspice
       .ac of the same linear model (the two agree within 0.01°).
     - high
     - The pin table and the datasheet state a maximum OUTV load, size()
       takes it, and every bigrid_tia bench puts that capacitor on OUTV.
     - benches/review/case3_two_pole.py and case3_two_pole_macromodel.sp,
       reported in "Second review of the bigrid_tia plan, five cases". Not built yet (pending row
       bigrid:review:outv_load).
   * - R4
     - A centroid check that takes each unit's device from the sidecar passes
       an ABBA array whose wires make it BBAA, two pitches off centre, and LVS
       passes it too.
     - high
     - The centroid check finds each unit's device by tracing its gate,
       source and drain nets in the GDS, and fails where the sidecar
       disagrees. A test case swaps only the wires.
     - bigrid/checks/centroid.py traces every finger with klayout's
       LayoutToNetlist and matches its gate, source and drain nets with the
       unit the sidecar gives. tests/test_checks.py (case geometry_r4) swaps
       only the wires of mirror_n_1to1 so that ABBA is wired BBAA, and the
       check reports both units as miswired and A and B 2.56 um off centre.
   * - R5
     - A guard ring whose licons reach no supply passes a ring check that
       reads only tap diffusion, and LVS joins it through the substrate.
     - high
     - The ring check traces li1, metal and vias alone from every ring contact
       to the ring's named supply pin, never through diffusion, well or
       substrate. A test case deletes one via.
     - bigrid/checks/ring.py traces li1, mcon, metal and vias only (tap,
       diffusion and wells join nothing) from every licon on the tap to the
       label of the ring's net. Each ring's strap has two vias, so
       tests/test_checks.py deletes both vias that join a ring cell's met1 to
       its met2 strap, which fails, and then only one, which passes because
       the other still joins them. tests/test_ring.py, which stands in for
       lvs on the ring cells, requires closed tap, li1 and met1 frames.
   * - D15
     - MD2's channel noise reaches OUTV as M1's drain noise does, so near
       threshold it adds some three quarters of M1's thermal noise power.
     - high
     - The budget names MD2 and the MB2 stack. MB2 runs as two series
       nfet_01v8 of 0.5/20 um at low g_m/I_D (6.9 1/V), and MD2 at 14.2 1/V.
     - The sizing report's ENC table: at tt M1 316 e, MP_f 264 e, MD2 219 e
       and the MB2 stack 208 e of 512 e. The ENC on the extracted netlist
       is not built yet (pending row tia:spec:enc).
   * - D16
     - The least phase margin sits at 450 kOhm, not 150 kOhm.
     - high
     - size() sets V_0 - V_F for its kappa at 450 kOhm, and the sizing report
       prints the two-pole prediction and the Tian probe's phase margin at
       150, 300 and 450 kOhm at each corner.
     - ``bigrid sizing``. With g_o ten times g_msf the loop is overdamped
       and the least margin moves to 150 kOhm (80.2 deg at ff); the three
       points lie within 4 deg of each other at each corner. The loop bench
       is not built yet (pending row tia:bench:loop).
   * - D17
     - Above its filter pole MD2's gate follows OUTV through C_gd/(C_gd + C_f),
       a load at OUTV that the .op g_ds leaves out.
     - high
     - The term g_m C_gd/(C_gd + C_f) joins g_o in kappa and omega_N
       (bigrid.sizing.equations.filtered_mirror_g, about 2.9 uS with
       C_f = 10.1 pF).
     - ``bigrid sizing``: the prediction against the poles fitted to the .ac
       at 150 and 450 kOhm agrees within 12 % at tt, ss and ff;
       tests/test_equations.py checks the term against a worked value
       (2 mS, 35 fF and 10 pF give 6.98 uS). The
       comparison on the extracted netlist is not built yet (issue work of
       the top level).
   * - D13
     - Every shape of a row, ring and mirror was computed in nm inside the
       primitive, and no laygo2 template, routing grid, ``route()`` or
       ``via()`` was used, so a user's laygo2 script could not place a bigrid
       mirror and route to its pins.
     - high
     - Three layers. bigrid.tech.units holds the unit templates (a MOS unit
       of nf fingers for each device type, tap pieces, the ring, the li1,
       via and via2 stacks) and bigrid.tech.tracks the grids (placement,
       li1, met1/met2 on the finger pitch of each L, met2/met3 for blocks),
       all in nm from the rules. The row, ring and mirror place those
       templates with ``Design.place`` and wire them with ``route`` and
       ``via`` by mn; ``bigrid.templates()`` gives each primitive as a
       template. ``grep -n "[0-9]\{3,\}" bigrid/prims/*.py`` finds nothing.
     - examples/mirror_and_row.py, a laygo2 script that places a mirror and
       a row and routes OUT to D on a met3 track; its cell
       example_mirror_and_row passes drc, lvs (against the hand-written
       netlist cells/example_mirror_and_row.spice), pex and lef in
       ``signoff run signoff/prims.toml`` (``bash .ci/run`` on a clean clone
       at commit 85208b5). tests/test_grid_api.py checks a
       route and a via placed by mn against hand-computed nm in both
       backends, a primitive's bounding box and pins on the placement grid,
       a template of a broken size, and off-grid or wrong-layer calls.
   * - D14
     - A ring around a 0.5 um by 0.5 um hole was drawn and failed drc
       (psdm.1 and nsdm.1).
     - medium
     - The ring template refuses a hole under 0.63 um on either side, with an
       error naming that least hole: the implant grows 125 nm into the hole
       from each side and must leave its 380 nm spacing. In a clone at commit
       c7c93ac, ``signoff run signoff/ringprobe.toml --only drc`` on rings of
       both polarities failed at 0.62 and 0.625 um (psdm.1 or nsdm.1 in the
       kit's KLayout deck, one marker for each short side) and passed at
       0.63, 0.635, 0.64 and 0.7 um and at 0.63 by 3 um either way; Magic
       found no error in any of them.
     - tests/test_prims.py: 0.625 um and 0.2 um are refused with the message,
       0.63 um draws. The cells ring_ptap_least and ring_ntap_least (0.63 um
       holes) are in signoff/prims.toml and pass drc.
   * - D18
     - With BABA the centroid of each device of a 1:1 mirror sits one finger
       pitch off the array centre at nf = 2 and two at nf = 4, so the
       centroid check would fail a correctly drawn mirror.
     - high
     - ``interdigitated`` expands equal counts to a mirror-symmetric order
       (ABBA, ABBAABBA; an odd count puts AB in the middle), and a pattern
       whose clean centroid lies more than one finger pitch off in x, or any
       row off in y, is refused with an error naming the device and the
       offset. mirror_n_1to1 is now DABBAD.
     - tests/test_prims.py: BABA with nf = 4 is refused and passes at nf = 2
       (one pitch), the offsets come out mirrored for ABAB and BABA, a
       mirror asked for BABA at nf = 4 is refused, and the gates of the
       drawn mirror_n_1to1, read from its sidecar, have area-weighted
       centroids within one pitch of the array centre. The centroid check
       (``make check-geometry``) passes every shipped array, mirror and pair
       on the GDS, and tests/test_checks.py fails a centroid one pitch plus
       5 nm off in x and in y and passes one exactly a pitch off.
   * - D20
     - With ``BIGRID_BACKEND=klayout`` bigrid's templates were fallback
       objects, and a laygo2 Design or ``pg.mn.bottom_right()`` misread or
       lacked them (laygo2's ``Design.append`` files a foreign object under
       elements only, so it vanished from the GDS).
     - medium
     - ``bigrid.templates(design)``, ``bigrid.tech.templates(design)`` and
       ``bigrid.tech.grids(design)`` build on the backend of the design they
       are given. The GDS writer refuses an object of the other backend with
       an error that names ``bigrid.templates(design)``, and the fallback's
       ``Design.append`` refuses one too.
     - tests/test_grid_api.py: under each backend a placed row's
       ``pg.mn.bottom_right`` is right and its class is that backend's, and
       a fallback via in a laygo2 design is refused when drawn.
       tests/test_backends.py XORs the GDS of every cell and of the example,
       each run under its own backend, and finds no difference;
       tests/test_fallback.py compares the fallback with laygo2 call by call.
   * - L1
     - nfet_01v8 rows at W = 0.36 and 0.415 um were drawn and failed Magic's
       diff/tap.2 (transistor width under 0.42 um); lvs passed them.
     - high
     - The least W of nfet_01v8 is 0.42 um, as for the other devices.
     - tests/test_prims.py draws every device at its least W and refuses 5 nm
       less. In a scratch copy at commit 3aab7d1 a row of nfet_01v8 at
       0.42/0.155 um passed ``signoff run --only drc,lvs``.
   * - L2
     - An L of an odd multiple of 5 nm (0.155 um) put the gate bar's licons
       2.5 nm off the manufacturing grid (x.1b).
     - high
     - The licon is centred on the gate and rounded down to the 5 nm grid.
     - tests/test_prims.py, every shape of a 0.155 um unit on the 5 nm grid.
       In a scratch copy at commit 3aab7d1, rows of nfet_01v8 at L = 0.155 um
       (three fingers) and pfet_01v8 at L = 0.165 um passed ``signoff run
       --only drc,lvs``.
   * - L3
     - On 0.4 um met2 lines a via2's met2 pad (0.28 um) came 0.13 um from a
       wire on the next line (m2.2).
     - medium
     - Every track line is 0.42 um apart. In a scratch copy at commit 3aab7d1
       a via2 between two wires on the neighbouring lines of routing_23
       passed m2.2 and met2.2 (``signoff run --only drc``; the case's lone
       via pad failed met3.6, which a wire on met3 removes).
     - No CI case places a via2 beside a neighbour yet; the block routing of
       bigrid_tia will.
   * - L4
     - Two PMOS row templates placed edge to edge failed nwell.2a, nsdm.1 and
       hvi.5, because the bounding box held no keep-out.
     - medium
     - Each primitive template keeps half the outer layer's spacing (n-well,
       implant or hvi) inside its bounding box. In a scratch copy at commit
       3aab7d1, two rows of eight templates placed as laygo2 lists (PMOS
       beside PMOS, NMOS beside NMOS, thick oxide beside thin, ring beside
       row, and the second row on the first) passed ``signoff run --only
       drc``.
     - Not in CI: no listed cell abuts templates yet.
   * - L5
     - The sidecar test accepted a wire if any shape of its layer crossed its
       track, so 79 of 93 wires of mirror_n_1to4 moved by one or three tracks
       still passed.
     - high
     - The test draws each wire's box from its track, span, width and
       extension and requires the box inside its layer.
     - tests/test_sidecar.py. Moving every track of mirror_n_1to4 one line
       fails 19 of 31 wires in the test's own box check (a one-off script
       over the build of commit 3aab7d1). The grid check also traces the net
       under each recorded wire, and fails two recorded nets on one traced
       net: tests/test_sidecar.py moves the OUT track onto the IN track,
       which has the same extent, and the grid check reports it.
   * - L6
     - ``interdigitated`` gave BBABBBAB for 2:6, refused at four fingers,
       while BABBBBAB is centred.
     - medium
     - Two devices are spread mirror-symmetrically; with two odd counts A and
       B take the middle places, which leaves the least offset possible.
     - tests/test_prims.py for 2:6, 6:2, 3:5 and 3:3.
   * - L7
     - A 1:1 mirror of three fingers and a tap piece without its length gave
       unclear errors (``common_centroid``, refused for mirrors then, is a
       mirror pattern now).
     - medium
     - Each now names the cause.
     - tests/test_prims.py.
   * - L8
     - W = 0.4203 um was drawn as 0.42 um, and a fractional nm was cut.
     - low
     - A size that is not a whole number of nm is refused.
     - tests/test_prims.py.
   * - L9
     - Stale text in docstrings, and the API notes' statement that a corner
       off the pitch rounds down: laygo2 0.6.9 rounds the lower-left corner up
       and the upper-right down.
     - low
     - Docstrings corrected. The fallback copies laygo2's rounding, which
       tests/test_fallback.py compares call by call.
     - tests/test_fallback.py.
   * - L10
     - Two-row mirrors and pairs at L = 0.15 to 0.17 um failed m2.2 and
       met2.2 on the ring's upper line, where the top row's source straps
       ended in via pads one finger pitch apart with no met2 wire under them.
     - high
     - The top row's source straps land on a met2 strap along the ring's
       upper side, as on the lower side.
     - mirror_n_1to8_cc and diffpair_nfet_01v8_w1_l0p15 (L = 0.15 um) in
       signoff/prims.toml pass drc, lvs, pex and lef;
       tests/test_arrays.py requires the strap under the top row's vias.
   * - L11
     - DAAAAAAD/DBCEECBD/DAAAAAAD put B, C and E 0.63 um below the centre
       (limit 0.43 um) while the pattern check passed it, because each gap
       between rows took only its own rows' tracks.
     - medium
     - Every gap between two rows takes the lines of the widest, so rows sit
       one pitch apart.
     - tests/test_arrays.py builds that array and requires equal row
       spacing; the review's cell passes the centroid check after the fix.
   * - L12
     - DABD/ABBA/DBAD was accepted with no dummies in its middle row.
     - medium
     - With dummies in any row, every row needs the asked number at each end.
     - tests/test_arrays.py refuses that pattern.
   * - L13
     - dummies = 0 drew arrays and pairs whose rows end in active fingers.
     - medium
     - Rows, mirrors, arrays and pairs refuse fewer than one dummy an end.
     - tests/test_prims.py, mirror with dummies = 0.
   * - L14
     - A narrow pair was refused with "use more or wider units", and W does
       not widen the array.
     - low
     - The error gives the met3 lines needed and held, and names fingers,
       units and L as what widens it.
     - tests/test_arrays.py.
   * - L15
     - Errors from the array generator named neither the cell nor the cause
       for three separate gates in common_centroid or an interdigitated pair.
     - low
     - Every error of a cell build starts with the cell's name;
       common_centroid with three separate gates and an interdigitated pair
       are refused with a written pattern to use.
     - tests/test_arrays.py (three gate nets in a row).
   * - L16
     - Mirrors and pairs of odd finger counts were refused even as AABB,
       which the array draws.
     - low
     - The up-front odd-finger refusals are gone; the diffusion-sharing
       error says that odd counts meet only in pairs.
     - tests/test_prims.py (a 2:2 mirror of three fingers is refused with
       that cause); the review's AABB cells passed drc and lvs.
   * - L17
     - ``pattern = 5`` was refused as an empty pattern.
     - low
     - A pattern that is not a string is refused as such.
     - tests/test_prims.py.
   * - L18
     - The bulk strap's end vias were drawn twice where a source strap
       already ended on the ring line (a note of the checks' writer).
     - low
     - The strap takes a via only where no strap lands.
     - The GDS of every cell is unchanged (XOR of the builds before and
       after, a one-off script); the sidecars list each via once.
   * - D21
     - signoff runs every deck in the kit's compatibility mode ("hs a"), and the
       project's own runs (sizing, tables, study, review decks) run without it,
       so a device of nf fingers is binned on its total W. A 4-finger
       pfet_01v8_lvt of 1 um fingers reads V_T = 0.079 V instead of 0.283 V,
       and a second simulation with the mode gives 84.1 deg and 5.77 ns where
       the sizing report gives 81.0 deg and 6.28 ns.
     - high
     - The runner (bigrid.sizing.ngspice) writes the kit's settings into a
       .spiceinit in every run folder and fails a run whose log lacks
       "Compatibility modes selected: hs a". The gm/ID tables are swept at
       each device's drawn finger width. bigrid_tia is sized again (doc/sizing.md,
       What moved). The project's runner on the netlist of commit 2ca23c8
       gives 84.2 deg and 5.79 ns, against 84.1 deg and 5.77 ns from the
       second simulation.
     - tests/test_ngspice.py (a 4-finger pfet_01v8_lvt against its unit:
       equal V_T, current ratio 4 within 0.1 %; a log without the mode line
       refused; a run without the kit's .spiceinit refused),
       tests/test_gmid.py (a table point against a direct .op at its finger
       width), and ``make sizing`` at 598100a, where no run folder holds
       "No compatibility mode".
   * - D22
     - The ENC of the chain (noise and the 1 e pulse both through Z_T and the
       shaper) is 514 e at tt, the OUTV noise referred to IN and shaped as an
       ideal preamplifier's is 557 e; M1 at W/4 gives 546 e and 607 e.
     - medium
     - The ENC script, the sizing report and the noise study print both
       figures at each corner, for the clean design and M1 at W/4, and D28
       chooses the one the row is judged on. On the netlist of commit
       2ca23c8 the project's runner gives 514 and 558 e, and 546 and 607 e
       with M1 at W/4, against 514 and 557 e and 546 and 607 e from the
       second simulation. The resized design gives 495 and 525 e at tt.
     - tests/test_enc.py (flat Z_T gives one figure within 1 %, a white input
       current gives the closed-form parallel ENC on any Z_T), and the
       comparison in doc/sizing.md, Second methods.
   * - D23
     - A four-row pair of nfet_03v3_nvt (W 6.95 um, L 2.82 um) and one of
       pfet_01v8_lvt (W 6.59 um, L 3.265 um) passed every geometry check and
       lvs and failed Magic's LU.2 and LU.3, because the ring was the only tap
       and their diffusion lay about 20 um from it.
     - high
     - bigrid.tech.units.tap_distances gives each row's farthest diffusion
       from the nearest tap contact, square as Magic grows it, against the
       reach of 15 um (rule latchup_reach in bigrid.tech.sky130). The array
       adds the fewest tap rows, placed symmetrically about the centre, that
       bring every row within it. The two pairs now lie 9.955 and 9.595 um
       from a tap, and 20.875 and 20.095 um in a scratch copy at commit
       4502603 whose generator draws no tap row. Where the fewest tap rows
       would move a device's centroid in y, the array takes the next choice,
       and a tap row in every gap spaces the rows evenly again. A row past the
       reach with a tap row in every gap is refused, because tap strips along
       a row are not drawn (pending row bigrid:prims:tap_strips).
     - tests/test_taps.py with tests/cases/latchup_reach.toml: an array 15.000
       um from a tap gets no tap row and one 5 nm of W past it gets one, a
       common-centroid pair keeps every centroid on the centre with and without
       it, an uneven pattern takes a tap row in every gap and stays centred,
       the ring template refuses a tap row on or beyond its sides or one that
       leaves a band under the least hole, the ring's record moves with the
       ring, a single row at
       14.7 um draws and one at 15.12 um is refused, the tap choices are
       symmetric and fewest first, and the distance takes the smaller of the
       farthest in x and in y in both orders. The two pairs,
       array_4row_pfet_01v8_lvt_w5_l4 (one tap row) and
       array_2row_pfet_01v8_w5_l0p5 (no tap row needed) pass drc, lvs, pex
       and lef in ``signoff run signoff/prims.toml`` (``bash .ci/run`` on a
       clean clone at commit 1b11bc3, whose GDS the later commits leave
       unchanged). A reading review at commit 4502603 ran, in scratch
       copies, ``signoff run --only drc`` on that array for all five device
       types: Magic's LU.2 and LU.3 pass it at W = 4.435 um (15.000 um) and
       fail it at 4.44 um (15.005 um) with the tap rows taken out, and in x a
       span of 15.000 um passes and the next drawable step, 15.075 um, fails.
       Its own script, which finds the least square growth of the tap
       contacts that covers all diffusion, gave the sidecar's farthest
       distance on all 63 cells it built. A sweep of 49 random arrays,
       mirrors and pairs past the reach (all five device types, 2 to 6 rows)
       got their tap rows and passed ``make check-geometry``, drc, lvs and lef.
   * - D24
     - 10 of the 40 sweep cells were refused because a unit of odd nf ends on
       its drain, so A next to B cannot share diffusion at nf = 1 or 3.
     - medium
     - Each unit starts on its source or its drain so that it shares a strip
       with its neighbours (D27), and a row breaks its diffusion only where no
       orientation shares.
     - mirror_n_1to1_nf1, mirror_p_1to1_cc_nf3, array_cc_nfet_01v8_w1_l0p5_nf1,
       array_cc_pfet_01v8_w1_l0p5_nf3, diffpair_nfet_01v8_w1_l0p5_nf1 and
       diffpair_pfet_01v8_lvt_w1_l0p5_nf3 in signoff/prims.toml pass drc, lvs,
       pex, lef and ``make check-geometry``, none with a break.
       tests/test_prims.py (test_odd_fingers_in_a_shared_row) and
       tests/test_arrays.py (a pair at nf = 1) build the shared rows.
   * - D25
     - A4 B4 C4 interdigitated expands to CABCAB... and is refused at nf = 1 to
       4, and A2 B2 C4 leaves A exactly one pitch off centre.
     - low
     - Three devices of even counts take a mirrored order: ABCCBA and its
       repeats for equal counts, the half spread and mirrored otherwise
       (CBACCABC for A2 B2 C4, which array_id_pfet_01v8_lvt_w1_l0p35 now
       draws with every centroid on the centre).
     - tests/test_orientation.py: the orders of A2 B2 C2, A4 B4 C4 and A2 B2 C4
       have zero offset, and A4 B4 C4 with a common gate draws at nf = 1 to 4
       and passes the four geometry checks.
       array_id_a4b4c4_nfet_01v8_w1_l0p5_nf1 (four breaks) passes drc, lvs,
       pex and lef.
   * - D26
     - Rows stacked in reverse order, and upper rows left unflipped, passed
       every geometry check, drc and lvs while the sidecar still recorded the
       pattern.
     - medium
     - The centroid check reads the traced units top row first and left to
       right (each unit's device from its traced nets) against the sidecar's
       pattern without its dummies, and requires the met1 on every drain
       strip to run up in the lower half of the rows and down in the upper
       half.
     - tests/test_pattern_faults.py applies tests/faults/rows_stacked_reversed.patch
       and tests/faults/upper_rows_unflipped.patch to a copy and builds every
       array, mirror and pair. mirror_n_1to1_cc fails the centroid check under
       both. Under the first, 16 cells are drawn otherwise and all 16 fail, and
       15 are drawn alike (one row, or rows alike). Under the second, 19 are
       drawn otherwise and all 19 fail, 11 are drawn alike, and
       diffpair_nfet_01v8_w1_l0p5_nf1 is refused (7 nets span rows). The cases
       pattern_* in tests/cases/geometry_centroid.toml fail two rows swapped,
       one unit moved, an upper row unflipped, a lower row flipped and a
       missing pattern.
   * - D27
     - Starting every unit on its source puts a break left of DABBAD's centre,
       makes DABD at nf = 1 1.5 pitches off, and a break is one or two finger
       pitches wide, not one spacing.
     - high
     - Each unit's orientation is chosen: a row that reads the same both ways
       with an even count is built from its left half and mirrored, any other
       row is searched, and the array takes the fewest breaks that keep every
       centroid within one pitch. A break is one pitch at L of 0.24 um or more
       and two below, ends on a one-finger dummy each side, and the centroid
       prediction places the units with the breaks.
     - tests/test_orientation.py: DABBAD, DABD/DBAD and DABABBAD at nf = 1 and
       3 pass the four geometry checks, DABBAD with no break and DABABBAD with
       one. DABD at nf = 1 is half a pitch off. DABABBAD at nf = 3 sits exactly
       one pitch off with one break at L = 0.5 um, and at 0.15 um takes a
       second break (one leaves 1.17 pitches), DABD at nf = 3 is refused (1.5
       pitches, tests/test_prims.py), the break width is 2 pitches at L =
       0.235 um and 1 at 0.24 um, and DBBBAAAABBD at nf = 3 takes three
       breaks to stay within a pitch. (Until the break dummies could tie
       their gates to their own strips, D31, ABAABBA took three breaks over
       one, and DABABBAD at 0.15 um was refused.)
   * - D28
     - With poles at 5 and 27 MHz the chain's 1 e response peaks at 86 ns, not
       50 ns, and a slower amplifier passes the row on the chain with no
       change in its noise.
     - high
     - The ENC script prints both figures and enc_e as the larger
       (bigrid.sizing.enc, Enc.enc_e), and the sizing report, the noise
       study, the sizing's aim of 540 e and the D6 fault analysis take the
       larger. The noise bench is not written yet (pending row
       tia:bench:noise), and it must print both under enc_e.
     - tests/test_enc.py (a pole at the shaper's corner puts the chain 15 %
       below the input-referred figure on series noise and 10 % above it on
       parallel noise; the larger is taken in both orders), and
       tests/test_report.py (the W/4 fault judged on the larger in both
       orders).
   * - D29
     - A tap row joined to the ring makes the tap one polygon with two holes,
       which the ring check failed, and a row standing clear keeps one hole
       but its contacts were never traced, so a cut met1 tie passed.
     - medium
     - The tap row joins both sides of the ring, and the sidecar records one
       hole a band. The ring check requires one tap with exactly those holes,
       judges the contact gaps along all four sides of every hole, and traces
       every licon on a tap inside the ring, tap rows and clear taps alike, to
       the ring's label through li1 and metal.
     - tests/cases/geometry_ring.toml on diffpair_nfet_03v3_nvt_w6p95_l2p82:
       the tap row's li1 and met1 cut at both ends fails (its contacts reach
       no VSS pin), cut at one end passes, the tap row deleted fails (1 hole,
       the sidecar gives 2), and contacts 2 um apart along the tap row pass
       while 2.005 um fails on both holes beside it. ``make check-geometry``
       passes every shipped cell, and tests/faults/ring_segment_deleted.patch
       fails the four new cells too.
   * - D30
     - A1 B1 C1 is at least 1.5 pitches off at any nf, A3 B3 C3 has no
       mirror-symmetric order, and three separate gates do not fit a row.
     - low
     - A mirrored order for even counts, a searched centred order for two or
       three odd counts (ABCCABBCA for A3 B3 C3, a relabelling of the plan's
       CABBCAABC), and clear errors for A1 B1 C1 and three gate nets.
     - tests/test_orientation.py: A3 B3 C3 given in either letter order gives
       ABCCABBCA with zero offset, A2 B2 C2 and A3 B3 C3 with a common gate
       draw at nf = 1 to 3 and pass the four geometry checks, A1 B1 C1 and
       three gate nets in a row are refused.
       array_id_a3b3c3_pfet_01v8_lvt_w1_l0p35_nf3 (three breaks) passes drc,
       lvs, pex and lef.
   * - D31
     - A lone reference unit at odd fingers is refused: MD1 with MD2 as A1 B16
       at nf = 3 and MP_f with MP_0 as A1 B4 at nf = 1 are 1.5 pitches off
       with one break, and mirrors 1:2 to 1:8 at nf = 1 and 3 fail the same
       way. The centred layout with a break each side needs a dummy beside
       the lone unit's source and, with separate gates, one beside a B
       unit's drain, and neither dummy could take its pads, since their
       strips cross their bars.
     - high
     - A dummy beside a break whose strips cross its bar takes a contact
       under each strip, so its gate, source and drain are one net and it is
       off at V_GS = 0. With the source on the bulk alone (the review's fix)
       the dummy beside B's drain stays unpadded and A1 B4 stays refused, so
       the tie is not limited to the bulk. The choice over the rows keeps
       gates on the bulk where the centroids allow, and the dummies check
       accepts a break dummy on its own shorted net. The pad refusal is
       gone, since no break dummy is left without a way to its gate.
     - tests/test_tia_arrays.py: every new cell's centroids within one pitch,
       the lone unit of the A1 B4, A1 B16 and 1:2 and 1:4 mirror cells within
       a quarter pitch with a break each side, the dummy beside B's drain on
       DB, ABAB at nf = 1 drawing with a break beside B's drain, A1 B1 at
       nf = 3 refused. tests/cases/geometry_dummies.toml, untied_break_dummy
       (contacts deleted, the check fails). ``signoff run signoff/prims.toml``
       passes drc, lvs, pex and lef on array_id_a1b4_pfet_01v8_lvt_w1_l0p35_nf1_bulk_s,
       array_id_a1b16_pfet_01v8_w5_l0p5_nf3_bulk_s, mirror_n_1to2_nf1 and
       mirror_n_1to4_nf3.
   * - D32
     - A pair of six at odd fingers gets ABABBA as its first row, which breaks
       beside B's drain, and a pair of 2 at nf = 1 and L of 0.6 um or less, or
       a 2 x 2 common centroid with separate gates at L = 0.15 um, is refused
       for want of met3 lines between the strip columns.
     - medium
     - Equal odd counts take neighbour pairs (ABBAAB) in ``interdigitated``
       and so in each row of ``common_centroid``. A narrow array adds the
       fewest columns a side that give each net spanning rows its met3 line,
       and records them in the sidecar's ``met3`` entry.
     - tests/test_tia_arrays.py: the pair of six draws with no break, one net
       more than the columns held widens by one column a side and passes the
       four geometry checks (ring closed, met3 on its grid), as many nets as
       lines adds none, the two narrow cells are widened symmetrically.
       tests/test_prims.py gives ABBAAB and ABBAABBAAB. The three cells pass
       drc, lvs, pex and lef in ``signoff run signoff/prims.toml``.
   * - D33
     - MD1 with MD2, and MB1 with MB2, drawn as mirrors join gates that the
       schematic keeps apart behind RFD and RFB, and MB1 and MB2 are each two
       devices in series.
     - high
     - MD1 and MD2 are the A1 B16 array with separate gates and the source on
       the bulk. An array's devices may take their own nets, so MB1A on MB1B
       and MB2A on MB2B are series stacks sharing their middle strip. The
       sub-blocks of bigrid_tia (bigrid/tia/blocks.py) draw them that way from
       cells/bigrid_tia.toml, and each sub-block's devices are compared by
       instance name with cells/bigrid_tia.spice (model, W a finger, L,
       fingers, nets) before the top level exists. The top level's lvs comes
       with it (signoff/pending, tia:cell:bigrid_tia).
     - tests/test_tia_arrays.py: the stack's netlist puts NB1 on A's source and
       B's drain and on no other terminal, a middle net on a third terminal
       is refused, garbled nets are refused, a stack with two
       gates at nf = 1 is refused and at nf = 2 draws.
       array_stack_nfet_01v8_w0p5_l20_ib and _gb pass drc, lvs, pex and lef.
       tests/test_tia_blocks.py: the comparison passes all seven sub-blocks,
       fresh and committed, and fails the I_D source drawn as a 1:16 mirror
       (MD2's gate on ID), the sink with NB1 on VSS, a lost finger, a wrong
       L and W, a missing, foreign or other-model device, a filter resistor
       short of a segment or on another body, and a garbled or missing
       netlist. The seven sub-blocks pass drc, lvs, pex and lef in
       ``signoff run signoff/prims.toml``.
   * - D34
     - The MP_f and MP_0 array has no key for a bulk on its source.
     - high
     - The array's ``bulk`` key names the net of the ring, the tap rows and
       the end dummies' gates, and ``bulk = "S"`` puts it on the common
       source with no B port.
     - tests/test_tia_arrays.py, a case each way: with ``bulk = "S"`` the ports
       are DA DB GA GB S and the ring, bulks and end dummies are on S;
       without it the B port stays, the array still draws centred and the
       dummy beside A's source has its gate on S. A garbled bulk is refused.
   * - D35
     - A package bigrid/tia whose module is size.py, imported as ``from .size
       import size``, makes ``bigrid.tia.size`` the function and hides the
       module whose globals size() reads: the attempts that set
       ``tia.RATIO = 8`` patch nothing, and 180 uA at 1:8 is no longer
       refused.
     - medium
     - The module is bigrid/tia/sizer.py, and the package's ``__init__`` binds
       no names. report.py, study.py and attempts.py moved from bigrid/sizing
       into bigrid/tia, and the attempts set their choices on
       bigrid.tia.sizer. The corner and the resistor width, once bound as
       default arguments at import, are now read at each call too. No module
       under bigrid/sizing imports bigrid.tia.
     - tests/test_tia_package.py: test_a_ratio_set_as_the_attempts_set_it_reaches_size
       (1:8 gives MD2 eight times MD1's units, 1:16 sixteen),
       test_180_ua_at_1_to_8_is_refused_through_the_attempts,
       test_the_corner_and_resistor_width_are_read_at_each_call,
       test_the_package_binds_no_name_of_the_sizer,
       test_no_sizing_module_imports_the_amplifier with its failing cases (a
       copy of equations.py with one of five imports of bigrid.tia added,
       absolute and relative) and a folder without the sizing modules, which
       fails, and test_importing_the_sizing_modules_loads_nothing_of_the_amplifier,
       which also catches an ``importlib`` import that the source reading
       misses (test_an_import_the_source_reading_misses_is_loaded).
   * - D36
     - size() re-derives M1's fingers and re-biases V_0 - V_F, so a spec fault
       that goes through it is hidden, and a patch of the layout alone breaks
       lvs.
     - high
     - ``python3 -m bigrid.tia --views-only`` (``make tia-views``) writes the
       schematic and its netlist from cells/bigrid_tia.toml as it stands,
       without calling size() and without writing benches/bias.inc. It
       refuses a sizes file whose devices carry other keys, nets, types or
       signs, or a resistor below 0.5 um. The faults' build that redraws the
       layout from that file is still open with the three tia:fault rows of
       signoff/pending.
     - tests/test_tia_package.py: test_views_only_keeps_the_edited_finger_width_and_the_bias
       (a copy of the sizes file with M1's finger width a quarter gives a
       netlist whose M1 has that finger width and the same 42 fingers, with
       size() replaced by a function that fails, and bias.inc byte-equal and
       unwritten), test_views_only_refuses_a_missing_or_garbled_sizes_file
       (three cases, no view written), test_a_garbled_value_in_the_sizes_file_is_refused
       (eight cases, among them a resistor at 0.495 um, with 0.5 um passing),
       test_a_folder_given_as_the_sizes_file_is_refused,
       test_views_only_takes_no_sizing_input and
       test_sizing_writes_every_file_where_it_is_told.
   * - D37
     - Every array counted the ring's tap line, the gap from the ring to the
       first S/D strip and the template's edge in whole finger pitches, so
       array_stack_nfet_01v8_w0p5_l20_ib (pitch 20.28 um) was 162.24 um wide
       for 81 um of units, with 20 um of empty template each side of the ring
       and 20 um between the ring and each end dummy.
     - high
     - Only the S/D strips take the row's finger grid, which carries an x
       offset (units.row_origin) so that the first strip sits at the rules'
       reach from the ring's tap centre line (units.strip_reach, rounded up
       to 10 nm). The ring is drawn with its span in 10 nm steps and placed
       on the block placement grid, and the template's edge is the ring's
       own reach. The stack is now 83.30 um wide and tia_ib_sink 83.68 um,
       and no cell grew (doc/layout.md, Widths).
     - tests/test_margins.py: test_margins_do_not_grow_with_length (one-row
       arrays at L = 0.15, 0.5, 4 and 20 um, an array with a tap row and a
       series stack of nfet_01v8, and pfet_01v8 at 0.15 and 4 um, keep the
       edge-to-ring and ring-to-diffusion distances within 10 nm on both
       sides), test_width_is_the_units_plus_two_margins_by_hand (the L = 20 um
       array's width against the rules' margin by hand, failing at half and
       at twice it) and test_long_stack_fits_the_width_limit.
       ``signoff run signoff/prims.toml`` (drc, lvs, pex, lef) on every cell.
   * - D39
     - With the margins in nm, the ring's tap line is no column of the offset
       grid, and an li1 route from the ring's column to an end dummy's gate
       bar ends short of the ring's li1 (80 nm at L = 0.15 um), so the
       dummy's gate floats.
     - high
     - The technology layer draws the tie as a template (``tie_li1``, li1 of
       a signed length in nm from the ring's tap centre line to the dummy's
       outer strip), placed on the block placement grid at the gate bar's
       track line. units.tap_distances takes nm.
     - tests/test_margins.py: test_every_case_passes_the_geometry_checks (the
       dummies check at each length) and
       test_an_untied_end_dummy_fails_the_dummies_check (both ties deleted
       from the L = 0.15 um copy). tests/test_taps.py checks tap_distances in
       nm. ``signoff run signoff/prims.toml`` (drc and lvs) on every cell.
   * - D41
     - Row grids named by pitch alone (placement_p1280) are shared by two
       devices of one pitch, though the offset follows the device, and a
       grid check that took the offset from the sidecar would pass a PMOS
       cell drawn on the NMOS offset.
     - medium
     - tracks.row_grids computes the offset from the device and L and puts
       it in the grids' elements and names (placement_p1280_o1090 for
       nfet_01v8 and placement_p1280_o1150 for pfet_01v8 at L = 1 um). The
       grid check builds each row grid from the sidecar's device and L and
       compares the recorded pitch and offset with it.
     - tests/cases/geometry_grid.toml, run by tests/test_checks.py: an origin
       and a wire 5 nm off the offset grid, an offset recorded 5 nm off, a
       PMOS cell whose grids carry the NMOS offset, and a missing and a
       garbled offset all fail the grid check. tests/test_grid_api.py checks
       the offset of nfet_01v8 at L = 0.15 um (230 nm) by hand.
   * - D44
     - res_xhigh_po_0p35 of one square a segment (5 squares in 5 segments)
       fails Magic's "uhrpoly resistor width < 0.35um (P+ poly.1a)", because
       Magic sets the body 0.08 um in from each end of poly.res.
     - medium
     - A segment holds at least two squares (units.RES_SEGMENT_MIN). split(),
       resistor(), squares_for() and the segment template refuse fewer, and
       squares_for() starts its search at two squares a segment.
       res_xhigh_po_0p35_sq6_seg3 (two squares a segment) joins
       signoff/prims.toml.
     - tests/test_resistor.py: test_a_segment_of_one_square_is_refused_and_two_draw
       and test_squares_for_never_offers_one_square_a_segment (cases on
       each side of two squares, in one and in five segments).
       ``signoff run signoff/prims.toml`` (drc) on res_xhigh_po_0p35_sq6_seg3.
   * - L19
     - After the layering split (commit 319b0cf), ``bigrid.tech.templates()``
       and ``bigrid.tech.grids()`` with no argument failed with Python's
       missing-argument error, while the README still showed that call.
     - medium
     - The technology layer cannot run the probe, which draws with it, so it
       takes the Design or Backend it draws for. ``where`` defaults to None
       again and is refused with an error that names what to give and that
       ``bigrid.templates()`` chooses by the probe. The README gives
       ``bigrid.tech.templates(design)``.
     - tests/test_backends.py calls both with no argument and requires that
       error, and requires that bigrid.backend and the technology modules
       import nothing above them.
   * - L20
     - A tap row sits on the middle track line of its gap, not midway between
       the diffusions beside it (2.215 um below, 2.585 um above in the
       W = 4.44 um case).
     - low
     - No change: every unit sits on a track line, and the lines are
       symmetric about the centre, so no centroid moves. The README says
       where the row sits.
     - tests/test_taps.py, test_a_tap_row_moves_no_centroid and
       test_tap_row_lies_between_the_two_rows_it_parts.
   * - L21
     - A pattern whose units are not spread evenly row by row was refused past
       the reach, although a tap row in every gap draws it centred and clean
       (it passed check-geometry, drc and lvs in a scratch copy).
     - low
     - A choice of tap rows that moves a centroid in y is passed over for the
       next, and a tap row in every gap spaces the rows evenly again.
     - tests/test_taps.py, uneven_past takes tap rows above rows 1, 2 and 3 and
       keeps every centroid on the centre.
   * - L22
     - The ring's sidecar entry kept ``hole``, the whole interior across the
       tap rows, beside ``holes``.
     - low
     - The interior is recorded as ``interior`` (the dummies and centroid
       checks read it to find a ring's units), and the holes as ``holes``.
     - tests/test_sidecar.py and tests/test_prims.py read the new keys; the
       ring check refuses a ring entry without ``holes``.
   * - L23
     - The array moved only the ring's outer box and hole by the ring's origin,
       not its holes or tap rows, so a ring placed away from the origin would
       record them in the wrong place (both generators place it at the
       origin).
     - low
     - One record_ring in bigrid.prims.ring moves every box, for the ring cell
       and the array alike.
     - tests/test_taps.py, test_the_ring_record_moves_with_the_ring, with a
       ring placed at mn [3, 2].

   * - L24
     - The named orders are expanded before the nets and the finger count are
       known. With separate gates A3 B3 at nf = 1 gave DABABBAD, which needs a
       break beside B's drain and was refused, while ABBAAB draws with no break.
       A2 B3 C4 with a common gate at nf = 1, L = 0.15 um gave DCBACBCABCD,
       1.33 pitches off with 4 breaks, while BBCCAACCB draws with none. The
       review's own search found 98 such combinations among small counts.
     - medium
     - Equal odd counts take neighbour pairs (D32), so A3 B3 gives ABBAAB with
       no break. With the break dummies tied to their own strips (D31) the
       A2 B3 C4 order draws centred, still with four breaks where the written
       pattern takes none, which the README states.
     - tests/test_orientation.py, test_named_order_at_one_finger_with_separate_gates
       and test_named_order_of_three_devices_at_one_finger, each passing the
       four geometry checks.
   * - L25
     - Past 4096 combinations over the rows, the row-by-row choice filled the
       later rows with their first candidate, which often could not take its
       break-dummy pads, so the pad key decided nothing and three rows of the
       signed-off A4 B4 C4 row were refused. A 4:16 mirror in four rows and
       BAB in five rows were refused the same way.
     - high
     - Each row starts from its own best choice, then each row is chosen
       again with the others held, in three rounds.
     - tests/test_orientation.py, test_many_rows_are_chosen_row_by_row: three
       rows of ABCCBAABCCBA and five rows of BAB draw and pass the four
       geometry checks.
   * - L26
     - ``common_centroid`` halved the counts and ordered the half with
       ``interdigitated``, so A2 B2 C2 was refused as "one unit each", and
       three devices got two identical rows.
     - medium
     - The reversed second row (or the mirrored side) centres any order of the
       half, so three or more devices take theirs in turn (ABC/CBA, ABCCCBA).
     - tests/test_orientation.py, test_common_centroid_of_three_devices, for
       A2 B2 C2 and A2 B2 C3, each passing the four geometry checks.
   * - L27
     - The search stopped at two breaks beyond the fewest and kept 64 break
       sets over all counts, so ABBBBAABAB at nf = 1 was refused (1.17 pitches
       with one break) although four breaks keep every device within 0.67.
       Of 2,704 random written rows, 8 were refused this way.
     - low
     - Up to four breaks beyond the fewest, 64 sets for each number of breaks,
       and the README states the bounds.
     - tests/test_orientation.py,
       test_a_mirror_takes_three_breaks_more_than_the_fewest, now on
       DBBBAAAABBD at nf = 3, because since D31 ABBBBAABAB stays within a
       pitch with two breaks.
   * - L28
     - The README said a dummy beside any unit of a row's second gate net
       cannot take its pads. The limit held only beside that unit's drain,
       and the refusal test was named for a source strip.
     - low
     - The README and the test name were corrected. Since D31 such a dummy
       ties its gate to its own strips.
     - tests/test_tia_arrays.py, test_a_break_beside_a_second_gate_drain_draws,
       and tests/test_orientation.py, test_break_beside_a_second_gate_source_draws
       (A1 B3 with separate gates at nf = 1 draws with a break beside B's
       source).
   * - L29
     - The pad refusal named "unit 6", a place counted from 0 with the end
       dummies, with no row, letter or remedy.
     - low
     - The message named the row from the top, the place with its letter, and
       the two remedies. Since D31 no break dummy is refused, and the message
       is gone. The refusal of a gate bar with no pad (a series stack's middle
       strip) names the row, place and letter the same way.
     - tests/test_tia_arrays.py, test_a_row_whose_gate_bar_keeps_no_pad_is_refused.
   * - L30
     - The sidecar's ``breaks`` list ran from the bottom row up while its row
       numbers read from the top.
     - low
     - The list runs from the top row.
     - tests/test_orientation.py, test_breaks_are_recorded_from_the_top_row.
   * - L31
     - For A3 B5 C5 the searched order is BBCCCAAABBCCB. It is centred, but the
       tie-break on neighbours of one device groups A as AAA.
     - low
     - None. The tie-break favours neighbours of one device because they can
       share a drain at odd finger counts, which saves breaks. It comes after
       the largest offset and the sum of squared offsets, so it never costs
       centring.
     - Not covered by a test of its own. tests/test_orientation.py checks that
       A3 B3 C3 gives ABCCABBCA.
   * - L32
     - The device list counted a letter's fingers in a name that shadowed the
       piece's index, so from its second finger on an end dummy could take
       the gate net of a tied break dummy in its row. A1 B4 at nf = 3 with
       separate gates listed ``XMD8 DB DB DB B`` where the drawing has its
       gate on B, and lvs failed. The geometry checks read the drawing and
       the sidecar, not the netlist, so they passed. A random sweep hit 12
       of 157 drawn cells, and no cell of cells/prims.toml.
     - high
     - The finger count has a name of its own.
     - tests/test_tia_arrays.py,
       test_every_dummy_finger_of_the_netlist_matches_the_sidecar (A1 B4 and
       DABABD/DBABAD at nf = 3).
   * - L33
     - ``bulk`` took a gate or a drain net, so ``bulk = "G"`` put the end
       dummies' gates on G (turned on) and the ring on a signal net, and the
       geometry checks passed it.
     - medium
     - A bulk on any device's gate or drain is refused.
     - tests/test_tia_arrays.py, test_a_bulk_on_a_gate_or_a_drain_is_refused.
   * - L34
     - A device given one net for its drain and its source was drawn shorted.
     - low
     - Refused with the device and the net named.
     - tests/test_tia_arrays.py, test_a_stack_whose_middle_net_is_shared_is_refused
       (its last case).
   * - L35
     - Two docstrings claimed more than the code: the array's bulk as the net
       of every dummy's gate, and neighbour pairs sharing every strip
       whatever the devices' sources.
     - low
     - Both are reworded.
     - Read, not tested.
   * - S1
     - The two mode-line cases of the runner were written as .log files, which
       .gitignore hides, so a clean clone failed two tests of ``make test``.
     - high
     - The cases are .out files, as the runner names its own logs.
     - A clean-clone run of .ci/run (Measured times in the README).
   * - S2
     - The review's width sweep of the MD1 diode (case 1) was still run by a
       bare ``ngspice -b``, outside the kit's mode, and its widths (37, 131
       and 366 um) came from that run.
     - medium
     - The deck runs through run_review.py and the runner. In the mode it gives
       about 36, 120 and 343 um.
     - "Second review of the bigrid_tia plan, five cases", last section.
   * - S3
     - The weak-inversion slope of the sizing report read the table of
       tia.MP, so ``bigrid sizing --params`` on a design with MP_f at another
       L compared r_f_weak against the wrong table (n 1.79 instead of 1.53).
     - medium
     - The report keeps MP_f's device, L and width with each corner's result,
       and the slope reads that table.
     - tests/test_report.py, test_weak_slope_reads_the_table_of_the_drawn_mp_f.
   * - S4
     - A table swept at 5 um, with its ID/W column rewritten as ID over 1 um
       and filed as the 1 um table, loaded, because the loader only compared
       ID/W with ID.
     - low
     - The loader also reads the width that the table's comment line states,
       and refuses a table that states none or another.
     - tests/test_gmid.py, test_table_of_another_width_fails (three cases).
   * - S5
     - A deck that echoes "Note: Compatibility modes selected: hs a" passed the
       mode check in a run without the mode.
     - low
     - A log that notes "No compatibility mode selected" is refused whatever
       else it prints.
     - tests/test_ngspice.py, test_log_without_the_mode_is_refused (echoed
       case).
   * - S6
     - doc/sizing.md said that the committed M1 sits at the ENC minimum,
       while the study gives 7 e less at L = 0.15 and 0.25 um, and said that
       the input-referred figure divides the noise by abs(Z_T)², where the
       density is divided by abs(Z_T).
     - low
     - Both sentences are corrected. The minimum holds in W only.
     - doc/sizing.md, Noise and Studies.
   * - S7
     - The attempts table left out the MD unit fingers, so rows 11 to 15 read
       as units of 5 fingers.
     - low
     - The settings column gives the MD unit fingers of every row.
     - doc/sizing_attempts.md, generated by ``make attempts``.
   * - S8
     - On an exactly flat Z_T the two ENC figures are equal to rounding and the
       row's kind came out as the chain, though a tie should go to the
       input-referred figure.
     - low
     - A tie within a relative 1e-9 goes to the input-referred figure. The
       figure is the same either way.
     - tests/test_enc.py, test_white_parallel_noise_on_a_flat_transfer and
       test_row_picks_in_both_orders.
   * - P1
     - ``python3 -m bigrid.tia`` with its sizes file, schematic and netlist
       sent to another folder still overwrote benches/bias.inc.
     - medium
     - A ``--bias`` option names the bias file, and ``--views-only`` refuses
       it. An output folder that cannot be made is refused with an error, not
       a traceback.
     - tests/test_tia_package.py, test_sizing_writes_every_file_where_it_is_told
       (all four files in the given folder, the committed ones untouched),
       test_views_only_takes_no_sizing_input and
       test_an_output_folder_that_is_a_file_is_refused (both modes).
   * - P2
     - A sizes file that parses as TOML but holds a finger width or count as a
       string gave a traceback. One with ``units = true``, a resistor of
       0.001 um or M1's drain on another net was netlisted without complaint.
       A folder given as the sizes file gave a traceback.
     - medium
     - The sizes file's reader checks each device's types, signs, nets
       (against the sizer's connection table), resistor model and least
       resistor length, and refuses a file it cannot read.
     - tests/test_tia_package.py, test_a_garbled_value_in_the_sizes_file_is_refused,
       test_the_least_resistor_length_passes and
       test_a_folder_given_as_the_sizes_file_is_refused.
   * - P3
     - The corner and the resistor width were default arguments bound at
       import, so setting them on bigrid.tia.sizer, as the attempts set their
       choices, changed nothing.
     - low
     - Both are read at each call.
     - tests/test_tia_package.py, test_the_corner_and_resistor_width_are_read_at_each_call.
   * - P4
     - The direction test reads import statements only, so an
       ``importlib.import_module("bigrid.tia.sizer")`` in a sizing module
       passed it.
     - low
     - A second test imports every sizing module in a fresh interpreter and
       requires that no bigrid.tia module is loaded.
     - tests/test_tia_package.py, test_importing_the_sizing_modules_loads_nothing_of_the_amplifier
       and test_an_import_the_source_reading_misses_is_loaded. An import
       inside a function, by a module name built at run time, passes both. It
       is the listed miss test_an_import_by_a_built_name_inside_a_function_is_found
       (strict xfail).
   * - P5
     - A schematic named other than bigrid_tia.sch was written with its
       netlist and then refused, because xschem names the subcircuit after
       the file. ``--views-only --i-d 185e-6`` was accepted, because only a
       value other than the default was refused.
     - low
     - Another schematic name is refused before anything is written, and any
       sizing input given with ``--views-only`` is refused.
     - tests/test_tia_package.py, test_a_schematic_of_another_name_is_refused
       and test_views_only_takes_no_sizing_input (three cases).
   * - M1
     - The resistor's guard ring drawn as an n+ tap in an n-well tied to B
       (the ring template asked for polarity p in the resistor generator)
       passed every check: the ring check compared the drawn tap with the
       ring entry of the sidecar, which the same call writes.
     - high
     - The ring check takes the tap type from the device, not from the ring
       entry: a cell whose sidecar records a resistor, or an NMOS device, must
       draw a p+ tap (psdm) in the substrate, and a PMOS device an n+ tap
       (nsdm) in an n-well. A ring cell keeps its own entry. A sidecar whose
       device is missing, unknown or beside a resistor record fails the check
       as unable to run.
     - tests/test_ring_type.py: tests/faults/resistor_ring_ntype.patch applied
       to a copy fails both res_* cells built there ("ring 0 (B) tap is nsdm
       in the nwell, but a poly resistor takes a p+ tap (psdm) in the
       substrate"); a ring that agrees with its sidecar but not its device
       fails both ways round; garbled and missing devices fail.
       signoff/prims.toml, fault resistor_ring_ntype.
   * - M2
     - tia_ib_sink's block pins placed one met3 pitch right run 0.54 um past
       the ends of their met2 lines. The labels stay on metal, so DRC, LVS,
       the LEF check and the four geometry checks of that time passed, while
       a router landing at a pin's far end reaches no metal.
     - medium
     - A fifth geometry check, pins, on every built cell: each pin shape
       carries one label, has area, lies wholly on drawn metal of its layer,
       and that metal's traced net carries the label's name alone. Every
       label lies on a pin, each port's pins lie on one traced net, and every
       port of the sidecar has a pin.
     - tests/test_pins.py (tests/faults/ib_sink_pins_shifted.patch applied to
       a copy, tia_ib_sink alone built, six failures of pins only);
       tests/cases/geometry_pins.toml (a pin to the end of its metal passes,
       5 nm past fails; a pin on another net's metal, a pin with no label, a
       label with no pin and a pin of no width fail); ``make check-geometry``;
       signoff/prims.toml, fault ib_sink_pins_shifted. A block pin moved onto
       a part's inner net is a listed miss (signoff/pending,
       bigrid:check:pins:part_net).
   * - M3
     - The resistor ports of tia_filter_d and tia_filter_b were block pins of
       no width: the part's 0.84 um pin snapped to one column of the 0.7 um
       met3 grid, and the LEFs held zero-width rectangles for ID, GD, IB and
       GB, which signoff's lef check passed.
     - medium
     - A block's pin is drawn on its part's own pin box, on a grid of the
       placement pitch (bigrid.tia.blocks), and the blocks' LEFs were
       written again.
     - The pins check on every built cell (a pin of no area fails);
       tests/cases/geometry_pins.toml, pin_of_no_width.
   * - F1
     - The sizing takes each filter capacitor's finger at the gm/ID table's
       C_gg, which is tabled in saturation, so cells/bigrid_tia.toml gives
       c_f = 10.09 pF for 84 fingers. An .ac of one finger with drain, source
       and bulk joined, as the capacitor is drawn, gives 148 fF against the
       table's 120 fF at V_SG = 1.05 V and tt, so the drawn CFD is near
       12.4 pF and the filter pole near 12.8 kHz rather than 15.8 kHz.
     - low
     - None in this issue. The pole moves further below its 50 kHz limit,
       and the benches simulate the netlist, not the estimate. The library's
       capacitor takes its value from an .ac table of its own
       (MOSCAP_AREA in the technology module), and the estimate in the sizes
       file stays as the sizing wrote it.
     - tests/test_capacitor.py, test_drawn_value_agrees_with_an_ac_of_the_netlist
       (the library's value against an .ac of the 8-finger cell within 3 %).
   * - F2
     - Magic extracts an xhigh_po segment's L as the length of its poly.res
       marker, so a one-body 387-square resistor is 135.45 um and 998.9 kOhm,
       and 15 segments joined in metal add their heads and draw 995.9 kOhm,
       0.41 % under 1 MOhm.
     - low
     - The filter sub-blocks take the whole squares whose drawn value, heads
       included, lies nearest the schematic device's resistance (389 squares
       in 15 segments, 1.0010 MOhm), and the resistor cell of
       signoff/prims.toml draws the same.
     - tests/test_resistor.py (the drawn value against an ngspice .op within
       2 %) and tests/test_tia_blocks.py (the resistor within 1 % of the
       schematic's).
   * - C1
     - Charge into IN fails the INL row. At ss, −40 °C I_B no longer sets
       the gain. At ff, 85 °C and 1.14 V the ENC fails.
     - high
     - None yet.
     - An uncommitted schematic run. Pending rows tia:spec:inl, tia:spec:enc,
       bigrid:review:id_compliance.

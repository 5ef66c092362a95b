Design review table
===================

This table follows each finding of the plan's design review ("Design review of
the plan", items D1 to D12) and of the second review of the plan (items R1 to
R5) to the test or run that covers it. Where that test is not built yet, the
row names the part of the work that will build it, and signoff/pending holds
the open item. The figures in rows R1 to R3 come from the decks in
benches/review at commit 3e39ad8, run with the commands that "Second review
of the bigrid_tia plan, five cases" gives beside each deck.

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
       outer unit's outer net (bigrid.prims.mos, strips_of and the device
       list). The netlist holds each dummy with that wiring.
     - ``signoff run signoff/prims.toml``, group lvs, on every row and mirror
       (each has one dummy unit at each end). A netlist of mirror_n_1to4 with
       one dummy's gate moved to IN, and one with a dummy's drain moved to IN,
       each failed lvs against the layout (each edit was run once with
       ``signoff run signoff/prims.toml --only lvs`` and then undone). The dummies
       geometry check is not built yet (pending row bigrid:check:dummies).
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
     - Not built yet: the sizing report's fault prediction and both fault
       entries (pending rows tia:fault:mp0_four_times_width_pm and
       tia:fault:mp0_four_times_width_rise).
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
     - Not built yet: the sizing report and the fault entry (pending row
       tia:fault:input_quarter_width).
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
       laygo2 path and reads the GDS back; ``BIGRID_BACKEND=klayout`` forces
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
     - Not built yet: the ENC script and its closed-form tests (pending row
       tia:bench:noise).
   * - D10
     - The bias mirrors' noise, with gain N through a 1:N mirror, dominates
       the ENC.
     - high
     - Both mirrors filter their gate with an RC whose pole is below 50 kHz,
       MB runs at low g_m/I, and the sizing report gives the ENC device by
       device.
     - Not built yet: the per-device ENC table of the sizing study (pending
       rows tia:spec:enc and tia:cell:bigrid_tia).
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
     - Not built yet: the sizing comparison of fitted poles (pending row
       tia:cell:bigrid_tia).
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
     - Reasoned in "Second review of the bigrid_tia plan, five cases". Not built yet (pending row
       bigrid:check:centroid).
   * - R5
     - A guard ring whose licons reach no supply passes a ring check that
       reads only tap diffusion, and LVS joins it through the substrate.
     - high
     - The ring check traces li1, metal and vias alone from every ring contact
       to the ring's named supply pin, never through diffusion, well or
       substrate. A test case deletes one via.
     - Reasoned in "Second review of the bigrid_tia plan, five cases". Not built yet (pending row
       bigrid:check:ring). tests/test_ring.py, which stands in for lvs on the
       two ring cells, requires one met1 frame carrying the supply label, but
       does not trace each contact.

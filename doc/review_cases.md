# Second review of the bigrid_tia plan, five cases

bigrid_tia runs at 1.2 V with a 5 pF sensor, so the stack from VSS to VDD has
little room. IN sits at V_GS of M1, OUTV at V_F plus V_SG of MP_f, and the ID
pin at VDD minus V_SG of MD1. A second reading of the plan in "bigrid
architecture" (sections Circuit, Benches and Geometry checks) raised five
cases. We ran the shortest simulation that answers each of the first three
and reasoned through the last two, which concern geometry checks that do not
exist yet. Nothing in the library was changed.

The decks are those of commit 3e39ad8 in benches/review, and every figure
below comes from the command given beside its deck, run from that folder.
All decks use the kit's combined library at 27 °C and 1.2 V unless a row says
otherwise. W and L are in µm, as a probe `.op` with W = 4, L = 1 confirmed
(4.0e-6 and 1.0e-6 m on the model instance). The runner copies a deck to
/tmp/review with the `.lib` section changed to the corner, runs
`ngspice -b` on at most two cores and tabulates the printed values.

## Case 1, headroom of the ID pin at ss

**Claim.** At ss the pfet_01v8 threshold rises and V(ID) falls near 0 V, where
a real NMOS sink to VSS collapses.

**What we ran.** First we chose W for each L so that a diode-connected
pfet_01v8 at 30 µA (I_D = 120 µA through a 1:4 mirror) puts V(ID) at 0.15 V
at tt, the middle of the plan's 0.1 to 0.2 V. Then each MD1 ran at tt, ss
and ff with an ideal 30 µA sink and with two nfet_01v8 mirror sinks whose
reference diodes carry 30 µA (W = 20 and 80, L = 1). The pfet_01v8_lvt rows
take W = 40 at L = 0.35 and 0.5 and W = 130 at L = 1. We added one run at ss and −40 °C,
which is a crossing the plan runs before the corners close.

| deck | command, from benches/review |
|---|---|
| benches/review/case1_md1_width.sp | `ngspice -b case1_md1_width.sp` (at 3e39ad8; now `python3 run_review.py case1_md1_width.sp tt`, see the last section) |
| benches/review/case1_md1_headroom.sp | `python3 run_review.py case1_md1_headroom.sp tt,ss,ff` |
| the same deck at −40 °C | `python3 run_review.py case1_md1_headroom.sp ss -40` |

The width sweep gave V(ID) = 0.150 V at about W = 37 (L = 0.5), 131 (L = 1)
and 366 (L = 2). We used W = 40, 130 and 360.

V(ID) with an ideal 30 µA sink, in volts.

| MD1 | W / L | tt | ss | ff | ss, −40 °C |
|---|---|---|---|---|---|
| pfet_01v8 | 40 / 0.5 | 0.156 | 0.139 | 0.172 | 0.025 |
| pfet_01v8 | 130 / 1 | 0.150 | 0.137 | 0.162 | 0.027 |
| pfet_01v8 | 360 / 2 | 0.150 | 0.138 | 0.161 | 0.026 |
| pfet_01v8_lvt | 40 / 0.35 | 0.810 | 0.716 | 0.902 | 0.599 |
| pfet_01v8_lvt | 40 / 0.5 | 0.697 | 0.609 | 0.783 | 0.492 |
| pfet_01v8_lvt | 130 / 1 | 0.675 | 0.591 | 0.758 | 0.474 |

The model's |V_T| of the pfet_01v8 rows moves by only 10 to 14 mV from tt to
ss (1.025 to 1.036 V at L = 1). The kit's ss section shifts the pfet_01v8
vth0 by 10 mV, against 90 mV for the pfet_01v8_lvt.

Current delivered by the nfet_01v8 mirror sink in the same circuit, in µA,
for a 30 µA reference. V_DSsat of the sink is 0.11 V (W = 20) and 0.069 V
(W = 80) at 27 °C.

| MD1 | sink W / L | tt | ss | ff | ss, −40 °C |
|---|---|---|---|---|---|
| pfet_01v8 40 / 0.5 | 20 / 1 | 27.6 | 27.2 | 27.9 | 19.2 |
| pfet_01v8 40 / 0.5 | 80 / 1 | 27.8 | 27.6 | 28.0 | 21.5 |
| pfet_01v8 130 / 1 | 20 / 1 | 27.5 | 27.1 | 27.7 | 19.1 |
| pfet_01v8 130 / 1 | 80 / 1 | 27.7 | 27.5 | 27.9 | 21.4 |
| pfet_01v8 360 / 2 | 20 / 1 | 27.5 | 27.2 | 27.7 | 18.8 |
| pfet_01v8 360 / 2 | 80 / 1 | 27.7 | 27.5 | 27.9 | 21.2 |
| pfet_01v8_lvt 40 / 0.35 | 20 / 1 | 30.3 | 30.1 | 30.6 | 29.6 |
| pfet_01v8_lvt 130 / 1 | 20 / 1 | 30.0 | 29.7 | 30.2 | 29.2 |

With the real sink V(ID) settles at 0.142 to 0.146 V at ss and 0.043 to
0.051 V at ss and −40 °C.

**Verdict. Does not hold** at ss and 27 °C. V(ID) falls by 11 to 16 mV to
0.137 to 0.139 V, and the sink stays above its V_DSsat and delivers within
1.5 % of its tt current. Two findings stand beside the verdict. At every
corner the pfet_01v8 diode leaves the sink 7 to 10 % short of its reference,
because its V_DS is about 0.15 V against 0.6 to 0.7 V in the reference. At ss
and −40 °C the collapse the case describes does occur. V(ID) is 25 to 27 mV
with an ideal sink, and the real sinks lose 28 to 37 % of their current.
The pfet_01v8_lvt diode keeps V(ID) at 0.47 V or more in every run, but we
did not simulate its noise or its output conductance as MD2.

## Case 2, saturation of MP_f at the cross corner

**Claim.** With slow NMOS and fast PMOS, V_SD of MP_f = V_F + V_SG(MP_f) −
V_GS(M1) shrinks until MP_f leaves saturation.

**What we ran.** M1 is nfet_01v8_lvt, W = 550, L = 0.15 (the size in item
D10 of "Design review of the plan"), held at 120 µA and at 160 µA with its drain at
0.3 V by a servo on its gate. 160 µA is the largest I_D that a 1:4 mirror
allows within the 200 µA supply row. FB follows IN of the 120 µA copy
through a unity VCVS. MP_f is pfet_01v8_lvt in three variants, driven by I_f
into its source with the gate at a fixed V_F. For each variant we set V_F once
at tt so that OUTV = 0.775 V at I_f = 300 nA, the middle of the plan's 0.7 to
0.85 V. The same V_F then holds at every corner.

| deck | command, from benches/review |
|---|---|
| benches/review/case2_mpf_headroom.sp | `python3 run_review.py case2_mpf_headroom.sp tt,ss,ff,sf,fs` |

**Corner names in this kit.** In the kit's `fs` section V_GS of M1 rises by 53 mV and V_SG of MP_f
falls by 135 mV at 300 nA, both further than at ss and ff. The `fs` section
is therefore the slow-NMOS, fast-PMOS corner. Its parameter file agrees, with
a vth0 shift of +27 mV and u0 down 5 % for nfet_01v8_lvt, and a pfet_01v8_lvt
vth0 moved 155 mV toward zero with u0 up 10 %. The `sf` section is the
reverse. The corner the case means is `fs`, not `sf` as written.

Bias points, in volts.

| figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| V_GS of M1 at 120 µA | 0.501 | 0.545 | 0.445 | 0.448 | 0.554 |
| V_GS of M1 at 160 µA | 0.514 | 0.558 | 0.458 | 0.461 | 0.566 |
| V_SG of MP_f, variant A, 300 nA | 0.296 | 0.405 | 0.187 | 0.449 | 0.161 |
| OUTV, variant A, 300 nA | 0.774 | 0.883 | 0.665 | 0.927 | 0.639 |

V_SD of MP_f in volts, with V_DSsat from the model and g_ds/g_m in
brackets. Variant A is W = 1, L = 0.35 with its well at the source
(V_F = 0.478 V), B is the same device with its well at VDD (V_F = 0.390 V),
and C is W = 2, L = 1 with its well at the source (V_F = 0.310 V).

| variant, I_f | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| A, 100 nA | 0.211 (0.064, 0.13) | 0.275 (0.060, 0.11) | 0.158 (0.068, 0.17) | 0.416 (0.055, 0.08) | 0.041 (0.096, 1.48) |
| A, 300 nA | 0.274 (0.087, 0.11) | 0.338 (0.081, 0.09) | 0.220 (0.093, 0.13) | 0.479 (0.071, 0.08) | 0.086 (0.122, 0.64) |
| A, 1 µA | 0.359 (0.136, 0.09) | 0.423 (0.127, 0.08) | 0.307 (0.146, 0.11) | 0.562 (0.110, 0.07) | 0.167 (0.178, 0.33) |
| B, 100 nA | 0.217 (0.063, 0.13) | 0.267 (0.060, 0.11) | 0.177 (0.066, 0.15) | 0.401 (0.056, 0.08) | 0.052 (0.086, 0.93) |
| B, 300 nA | 0.269 (0.085, 0.11) | 0.320 (0.080, 0.10) | 0.229 (0.090, 0.12) | 0.453 (0.071, 0.08) | 0.095 (0.114, 0.49) |
| C, 100 nA | 0.208 (0.064, 0.05) | 0.253 (0.062, 0.04) | 0.176 (0.067, 0.07) | 0.403 (0.059, 0.02) | 0.046 (0.086, 1.16) |
| C, 300 nA | 0.274 (0.091, 0.04) | 0.318 (0.087, 0.03) | 0.243 (0.095, 0.05) | 0.468 (0.082, 0.02) | 0.096 (0.113, 0.45) |

FB followed only the 120 µA copy. From the V_GS difference, M1 at 160 µA
would put every V_SD about 13 mV lower.

**Verdict. Holds**, at the kit's `fs` corner. With V_F fixed at its tt value,
V_SD of MP_f drops by 0.17 to 0.19 V to 0.04 to 0.10 V for I_f of 100 to
300 nA, below the model's V_DSsat, and g_ds/g_m rises from 0.04 to 0.13 to
between 0.45 and 1.5. The plan checks MP_f at ff, where M1 and MP_f move
together and V_SD falls by only 30 to 55 mV. The signoff corners are tt, ss
and ff, so no row ever runs `fs`. We did not test whether a higher V_F
recovers `fs`. It would raise OUTV by the same amount at every corner, and at
`sf` OUTV already sits at 0.93 V, which leaves MD2 0.27 V. MD2 was not in
this deck.

## Case 3, phase margin with a load on OUTV

**Claim.** A design that just meets 60° at R_f = 450 kΩ falls to about 46°
when C_L goes from 200 fF to 400 fF.

**What we ran.** In the two-pole model of "A Transimpedance Amplifier Using a
Novel Current Mode Feedback Loop" (section 2, eq. 3 to 6) the loop gain is an
integrator of unity-gain frequency κ g_m1/C_IN with a second pole at
ω_N = g_msf/(κ C_L). We took g_m1 = 2.692 mS from the `.op` of M1 in case 2
(tt, 120 µA), C_IN = 5 pF and g_msf = 1/450 kΩ. Then we set κ = 0.1173 so
that ω_N is 1.5 times the unity-gain frequency, which is exactly 60° at
200 fF. The Python script solves the crossover in closed form and also
evaluates the margin from the paper's ξ. The ngspice deck builds the same
loop from controlled sources, breaks it at the feedback current (MP_f is a
current source into IN, so the break does not load the loop) and steps C_L
with `alter`. A closed-loop copy in the same deck confirms the 450 kΩ
transimpedance.

| deck | command, from benches/review |
|---|---|
| benches/review/case3_two_pole.py | `python3 case3_two_pole.py` |
| benches/review/case3_two_pole_macromodel.sp | `ngspice -b case3_two_pole_macromodel.sp` |

| C_L (fF) | ξ | f_N (MHz) | crossover, Python (MHz) | PM, Python (°) | crossover, ngspice (MHz) | PM, ngspice (°) | closed-loop peaking (dB) |
|---|---|---|---|---|---|---|---|
| 200 | 0.816 | 15.08 | 8.70 | 60.00 | 8.70 | 60.00 | 0.28 |
| 250 | 0.913 | 12.06 | 8.29 | 55.52 | 8.28 | 55.51 | 0.76 |
| 300 | 1.000 | 10.05 | 7.90 | 51.83 | 7.90 | 51.83 | 1.25 |
| 350 | 1.080 | 8.62 | 7.56 | 48.75 | 7.56 | 48.74 | 1.72 |
| 400 | 1.155 | 7.54 | 7.25 | 46.13 | 7.25 | 46.13 | 2.15 |

The unity-gain frequency of the integrator stays at 10.05 MHz and the
closed-loop transimpedance at 10 kHz is 450 kΩ in every row. Restoring 60°
at 400 fF needs κ = 0.0829, which brings the unity-gain frequency down to
7.1 MHz. In this model the result depends only on the ratio of the two poles,
so any design at exactly 60° lands at 46.1° when C_L doubles.

**Verdict. Holds.** Both methods give 46.1° at 400 fF, 14° under the limit.
The loop bench puts nothing on OUTV and the plan names no load for that pin.
The phase-margin row is therefore judged on the bare cell, and a design with
no margin at 450 kΩ fails once OUTV carries 200 fF more. This is the linear
two-pole model only. We did not run the kit devices or the loop bench with a
load.

## Case 4, the centroid check and a wire swap

**Claim.** If the centroid check takes the unit-to-device assignment from the
sidecar, a wire swap that makes ABBA behave as AABB passes both LVS and the
check.

**Reasoning.** Take a 1-D ABBA array of two-finger units. In finger pitches
the unit centres lie at 1, 3, 5 and 7 and the array centre at 4. As drawn,
A sits at 1 and 7 and B at 3 and 5, so both centroids lie at 4 and the offset
is zero. Now let the routing connect the unit at 1 to B and the unit at 5
to A (the outermost A exchanged with the farthest B, positions 0 and 2),
while the placement, and the sidecar written from it, still say ABBA. The array is electrically BBAA. The
A centroid moves to (5 + 7)/2 = 6, which is 2 pitches off centre, and B moves
2 pitches the other way. This matches the plan's (j − i)·nf/N_A =
(2 − 0)·2/2 = 2. With L = 1 µm the pitch is 1.28 µm, so A is 2.56 µm off
centre and the two centroids lie 5.12 µm apart, against a limit of one pitch
(1.28 µm).

| view | A centroid offset (pitches) | outcome |
|---|---|---|
| sidecar, as placed | 0 | centroid check passes |
| GDS connectivity, as wired | 2 | should fail, limit 1 |
| LVS netlist | no geometry | passes, since A and B each remain two parallel units of two fingers on the same nets |

LVS matches because parallel units are interchangeable in the netlist. The
benches see nothing either, since SPICE carries no gradient. The planted
fault makes its swap in the generator, so the sidecar and the GDS move
together, and a sidecar-based check catches it. That fault therefore never
tests where the check gets its assignment. The plan says the checks read the
GDS, the grids and the sidecar, but does not say that device membership
comes from connectivity in the GDS. With one-finger units the same swap moves
A by exactly one pitch and passes even a correct check, which the plan
already lists as a miss.

The cells already built agree with these numbers. The sidecar of
mirror_n_1to4 gives a pitch of 1280 nm at L = 1 µm, and it lists every unit
with its letter and nets, which is exactly what a sidecar-based check would
trust. The pending list already requires that the centroid check find each
unit's device from the drawn nets, but the plan does not say so.

**Verdict. Holds, by reasoning on the plan's text.** It cannot be shown on
code yet because the check does not exist. The gap closes only if the check
traces each unit's gate and drain to their nets in the GDS, and no planted
fault tests that path.

## Case 5, a guard ring not wired to its supply

**Claim.** A ring whose taps reach no supply passes a check that looks only at
tap diffusion, and LVS joins the ring to the supply through the substrate.

**Reasoning.** The ring check tests the merged tap diffusion (one polygon,
one hole), the guarded devices inside the hole, licon taps on all four sides
at most 2 µm apart, and the implant against the well. None of these tests
follows li1 or metal from the licons to VSS or VDD. Take a ring around a
20 µm by 10 µm array. Its perimeter is about 60 µm, so it carries at least
30 licons. The check passes whether all 30 reach the rail or none does. A
gap of 2.005 µm between two licons fails it, yet a ring with no wire at all
passes.

LVS cannot make up for this in the common case. A p+ ring in the p-substrate
is not a device, and the substrate is one node, which the NMOS body taps and
every other wired ring tie to VSS. The extracted netlist is the same with or
without the ring's wire, so LVS matches. An n+ ring in an n-well behaves the
same way when the well also holds body taps wired to VDD. LVS sees the fault
only when the ring is the only tie of its well, because the PMOS bulks then
land on a net that is not VDD. Extraction gives only R and C, so no bench
sees the lost substrate collection either. The planted fault deletes a ring
segment, which breaks the hole and is caught. It says nothing about wiring.

| ring, as built | ring check | LVS |
|---|---|---|
| wired to its supply | passes | passes |
| one segment deleted (planted fault) | fails, no single hole | passes |
| p+ ring in substrate, no wire | passes | passes, substrate is one node |
| n+ ring, well also tapped elsewhere, no wire | passes | passes, well is one node |
| n+ ring as the only tie of its well, no wire | passes | fails, PMOS bulks off VDD |

We read, but did not run, the sign-off output of the two ring cells already
built (`signoff run signoff/prims.toml`). The extracted netlist of ring_ptap_4x3 is an empty subcircuit, so the
ring's wire to VSS leaves no trace in it, and the tool refuses LVS on a cell
with no device, which the pending list records for both rings. The sidecar
of each ring records the ring's net (VSS for the p+ ring, VDD for the n+
ring) and the same net on its wires, so a check that read the net from the
sidecar would also pass an unwired ring. The pending
list already requires the ring check to trace li1 and metal to the named
supply pin, but the plan does not say so.

**Verdict. Holds, by reasoning on the plan's text.** It cannot be shown on
code yet because the ring check does not exist. Only a
connectivity test from the ring's licons through li1 and metal to the named
supply would catch it, and the plan has neither that test nor a planted fault
for it.

## What was not run

We ran no layout, LVS or extraction, and no deck of bigrid_tia itself. For
cases 4 and 5 we only read sidecars, extracted netlists and the pending list
that the signoff run of the primitive cells had written. MD2,
M2, MP_0 and the bias filters were not in any case-1 or case-2 deck. Case 3
used a linear macromodel, not kit devices. The runs at −40 °C covered ss in
case 1 only.

## Cases 1 and 2 again, in the kit's compatibility mode

The runs above were made without the kit's compatibility mode, so the
multi-finger devices of the decks were binned on their total W (review item
D21). run_review.py now runs each deck through the project's runner, which
applies the mode and refuses a log without it. We ran the same three
commands again at commit 7052c5e, and the width sweep through
`python3 run_review.py case1_md1_width.sp tt` at commit a13a2ad, with the
decks unchanged.

| figure | before | in the mode |
|---|---|---|
| W of the pfet_01v8 diode for V(ID) = 0.150 V at 30 uA, L = 0.5, 1 and 2 um, tt | about 37, 131, 366 | about 36, 120, 343 |
| V(ID), ideal sink, pfet_01v8 at L = 0.5, 1 and 2 um, tt | 0.156, 0.150, 0.150 V | 0.159, 0.155, 0.153 V |
| the same at ss | 0.139, 0.137, 0.138 V | 0.142, 0.142, 0.142 V |
| the same at ss, −40 °C | 0.025, 0.027, 0.026 V | 0.028, 0.032, 0.030 V |
| V(ID) with the nfet_01v8 sinks at ss, −40 °C | 0.043 to 0.051 V | 0.046 to 0.053 V |
| sink current at ss, −40 °C, for 30 uA | 18.8 to 21.5 uA | 19.5 to 22.1 uA |
| V_SD of MP_f at fs, variants A, B, C, 100 nA | 0.041, 0.052, 0.046 V | 0.039, 0.050, 0.044 V |
| the same at 300 nA | 0.086, 0.095, 0.096 V | 0.083, 0.092, 0.093 V |

The headroom decks keep the widths chosen before (40, 130 and 360), so
their tt rows now sit 3 to 9 mV above 0.150 V. Both verdicts stand. At ss and −40 °C the ID pin still falls to about 30 mV
with an ideal sink, and the real sinks lose 26 to 35 % of their current. At
fs MP_f still keeps only 0.04 to 0.09 V of V_SD for I_f of 100 to 300 nA.

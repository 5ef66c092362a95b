# Sizing of bigrid_tia

bigrid_tia is the active current-feedback transimpedance amplifier of "A
Transimpedance Amplifier Using a Novel Current Mode Feedback Loop" (sections 2
and 3), sized here for SKY130 at a 1.2 V supply, a 5 pF sensor and R_f from
150 to 450 kOhm. The design is made by `bigrid.tia.sizer.size()` from five inputs
through the gm/ID tables and the equations of the architecture's Circuit
section. It writes cells/bigrid_tia.toml, benches/bias.inc and
xschem/bigrid_tia.sch, and xschem netlists the schematic to
cells/bigrid_tia.spice with the kit's xschemrc. Everything in this note is at
schematic level. The layout, its extraction and the signoff benches come
later, and the locked rows are judged only there.

Every ngspice run of the project, like every run of signoff, uses the kit's
compatibility mode (`ngbehavior=hsa`). The runner writes the kit's settings
into a .spiceinit in each run folder and fails a run whose log lacks
"Compatibility modes selected: hs a". Without the mode ngspice bins a device
of nf fingers on its total W, and a pfet_01v8_lvt of four 1 um fingers reads
V_T = 0.079 V instead of the 0.283 V of its one-finger unit (review item D21,
tests/test_ngspice.py). The gm/ID tables are swept at the finger width each
device is drawn at, because the mode bins a finger on its own width.

Figures come from these runs, each named beside its table:

| run | command | commit |
|---|---|---|
| sizes | `make tia` (`python3 -m bigrid.tia`) | 598100a |
| sizing report (doc/sizing_report.md) | `make sizing` (`bigrid sizing --faults --lin`) | 598100a |
| noise study (doc/sizing_study.md and the plots) | `make study` (`python3 -m bigrid.tia.study --out doc`, then bigrid.sizing.study) | 598100a |
| sizing attempts (doc/sizing_attempts.md) | `make attempts` (`python3 -m bigrid.tia.attempts`, then bigrid.sizing.attempts) | 9b5659c |
| the sizes of commit 2ca23c8 in the mode | `bigrid sizing --corners tt --faults --params P --netlist N --bias B`, with P, N and B that commit's cells/bigrid_tia.toml, cells/bigrid_tia.spice and benches/bias.inc (`git show 2ca23c8:FILE`) | 7052c5e |

Three verdicts below come from a run of the sized schematic outside these
commands, and no committed bench makes them yet: charge into IN fails the INL
row, the ss, −40 °C crossing fails, and the ENC fails at ff, 85 °C and 1.14 V.

The sizing and its benches are the same at 598100a, 7052c5e and 9b5659c.
6645d53 added the attempts command, the `--params`, `--netlist` and `--bias`
options of `bigrid sizing`, and the fault runs' use of the bias beside their
netlist. 9b5659c made the runner's mode check and the table loader stricter,
and made the weak-inversion slope read the drawn MP_f's table, which is
sizer.MP's for the committed design. The attempts run at 7052c5e gave the same
figures as the one at 9b5659c.

The sizing code has since moved into the package bigrid/tia (sizer.py,
report.py, study.py and attempts.py). The move left size() and the benches as
they were. The command line of `python3 -m bigrid.tia` gained `--views-only`
and options for its output paths. `make tia` on the moved code writes the same
sizes, bias, schematic and netlist, apart from the module path in the first
line of the sizes file and of the bias. The generated documents above keep the
module paths of the commits that made them.

## What moved

The first sizing (commit 2ca23c8 and before) ran without the kit's mode and
read every table at 5 um fingers. Sized again in the mode, with the same
inputs, the transistor sizes stayed and the bias moved. V_F rose from 0.555 to 0.588 V
and V_0 from 0.506 to 0.541 V, because MP_f's 1 um finger now reads its own
bin, and the filter capacitors grew from 82 to 84 fingers, because their
table is now swept at L = 4 um. On that design the larger ENC figure was 559,
555 and 565 e at tt, ss and ff, 6 to 8 % under the row. We then moved three
inputs and choices (Sizing attempts):

| quantity | first sizing | now |
|---|---|---|
| I_D target | 150 uA | 185 uA |
| MD1:MD2 | 1:8, units of 5 fingers (MD1 5 x 1, MD2 5 x 8) | 1:16, units of 3 fingers (MD1 3 x 1, MD2 3 x 16) |
| I_D reference at the ID pin | 18.75 uA | 11.56 uA |
| kappa target at 450 kOhm | 0.05 | 0.03 |
| M1 | 34 fingers, 170/0.18 um | 42 fingers, 210/0.18 um |
| M2 | 7 fingers, 35/0.9 um | 9 fingers, 45/0.9 um |
| CFD, CFB | 82 fingers, 10.1 pF | 84 fingers, 10.1 pF |
| V_F, V_0 | 0.555 V, 0.506 V | 0.588 V, 0.487 V |

## Inputs and bias

| input | value |
|---|---|
| C_IN | 5 pF |
| I_D (MD2 target) | 185 uA, through a 1:16 mirror from an 11.56 uA reference |
| I_f at 300 kOhm | 200 nA (the search finds 196 nA at tt) |
| kappa at 450 kOhm | 0.03 (target; see the loop below) |
| C_OUT, the largest load on OUTV | 200 fF |

| bias (benches/bias.inc) | value |
|---|---|
| V_CAS | 0.458 V |
| V_F | 0.588 V |
| V_0 | 0.487 V |
| I_D reference, sunk from ID | 11.56 uA |
| I_B seed for 300 kOhm | 200 nA |

V_CAS puts the cascode node X near 0.27 V, V_F puts OUTV near 0.85 V at tt,
and V_0 − V_F = −101 mV comes from the kappa target with the estimated output
conductance at OUTV.

## Devices

| device | kit device | W per finger / L (um) | fingers x units | role |
|---|---|---|---|---|
| M1 | nfet_01v8_lvt | 5 / 0.18 | 42 x 1 | input, at g_m/I_D = 22 from the table |
| M2 | nfet_03v3_nvt | 5 / 0.9 | 9 x 1 | native cascode, L at the kit's longest bin (0.908 um) |
| MP_f | pfet_01v8_lvt | 1 / 0.35 | 1 x 1 | feedback, source at OUTV, drain FB, well at OUTV |
| MP_0 | pfet_01v8_lvt | 1 / 0.35 | 1 x 4 | load, in units of MP_f |
| MD1 | pfet_01v8 | 5 / 0.5 | 3 x 1 | I_D reference diode |
| MD2 | pfet_01v8 | 5 / 0.5 | 3 x 16 | I_D source, gate filtered |
| MB1A, MB1B | nfet_01v8 | 0.5 / 20 | 1 x 1 each, in series | I_B reference diode |
| MB2A, MB2B | nfet_01v8 | 0.5 / 20 | 1 x 1 each, in series | sink of I_f from IN, gate filtered |
| RFD, RFB | res_xhigh_po_0p35 | 0.35 / 135.6 | | filter resistors, 1.00 MOhm each by the kit's model |
| CFD | pfet_01v8_lvt as MOS capacitor | 5 / 4 | 84 x 1 | MD filter capacitor to VDD, 10.1 pF |
| CFB | nfet_01v8_lvt as MOS capacitor | 5 / 4 | 84 x 1 | MB filter capacitor to VSS, 10.1 pF |

The tables are swept at 5 um fingers for nfet_01v8_lvt, nfet_03v3_nvt,
pfet_01v8 and the capacitor's pfet_01v8_lvt (at L = 4 um), at 1 um for MP_f
and MP_0, and at 0.5 um for the MB stacks (at L = 20 um). Both gate filters
have their pole at 15.8 kHz, below the 50 kHz that review item D10 asks for.
The MB stacks are two series devices because nfet_01v8 at 0.42/20 um stops
ngspice at ff (Pclm negative in the model's bin 41), while the sink needs a
low g_m/I_D (review item D15). MD2 delivers 170 uA at tt rather than 185 uA,
because its V_SD (0.35 V) is far below MD1's (1.04 V). The supply current
stays at 176 to 184 uA over the corners and R_f.

## Operating point and headroom

From the sizing report (`make sizing`, commit 598100a), at R_f = 300 kOhm:

| corner | IN | X | OUTV | ID | I(VDD) | least saturation margin (150 / 300 / 450 kOhm) |
|---|---|---|---|---|---|---|
| tt | 0.567 V | 0.270 V | 0.854 V | 0.157 V | 181.3 uA | MB2A 26 mV / M1 208 mV / MP_f 194 mV |
| ss | 0.596 V | 0.251 V | 0.963 V | 0.139 V | 178.4 uA | MB2A 29 mV / MD2 123 mV / MD2 150 mV |
| ff | 0.540 V | 0.288 V | 0.746 V | 0.174 V | 183.5 uA | MB2A 22 mV / MP_f 126 mV / MP_f 109 mV |

Every device that must saturate does so at the three corners and the three
R_f. The 1.2 V stack is tightest in two places. The MB2 stack keeps only 22
to 29 mV at 150 kOhm, where I_B is about 458 nA. MP_f keeps 109 mV at ff and
450 kOhm, because OUTV moves with V_SG of MP_f while V_F is fixed (review
item R2). The ID pin stays at 0.139 V or above at the three corners, as
before the resizing, because the smaller MD1 carries the smaller reference
at the same V_SG. The ss, −40 °C crossing of review item R1 fails. There the
fixed bias takes MD2 out of saturation, and the 1 fC pulse falls far below its
27 °C height whether I_B is held or set again.

At 300 kOhm and tt, M1 is in weak inversion (g_m/I_D 22.3), MD2, MP_f and
MP_0 are in moderate inversion (14.1, 15.4 and 10.7), and the MB stacks are
in strong inversion. The full region table of every corner is in
doc/sizing_report.md.

## Predicted against simulated

`bigrid sizing` evaluates the paper's equations from the .op values of the
netlist (g_m, g_ds, the overlap and junction capacitances) and compares them
with poles fitted to the closed-loop .ac, with a Tian probe in the FB source,
and with a 1 fC transient. The output conductance g_o at OUTV holds g_ds of
MD2, the cascode's output conductance and the filtered-gate term of review
item D17 (4.2 uS at tt).

| tt, 300 kOhm | predicted | simulated | difference |
|---|---|---|---|
| R_f (1/g_msf from the .op) | 300 kOhm | 300 kOhm (.ac at 10 kHz) | 0.0 % |
| R_f (n U_T / I_f) | 236 kOhm | 300 kOhm | −21 % |
| A_0 | 1102 | 1101 (g_m1 R_f) | 0.0 % |
| kappa | 0.032 | 0.030 (fitted omega_d) | +9.4 % |
| omega_d | 2.25e7 rad/s | 2.06e7 rad/s (fit) | +9.4 % |
| omega_N | 3.34e8 rad/s | 3.05e8 rad/s (fit) | +9.5 % |
| omega_c | 8.68e7 rad/s | 7.93e7 rad/s (fit) | +9.5 % |
| xi | 0.260 | 0.260 (fit) | 0.0 % |
| phase margin | 86.2 deg | 86.5 deg (Tian probe) | −0.3 % |
| rise time, 10 to 90 % | 4.6 ns | 4.9 ns (.tran) | −5.0 % |

Over all three corners and R_f, every quantity but one agrees within 19 %
(the largest is omega_N at 150 kOhm and ss, where g_o is 81 uS). The
exception is R_f from the weak-inversion formula, which is 16 to 33 % low at
tt. MP_f runs at g_m/I_D of 15.4 rather than near its weak-inversion peak, so
g_ms falls below I_f/(n U_T), as the paper's section 4 reports above 200 nA.
The remaining poles sit about 9 % high because the .op capacitances leave out
part of the intrinsic charge at OUTV and IN.

The loop is overdamped. g_o (42 to 81 uS) is 7 to 22 times g_msf, so the
fitted kappa stays between 0.020 and 0.048 over the corners and R_f. The
phase margin is 85.4 to 87.6 deg at every corner and R_f, least at 150 kOhm
and ff (review item D16 expected 450 kOhm with g_o = 0). The rise time of the
1 fC pulse is 4.6 to 4.9 ns against the 30 ns row.

## Noise

The ENC script gives two figures at R_f = 300 kOhm, both with CR-RC² of 25 ns
(review items D22 and D28). The chain figure sends the noise and the 1 e pulse
both through the amplifier and the shaper. The input-referred figure divides
the OUTV noise density by |Z_T| (its power by |Z_T|²), weights it as an input
current with CR-RC² on the charge, and divides by the shaper's own 1 e peak,
as the row's words and the paper's section 4 do. They differ because the
amplifier's own poles (near 3 and 49 MHz here) fall inside the shaper's band,
so the chain shapes the pulse longer than CR-RC² of 25 ns and, like a slower
shaper, passes less of M1's and MD2's series noise for the same signal. The
row is judged on the larger, which is the input-referred one at every corner
here.

| corner | chain (e) | input-referred (e) | row's figure (e) | CR-RC² on OUTV, for information (e) |
|---|---|---|---|---|
| tt | 495 | 525 | 525 | 637 |
| ss | 498 | 522 | 522 | 621 |
| ff | 496 | 531 | 531 | 651 |

From the sizing report (commit 598100a). The budget below is the noise
study's split of the input-referred figure (`make study`, commit 598100a):

| device | tt (e) | ss (e) | ff (e) |
|---|---|---|---|
| M1, thermal | 352 | 350 | 359 |
| M1, 1/f | 14 | 14 | 14 |
| MD2 | 245 | 242 | 249 |
| MP_f | 228 | 231 | 223 |
| MB2 stack | 194 | 191 | 196 |
| MP_0 | 36 | 39 | 34 |
| M2 | 27 | 24 | 31 |
| MB1 stack, MD1, filters | under 11 each | under 11 each | under 11 each |
| **total** | **525** | **522** | **531** |

M1 takes 45 % of the noise power, MD2 22 %, MP_f 19 % and the MB2 stack 14 %.
MD2's channel noise is series noise as review item D15 says, and with the gate
filters MD1 and MB1 fall to a few electrons (review item D10). Of MP_f's
228 e, 109 e is 1/f noise of its 1/0.35 um channel.

![ENC budget by device](sizing_budget.png)

### Studies

All at tt and 300 kOhm on the larger figure (`make study`, commit 598100a).
The full tables are in doc/sizing_study.md.

- **M1's size.** The ENC is flat from 170 to 300 um (525 to 527 e) and rises
  to 580 e at 40 um and 541 e at 600 um, so the committed 210 um sits at the
  minimum in W. In L, 0.15 or 0.25 um would save 7 e and 0.5 um costs 37 e.
  At 0.25 um and I_D = 185 uA the MB2 stack leaves saturation at 150 kOhm
  (Sizing attempts, attempt 10), and 0.15 um is not tried there.

  ![ENC against M1's size](sizing_enc_m1.png)

- **I_D.** Each point is a new design from size(). The ENC falls from 655 e at
  100 uA to 525 e at 185 uA, where I(VDD) is 181 uA at tt.

  ![ENC against I_D](sizing_enc_id.png)

- **C_IN.** The ENC is 300 e at 0 pF and 891 e at 10 pF. A line from 2 pF up
  gives 67.3 e/pF, against the paper's 30 e/pF (section 4). M1 alone gives
  68.8 e/pF at g_m1 = 3.67 mS, which scales to 50 e/pF at the paper's 7 mS,
  and MD2 adds a series slope of its own (47 e/pF). The paper's slope was
  taken at 580 kOhm with a 45 ns rise time, so the comparison is
  approximate. The row's 600 e is passed above about 6.1 pF, so the design
  keeps about 1.1 pF at IN for the wiring and the sink's drain.

  ![ENC against C_IN](sizing_enc_cin.png)

### Sizing attempts

size() aims the larger ENC figure at 540 e or less at every corner, within
the 200 uA supply row and with every other row kept, so that the extraction
has room to add capacitance at IN. Each attempt is a design from size() run
through the sizing report's benches at tt, ss and ff (`make attempts`,
commit 9b5659c). The full table, with the supply
current, the ID pin, the saturation margins, the phase margin, the rise time
and the INL of each, is in doc/sizing_attempts.md. Every INL there and below
is for charge drawn from IN, and charge into IN fails the row (Linearity).

| # | attempt | larger ENC, tt / ss / ff (e) | result |
|---|---|---|---|
| 1 | sizes of the first sizing (I_D 150 uA, 1:8, kappa 0.05), tables in the mode | 559 / 555 / 565 | misses the aim by 25 e |
| 2 | MD1 and MD2 at L = 0.35 um | | refused by size(): g_o holds kappa below 0.028 |
| 3 | MP_f and MP_0 at L = 0.5 um | 558 / 553 / 565 | no gain; MB2A leaves saturation at 150 kOhm (−11 mV) |
| 4 | MP_f and MP_0 at L = 1 um | 561 / 556 / 568 | worse; MB2A −117 mV at 150 kOhm |
| 5 | I_D 170 uA | 536 / 532 / 542 | misses by 2 e at ff; INL 2.89 % |
| 6 | I_D 175 uA | 531 / 527 / 537 | meets the aim; the ID pin falls to 0.130 V, INL 2.94 % |
| 7 | I_D 175 uA, MD units of 6 fingers | 530 / 527 / 536 | meets the aim; INL 3.07 %, past the row |
| 8 | I_D 180 uA | | refused by size(): 202.7 uA against the 200 uA supply row |
| 9 | I_D 185 uA through 1:16, MD units of 3 fingers | 521 / 517 / 527 | meets the aim; INL 3.18 %, past the row |
| 10 | the same, M1 at L = 0.25 um | 513 / 515 / 509 | MB2A leaves saturation at 150 kOhm (−3 mV) |
| 11 | I_D 185 uA through 1:16, kappa 0.035 | 524 / 521 / 530 | meets the aim; INL 2.53 % |
| 12 | I_D 185 uA through 1:16, kappa 0.03 | 525 / 522 / 531 | committed; INL 2.34 %, PM 85.4 deg or more |
| 13 | the same at kappa 0.025 | 527 / 524 / 532 | meets the aim; INL 2.16 % |
| 14 | the same at kappa 0.02 | 529 / 527 / 534 | meets the aim; INL 1.98 % |
| 15 | I_D 190 uA through 1:16 | | refused by size(): 202.1 uA against the supply row |

Attempts 11 to 14 all meet the aim and keep this INL under its row, and a
lower kappa trades a few electrons of ENC for INL margin. We chose attempt 12,
where the ENC keeps 9 e under the aim and 69 e under the row at ff, and the
INL keeps 0.66 % under its row at ss. The supply current is then 184.2 uA at
most, 8 % under its row.

The levers behave as follows.

- **MD2.** With V_SG of about 1.05 V fixed by the ID pin, pfet_01v8 stays
  at g_m/I_D of 12 to 17 at every tabulated L, so MD2's channel noise falls
  only with I_D. L = 0.35 um nearly doubles MD2's g_ds, and size() refuses
  it because g_o alone then holds kappa below 0.028.
- **MB2 stack.** Its noise is set by I_f and its g_m/I_D, and a lower g_m/I_D
  needs more V_DSsat, while the stack keeps only 22 to 29 mV at 150 kOhm. We
  did not try a third series device.
- **MP_f and MP_0.** A longer L moves MP_f toward strong inversion, and the
  ENC did not fall at L = 0.5 or 1 um although MP_f's 1/f noise is 109 e.
- **I_D.** It lowers M1's and MD2's series noise together. At 1:8 the
  reference takes an eighth of I_D from the supply row, and 180 uA is
  refused, so the mirror went to 1:16 with units of 3 fingers, which keeps
  the ID pin where it was. I_D = 185 uA met the aim but raised the INL at ss
  to 3.18 %, past the 3 % row, because the faster loop gives a higher peak
  current.
- **kappa.** A lower target draws more of the signal current into MP_0,
  lowers the INL and raises the phase margin, and costs a few electrons of
  MP_0's noise. At 0.03 the INL is 2.34 % at ss and the larger ENC 531 e at ff.

## Linearity

One pulse train of nine charges from 0.5 to 12 fC, drawn from IN (the polarity
that raises I_f), at I_B = 300 nA (`make sizing`, commit 598100a). The INL is
the largest residual from the least-squares line over the 12 fC peak. These
figures are for that polarity only. The row binds in both, and
charge into IN fails it on the sized schematic with no load on OUTV. That
polarity lowers MP_f's current, and in weak inversion the gain then grows with
the signal.

| corner | peak at 12 fC | INL |
|---|---|---|
| tt | 48.1 mV | 1.80 % |
| ss | 38.6 mV | 2.34 % |
| ff | 51.0 mV | 1.72 % |

## Fault predictions

From the sizing report (`make sizing`, commit 598100a), on copies of the
netlist. The ENC fault is judged on the larger figure.

| fault | corner | figure | clean | faulted | limit | fails |
|---|---|---|---|---|---|---|
| M1 at W/4 | tt / ss / ff | ENC, chain / input-referred (e) | 495 / 525, 498 / 522, 496 / 531 | 521 / 566, 531 / 571, 512 / 561 | 600 | no |
| MP_0 at 4 W | tt | phase margin at 150, 300, 450 kOhm (deg) | 85.9, 86.4, 86.9 | 90.2, 89.9, 89.9 | 60 | no |
| MP_0 at 4 W | tt | rise time at 300 kOhm (ns) | 4.86 | 2.63 | 30 | no |

The two-pole model predicts the same directions (89.5 deg at each R_f, and
2.3 ns). ss and ff behave alike (doc/sizing_report.md). None of the three
entries fails the clean design's rows. In weak inversion a quarter-width M1
keeps most of its g_m while its capacitance falls (review item D6), so the
larger figure rises by only 30 to 49 e. On the sizes of commit 2ca23c8 the
same fault gave 546 / 607 e at tt and would have failed the row (Second
methods), and the margin taken for the extraction moved it back under 600 e.
A wider MP_0 lowers kappa, which raises the phase margin (review item D3).
Since C_L barely changes, omega_c holds and the fast pole moves out, so the
leading edge becomes faster while the pulse becomes lower and longer. The
second entry's premise, that damping growing as 1/kappa fails the rise time,
does not hold for a rise time measured on the pulse. All three stand in
signoff/pending as listed misses with this analysis, and no size or bias was
moved to catch them.

## Second methods

Each kind of figure here is checked at one point against a second method,
tightly enough to catch a factor of 2:

| figure | second method | agreement | test or run |
|---|---|---|---|
| the kit's mode in the runner | a 4-finger pfet_01v8_lvt against its one-finger unit | equal V_T, current ratio 4 within 0.1 % | tests/test_ngspice.py |
| gm/ID tables | a fresh .op of one device at its table's width, and of four 1 um fingers | within 1 % | tests/test_gmid.py |
| ENC script, parallel | 4kT/R of a lone resistor, closed-form CR-RC² | 0.013 % | tests/test_enc.py |
| ENC script, series | white series noise, closed form | 0.057 % | tests/test_enc.py |
| input-referred ENC | a white input current on a flat, a one-pole and a resonant Z_T, closed form | within 0.02 % | tests/test_enc.py |
| chain against input-referred | a flat Z_T gives one figure; a pole at the shaper's corner gives the series chain 15 % lower | within 1 % where flat | tests/test_enc.py |
| sizing report in the mode | a second simulation of the netlist of commit 2ca23c8, written apart from the project's code | within 0.2 deg, 0.3 % and 1 e, see below | the run of 7052c5e on the sizes of 2ca23c8 |
| ENC of MP_f | closed form of 2qI_f | 228 e against 280 e | tests/test_report.py |
| ENC of M1 | closed form from the table's drain noise over g_m1² | 353 e against 313 e | tests/test_report.py |
| phase margin | two-pole prediction against the Tian probe | within 0.5 deg | tests/test_report.py |
| Tian probe | a known two-pole loop | 19.83 deg | tests/test_report.py |
| rise time | two-pole prediction against .tran | 4.6 ns against 4.9 ns | tests/test_report.py |
| pole fit | a known two-pole transfer | 1e-6 | tests/test_report.py |
| INL | a hand-fitted four-point line | exact | tests/test_report.py |

The second simulation of the sized schematic (review item D21) gave figures
for the netlist and bias of commit 2ca23c8 in the kit's mode. The project's
runner gives, on the same files at tt:

| figure at tt | second simulation | project, in the mode | project at 2ca23c8, without it |
|---|---|---|---|
| phase margin at 150 kOhm | 84.1 deg | 84.2 deg | 81.0 deg |
| rise time at 300 kOhm | 5.77 ns | 5.79 ns | 6.28 ns |
| rise time with MP_0 at 4 W | 3.24 ns | 3.35 ns | 4.09 ns |
| ENC at 300 kOhm, chain | 514 e | 514 e | 512 e |
| ENC at 300 kOhm, input-referred | 557 e | 558 e | not printed |
| ENC with M1 at W/4, chain / input-referred | 546 / 607 e | 546 / 607 e | 544 e / not printed |

The phase margin and the rise time agree within 1 deg and 3 %. The rise time
with MP_0 at 4 W is 3.4 % apart. The project's fault copy multiplies both W
and nf by four, so the fingers keep their 1 um width, and we did not learn
how the second simulation widened MP_0. The resized design's own figures
(85.9 deg and 4.86 ns at tt) differ from these because its sizes and bias
moved (What moved).

## The rows most at risk

The INL fails its row on the sized schematic for charge into IN
(Linearity), and the ENC fails its row at ff, 85 °C and 1.14 V, because the
thermal noise grows with temperature. At 1.2 V and 27 °C (`make sizing`,
commit 598100a) the supply current is closest to its limit by fraction (184.2
of 200 uA at ff, 92 %), and the ENC next (531 of 600 e at ff, 88 %), then the
INL of charge drawn from IN (2.34 of 3 % at ss, 78 %). Extraction adds no DC
path, so the supply current should hold. It adds wiring capacitance at IN, which raises
the larger ENC figure by about 67 e per pF, so the ENC is the row most at
risk, with about 1.1 pF of room. Wiring at OUTV slows the loop and changes
the peak signal current, so the INL must also be run again on the extracted
netlist. The MB2 stack's 22 mV margin at 150 kOhm and ff is the tightest
headroom.

# Sizing of bigrid_tia

bigrid_tia is the active current-feedback transimpedance amplifier of "A
Transimpedance Amplifier Using a Novel Current Mode Feedback Loop" (sections 2
and 3), sized here for SKY130 at a 1.2 V supply, a 5 pF sensor and R_f from
150 to 450 kOhm. The design is made by `bigrid.tia.size()` from four inputs
through the gm/ID tables and the equations of the architecture's Circuit
section. It writes cells/bigrid_tia.toml, benches/bias.inc and
xschem/bigrid_tia.sch, and xschem netlists the schematic to
cells/bigrid_tia.spice with the kit's xschemrc. Everything in this note is at
schematic level. The layout, its extraction and the signoff benches come
later, and the locked rows are judged only there.

Figures come from three runs, each named beside its table:

| run | command | commit |
|---|---|---|
| sizing report (doc/sizing_report.md) | `make sizing` (`bigrid sizing --faults --lin`) | 0a0576e |
| noise study (doc/sizing_study.md and the plots) | `make study` (`python3 -m bigrid.sizing.study --out doc`) | ec6abac |
| sizes | `make tia` (`python3 -m bigrid.tia`) | f1ddfc8, unchanged at 0a0576e |

The design did not change between ec6abac and 0a0576e, and the sizing report
printed the same figures at both commits.

## Inputs and bias

| input | value |
|---|---|
| C_IN | 5 pF |
| I_D (MD2 target) | 150 uA, through a 1:8 mirror from an 18.75 uA reference |
| I_f at 300 kOhm | 200 nA (the search finds 194 nA at tt) |
| kappa at 450 kOhm | 0.05 (target; see the loop below) |
| C_OUT, the largest load on OUTV | 200 fF |

| bias (benches/bias.inc) | value |
|---|---|
| V_CAS | 0.458 V |
| V_F | 0.555 V |
| V_0 | 0.506 V |
| I_D reference, sunk from ID | 18.75 uA |
| I_B seed for 300 kOhm | 200 nA |

V_CAS puts the cascode node X near 0.30 V, V_F puts OUTV near 0.83 V at tt,
and V_0 − V_F = −49 mV comes from the kappa target with the estimated output
conductance at OUTV.

## Devices

| device | kit device | W per finger / L (um) | fingers x units | role |
|---|---|---|---|---|
| M1 | nfet_01v8_lvt | 5 / 0.18 | 34 x 1 | input, at g_m/I_D = 22 from the table |
| M2 | nfet_03v3_nvt | 5 / 0.9 | 7 x 1 | native cascode, L at the kit's longest bin (0.908 um) |
| MP_f | pfet_01v8_lvt | 1 / 0.35 | 1 x 1 | feedback, source at OUTV, drain FB, well at OUTV |
| MP_0 | pfet_01v8_lvt | 1 / 0.35 | 1 x 4 | load, in units of MP_f |
| MD1 | pfet_01v8 | 5 / 0.5 | 5 x 1 | I_D reference diode |
| MD2 | pfet_01v8 | 5 / 0.5 | 5 x 8 | I_D source, gate filtered |
| MB1A, MB1B | nfet_01v8 | 0.5 / 20 | 1 x 1 each, in series | I_B reference diode |
| MB2A, MB2B | nfet_01v8 | 0.5 / 20 | 1 x 1 each, in series | sink of I_f from IN, gate filtered |
| RFD, RFB | res_xhigh_po_0p35 | 0.35 / 135.6 | | filter resistors, 1.00 MOhm each by the kit's model |
| CFD | pfet_01v8_lvt as MOS capacitor | 5 / 4 | 82 x 1 | MD filter capacitor to VDD, 10.1 pF |
| CFB | nfet_01v8_lvt as MOS capacitor | 5 / 4 | 82 x 1 | MB filter capacitor to VSS, 10.1 pF |

Both gate filters have their pole at 15.8 kHz, below the 50 kHz that review
item D10 asks for. The MB stacks are two series devices because nfet_01v8 at
0.42/20 um stops ngspice at ff (Pclm negative in the model's bin 41) and the
kit's longest nfet_01v8 is 20.2 um, while the sink needs a low g_m/I_D
(review item D15). MD2 delivers 139 uA at tt rather than 150 uA, because its
V_SD (0.38 V) is far below MD1's (1.04 V). The supply current stays at 154 to
160 uA over the corners.

## Operating point and headroom

From the sizing report (`make sizing`, commit 0a0576e), at R_f = 300 kOhm:

| corner | IN | X | OUTV | ID | I(VDD) | least saturation margin (150 / 300 / 450 kOhm) |
|---|---|---|---|---|---|---|
| tt | 0.566 V | 0.264 V | 0.824 V | 0.155 V | 157.7 uA | MB2A 27 mV / MP_f 182 mV / MP_f 164 mV |
| ss | 0.597 V | 0.245 V | 0.932 V | 0.139 V | 155.6 uA | MB2A 30 mV / MD2 156 mV / M1 181 mV |
| ff | 0.533 V | 0.283 V | 0.716 V | 0.172 V | 159.4 uA | MB2A 18 mV / MP_f 101 mV / MP_f 84 mV |

Every device that must saturate does so at the three corners and the three
R_f. The 1.2 V stack is tightest in two places. The MB2 stack keeps only 18
to 30 mV at 150 kOhm, where I_B is about 455 nA. MP_f keeps 84 mV at ff and
450 kOhm, because OUTV moves with V_SG of MP_f while V_F is fixed (review
item R2). The ID pin stays at 0.139 V or above at the three corners, and the
ss, −40 °C crossing of review item R1 is not run yet.

At 300 kOhm and tt, M1 is in weak inversion (g_m/I_D 22.4), MD2 and MP_f are in
moderate inversion (14.2 and 15.5), and the MB stacks and MP_0 are in strong
inversion. The full region table of every corner is in doc/sizing_report.md.

## Predicted against simulated

`bigrid sizing` evaluates the paper's equations from the .op values of the
netlist (g_m, g_ds, the overlap and junction capacitances) and compares them
with poles fitted to the closed-loop .ac, with a Tian probe in the FB source,
and with a 1 fC transient. The output conductance g_o at OUTV holds g_ds of
MD2, the cascode's output conductance and the filtered-gate term of review
item D17 (2.9 uS at tt).

| tt, 300 kOhm | predicted | simulated | difference |
|---|---|---|---|
| R_f (1/g_msf from the .op) | 300 kOhm | 300 kOhm (.ac at 10 kHz) | 0.0 % |
| R_f (n U_T / I_f) | 216 kOhm | 300 kOhm | −28 % |
| A_0 | 910 | 911 (g_m1 R_f) | 0.0 % |
| kappa | 0.052 | 0.048 (fitted omega_d) | +9.5 % |
| omega_d | 3.05e7 rad/s | 2.78e7 rad/s (fit) | +9.5 % |
| omega_N | 2.20e8 rad/s | 2.04e8 rad/s (fit) | +8.1 % |
| omega_c | 8.19e7 rad/s | 7.53e7 rad/s (fit) | +8.8 % |
| xi | 0.372 | 0.369 (fit) | +0.7 % |
| phase margin | 82.2 deg | 82.6 deg (Tian probe) | −0.5 % |
| rise time, 10 to 90 % | 6.0 ns | 6.3 ns (.tran) | −4.2 % |

Over all three corners and R_f, every quantity but one agrees within 12 %
(the largest is omega_N at 150 kOhm and ss). The exception is R_f from the
weak-inversion formula, which is 23 to 39 % low at tt. MP_f runs at g_m/I_D of
15.5 rather than near its weak-inversion peak, so g_ms falls below
I_f/(n U_T), as the paper's section 4 reports above 200 nA. The remaining
poles sit about 9 % high because the .op capacitances leave out part of the
intrinsic charge at OUTV and IN.

The loop is overdamped. g_o (31 uS at tt) is about ten times g_msf, so kappa
stays between 0.033 and 0.079 (fitted) over the corners and R_f, and V_0 − V_F
has little authority over it, as review item D12 found. The phase
margin is 80.2 to 84.6 deg at every corner and R_f, and it is least at
150 kOhm (review item D16 expected 450 kOhm with g_o = 0). The rise time of
the 1 fC pulse is 6.1 to 6.3 ns against the 30 ns row.

## Noise budget

ENC at R_f = 300 kOhm with CR-RC^2 of 25 ns on the equivalent charge signal
(review item D9), from the sizing report (commit 0a0576e) and the noise study
(commit ec6abac):

| device | tt (e) | ss (e) | ff (e) |
|---|---|---|---|
| M1, thermal | 315 | 314 | 312 |
| M1, 1/f | 15 | 15 | 15 |
| MP_f | 264 | 275 | 258 |
| MD2 | 219 | 213 | 223 |
| MB2 stack | 208 | 208 | 210 |
| M2 | 24 | 23 | 27 |
| MP_0 | 18 | 18 | 17 |
| MB1 stack, MD1, filters | under 14 each | under 14 each | under 14 each |
| **total** | **512** | **514** | **509** |

With CR-RC^2 applied to OUTV directly the figure is 697 to 702 e, printed for
information only. M1 takes 38 % of the noise power, MP_f 27 %, MD2 18 % and
the MB2 stack 17 %. MD2's channel noise is series noise as review item D15
says, and with the gate filters MD1 and MB1 fall to a few electrons (review
item D10). Of MP_f's 264 e, 135 e is 1/f noise of its 1/0.35 um channel.

![ENC budget by device](sizing_budget.png)

### Studies

All at tt and 300 kOhm (`make study`, commit ec6abac). The full tables are in
doc/sizing_study.md.

- **M1's size.** The ENC is flat from 170 to 300 um (512 to 513 e) and rises to
  546 e at 40 um and 526 e at 600 um. L = 0.25 um would save 7 e and
  L = 0.5 um costs 28 e. The committed 170/0.18 um sits at the minimum.

  ![ENC against M1's size](sizing_enc_m1.png)

- **I_D.** Each point is a new design from size(). The ENC falls from 572 e at
  100 uA to 496 e at 170 uA, where I(VDD) is 179 uA. We keep 150 uA (158 uA
  of supply) for margin on the supply row after extraction.

  ![ENC against I_D](sizing_enc_id.png)

- **C_IN.** The ENC is 299 e at 0 pF and 779 e at 10 pF. A line from 2 pF up
  gives 53.1 e/pF, against the paper's 30 e/pF (section 4). M1 alone gives
  50.3 e/pF at g_m1 = 3.03 mS, which scales to 33 e/pF at the paper's 7 mS,
  and MD2 adds a series slope of its own. The paper's slope was taken at
  580 kOhm with a 45 ns rise time, so the comparison is approximate. The row's
  600 e is passed above about 6.6 pF.

  ![ENC against C_IN](sizing_enc_cin.png)

## Linearity

One pulse train of nine charges from 0.5 to 12 fC, drawn from IN (the polarity
that raises I_f), at I_B = 300 nA (`make sizing`, commit 0a0576e). The INL is
the largest residual from the least-squares line over the 12 fC peak.

| corner | peak at 12 fC | INL |
|---|---|---|
| tt | 59.9 mV | 2.00 % |
| ss | 51.8 mV | 2.50 % |
| ff | 62.5 mV | 1.85 % |

## Fault predictions

From the sizing report (`make sizing`, commit 0a0576e), on copies of the
netlist:

| fault | corner | figure | clean | faulted | limit | fails |
|---|---|---|---|---|---|---|
| M1 at W/4 | tt / ss / ff | ENC (e) | 512 / 514 / 509 | 544 / 550 / 534 | 600 | no |
| MP_0 at 4 W | tt | phase margin at 150, 300, 450 kOhm (deg) | 81.0, 82.6, 83.8 | 89.2, 88.5, 88.3 | 60 | no |
| MP_0 at 4 W | tt | rise time at 300 kOhm (ns) | 6.28 | 4.09 | 30 | no |

The two-pole model predicts the same directions (88.8, 88.2 and 88.0 deg,
and 3.8 ns). ss and ff behave alike (doc/sizing_report.md). None of the
three entries fails the clean design's rows. In weak inversion a quarter-width
M1 keeps most of its g_m while its capacitance falls (review item D6). A wider
MP_0 lowers kappa, which raises the phase margin (review item D3). Since C_L
barely changes, omega_c holds and the fast pole moves out, so the leading edge
becomes faster while the pulse becomes lower and longer. The second entry's
premise, that damping growing as 1/kappa fails the rise time, does not hold
for a rise time measured on the pulse. All three stand in signoff/pending as
listed misses with this analysis, and no size or bias was moved to catch
them.

## Second methods

Each kind of figure here is checked at one point against a second method,
tightly enough to catch a factor of 2:

| figure | second method | agreement | test |
|---|---|---|---|
| ENC script, parallel | 4kT/R of a lone resistor, closed-form CR-RC^2 | 0.013 % | tests/test_enc.py |
| ENC script, series | white series noise, closed form | 0.057 % | tests/test_enc.py |
| ENC of MP_f | closed form of 2qI_f | 264 e against 278 e | tests/test_report.py |
| ENC of M1 | closed form from the table's drain noise over g_m1^2 | 316 e against 328 e | tests/test_report.py |
| phase margin | two-pole prediction against the Tian probe | within 0.6 deg | tests/test_report.py |
| Tian probe | a known two-pole loop | 19.83 deg | tests/test_report.py |
| rise time | two-pole prediction against .tran | 6.0 ns against 6.3 ns | tests/test_report.py |
| pole fit | a known two-pole transfer | 1e-6 | tests/test_report.py |
| INL | a hand-fitted four-point line | exact | tests/test_report.py |
| gm/ID tables | a fresh .op of one device | within 1 % | tests/test_gmid.py |

## The rows most at risk

On the schematic, ENC is at 86 % of its limit (514 of 600 e at ss) and the
INL at 83 % (2.50 of 3 % at ss). Extraction adds wiring capacitance at IN,
which raises the series ENC by about 53 e per pF, and at OUTV, which slows the
loop and raises the peak signal current. Both rows must be re-run on the
extracted netlist before the sizes are frozen. The MB2 stack's 18 mV margin at
150 kOhm and ff is the tightest headroom.

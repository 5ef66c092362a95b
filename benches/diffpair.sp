* diffpair: diffpair_nfet_01v8_lvt_w1_l0p5 loaded by two equal resistors, systematic input offset

* BIAS
* VB is a fixed 0.55 V, which gives a tail current of about 7, 14 and 24 uA at ss, tt and ff.
* The inputs sit at 0.8 V, so that V_GS of the pair (0.58 V at tt) leaves about 0.22 V
* across the tail, more than twice its V_dsat at every corner. With 40 kOhm loads the outputs
* stay between 0.71 and 1.05 V, so the pair is saturated as well.
.param vcm = 0.8
.param vbias = 0.55
.param rload = 40k

VDD vdd 0 {vdd}
VB vb 0 {vbias}
RP vdd outp {rload}
RN vdd outn {rload}

* DIFFERENTIAL INPUT
* v(inp) = vcm + vid/2 and v(inn) = vcm - vid/2, vid set by alter
VCM cm 0 {vcm}
VDP inp cm 0
VDN cm inn 0

XD inp inn outp outn vb 0 diffpair_nfet_01v8_lvt_w1_l0p5

.control
set num_threads=1

* The offset is the vid that nulls v(outp) - v(outn). The gain is taken once from a 1 mV
* step at vid = 0, and a chord search (Newton with that fixed gain) then runs a fixed
* four steps from the linear estimate. The search's state is kept in the const plot,
* because every .op opens a plot of its own, and is created there before the first .op.
setplot const
let vid = 0
let gain = 0
let residual = 0

* ZERO INPUT AND STEP
op
let const.residual = v(outp) - v(outn)
alter vdp dc = 0.5m
alter vdn dc = 0.5m
op
let const.gain = (v(outp) - v(outn) - residual)/1m
let const.vid = -residual/gain

* CHORD SEARCH
repeat 4
  alter vdp dc = vid/2
  alter vdn dc = vid/2
  op
  let const.residual = v(outp) - v(outn)
  let const.vid = vid - residual/gain
end

* No figure is printed unless the pair amplifies (a gain of at least 2, against 3.1 at ss
* and 8.1 at ff), both loads carry current, and the last step moved vid by under 1 uV.
* A missing vector after a failed .op also lands here.
let settled = 0
let settled = (gain ge 2) & (v(vdd) - v(outp) ge 0.05) & (v(vdd) - v(outn) ge 0.05) & (abs(residual/gain) lt 1u)
if settled
  let vos_mv = 1000*abs(vid)
  print vos_mv
else
  echo diffpair: the pair is off its bias point or the search did not settle and no figure is printed
end
.endc

.end

Two-pole macromodel of the current-feedback loop at R_f = 450 kOhm, loop gain against C_L
.param cin=5p gm1=2.692m gmsf={1/450k} kappa=0.11730 cl=200f

* LOOP BROKEN AT THE FEEDBACK CURRENT
* MP_f is a current source into IN, so driving its control from va breaks the loop without loading it.
va a 0 dc 0 ac 1
gf 0 in a 0 {gmsf}
cin in 0 {cin}
* DC path for the operating point, its pole lies below 1 mHz
rin in 0 1e15
g1 outv 0 in 0 {gm1}
ro outv 0 {kappa/gmsf}
cl outv 0 {cl}

* CLOSED LOOP FOR THE TRANSIMPEDANCE
iin 0 inc dc 0 ac 1
gfc 0 inc outc 0 {gmsf}
cinc inc 0 {cin}
g1c outc 0 inc 0 {gm1}
roc outc 0 {kappa/gmsf}
clc outc 0 {cl}

.control
set num_threads=1
foreach load 200f 250f 300f 350f 400f
  alter cl = $load
  alter clc = $load
  ac dec 400 10k 1g
  let loop = -v(outv)/v(a)
  let loopmag = mag(loop)
  let loopphase = 180/pi*cph(loop)
  let zt = mag(v(outc))
  meas ac fc when loopmag=1
  meas ac phasec find loopphase at=fc
  meas ac zt10k find zt at=10k
  meas ac ztpeak max zt
  let pm = 180 + phasec
  let fcmhz = fc/1e6
  let rfk = zt10k/1e3
  let peakingdb = 20*log10(ztpeak/zt10k)
  echo cl_$load
  echo pm_deg = $&pm
  echo fc_mhz = $&fcmhz
  echo rf_kohm = $&rfk
  echo peaking_db = $&peakingdb
  destroy all
end
.endc
.end

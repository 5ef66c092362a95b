* mirror: mirror_n_1to4_w8_l4 and mirror_p_1to4 at 1:4 with the output drain held at the reference drain voltage

* REFERENCE CURRENTS
* The NMOS reference takes 10 uA, which puts a unit (W/L = 16/4) in moderate inversion
* (g_m/I_D about 12.5 /V, V_GS - V_T about 0.12 V at tt) and leaves IN at or below
* 0.74 V at ss, so a PMOS source above it keeps 0.46 V.
* The pfet_01v8 reference takes 0.5 uA. Its |V_T| is near 1 V at L = 1 um, so a larger
* current pulls IN towards VSS (0.16 V at 1 uA at ss), and 0.5 uA keeps IN at 0.20 V or
* more at tt, ss and ff for an NMOS sink below it.
.param iref_n = 10u
.param iref_p = 0.5u

VDD vdd 0 {vdd}

* NMOS MIRROR
VSN vdd srcn 0
IRN srcn inn {iref_n}
XN inn outn 0 mirror_n_1to4_w8_l4
EN holdn 0 inn 0 1
VON holdn outn 0

* PMOS MIRROR
XP inp outp vdd mirror_p_1to4
IRP inp sinkp {iref_p}
VSP sinkp 0 0
EP holdp 0 inp 0 1
VOP outp holdp 0

.control
set num_threads=1
op

* ratio to N = 4
let ratio_n = i(von)/(4*i(vsn))
let ratio_p = i(vop)/(4*i(vsp))

* No figure is printed unless both references sit where a real source or sink could
* hold them: IN of the NMOS mirror at least 0.2 V below VDD, and IN of the PMOS mirror
* at least 0.15 V above VSS. A missing vector after a failed .op also lands here.
let biased = 0
let biased = (v(vdd) - v(inn) ge 0.2) & (v(inp) ge 0.15)
if biased
  let ratio_err_pct = 100*abs(ratio_n - 1)
  print ratio_err_pct
  let ratio_err_pct = 100*abs(ratio_p - 1)
  print ratio_err_pct
  let ratio = ratio_n
  print ratio
else
  echo mirror: a reference drain is outside its source compliance and no figure is printed
end
.endc

.end

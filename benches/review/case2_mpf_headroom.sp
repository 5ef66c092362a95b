MP_f drain-source headroom, nfet_01v8_lvt M1 at 120 and 160 uA against pfet_01v8_lvt MP_f at fixed V_F
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

* V_F PER VARIANT, SET AT TT FOR OUTV = 0.775 V AT 300 NA
.param vf_a=0.478 vf_b=0.390 vf_c=0.310

vdd vdd 0 1.2

* M1 HELD AT ITS CURRENT WITH THE DRAIN AT 0.3 V
* The gate node balances the target current against the drain current seen in vx, so it settles at V_GS.
vx120 x120 0 0.3
xm1_120 x120 in120 0 0 sky130_fd_pr__nfet_01v8_lvt W=550 L=0.15 nf=110
it120 0 in120 120u
fs120 in120 0 vx120 -1
rs120 in120 0 1e12

vx160 x160 0 0.3
xm1_160 x160 in160 0 0 sky130_fd_pr__nfet_01v8_lvt W=550 L=0.15 nf=110
it160 0 in160 160u
fs160 in160 0 vx160 -1
rs160 in160 0 1e12

* FB FOLLOWS IN OF THE 120 UA COPY
efb fb 0 in120 0 1

* MP_F A, W = 1 L = 0.35, WELL AT SOURCE
vf_a g_a 0 {vf_a}
if_a_i100 0 s_a_i100 100n
xf_a_i100 fb g_a s_a_i100 s_a_i100 sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1
if_a_i300 0 s_a_i300 300n
xf_a_i300 fb g_a s_a_i300 s_a_i300 sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1
if_a_i1000 0 s_a_i1000 1u
xf_a_i1000 fb g_a s_a_i1000 s_a_i1000 sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1

* MP_F B, W = 1 L = 0.35, WELL AT VDD
vf_b g_b 0 {vf_b}
if_b_i100 0 s_b_i100 100n
xf_b_i100 fb g_b s_b_i100 vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1
if_b_i300 0 s_b_i300 300n
xf_b_i300 fb g_b s_b_i300 vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1
if_b_i1000 0 s_b_i1000 1u
xf_b_i1000 fb g_b s_b_i1000 vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1

* MP_F C, W = 2 L = 1, WELL AT SOURCE
vf_c g_c 0 {vf_c}
if_c_i100 0 s_c_i100 100n
xf_c_i100 fb g_c s_c_i100 s_c_i100 sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1
if_c_i300 0 s_c_i300 300n
xf_c_i300 fb g_c s_c_i300 s_c_i300 sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1
if_c_i1000 0 s_c_i1000 1u
xf_c_i1000 fb g_c s_c_i1000 s_c_i1000 sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1

.control
set num_threads=1
op
echo vgs_m1_120 = $&v(in120)
echo vgs_m1_160 = $&v(in160)
echo gm_m1_120 = $&@m.xm1_120.msky130_fd_pr__nfet_01v8_lvt[gm]
let vsd_a_i100 = v(s_a_i100) - v(fb)
echo vsd_a_i100 = $&vsd_a_i100
let vsg_a_i100 = v(s_a_i100) - v(g_a)
echo vsg_a_i100 = $&vsg_a_i100
let gdsgm_a_i100 = @m.xf_a_i100.msky130_fd_pr__pfet_01v8_lvt[gds] / @m.xf_a_i100.msky130_fd_pr__pfet_01v8_lvt[gm]
echo gdsgm_a_i100 = $&gdsgm_a_i100
echo vdsat_a_i100 = $&@m.xf_a_i100.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let vsd_a_i300 = v(s_a_i300) - v(fb)
echo vsd_a_i300 = $&vsd_a_i300
let vsg_a_i300 = v(s_a_i300) - v(g_a)
echo vsg_a_i300 = $&vsg_a_i300
let gdsgm_a_i300 = @m.xf_a_i300.msky130_fd_pr__pfet_01v8_lvt[gds] / @m.xf_a_i300.msky130_fd_pr__pfet_01v8_lvt[gm]
echo gdsgm_a_i300 = $&gdsgm_a_i300
echo vdsat_a_i300 = $&@m.xf_a_i300.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let vsd_a_i1000 = v(s_a_i1000) - v(fb)
echo vsd_a_i1000 = $&vsd_a_i1000
let vsg_a_i1000 = v(s_a_i1000) - v(g_a)
echo vsg_a_i1000 = $&vsg_a_i1000
let gdsgm_a_i1000 = @m.xf_a_i1000.msky130_fd_pr__pfet_01v8_lvt[gds] / @m.xf_a_i1000.msky130_fd_pr__pfet_01v8_lvt[gm]
echo gdsgm_a_i1000 = $&gdsgm_a_i1000
echo vdsat_a_i1000 = $&@m.xf_a_i1000.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let vsd_b_i100 = v(s_b_i100) - v(fb)
echo vsd_b_i100 = $&vsd_b_i100
let vsg_b_i100 = v(s_b_i100) - v(g_b)
echo vsg_b_i100 = $&vsg_b_i100
let gdsgm_b_i100 = @m.xf_b_i100.msky130_fd_pr__pfet_01v8_lvt[gds] / @m.xf_b_i100.msky130_fd_pr__pfet_01v8_lvt[gm]
echo gdsgm_b_i100 = $&gdsgm_b_i100
echo vdsat_b_i100 = $&@m.xf_b_i100.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let vsd_b_i300 = v(s_b_i300) - v(fb)
echo vsd_b_i300 = $&vsd_b_i300
let vsg_b_i300 = v(s_b_i300) - v(g_b)
echo vsg_b_i300 = $&vsg_b_i300
let gdsgm_b_i300 = @m.xf_b_i300.msky130_fd_pr__pfet_01v8_lvt[gds] / @m.xf_b_i300.msky130_fd_pr__pfet_01v8_lvt[gm]
echo gdsgm_b_i300 = $&gdsgm_b_i300
echo vdsat_b_i300 = $&@m.xf_b_i300.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let vsd_b_i1000 = v(s_b_i1000) - v(fb)
echo vsd_b_i1000 = $&vsd_b_i1000
let vsg_b_i1000 = v(s_b_i1000) - v(g_b)
echo vsg_b_i1000 = $&vsg_b_i1000
let gdsgm_b_i1000 = @m.xf_b_i1000.msky130_fd_pr__pfet_01v8_lvt[gds] / @m.xf_b_i1000.msky130_fd_pr__pfet_01v8_lvt[gm]
echo gdsgm_b_i1000 = $&gdsgm_b_i1000
echo vdsat_b_i1000 = $&@m.xf_b_i1000.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let vsd_c_i100 = v(s_c_i100) - v(fb)
echo vsd_c_i100 = $&vsd_c_i100
let vsg_c_i100 = v(s_c_i100) - v(g_c)
echo vsg_c_i100 = $&vsg_c_i100
let gdsgm_c_i100 = @m.xf_c_i100.msky130_fd_pr__pfet_01v8_lvt[gds] / @m.xf_c_i100.msky130_fd_pr__pfet_01v8_lvt[gm]
echo gdsgm_c_i100 = $&gdsgm_c_i100
echo vdsat_c_i100 = $&@m.xf_c_i100.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let vsd_c_i300 = v(s_c_i300) - v(fb)
echo vsd_c_i300 = $&vsd_c_i300
let vsg_c_i300 = v(s_c_i300) - v(g_c)
echo vsg_c_i300 = $&vsg_c_i300
let gdsgm_c_i300 = @m.xf_c_i300.msky130_fd_pr__pfet_01v8_lvt[gds] / @m.xf_c_i300.msky130_fd_pr__pfet_01v8_lvt[gm]
echo gdsgm_c_i300 = $&gdsgm_c_i300
echo vdsat_c_i300 = $&@m.xf_c_i300.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let vsd_c_i1000 = v(s_c_i1000) - v(fb)
echo vsd_c_i1000 = $&vsd_c_i1000
let vsg_c_i1000 = v(s_c_i1000) - v(g_c)
echo vsg_c_i1000 = $&vsg_c_i1000
let gdsgm_c_i1000 = @m.xf_c_i1000.msky130_fd_pr__pfet_01v8_lvt[gds] / @m.xf_c_i1000.msky130_fd_pr__pfet_01v8_lvt[gm]
echo gdsgm_c_i1000 = $&gdsgm_c_i1000
echo vdsat_c_i1000 = $&@m.xf_c_i1000.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.endc
.end

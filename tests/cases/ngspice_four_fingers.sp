* a pfet_01v8_lvt of four 1 um fingers beside its one-finger unit, equal bias
.param vsg = 0.5
.param vsd = 0.3
vtop top 0 1.2
vgate g 0 {1.2 - vsg}
vdrain d 0 {1.2 - vsd}
xfour d g top top sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=4
xone d g top top sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1
.control
op
echo id_four = $&@m.xfour.msky130_fd_pr__pfet_01v8_lvt[id]
echo id_one = $&@m.xone.msky130_fd_pr__pfet_01v8_lvt[id]
echo vth_four = $&@m.xfour.msky130_fd_pr__pfet_01v8_lvt[vth]
echo vth_one = $&@m.xone.msky130_fd_pr__pfet_01v8_lvt[vth]
.endc
.end

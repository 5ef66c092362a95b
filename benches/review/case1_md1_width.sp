MD1 width for a V_SG of 1.0 to 1.1 V at 30 uA, pfet_01v8 diode at tt
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

vdd vdd 0 1.2

* DIODES AT L = 0.5 UM, 5 UM FINGERS
xl0p5w10 l0p5w10 l0p5w10 vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.5 nf=2
il0p5w10 l0p5w10 0 30u
xl0p5w20 l0p5w20 l0p5w20 vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=0.5 nf=4
il0p5w20 l0p5w20 0 30u
xl0p5w30 l0p5w30 l0p5w30 vdd vdd sky130_fd_pr__pfet_01v8 W=30 L=0.5 nf=6
il0p5w30 l0p5w30 0 30u
xl0p5w50 l0p5w50 l0p5w50 vdd vdd sky130_fd_pr__pfet_01v8 W=50 L=0.5 nf=10
il0p5w50 l0p5w50 0 30u
xl0p5w80 l0p5w80 l0p5w80 vdd vdd sky130_fd_pr__pfet_01v8 W=80 L=0.5 nf=16
il0p5w80 l0p5w80 0 30u
xl0p5w120 l0p5w120 l0p5w120 vdd vdd sky130_fd_pr__pfet_01v8 W=120 L=0.5 nf=24
il0p5w120 l0p5w120 0 30u
xl0p5w200 l0p5w200 l0p5w200 vdd vdd sky130_fd_pr__pfet_01v8 W=200 L=0.5 nf=40
il0p5w200 l0p5w200 0 30u
xl0p5w300 l0p5w300 l0p5w300 vdd vdd sky130_fd_pr__pfet_01v8 W=300 L=0.5 nf=60
il0p5w300 l0p5w300 0 30u
xl0p5w500 l0p5w500 l0p5w500 vdd vdd sky130_fd_pr__pfet_01v8 W=500 L=0.5 nf=100
il0p5w500 l0p5w500 0 30u
xl0p5w800 l0p5w800 l0p5w800 vdd vdd sky130_fd_pr__pfet_01v8 W=800 L=0.5 nf=160
il0p5w800 l0p5w800 0 30u

* DIODES AT L = 1 UM, 5 UM FINGERS
xl1w10 l1w10 l1w10 vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 nf=2
il1w10 l1w10 0 30u
xl1w20 l1w20 l1w20 vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=1 nf=4
il1w20 l1w20 0 30u
xl1w30 l1w30 l1w30 vdd vdd sky130_fd_pr__pfet_01v8 W=30 L=1 nf=6
il1w30 l1w30 0 30u
xl1w50 l1w50 l1w50 vdd vdd sky130_fd_pr__pfet_01v8 W=50 L=1 nf=10
il1w50 l1w50 0 30u
xl1w80 l1w80 l1w80 vdd vdd sky130_fd_pr__pfet_01v8 W=80 L=1 nf=16
il1w80 l1w80 0 30u
xl1w120 l1w120 l1w120 vdd vdd sky130_fd_pr__pfet_01v8 W=120 L=1 nf=24
il1w120 l1w120 0 30u
xl1w200 l1w200 l1w200 vdd vdd sky130_fd_pr__pfet_01v8 W=200 L=1 nf=40
il1w200 l1w200 0 30u
xl1w300 l1w300 l1w300 vdd vdd sky130_fd_pr__pfet_01v8 W=300 L=1 nf=60
il1w300 l1w300 0 30u
xl1w500 l1w500 l1w500 vdd vdd sky130_fd_pr__pfet_01v8 W=500 L=1 nf=100
il1w500 l1w500 0 30u
xl1w800 l1w800 l1w800 vdd vdd sky130_fd_pr__pfet_01v8 W=800 L=1 nf=160
il1w800 l1w800 0 30u

* DIODES AT L = 2 UM, 5 UM FINGERS
xl2w10 l2w10 l2w10 vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=2 nf=2
il2w10 l2w10 0 30u
xl2w20 l2w20 l2w20 vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=2 nf=4
il2w20 l2w20 0 30u
xl2w30 l2w30 l2w30 vdd vdd sky130_fd_pr__pfet_01v8 W=30 L=2 nf=6
il2w30 l2w30 0 30u
xl2w50 l2w50 l2w50 vdd vdd sky130_fd_pr__pfet_01v8 W=50 L=2 nf=10
il2w50 l2w50 0 30u
xl2w80 l2w80 l2w80 vdd vdd sky130_fd_pr__pfet_01v8 W=80 L=2 nf=16
il2w80 l2w80 0 30u
xl2w120 l2w120 l2w120 vdd vdd sky130_fd_pr__pfet_01v8 W=120 L=2 nf=24
il2w120 l2w120 0 30u
xl2w200 l2w200 l2w200 vdd vdd sky130_fd_pr__pfet_01v8 W=200 L=2 nf=40
il2w200 l2w200 0 30u
xl2w300 l2w300 l2w300 vdd vdd sky130_fd_pr__pfet_01v8 W=300 L=2 nf=60
il2w300 l2w300 0 30u
xl2w500 l2w500 l2w500 vdd vdd sky130_fd_pr__pfet_01v8 W=500 L=2 nf=100
il2w500 l2w500 0 30u
xl2w800 l2w800 l2w800 vdd vdd sky130_fd_pr__pfet_01v8 W=800 L=2 nf=160
il2w800 l2w800 0 30u

.control
set num_threads=1
op
echo vid_l0p5w10 = $&v(l0p5w10)
echo vid_l0p5w20 = $&v(l0p5w20)
echo vid_l0p5w30 = $&v(l0p5w30)
echo vid_l0p5w50 = $&v(l0p5w50)
echo vid_l0p5w80 = $&v(l0p5w80)
echo vid_l0p5w120 = $&v(l0p5w120)
echo vid_l0p5w200 = $&v(l0p5w200)
echo vid_l0p5w300 = $&v(l0p5w300)
echo vid_l0p5w500 = $&v(l0p5w500)
echo vid_l0p5w800 = $&v(l0p5w800)
echo vid_l1w10 = $&v(l1w10)
echo vid_l1w20 = $&v(l1w20)
echo vid_l1w30 = $&v(l1w30)
echo vid_l1w50 = $&v(l1w50)
echo vid_l1w80 = $&v(l1w80)
echo vid_l1w120 = $&v(l1w120)
echo vid_l1w200 = $&v(l1w200)
echo vid_l1w300 = $&v(l1w300)
echo vid_l1w500 = $&v(l1w500)
echo vid_l1w800 = $&v(l1w800)
echo vid_l2w10 = $&v(l2w10)
echo vid_l2w20 = $&v(l2w20)
echo vid_l2w30 = $&v(l2w30)
echo vid_l2w50 = $&v(l2w50)
echo vid_l2w80 = $&v(l2w80)
echo vid_l2w120 = $&v(l2w120)
echo vid_l2w200 = $&v(l2w200)
echo vid_l2w300 = $&v(l2w300)
echo vid_l2w500 = $&v(l2w500)
echo vid_l2w800 = $&v(l2w800)
.endc
.end

MD1 headroom at the ID pin, diode pfet_01v8 and pfet_01v8_lvt at 30 uA, ideal and nfet_01v8 sinks
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

vdd vdd 0 1.2

* SINK REFERENCES, 30 UA EACH
iref_n20 vdd ref_n20 30u
xref_n20 ref_n20 ref_n20 0 0 sky130_fd_pr__nfet_01v8 W=20 L=1 nf=4
iref_n80 vdd ref_n80 30u
xref_n80 ref_n80 ref_n80 0 0 sky130_fd_pr__nfet_01v8 W=80 L=1 nf=16

* pfet_01v8 widths put V(ID) at 0.15 V at tt, from case1_md1_width.sp.
* MD1 sky130_fd_pr__pfet_01v8 W = 40 L = 0.5
xd_p05 id_p05 id_p05 vdd vdd sky130_fd_pr__pfet_01v8 W=40 L=0.5 nf=8
i_p05 id_p05 0 30u
xd_p05_n20 id_p05_n20 id_p05_n20 vdd vdd sky130_fd_pr__pfet_01v8 W=40 L=0.5 nf=8
vm_p05_n20 id_p05_n20 dn_p05_n20 0
xs_p05_n20 dn_p05_n20 ref_n20 0 0 sky130_fd_pr__nfet_01v8 W=20 L=1 nf=4
xd_p05_n80 id_p05_n80 id_p05_n80 vdd vdd sky130_fd_pr__pfet_01v8 W=40 L=0.5 nf=8
vm_p05_n80 id_p05_n80 dn_p05_n80 0
xs_p05_n80 dn_p05_n80 ref_n80 0 0 sky130_fd_pr__nfet_01v8 W=80 L=1 nf=16

* MD1 sky130_fd_pr__pfet_01v8 W = 130 L = 1
xd_p1 id_p1 id_p1 vdd vdd sky130_fd_pr__pfet_01v8 W=130 L=1 nf=26
i_p1 id_p1 0 30u
xd_p1_n20 id_p1_n20 id_p1_n20 vdd vdd sky130_fd_pr__pfet_01v8 W=130 L=1 nf=26
vm_p1_n20 id_p1_n20 dn_p1_n20 0
xs_p1_n20 dn_p1_n20 ref_n20 0 0 sky130_fd_pr__nfet_01v8 W=20 L=1 nf=4
xd_p1_n80 id_p1_n80 id_p1_n80 vdd vdd sky130_fd_pr__pfet_01v8 W=130 L=1 nf=26
vm_p1_n80 id_p1_n80 dn_p1_n80 0
xs_p1_n80 dn_p1_n80 ref_n80 0 0 sky130_fd_pr__nfet_01v8 W=80 L=1 nf=16

* MD1 sky130_fd_pr__pfet_01v8 W = 360 L = 2
xd_p2 id_p2 id_p2 vdd vdd sky130_fd_pr__pfet_01v8 W=360 L=2 nf=72
i_p2 id_p2 0 30u
xd_p2_n20 id_p2_n20 id_p2_n20 vdd vdd sky130_fd_pr__pfet_01v8 W=360 L=2 nf=72
vm_p2_n20 id_p2_n20 dn_p2_n20 0
xs_p2_n20 dn_p2_n20 ref_n20 0 0 sky130_fd_pr__nfet_01v8 W=20 L=1 nf=4
xd_p2_n80 id_p2_n80 id_p2_n80 vdd vdd sky130_fd_pr__pfet_01v8 W=360 L=2 nf=72
vm_p2_n80 id_p2_n80 dn_p2_n80 0
xs_p2_n80 dn_p2_n80 ref_n80 0 0 sky130_fd_pr__nfet_01v8 W=80 L=1 nf=16

* MD1 sky130_fd_pr__pfet_01v8_lvt W = 40 L = 0.35
xd_lvt035 id_lvt035 id_lvt035 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=0.35 nf=8
i_lvt035 id_lvt035 0 30u
xd_lvt035_n20 id_lvt035_n20 id_lvt035_n20 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=0.35 nf=8
vm_lvt035_n20 id_lvt035_n20 dn_lvt035_n20 0
xs_lvt035_n20 dn_lvt035_n20 ref_n20 0 0 sky130_fd_pr__nfet_01v8 W=20 L=1 nf=4
xd_lvt035_n80 id_lvt035_n80 id_lvt035_n80 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=0.35 nf=8
vm_lvt035_n80 id_lvt035_n80 dn_lvt035_n80 0
xs_lvt035_n80 dn_lvt035_n80 ref_n80 0 0 sky130_fd_pr__nfet_01v8 W=80 L=1 nf=16

* MD1 sky130_fd_pr__pfet_01v8_lvt W = 40 L = 0.5
xd_lvt05 id_lvt05 id_lvt05 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=0.5 nf=8
i_lvt05 id_lvt05 0 30u
xd_lvt05_n20 id_lvt05_n20 id_lvt05_n20 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=0.5 nf=8
vm_lvt05_n20 id_lvt05_n20 dn_lvt05_n20 0
xs_lvt05_n20 dn_lvt05_n20 ref_n20 0 0 sky130_fd_pr__nfet_01v8 W=20 L=1 nf=4
xd_lvt05_n80 id_lvt05_n80 id_lvt05_n80 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=0.5 nf=8
vm_lvt05_n80 id_lvt05_n80 dn_lvt05_n80 0
xs_lvt05_n80 dn_lvt05_n80 ref_n80 0 0 sky130_fd_pr__nfet_01v8 W=80 L=1 nf=16

* MD1 sky130_fd_pr__pfet_01v8_lvt W = 130 L = 1
xd_lvt1 id_lvt1 id_lvt1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=130 L=1 nf=26
i_lvt1 id_lvt1 0 30u
xd_lvt1_n20 id_lvt1_n20 id_lvt1_n20 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=130 L=1 nf=26
vm_lvt1_n20 id_lvt1_n20 dn_lvt1_n20 0
xs_lvt1_n20 dn_lvt1_n20 ref_n20 0 0 sky130_fd_pr__nfet_01v8 W=20 L=1 nf=4
xd_lvt1_n80 id_lvt1_n80 id_lvt1_n80 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=130 L=1 nf=26
vm_lvt1_n80 id_lvt1_n80 dn_lvt1_n80 0
xs_lvt1_n80 dn_lvt1_n80 ref_n80 0 0 sky130_fd_pr__nfet_01v8 W=80 L=1 nf=16

.control
set num_threads=1
op
echo vgs_n20 = $&v(ref_n20)
echo vdsat_n20 = $&@m.xref_n20.msky130_fd_pr__nfet_01v8[vdsat]
echo vgs_n80 = $&v(ref_n80)
echo vdsat_n80 = $&@m.xref_n80.msky130_fd_pr__nfet_01v8[vdsat]
echo vid_p05 = $&v(id_p05)
echo vth_p05 = $&@m.xd_p05.msky130_fd_pr__pfet_01v8[vth]
echo vid_p05_n20 = $&v(id_p05_n20)
echo isink_p05_n20 = $&i(vm_p05_n20)
echo vid_p05_n80 = $&v(id_p05_n80)
echo isink_p05_n80 = $&i(vm_p05_n80)
echo vid_p1 = $&v(id_p1)
echo vth_p1 = $&@m.xd_p1.msky130_fd_pr__pfet_01v8[vth]
echo vid_p1_n20 = $&v(id_p1_n20)
echo isink_p1_n20 = $&i(vm_p1_n20)
echo vid_p1_n80 = $&v(id_p1_n80)
echo isink_p1_n80 = $&i(vm_p1_n80)
echo vid_p2 = $&v(id_p2)
echo vth_p2 = $&@m.xd_p2.msky130_fd_pr__pfet_01v8[vth]
echo vid_p2_n20 = $&v(id_p2_n20)
echo isink_p2_n20 = $&i(vm_p2_n20)
echo vid_p2_n80 = $&v(id_p2_n80)
echo isink_p2_n80 = $&i(vm_p2_n80)
echo vid_lvt035 = $&v(id_lvt035)
echo vth_lvt035 = $&@m.xd_lvt035.msky130_fd_pr__pfet_01v8_lvt[vth]
echo vid_lvt035_n20 = $&v(id_lvt035_n20)
echo isink_lvt035_n20 = $&i(vm_lvt035_n20)
echo vid_lvt035_n80 = $&v(id_lvt035_n80)
echo isink_lvt035_n80 = $&i(vm_lvt035_n80)
echo vid_lvt05 = $&v(id_lvt05)
echo vth_lvt05 = $&@m.xd_lvt05.msky130_fd_pr__pfet_01v8_lvt[vth]
echo vid_lvt05_n20 = $&v(id_lvt05_n20)
echo isink_lvt05_n20 = $&i(vm_lvt05_n20)
echo vid_lvt05_n80 = $&v(id_lvt05_n80)
echo isink_lvt05_n80 = $&i(vm_lvt05_n80)
echo vid_lvt1 = $&v(id_lvt1)
echo vth_lvt1 = $&@m.xd_lvt1.msky130_fd_pr__pfet_01v8_lvt[vth]
echo vid_lvt1_n20 = $&v(id_lvt1_n20)
echo isink_lvt1_n20 = $&i(vm_lvt1_n20)
echo vid_lvt1_n80 = $&v(id_lvt1_n80)
echo isink_lvt1_n80 = $&i(vm_lvt1_n80)
.endc
.end

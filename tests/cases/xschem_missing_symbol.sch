v {xschem version=3.4.5 file_version=1.2 * hand-written test input: M2 names a kit symbol that does not exist
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=VSS}
C {devices/ipin.sym} 0 40 0 0 {name=p2 lab=IN}
C {devices/opin.sym} 0 80 0 0 {name=p3 lab=OUT}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=M1
L=0.5
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 70 0 1 {name=l1 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 280 100 0 0 {name=l2 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 320 130 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 100 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v9.sym} 600 100 0 0 {name=M2
L=0.5
W=2
nf=1
mult=1
model=nfet_01v9
spiceprefix=X
}
C {devices/lab_pin.sym} 620 70 0 1 {name=l5 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 580 100 0 0 {name=l6 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 620 130 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 100 0 1 {name=l8 sig_type=std_logic lab=VSS}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -400 0 0 {name=p1 lab=A}
C {devices/opin.sym} -600 -380 0 0 {name=p2 lab=Y}
C {devices/iopin.sym} -600 -360 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -600 -340 0 0 {name=p4 lab=VSS}
T {MiCE lab 5: control buffer, two lvt inverters} -600 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -100 0 0 {name=MP1 L=0.35 W=4 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l81 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l82 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l83 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l84 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 100 0 0 {name=MN1 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l85 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} -20 100 0 0 {name=l86 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 20 130 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 100 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -100 0 0 {name=MP2 L=0.35 W=12 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -130 0 0 {name=l89 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l90 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 320 -70 0 0 {name=l91 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 320 -100 0 0 {name=l92 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 100 0 0 {name=MN2 L=0.15 W=4 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 70 0 0 {name=l93 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 280 100 0 0 {name=l94 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 320 130 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 100 0 0 {name=l96 sig_type=std_logic lab=VSS}

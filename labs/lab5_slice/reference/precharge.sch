v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=PCHB}
C {devices/iopin.sym} -400 -280 0 0 {name=p2 lab=BL}
C {devices/iopin.sym} -400 -260 0 0 {name=p3 lab=BLB}
C {devices/iopin.sym} -400 -240 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -400 -220 0 0 {name=p5 lab=VSS}
T {MiCE lab 2 reference: precharge pair and equaliser (lvt, L=0.35)} -400 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 0 0 0 {name=MP_BL L=0.35 W=3.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -180 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -220 0 0 0 {name=l2 sig_type=std_logic lab=PCHB}
C {devices/lab_pin.sym} -180 30 0 0 {name=l3 sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} -180 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=MP_BLB L=0.35 W=3.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=PCHB}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 sig_type=std_logic lab=BLB}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=MP_EQ L=0.35 W=3.0 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l9 sig_type=std_logic lab=BLB}
C {devices/lab_pin.sym} -20 200 0 0 {name=l10 sig_type=std_logic lab=PCHB}
C {devices/lab_pin.sym} 20 230 0 0 {name=l11 sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} 20 200 0 0 {name=l12 sig_type=std_logic lab=VDD}

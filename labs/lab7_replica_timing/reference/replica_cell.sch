v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -500 -300 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} -500 -280 0 0 {name=p2 lab=BLB}
C {devices/ipin.sym} -500 -260 0 0 {name=p3 lab=WL}
C {devices/iopin.sym} -500 -240 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -500 -220 0 0 {name=p5 lab=VSS}
T {MiCE lab 7 reference: replica cell (course bitcell, QB tied to VDD: Q holds 0)} -500 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=PG_L L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=WL}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=PG_R L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=BLB}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=WL}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=PD_L L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l9 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} -20 200 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 230 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 200 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 200 0 0 {name=PD_R L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 200 0 0 {name=l14 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 420 230 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 200 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=PU_L L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 0 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 30 0 0 {name=l19 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 220 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=PU_R L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 0 0 0 {name=l22 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 620 30 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 0 0 0 {name=l24 sig_type=std_logic lab=VDD}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -400 0 0 {name=p1 lab=WL0}
C {devices/ipin.sym} -600 -380 0 0 {name=p2 lab=WL1}
C {devices/iopin.sym} -600 -360 0 0 {name=p3 lab=BL0}
C {devices/iopin.sym} -600 -340 0 0 {name=p4 lab=BL1}
C {devices/iopin.sym} -600 -320 0 0 {name=p5 lab=BL2}
C {devices/iopin.sym} -600 -300 0 0 {name=p6 lab=BL3}
C {devices/iopin.sym} -600 -280 0 0 {name=p7 lab=BLB0}
C {devices/iopin.sym} -600 -260 0 0 {name=p8 lab=BLB1}
C {devices/iopin.sym} -600 -240 0 0 {name=p9 lab=BLB2}
C {devices/iopin.sym} -600 -220 0 0 {name=p10 lab=BLB3}
C {devices/ipin.sym} -600 -200 0 0 {name=p11 lab=SLEEP}
C {devices/ipin.sym} -600 -180 0 0 {name=p12 lab=RETB}
C {devices/iopin.sym} -600 -160 0 0 {name=p13 lab=VDD}
C {devices/iopin.sym} -600 -140 0 0 {name=p14 lab=VRET}
C {devices/iopin.sym} -600 -120 0 0 {name=p15 lab=VSS}
T {MiCE lab 8 reference: 2 x 4 course bitcells on VVDD; header pfet_01v8 W=4 L=0.15 nf=2 (SLEEP), retention switch pfet lvt W=4 L=0.35 nf=2 (RETB, VRET)} -600 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -200 0 0 {name=MP_HDR L=0.15 W=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -230 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -320 -200 0 0 {name=l2 sig_type=std_logic lab=SLEEP}
C {devices/lab_pin.sym} -280 -170 0 0 {name=l3 sig_type=std_logic lab=VVDD}
C {devices/lab_pin.sym} -280 -200 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 -200 0 0 {name=MP_RET L=0.35 W=4 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -80 -230 0 0 {name=l5 sig_type=std_logic lab=VVDD}
C {devices/lab_pin.sym} -120 -200 0 0 {name=l6 sig_type=std_logic lab=RETB}
C {devices/lab_pin.sym} -80 -170 0 0 {name=l7 sig_type=std_logic lab=VRET}
C {devices/lab_pin.sym} -80 -200 0 0 {name=l8 sig_type=std_logic lab=VVDD}
C {bitcell.sym} 0 0 0 0 {name=x0_0}
C {devices/lab_pin.sym} -80 -40 0 0 {name=l9 sig_type=std_logic lab=BL0}
C {devices/lab_pin.sym} 80 -40 0 0 {name=l10 sig_type=std_logic lab=BLB0}
C {devices/lab_pin.sym} -80 0 0 0 {name=l11 sig_type=std_logic lab=WL0}
C {devices/lab_pin.sym} 0 -80 0 0 {name=l12 sig_type=std_logic lab=VVDD}
C {devices/lab_pin.sym} 0 80 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {bitcell.sym} 200 0 0 0 {name=x0_1}
C {devices/lab_pin.sym} 120 -40 0 0 {name=l14 sig_type=std_logic lab=BL1}
C {devices/lab_pin.sym} 280 -40 0 0 {name=l15 sig_type=std_logic lab=BLB1}
C {devices/lab_pin.sym} 120 0 0 0 {name=l16 sig_type=std_logic lab=WL0}
C {devices/lab_pin.sym} 200 -80 0 0 {name=l17 sig_type=std_logic lab=VVDD}
C {devices/lab_pin.sym} 200 80 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {bitcell.sym} 400 0 0 0 {name=x0_2}
C {devices/lab_pin.sym} 320 -40 0 0 {name=l19 sig_type=std_logic lab=BL2}
C {devices/lab_pin.sym} 480 -40 0 0 {name=l20 sig_type=std_logic lab=BLB2}
C {devices/lab_pin.sym} 320 0 0 0 {name=l21 sig_type=std_logic lab=WL0}
C {devices/lab_pin.sym} 400 -80 0 0 {name=l22 sig_type=std_logic lab=VVDD}
C {devices/lab_pin.sym} 400 80 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {bitcell.sym} 600 0 0 0 {name=x0_3}
C {devices/lab_pin.sym} 520 -40 0 0 {name=l24 sig_type=std_logic lab=BL3}
C {devices/lab_pin.sym} 680 -40 0 0 {name=l25 sig_type=std_logic lab=BLB3}
C {devices/lab_pin.sym} 520 0 0 0 {name=l26 sig_type=std_logic lab=WL0}
C {devices/lab_pin.sym} 600 -80 0 0 {name=l27 sig_type=std_logic lab=VVDD}
C {devices/lab_pin.sym} 600 80 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {bitcell.sym} 0 200 0 0 {name=x1_0}
C {devices/lab_pin.sym} -80 160 0 0 {name=l29 sig_type=std_logic lab=BL0}
C {devices/lab_pin.sym} 80 160 0 0 {name=l30 sig_type=std_logic lab=BLB0}
C {devices/lab_pin.sym} -80 200 0 0 {name=l31 sig_type=std_logic lab=WL1}
C {devices/lab_pin.sym} 0 120 0 0 {name=l32 sig_type=std_logic lab=VVDD}
C {devices/lab_pin.sym} 0 280 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {bitcell.sym} 200 200 0 0 {name=x1_1}
C {devices/lab_pin.sym} 120 160 0 0 {name=l34 sig_type=std_logic lab=BL1}
C {devices/lab_pin.sym} 280 160 0 0 {name=l35 sig_type=std_logic lab=BLB1}
C {devices/lab_pin.sym} 120 200 0 0 {name=l36 sig_type=std_logic lab=WL1}
C {devices/lab_pin.sym} 200 120 0 0 {name=l37 sig_type=std_logic lab=VVDD}
C {devices/lab_pin.sym} 200 280 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {bitcell.sym} 400 200 0 0 {name=x1_2}
C {devices/lab_pin.sym} 320 160 0 0 {name=l39 sig_type=std_logic lab=BL2}
C {devices/lab_pin.sym} 480 160 0 0 {name=l40 sig_type=std_logic lab=BLB2}
C {devices/lab_pin.sym} 320 200 0 0 {name=l41 sig_type=std_logic lab=WL1}
C {devices/lab_pin.sym} 400 120 0 0 {name=l42 sig_type=std_logic lab=VVDD}
C {devices/lab_pin.sym} 400 280 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {bitcell.sym} 600 200 0 0 {name=x1_3}
C {devices/lab_pin.sym} 520 160 0 0 {name=l44 sig_type=std_logic lab=BL3}
C {devices/lab_pin.sym} 680 160 0 0 {name=l45 sig_type=std_logic lab=BLB3}
C {devices/lab_pin.sym} 520 200 0 0 {name=l46 sig_type=std_logic lab=WL1}
C {devices/lab_pin.sym} 600 120 0 0 {name=l47 sig_type=std_logic lab=VVDD}
C {devices/lab_pin.sym} 600 280 0 0 {name=l48 sig_type=std_logic lab=VSS}

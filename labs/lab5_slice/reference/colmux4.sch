v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -300 0 0 {name=p1 lab=SEL0}
C {devices/ipin.sym} -600 -280 0 0 {name=p2 lab=SEL1}
C {devices/ipin.sym} -600 -260 0 0 {name=p3 lab=SEL2}
C {devices/ipin.sym} -600 -240 0 0 {name=p4 lab=SEL3}
C {devices/ipin.sym} -600 -220 0 0 {name=p5 lab=SELB0}
C {devices/ipin.sym} -600 -200 0 0 {name=p6 lab=SELB1}
C {devices/ipin.sym} -600 -180 0 0 {name=p7 lab=SELB2}
C {devices/ipin.sym} -600 -160 0 0 {name=p8 lab=SELB3}
C {devices/iopin.sym} -600 -140 0 0 {name=p9 lab=BL0}
C {devices/iopin.sym} -600 -120 0 0 {name=p10 lab=BL1}
C {devices/iopin.sym} -600 -100 0 0 {name=p11 lab=BL2}
C {devices/iopin.sym} -600 -80 0 0 {name=p12 lab=BL3}
C {devices/iopin.sym} -600 -60 0 0 {name=p13 lab=BLB0}
C {devices/iopin.sym} -600 -40 0 0 {name=p14 lab=BLB1}
C {devices/iopin.sym} -600 -20 0 0 {name=p15 lab=BLB2}
C {devices/iopin.sym} -600 0 0 0 {name=p16 lab=BLB3}
C {devices/iopin.sym} -600 20 0 0 {name=p17 lab=SN}
C {devices/iopin.sym} -600 40 0 0 {name=p18 lab=SNB}
C {devices/iopin.sym} -600 60 0 0 {name=p19 lab=VDD}
C {devices/iopin.sym} -600 80 0 0 {name=p20 lab=VSS}
T {MiCE lab 4 reference: 4:1 column mux, transmission gates (pfet W=5.0 L=0.35 nf=2, nfet W=0.42 L=0.15)} -600 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MP_T0 L=0.35 W=5.0 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=BL0}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=SELB0}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 150 0 0 {name=MN_T0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 120 0 0 {name=l5 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} -20 150 0 0 {name=l6 sig_type=std_logic lab=SEL0}
C {devices/lab_pin.sym} 20 180 0 0 {name=l7 sig_type=std_logic lab=BL0}
C {devices/lab_pin.sym} 20 150 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 350 0 0 {name=MP_C0 L=0.35 W=5.0 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 320 0 0 {name=l9 sig_type=std_logic lab=BLB0}
C {devices/lab_pin.sym} -20 350 0 0 {name=l10 sig_type=std_logic lab=SELB0}
C {devices/lab_pin.sym} 20 380 0 0 {name=l11 sig_type=std_logic lab=SNB}
C {devices/lab_pin.sym} 20 350 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 500 0 0 {name=MN_C0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l13 sig_type=std_logic lab=SNB}
C {devices/lab_pin.sym} -20 500 0 0 {name=l14 sig_type=std_logic lab=SEL0}
C {devices/lab_pin.sym} 20 530 0 0 {name=l15 sig_type=std_logic lab=BLB0}
C {devices/lab_pin.sym} 20 500 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MP_T1 L=0.35 W=5.0 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l17 sig_type=std_logic lab=BL1}
C {devices/lab_pin.sym} 380 0 0 0 {name=l18 sig_type=std_logic lab=SELB1}
C {devices/lab_pin.sym} 420 30 0 0 {name=l19 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 420 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 150 0 0 {name=MN_T1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 120 0 0 {name=l21 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 380 150 0 0 {name=l22 sig_type=std_logic lab=SEL1}
C {devices/lab_pin.sym} 420 180 0 0 {name=l23 sig_type=std_logic lab=BL1}
C {devices/lab_pin.sym} 420 150 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 350 0 0 {name=MP_C1 L=0.35 W=5.0 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 320 0 0 {name=l25 sig_type=std_logic lab=BLB1}
C {devices/lab_pin.sym} 380 350 0 0 {name=l26 sig_type=std_logic lab=SELB1}
C {devices/lab_pin.sym} 420 380 0 0 {name=l27 sig_type=std_logic lab=SNB}
C {devices/lab_pin.sym} 420 350 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 500 0 0 {name=MN_C1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 470 0 0 {name=l29 sig_type=std_logic lab=SNB}
C {devices/lab_pin.sym} 380 500 0 0 {name=l30 sig_type=std_logic lab=SEL1}
C {devices/lab_pin.sym} 420 530 0 0 {name=l31 sig_type=std_logic lab=BLB1}
C {devices/lab_pin.sym} 420 500 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=MP_T2 L=0.35 W=5.0 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l33 sig_type=std_logic lab=BL2}
C {devices/lab_pin.sym} 780 0 0 0 {name=l34 sig_type=std_logic lab=SELB2}
C {devices/lab_pin.sym} 820 30 0 0 {name=l35 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 820 0 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 150 0 0 {name=MN_T2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 120 0 0 {name=l37 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 780 150 0 0 {name=l38 sig_type=std_logic lab=SEL2}
C {devices/lab_pin.sym} 820 180 0 0 {name=l39 sig_type=std_logic lab=BL2}
C {devices/lab_pin.sym} 820 150 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 350 0 0 {name=MP_C2 L=0.35 W=5.0 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 320 0 0 {name=l41 sig_type=std_logic lab=BLB2}
C {devices/lab_pin.sym} 780 350 0 0 {name=l42 sig_type=std_logic lab=SELB2}
C {devices/lab_pin.sym} 820 380 0 0 {name=l43 sig_type=std_logic lab=SNB}
C {devices/lab_pin.sym} 820 350 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 500 0 0 {name=MN_C2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 470 0 0 {name=l45 sig_type=std_logic lab=SNB}
C {devices/lab_pin.sym} 780 500 0 0 {name=l46 sig_type=std_logic lab=SEL2}
C {devices/lab_pin.sym} 820 530 0 0 {name=l47 sig_type=std_logic lab=BLB2}
C {devices/lab_pin.sym} 820 500 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MP_T3 L=0.35 W=5.0 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l49 sig_type=std_logic lab=BL3}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l50 sig_type=std_logic lab=SELB3}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l51 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l52 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 150 0 0 {name=MN_T3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 120 0 0 {name=l53 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 1180 150 0 0 {name=l54 sig_type=std_logic lab=SEL3}
C {devices/lab_pin.sym} 1220 180 0 0 {name=l55 sig_type=std_logic lab=BL3}
C {devices/lab_pin.sym} 1220 150 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 350 0 0 {name=MP_C3 L=0.35 W=5.0 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 320 0 0 {name=l57 sig_type=std_logic lab=BLB3}
C {devices/lab_pin.sym} 1180 350 0 0 {name=l58 sig_type=std_logic lab=SELB3}
C {devices/lab_pin.sym} 1220 380 0 0 {name=l59 sig_type=std_logic lab=SNB}
C {devices/lab_pin.sym} 1220 350 0 0 {name=l60 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 500 0 0 {name=MN_C3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 470 0 0 {name=l61 sig_type=std_logic lab=SNB}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l62 sig_type=std_logic lab=SEL3}
C {devices/lab_pin.sym} 1220 530 0 0 {name=l63 sig_type=std_logic lab=BLB3}
C {devices/lab_pin.sym} 1220 500 0 0 {name=l64 sig_type=std_logic lab=VSS}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -1000 -300 0 0 {name=p1 lab=SN}
C {devices/ipin.sym} -1000 -280 0 0 {name=p2 lab=SNB}
C {devices/ipin.sym} -1000 -260 0 0 {name=p3 lab=SAE}
C {devices/opin.sym} -1000 -240 0 0 {name=p4 lab=DOUT}
C {devices/opin.sym} -1000 -220 0 0 {name=p5 lab=DOUTB}
C {devices/iopin.sym} -1000 -200 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -1000 -180 0 0 {name=p7 lab=VSS}
T {MiCE lab 6 reference: latch-type sense amplifier (input pair W=6.0 L=0.35, latch nfets W=3.0, lvt)} -1000 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=MN_TAIL L=0.15 W=6.0 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l1 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 300 0 0 {name=l2 sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 20 330 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 300 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 150 0 0 {name=MN_INA L=0.35 W=6.0 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -280 120 0 0 {name=l5 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} -320 150 0 0 {name=l6 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} -280 180 0 0 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -280 150 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 0 0 0 {name=MN_LA L=0.15 W=3.0 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -280 -30 0 0 {name=l9 sig_type=std_logic lab=la}
C {devices/lab_pin.sym} -320 0 0 0 {name=l10 sig_type=std_logic lab=lb}
C {devices/lab_pin.sym} -280 30 0 0 {name=l11 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} -280 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 -150 0 0 {name=MP_LA L=0.35 W=1.0 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -280 -180 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -320 -150 0 0 {name=l14 sig_type=std_logic lab=lb}
C {devices/lab_pin.sym} -280 -120 0 0 {name=l15 sig_type=std_logic lab=la}
C {devices/lab_pin.sym} -280 -150 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -150 -150 0 0 {name=MP_RA L=0.35 W=2.0 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -130 -180 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -170 -150 0 0 {name=l18 sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} -130 -120 0 0 {name=l19 sig_type=std_logic lab=la}
C {devices/lab_pin.sym} -130 -150 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -150 0 0 0 {name=MP_RXA L=0.35 W=1.0 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -130 -30 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -170 0 0 0 {name=l22 sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} -130 30 0 0 {name=l23 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} -130 0 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -600 -150 0 0 {name=MP_OA L=0.35 W=4.0 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -580 -180 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -620 -150 0 0 {name=l26 sig_type=std_logic lab=la}
C {devices/lab_pin.sym} -580 -120 0 0 {name=l27 sig_type=std_logic lab=DOUT}
C {devices/lab_pin.sym} -580 -150 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -600 0 0 0 {name=MN_OA L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -580 -30 0 0 {name=l29 sig_type=std_logic lab=DOUT}
C {devices/lab_pin.sym} -620 0 0 0 {name=l30 sig_type=std_logic lab=la}
C {devices/lab_pin.sym} -580 30 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -580 0 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 150 0 0 {name=MN_INB L=0.35 W=6.0 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 120 0 0 {name=l33 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 280 150 0 0 {name=l34 sig_type=std_logic lab=SNB}
C {devices/lab_pin.sym} 320 180 0 0 {name=l35 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 320 150 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=MN_LB L=0.15 W=3.0 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l37 sig_type=std_logic lab=lb}
C {devices/lab_pin.sym} 280 0 0 0 {name=l38 sig_type=std_logic lab=la}
C {devices/lab_pin.sym} 320 30 0 0 {name=l39 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 320 0 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -150 0 0 {name=MP_LB L=0.35 W=1.0 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -180 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 -150 0 0 {name=l42 sig_type=std_logic lab=la}
C {devices/lab_pin.sym} 320 -120 0 0 {name=l43 sig_type=std_logic lab=lb}
C {devices/lab_pin.sym} 320 -150 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 450 -150 0 0 {name=MP_RB L=0.35 W=2.0 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 470 -180 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 430 -150 0 0 {name=l46 sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 470 -120 0 0 {name=l47 sig_type=std_logic lab=lb}
C {devices/lab_pin.sym} 470 -150 0 0 {name=l48 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 450 0 0 0 {name=MP_RXB L=0.35 W=1.0 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 470 -30 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 430 0 0 0 {name=l50 sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 470 30 0 0 {name=l51 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 470 0 0 0 {name=l52 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -150 0 0 {name=MP_OB L=0.35 W=4.0 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -180 0 0 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 -150 0 0 {name=l54 sig_type=std_logic lab=lb}
C {devices/lab_pin.sym} 620 -120 0 0 {name=l55 sig_type=std_logic lab=DOUTB}
C {devices/lab_pin.sym} 620 -150 0 0 {name=l56 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=MN_OB L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l57 sig_type=std_logic lab=DOUTB}
C {devices/lab_pin.sym} 580 0 0 0 {name=l58 sig_type=std_logic lab=lb}
C {devices/lab_pin.sym} 620 30 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 0 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=MP_EQ L=0.35 W=2.0 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l61 sig_type=std_logic lab=lb}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l62 sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l63 sig_type=std_logic lab=la}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l64 sig_type=std_logic lab=VDD}

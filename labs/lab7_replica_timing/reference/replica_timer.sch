v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -500 -300 0 0 {name=p1 lab=WLEN}
C {devices/ipin.sym} -500 -280 0 0 {name=p2 lab=PCHB}
C {devices/opin.sym} -500 -260 0 0 {name=p3 lab=SAE}
C {devices/iopin.sym} -500 -240 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -500 -220 0 0 {name=p5 lab=VSS}
T {MiCE lab 7 reference: replica timer (16-row replica column, k = 11 cells on WLEN)} -500 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -100 0 0 {name=MP_RBL L=0.35 W=36.0 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 -130 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l26 sig_type=std_logic lab=PCHB}
C {devices/lab_pin.sym} 120 -70 0 0 {name=l27 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 120 -100 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -100 0 0 {name=MP_SAE L=0.35 W=72.0 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l30 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l31 sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 100 0 0 {name=MN_SAE L=0.15 W=38.0 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 0 {name=l33 sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 380 100 0 0 {name=l34 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 420 130 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 100 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {replica_cell.sym} 800 -200 0 0 {name=XR0}
C {devices/lab_pin.sym} 880 -210 0 0 {name=l37 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 880 -190 0 0 {name=l38 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 -210 0 0 {name=l39 sig_type=std_logic lab=WLEN}
C {devices/lab_pin.sym} 800 -250 0 0 {name=l40 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 -150 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {replica_cell.sym} 1100 -200 0 0 {name=XR1}
C {devices/lab_pin.sym} 1180 -210 0 0 {name=l42 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 1180 -190 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 -210 0 0 {name=l44 sig_type=std_logic lab=WLEN}
C {devices/lab_pin.sym} 1100 -250 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1100 -150 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {replica_cell.sym} 1400 -200 0 0 {name=XR2}
C {devices/lab_pin.sym} 1480 -210 0 0 {name=l47 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 1480 -190 0 0 {name=l48 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 -210 0 0 {name=l49 sig_type=std_logic lab=WLEN}
C {devices/lab_pin.sym} 1400 -250 0 0 {name=l50 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1400 -150 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {replica_cell.sym} 1700 -200 0 0 {name=XR3}
C {devices/lab_pin.sym} 1780 -210 0 0 {name=l52 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 1780 -190 0 0 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 -210 0 0 {name=l54 sig_type=std_logic lab=WLEN}
C {devices/lab_pin.sym} 1700 -250 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1700 -150 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {replica_cell.sym} 800 0 0 0 {name=XR4}
C {devices/lab_pin.sym} 880 -10 0 0 {name=l57 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 880 10 0 0 {name=l58 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 -10 0 0 {name=l59 sig_type=std_logic lab=WLEN}
C {devices/lab_pin.sym} 800 -50 0 0 {name=l60 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 50 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {replica_cell.sym} 1100 0 0 0 {name=XR5}
C {devices/lab_pin.sym} 1180 -10 0 0 {name=l62 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 1180 10 0 0 {name=l63 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 -10 0 0 {name=l64 sig_type=std_logic lab=WLEN}
C {devices/lab_pin.sym} 1100 -50 0 0 {name=l65 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1100 50 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {replica_cell.sym} 1400 0 0 0 {name=XR6}
C {devices/lab_pin.sym} 1480 -10 0 0 {name=l67 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 1480 10 0 0 {name=l68 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 -10 0 0 {name=l69 sig_type=std_logic lab=WLEN}
C {devices/lab_pin.sym} 1400 -50 0 0 {name=l70 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1400 50 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {replica_cell.sym} 1700 0 0 0 {name=XR7}
C {devices/lab_pin.sym} 1780 -10 0 0 {name=l72 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 1780 10 0 0 {name=l73 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 -10 0 0 {name=l74 sig_type=std_logic lab=WLEN}
C {devices/lab_pin.sym} 1700 -50 0 0 {name=l75 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1700 50 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {replica_cell.sym} 800 200 0 0 {name=XR8}
C {devices/lab_pin.sym} 880 190 0 0 {name=l77 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 880 210 0 0 {name=l78 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 190 0 0 {name=l79 sig_type=std_logic lab=WLEN}
C {devices/lab_pin.sym} 800 150 0 0 {name=l80 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 250 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {replica_cell.sym} 1100 200 0 0 {name=XR9}
C {devices/lab_pin.sym} 1180 190 0 0 {name=l82 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 1180 210 0 0 {name=l83 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 190 0 0 {name=l84 sig_type=std_logic lab=WLEN}
C {devices/lab_pin.sym} 1100 150 0 0 {name=l85 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1100 250 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {replica_cell.sym} 1400 200 0 0 {name=XR10}
C {devices/lab_pin.sym} 1480 190 0 0 {name=l87 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 1480 210 0 0 {name=l88 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 190 0 0 {name=l89 sig_type=std_logic lab=WLEN}
C {devices/lab_pin.sym} 1400 150 0 0 {name=l90 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1400 250 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {replica_cell.sym} 1700 200 0 0 {name=XR11}
C {devices/lab_pin.sym} 1780 190 0 0 {name=l92 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 1780 210 0 0 {name=l93 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 190 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1700 150 0 0 {name=l95 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1700 250 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {replica_cell.sym} 800 400 0 0 {name=XR12}
C {devices/lab_pin.sym} 880 390 0 0 {name=l97 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 880 410 0 0 {name=l98 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 390 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 350 0 0 {name=l100 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 450 0 0 {name=l101 sig_type=std_logic lab=VSS}
C {replica_cell.sym} 1100 400 0 0 {name=XR13}
C {devices/lab_pin.sym} 1180 390 0 0 {name=l102 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 1180 410 0 0 {name=l103 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 390 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1100 350 0 0 {name=l105 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1100 450 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {replica_cell.sym} 1400 400 0 0 {name=XR14}
C {devices/lab_pin.sym} 1480 390 0 0 {name=l107 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 1480 410 0 0 {name=l108 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 390 0 0 {name=l109 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1400 350 0 0 {name=l110 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1400 450 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {replica_cell.sym} 1700 400 0 0 {name=XR15}
C {devices/lab_pin.sym} 1780 390 0 0 {name=l112 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 1780 410 0 0 {name=l113 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 390 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1700 350 0 0 {name=l115 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1700 450 0 0 {name=l116 sig_type=std_logic lab=VSS}

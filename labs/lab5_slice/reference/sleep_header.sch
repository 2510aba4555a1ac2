v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -400 0 0 {name=p1 lab=SLEEP}
C {devices/iopin.sym} -600 -380 0 0 {name=p2 lab=VVDD}
C {devices/iopin.sym} -600 -360 0 0 {name=p3 lab=VDD}
T {MiCE lab 5: sleep header, pfet_01v8 (standard Vt) W=120 L=0.15 nf=60} -600 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP_HDR L=0.15 W=120 nf=60 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l232 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l233 sig_type=std_logic lab=SLEEP}
C {devices/lab_pin.sym} 20 30 0 0 {name=l234 sig_type=std_logic lab=VVDD}
C {devices/lab_pin.sym} 20 0 0 0 {name=l235 sig_type=std_logic lab=VDD}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} -600 -380 0 0 {name=p2 lab=BLB}
C {devices/ipin.sym} -600 -360 0 0 {name=p3 lab=WL0}
C {devices/ipin.sym} -600 -340 0 0 {name=p4 lab=WL1}
C {devices/ipin.sym} -600 -320 0 0 {name=p5 lab=WL2}
C {devices/ipin.sym} -600 -300 0 0 {name=p6 lab=WL3}
C {devices/ipin.sym} -600 -280 0 0 {name=p7 lab=WL4}
C {devices/ipin.sym} -600 -260 0 0 {name=p8 lab=WL5}
C {devices/ipin.sym} -600 -240 0 0 {name=p9 lab=WL6}
C {devices/ipin.sym} -600 -220 0 0 {name=p10 lab=WL7}
C {devices/ipin.sym} -600 -200 0 0 {name=p11 lab=WL8}
C {devices/ipin.sym} -600 -180 0 0 {name=p12 lab=WL9}
C {devices/ipin.sym} -600 -160 0 0 {name=p13 lab=WL10}
C {devices/ipin.sym} -600 -140 0 0 {name=p14 lab=WL11}
C {devices/ipin.sym} -600 -120 0 0 {name=p15 lab=WL12}
C {devices/ipin.sym} -600 -100 0 0 {name=p16 lab=WL13}
C {devices/ipin.sym} -600 -80 0 0 {name=p17 lab=WL14}
C {devices/ipin.sym} -600 -60 0 0 {name=p18 lab=WL15}
C {devices/iopin.sym} -600 -40 0 0 {name=p19 lab=VDD}
C {devices/iopin.sym} -600 -20 0 0 {name=p20 lab=VSS}
T {MiCE lab 5: one column of the array, 16 course bitcells on BL/BLB (row r on WLr)} -600 -480 0 0 0.3 0.3 {}
C {bitcell.sym} 0 0 0 0 {name=xc0}
C {devices/lab_pin.sym} -80 -40 0 0 {name=l1 sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} 80 -40 0 0 {name=l2 sig_type=std_logic lab=BLB}
C {devices/lab_pin.sym} -80 0 0 0 {name=l3 sig_type=std_logic lab=WL0}
C {devices/lab_pin.sym} 0 -80 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 80 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {bitcell.sym} 0 220 0 0 {name=xc1}
C {devices/lab_pin.sym} -80 180 0 0 {name=l6 sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} 80 180 0 0 {name=l7 sig_type=std_logic lab=BLB}
C {devices/lab_pin.sym} -80 220 0 0 {name=l8 sig_type=std_logic lab=WL1}
C {devices/lab_pin.sym} 0 140 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 300 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {bitcell.sym} 0 440 0 0 {name=xc2}
C {devices/lab_pin.sym} -80 400 0 0 {name=l11 sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} 80 400 0 0 {name=l12 sig_type=std_logic lab=BLB}
C {devices/lab_pin.sym} -80 440 0 0 {name=l13 sig_type=std_logic lab=WL2}
C {devices/lab_pin.sym} 0 360 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 520 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {bitcell.sym} 0 660 0 0 {name=xc3}
C {devices/lab_pin.sym} -80 620 0 0 {name=l16 sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} 80 620 0 0 {name=l17 sig_type=std_logic lab=BLB}
C {devices/lab_pin.sym} -80 660 0 0 {name=l18 sig_type=std_logic lab=WL3}
C {devices/lab_pin.sym} 0 580 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 740 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {bitcell.sym} 0 880 0 0 {name=xc4}
C {devices/lab_pin.sym} -80 840 0 0 {name=l21 sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} 80 840 0 0 {name=l22 sig_type=std_logic lab=BLB}
C {devices/lab_pin.sym} -80 880 0 0 {name=l23 sig_type=std_logic lab=WL4}
C {devices/lab_pin.sym} 0 800 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 960 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {bitcell.sym} 0 1100 0 0 {name=xc5}
C {devices/lab_pin.sym} -80 1060 0 0 {name=l26 sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} 80 1060 0 0 {name=l27 sig_type=std_logic lab=BLB}
C {devices/lab_pin.sym} -80 1100 0 0 {name=l28 sig_type=std_logic lab=WL5}
C {devices/lab_pin.sym} 0 1020 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 1180 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {bitcell.sym} 0 1320 0 0 {name=xc6}
C {devices/lab_pin.sym} -80 1280 0 0 {name=l31 sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} 80 1280 0 0 {name=l32 sig_type=std_logic lab=BLB}
C {devices/lab_pin.sym} -80 1320 0 0 {name=l33 sig_type=std_logic lab=WL6}
C {devices/lab_pin.sym} 0 1240 0 0 {name=l34 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 1400 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {bitcell.sym} 0 1540 0 0 {name=xc7}
C {devices/lab_pin.sym} -80 1500 0 0 {name=l36 sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} 80 1500 0 0 {name=l37 sig_type=std_logic lab=BLB}
C {devices/lab_pin.sym} -80 1540 0 0 {name=l38 sig_type=std_logic lab=WL7}
C {devices/lab_pin.sym} 0 1460 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 1620 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {bitcell.sym} 0 1760 0 0 {name=xc8}
C {devices/lab_pin.sym} -80 1720 0 0 {name=l41 sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} 80 1720 0 0 {name=l42 sig_type=std_logic lab=BLB}
C {devices/lab_pin.sym} -80 1760 0 0 {name=l43 sig_type=std_logic lab=WL8}
C {devices/lab_pin.sym} 0 1680 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 1840 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {bitcell.sym} 0 1980 0 0 {name=xc9}
C {devices/lab_pin.sym} -80 1940 0 0 {name=l46 sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} 80 1940 0 0 {name=l47 sig_type=std_logic lab=BLB}
C {devices/lab_pin.sym} -80 1980 0 0 {name=l48 sig_type=std_logic lab=WL9}
C {devices/lab_pin.sym} 0 1900 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 2060 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {bitcell.sym} 0 2200 0 0 {name=xc10}
C {devices/lab_pin.sym} -80 2160 0 0 {name=l51 sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} 80 2160 0 0 {name=l52 sig_type=std_logic lab=BLB}
C {devices/lab_pin.sym} -80 2200 0 0 {name=l53 sig_type=std_logic lab=WL10}
C {devices/lab_pin.sym} 0 2120 0 0 {name=l54 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 2280 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {bitcell.sym} 0 2420 0 0 {name=xc11}
C {devices/lab_pin.sym} -80 2380 0 0 {name=l56 sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} 80 2380 0 0 {name=l57 sig_type=std_logic lab=BLB}
C {devices/lab_pin.sym} -80 2420 0 0 {name=l58 sig_type=std_logic lab=WL11}
C {devices/lab_pin.sym} 0 2340 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 2500 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {bitcell.sym} 0 2640 0 0 {name=xc12}
C {devices/lab_pin.sym} -80 2600 0 0 {name=l61 sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} 80 2600 0 0 {name=l62 sig_type=std_logic lab=BLB}
C {devices/lab_pin.sym} -80 2640 0 0 {name=l63 sig_type=std_logic lab=WL12}
C {devices/lab_pin.sym} 0 2560 0 0 {name=l64 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 2720 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {bitcell.sym} 0 2860 0 0 {name=xc13}
C {devices/lab_pin.sym} -80 2820 0 0 {name=l66 sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} 80 2820 0 0 {name=l67 sig_type=std_logic lab=BLB}
C {devices/lab_pin.sym} -80 2860 0 0 {name=l68 sig_type=std_logic lab=WL13}
C {devices/lab_pin.sym} 0 2780 0 0 {name=l69 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 2940 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {bitcell.sym} 0 3080 0 0 {name=xc14}
C {devices/lab_pin.sym} -80 3040 0 0 {name=l71 sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} 80 3040 0 0 {name=l72 sig_type=std_logic lab=BLB}
C {devices/lab_pin.sym} -80 3080 0 0 {name=l73 sig_type=std_logic lab=WL14}
C {devices/lab_pin.sym} 0 3000 0 0 {name=l74 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 3160 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {bitcell.sym} 0 3300 0 0 {name=xc15}
C {devices/lab_pin.sym} -80 3260 0 0 {name=l76 sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} 80 3260 0 0 {name=l77 sig_type=std_logic lab=BLB}
C {devices/lab_pin.sym} -80 3300 0 0 {name=l78 sig_type=std_logic lab=WL15}
C {devices/lab_pin.sym} 0 3220 0 0 {name=l79 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 3380 0 0 {name=l80 sig_type=std_logic lab=VSS}

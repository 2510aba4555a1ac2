v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=A0}
C {devices/ipin.sym} -400 -280 0 0 {name=p2 lab=A1}
C {devices/ipin.sym} -400 -260 0 0 {name=p3 lab=A2}
C {devices/ipin.sym} -400 -240 0 0 {name=p4 lab=A3}
C {devices/ipin.sym} -400 -220 0 0 {name=p5 lab=AB0}
C {devices/ipin.sym} -400 -200 0 0 {name=p6 lab=AB1}
C {devices/ipin.sym} -400 -180 0 0 {name=p7 lab=AB2}
C {devices/ipin.sym} -400 -160 0 0 {name=p8 lab=AB3}
C {devices/opin.sym} -400 -140 0 0 {name=p9 lab=WL0}
C {devices/opin.sym} -400 -120 0 0 {name=p10 lab=WL1}
C {devices/opin.sym} -400 -100 0 0 {name=p11 lab=WL2}
C {devices/opin.sym} -400 -80 0 0 {name=p12 lab=WL3}
C {devices/opin.sym} -400 -60 0 0 {name=p13 lab=WL4}
C {devices/opin.sym} -400 -40 0 0 {name=p14 lab=WL5}
C {devices/opin.sym} -400 -20 0 0 {name=p15 lab=WL6}
C {devices/opin.sym} -400 0 0 0 {name=p16 lab=WL7}
C {devices/opin.sym} -400 20 0 0 {name=p17 lab=WL8}
C {devices/opin.sym} -400 40 0 0 {name=p18 lab=WL9}
C {devices/opin.sym} -400 60 0 0 {name=p19 lab=WL10}
C {devices/opin.sym} -400 80 0 0 {name=p20 lab=WL11}
C {devices/opin.sym} -400 100 0 0 {name=p21 lab=WL12}
C {devices/opin.sym} -400 120 0 0 {name=p22 lab=WL13}
C {devices/opin.sym} -400 140 0 0 {name=p23 lab=WL14}
C {devices/opin.sym} -400 160 0 0 {name=p24 lab=WL15}
C {devices/iopin.sym} -400 180 0 0 {name=p25 lab=VDD}
C {devices/iopin.sym} -400 200 0 0 {name=p26 lab=VSS}
C {predec2to4.sym} 0 0 0 0 {name=xpl}
C {devices/lab_pin.sym} -80 -30 0 0 {name=l85 sig_type=std_logic lab=A0}
C {devices/lab_pin.sym} -80 -10 0 0 {name=l86 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} -80 10 0 0 {name=l87 sig_type=std_logic lab=AB0}
C {devices/lab_pin.sym} -80 30 0 0 {name=l88 sig_type=std_logic lab=AB1}
C {devices/lab_pin.sym} 80 -30 0 0 {name=l89 sig_type=std_logic lab=P0}
C {devices/lab_pin.sym} 80 -10 0 0 {name=l90 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 80 10 0 0 {name=l91 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 80 30 0 0 {name=l92 sig_type=std_logic lab=P3}
C {devices/lab_pin.sym} 0 -70 0 0 {name=l93 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 70 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {predec2to4.sym} 0 400 0 0 {name=xph}
C {devices/lab_pin.sym} -80 370 0 0 {name=l95 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} -80 390 0 0 {name=l96 sig_type=std_logic lab=A3}
C {devices/lab_pin.sym} -80 410 0 0 {name=l97 sig_type=std_logic lab=AB2}
C {devices/lab_pin.sym} -80 430 0 0 {name=l98 sig_type=std_logic lab=AB3}
C {devices/lab_pin.sym} 80 370 0 0 {name=l99 sig_type=std_logic lab=Q0}
C {devices/lab_pin.sym} 80 390 0 0 {name=l100 sig_type=std_logic lab=Q1}
C {devices/lab_pin.sym} 80 410 0 0 {name=l101 sig_type=std_logic lab=Q2}
C {devices/lab_pin.sym} 80 430 0 0 {name=l102 sig_type=std_logic lab=Q3}
C {devices/lab_pin.sym} 0 330 0 0 {name=l103 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 470 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {row_driver.sym} 400 0 0 0 {name=xrow0}
C {devices/lab_pin.sym} 320 -10 0 0 {name=l105 sig_type=std_logic lab=P0}
C {devices/lab_pin.sym} 320 10 0 0 {name=l106 sig_type=std_logic lab=Q0}
C {devices/lab_pin.sym} 480 -10 0 0 {name=l107 sig_type=std_logic lab=F0}
C {devices/lab_pin.sym} 480 10 0 0 {name=l108 sig_type=std_logic lab=WL0}
C {devices/lab_pin.sym} 400 -50 0 0 {name=l109 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 400 50 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {row_driver.sym} 400 200 0 0 {name=xrow1}
C {devices/lab_pin.sym} 320 190 0 0 {name=l111 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 320 210 0 0 {name=l112 sig_type=std_logic lab=Q0}
C {devices/lab_pin.sym} 480 190 0 0 {name=l113 sig_type=std_logic lab=F1}
C {devices/lab_pin.sym} 480 210 0 0 {name=l114 sig_type=std_logic lab=WL1}
C {devices/lab_pin.sym} 400 150 0 0 {name=l115 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 400 250 0 0 {name=l116 sig_type=std_logic lab=VSS}
C {row_driver.sym} 400 400 0 0 {name=xrow2}
C {devices/lab_pin.sym} 320 390 0 0 {name=l117 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 320 410 0 0 {name=l118 sig_type=std_logic lab=Q0}
C {devices/lab_pin.sym} 480 390 0 0 {name=l119 sig_type=std_logic lab=F0}
C {devices/lab_pin.sym} 480 410 0 0 {name=l120 sig_type=std_logic lab=WL2}
C {devices/lab_pin.sym} 400 350 0 0 {name=l121 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 400 450 0 0 {name=l122 sig_type=std_logic lab=VSS}
C {row_driver.sym} 400 600 0 0 {name=xrow3}
C {devices/lab_pin.sym} 320 590 0 0 {name=l123 sig_type=std_logic lab=P3}
C {devices/lab_pin.sym} 320 610 0 0 {name=l124 sig_type=std_logic lab=Q0}
C {devices/lab_pin.sym} 480 590 0 0 {name=l125 sig_type=std_logic lab=F1}
C {devices/lab_pin.sym} 480 610 0 0 {name=l126 sig_type=std_logic lab=WL3}
C {devices/lab_pin.sym} 400 550 0 0 {name=l127 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 400 650 0 0 {name=l128 sig_type=std_logic lab=VSS}
C {row_driver.sym} 700 0 0 0 {name=xrow4}
C {devices/lab_pin.sym} 620 -10 0 0 {name=l129 sig_type=std_logic lab=P0}
C {devices/lab_pin.sym} 620 10 0 0 {name=l130 sig_type=std_logic lab=Q1}
C {devices/lab_pin.sym} 780 -10 0 0 {name=l131 sig_type=std_logic lab=F2}
C {devices/lab_pin.sym} 780 10 0 0 {name=l132 sig_type=std_logic lab=WL4}
C {devices/lab_pin.sym} 700 -50 0 0 {name=l133 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 700 50 0 0 {name=l134 sig_type=std_logic lab=VSS}
C {row_driver.sym} 700 200 0 0 {name=xrow5}
C {devices/lab_pin.sym} 620 190 0 0 {name=l135 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 620 210 0 0 {name=l136 sig_type=std_logic lab=Q1}
C {devices/lab_pin.sym} 780 190 0 0 {name=l137 sig_type=std_logic lab=F3}
C {devices/lab_pin.sym} 780 210 0 0 {name=l138 sig_type=std_logic lab=WL5}
C {devices/lab_pin.sym} 700 150 0 0 {name=l139 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 700 250 0 0 {name=l140 sig_type=std_logic lab=VSS}
C {row_driver.sym} 700 400 0 0 {name=xrow6}
C {devices/lab_pin.sym} 620 390 0 0 {name=l141 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 620 410 0 0 {name=l142 sig_type=std_logic lab=Q1}
C {devices/lab_pin.sym} 780 390 0 0 {name=l143 sig_type=std_logic lab=F2}
C {devices/lab_pin.sym} 780 410 0 0 {name=l144 sig_type=std_logic lab=WL6}
C {devices/lab_pin.sym} 700 350 0 0 {name=l145 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 700 450 0 0 {name=l146 sig_type=std_logic lab=VSS}
C {row_driver.sym} 700 600 0 0 {name=xrow7}
C {devices/lab_pin.sym} 620 590 0 0 {name=l147 sig_type=std_logic lab=P3}
C {devices/lab_pin.sym} 620 610 0 0 {name=l148 sig_type=std_logic lab=Q1}
C {devices/lab_pin.sym} 780 590 0 0 {name=l149 sig_type=std_logic lab=F3}
C {devices/lab_pin.sym} 780 610 0 0 {name=l150 sig_type=std_logic lab=WL7}
C {devices/lab_pin.sym} 700 550 0 0 {name=l151 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 700 650 0 0 {name=l152 sig_type=std_logic lab=VSS}
C {row_driver.sym} 1000 0 0 0 {name=xrow8}
C {devices/lab_pin.sym} 920 -10 0 0 {name=l153 sig_type=std_logic lab=P0}
C {devices/lab_pin.sym} 920 10 0 0 {name=l154 sig_type=std_logic lab=Q2}
C {devices/lab_pin.sym} 1080 -10 0 0 {name=l155 sig_type=std_logic lab=F4}
C {devices/lab_pin.sym} 1080 10 0 0 {name=l156 sig_type=std_logic lab=WL8}
C {devices/lab_pin.sym} 1000 -50 0 0 {name=l157 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1000 50 0 0 {name=l158 sig_type=std_logic lab=VSS}
C {row_driver.sym} 1000 200 0 0 {name=xrow9}
C {devices/lab_pin.sym} 920 190 0 0 {name=l159 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 920 210 0 0 {name=l160 sig_type=std_logic lab=Q2}
C {devices/lab_pin.sym} 1080 190 0 0 {name=l161 sig_type=std_logic lab=F5}
C {devices/lab_pin.sym} 1080 210 0 0 {name=l162 sig_type=std_logic lab=WL9}
C {devices/lab_pin.sym} 1000 150 0 0 {name=l163 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1000 250 0 0 {name=l164 sig_type=std_logic lab=VSS}
C {row_driver.sym} 1000 400 0 0 {name=xrow10}
C {devices/lab_pin.sym} 920 390 0 0 {name=l165 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 920 410 0 0 {name=l166 sig_type=std_logic lab=Q2}
C {devices/lab_pin.sym} 1080 390 0 0 {name=l167 sig_type=std_logic lab=F4}
C {devices/lab_pin.sym} 1080 410 0 0 {name=l168 sig_type=std_logic lab=WL10}
C {devices/lab_pin.sym} 1000 350 0 0 {name=l169 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1000 450 0 0 {name=l170 sig_type=std_logic lab=VSS}
C {row_driver.sym} 1000 600 0 0 {name=xrow11}
C {devices/lab_pin.sym} 920 590 0 0 {name=l171 sig_type=std_logic lab=P3}
C {devices/lab_pin.sym} 920 610 0 0 {name=l172 sig_type=std_logic lab=Q2}
C {devices/lab_pin.sym} 1080 590 0 0 {name=l173 sig_type=std_logic lab=F5}
C {devices/lab_pin.sym} 1080 610 0 0 {name=l174 sig_type=std_logic lab=WL11}
C {devices/lab_pin.sym} 1000 550 0 0 {name=l175 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1000 650 0 0 {name=l176 sig_type=std_logic lab=VSS}
C {row_driver.sym} 1300 0 0 0 {name=xrow12}
C {devices/lab_pin.sym} 1220 -10 0 0 {name=l177 sig_type=std_logic lab=P0}
C {devices/lab_pin.sym} 1220 10 0 0 {name=l178 sig_type=std_logic lab=Q3}
C {devices/lab_pin.sym} 1380 -10 0 0 {name=l179 sig_type=std_logic lab=F6}
C {devices/lab_pin.sym} 1380 10 0 0 {name=l180 sig_type=std_logic lab=WL12}
C {devices/lab_pin.sym} 1300 -50 0 0 {name=l181 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1300 50 0 0 {name=l182 sig_type=std_logic lab=VSS}
C {row_driver.sym} 1300 200 0 0 {name=xrow13}
C {devices/lab_pin.sym} 1220 190 0 0 {name=l183 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 1220 210 0 0 {name=l184 sig_type=std_logic lab=Q3}
C {devices/lab_pin.sym} 1380 190 0 0 {name=l185 sig_type=std_logic lab=F7}
C {devices/lab_pin.sym} 1380 210 0 0 {name=l186 sig_type=std_logic lab=WL13}
C {devices/lab_pin.sym} 1300 150 0 0 {name=l187 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1300 250 0 0 {name=l188 sig_type=std_logic lab=VSS}
C {row_driver.sym} 1300 400 0 0 {name=xrow14}
C {devices/lab_pin.sym} 1220 390 0 0 {name=l189 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 1220 410 0 0 {name=l190 sig_type=std_logic lab=Q3}
C {devices/lab_pin.sym} 1380 390 0 0 {name=l191 sig_type=std_logic lab=F6}
C {devices/lab_pin.sym} 1380 410 0 0 {name=l192 sig_type=std_logic lab=WL14}
C {devices/lab_pin.sym} 1300 350 0 0 {name=l193 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1300 450 0 0 {name=l194 sig_type=std_logic lab=VSS}
C {row_driver.sym} 1300 600 0 0 {name=xrow15}
C {devices/lab_pin.sym} 1220 590 0 0 {name=l195 sig_type=std_logic lab=P3}
C {devices/lab_pin.sym} 1220 610 0 0 {name=l196 sig_type=std_logic lab=Q3}
C {devices/lab_pin.sym} 1380 590 0 0 {name=l197 sig_type=std_logic lab=F7}
C {devices/lab_pin.sym} 1380 610 0 0 {name=l198 sig_type=std_logic lab=WL15}
C {devices/lab_pin.sym} 1300 550 0 0 {name=l199 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1300 650 0 0 {name=l200 sig_type=std_logic lab=VSS}

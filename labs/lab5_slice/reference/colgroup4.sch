v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -400 0 0 {name=p1 lab=WL0}
C {devices/ipin.sym} -600 -380 0 0 {name=p2 lab=WL1}
C {devices/ipin.sym} -600 -360 0 0 {name=p3 lab=WL2}
C {devices/ipin.sym} -600 -340 0 0 {name=p4 lab=WL3}
C {devices/ipin.sym} -600 -320 0 0 {name=p5 lab=WL4}
C {devices/ipin.sym} -600 -300 0 0 {name=p6 lab=WL5}
C {devices/ipin.sym} -600 -280 0 0 {name=p7 lab=WL6}
C {devices/ipin.sym} -600 -260 0 0 {name=p8 lab=WL7}
C {devices/ipin.sym} -600 -240 0 0 {name=p9 lab=WL8}
C {devices/ipin.sym} -600 -220 0 0 {name=p10 lab=WL9}
C {devices/ipin.sym} -600 -200 0 0 {name=p11 lab=WL10}
C {devices/ipin.sym} -600 -180 0 0 {name=p12 lab=WL11}
C {devices/ipin.sym} -600 -160 0 0 {name=p13 lab=WL12}
C {devices/ipin.sym} -600 -140 0 0 {name=p14 lab=WL13}
C {devices/ipin.sym} -600 -120 0 0 {name=p15 lab=WL14}
C {devices/ipin.sym} -600 -100 0 0 {name=p16 lab=WL15}
C {devices/ipin.sym} -600 -80 0 0 {name=p17 lab=PCHB}
C {devices/ipin.sym} -600 -60 0 0 {name=p18 lab=WE}
C {devices/ipin.sym} -600 -40 0 0 {name=p19 lab=D}
C {devices/ipin.sym} -600 -20 0 0 {name=p20 lab=SEL0}
C {devices/ipin.sym} -600 0 0 0 {name=p21 lab=SEL1}
C {devices/ipin.sym} -600 20 0 0 {name=p22 lab=SEL2}
C {devices/ipin.sym} -600 40 0 0 {name=p23 lab=SEL3}
C {devices/ipin.sym} -600 60 0 0 {name=p24 lab=SELB0}
C {devices/ipin.sym} -600 80 0 0 {name=p25 lab=SELB1}
C {devices/ipin.sym} -600 100 0 0 {name=p26 lab=SELB2}
C {devices/ipin.sym} -600 120 0 0 {name=p27 lab=SELB3}
C {devices/iopin.sym} -600 140 0 0 {name=p28 lab=SN}
C {devices/iopin.sym} -600 160 0 0 {name=p29 lab=SNB}
C {devices/iopin.sym} -600 180 0 0 {name=p30 lab=VDD}
C {devices/iopin.sym} -600 200 0 0 {name=p31 lab=VSS}
T {MiCE lab 5: column group (4 columns -> data lines SN/SNB), labs 2, 3, 4 periphery} -600 -480 0 0 0.3 0.3 {}
C {bitcol16.sym} 0 0 0 0 {name=xcol0}
C {devices/lab_pin.sym} 80 -150 0 0 {name=l97 sig_type=std_logic lab=BL0}
C {devices/lab_pin.sym} 80 -130 0 0 {name=l98 sig_type=std_logic lab=BLB0}
C {devices/lab_pin.sym} -80 -150 0 0 {name=l99 sig_type=std_logic lab=WL0}
C {devices/lab_pin.sym} -80 -130 0 0 {name=l100 sig_type=std_logic lab=WL1}
C {devices/lab_pin.sym} -80 -110 0 0 {name=l101 sig_type=std_logic lab=WL2}
C {devices/lab_pin.sym} -80 -90 0 0 {name=l102 sig_type=std_logic lab=WL3}
C {devices/lab_pin.sym} -80 -70 0 0 {name=l103 sig_type=std_logic lab=WL4}
C {devices/lab_pin.sym} -80 -50 0 0 {name=l104 sig_type=std_logic lab=WL5}
C {devices/lab_pin.sym} -80 -30 0 0 {name=l105 sig_type=std_logic lab=WL6}
C {devices/lab_pin.sym} -80 -10 0 0 {name=l106 sig_type=std_logic lab=WL7}
C {devices/lab_pin.sym} -80 10 0 0 {name=l107 sig_type=std_logic lab=WL8}
C {devices/lab_pin.sym} -80 30 0 0 {name=l108 sig_type=std_logic lab=WL9}
C {devices/lab_pin.sym} -80 50 0 0 {name=l109 sig_type=std_logic lab=WL10}
C {devices/lab_pin.sym} -80 70 0 0 {name=l110 sig_type=std_logic lab=WL11}
C {devices/lab_pin.sym} -80 90 0 0 {name=l111 sig_type=std_logic lab=WL12}
C {devices/lab_pin.sym} -80 110 0 0 {name=l112 sig_type=std_logic lab=WL13}
C {devices/lab_pin.sym} -80 130 0 0 {name=l113 sig_type=std_logic lab=WL14}
C {devices/lab_pin.sym} -80 150 0 0 {name=l114 sig_type=std_logic lab=WL15}
C {devices/lab_pin.sym} 0 -190 0 0 {name=l115 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 190 0 0 {name=l116 sig_type=std_logic lab=VSS}
C {precharge.sym} 0 600 0 0 {name=xpch0}
C {devices/lab_pin.sym} -80 590 0 0 {name=l117 sig_type=std_logic lab=pchb_l}
C {devices/lab_pin.sym} 80 590 0 0 {name=l118 sig_type=std_logic lab=BL0}
C {devices/lab_pin.sym} 80 610 0 0 {name=l119 sig_type=std_logic lab=BLB0}
C {devices/lab_pin.sym} 0 550 0 0 {name=l120 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 650 0 0 {name=l121 sig_type=std_logic lab=VSS}
C {bitcol16.sym} 500 0 0 0 {name=xcol1}
C {devices/lab_pin.sym} 580 -150 0 0 {name=l122 sig_type=std_logic lab=BL1}
C {devices/lab_pin.sym} 580 -130 0 0 {name=l123 sig_type=std_logic lab=BLB1}
C {devices/lab_pin.sym} 420 -150 0 0 {name=l124 sig_type=std_logic lab=WL0}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l125 sig_type=std_logic lab=WL1}
C {devices/lab_pin.sym} 420 -110 0 0 {name=l126 sig_type=std_logic lab=WL2}
C {devices/lab_pin.sym} 420 -90 0 0 {name=l127 sig_type=std_logic lab=WL3}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l128 sig_type=std_logic lab=WL4}
C {devices/lab_pin.sym} 420 -50 0 0 {name=l129 sig_type=std_logic lab=WL5}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l130 sig_type=std_logic lab=WL6}
C {devices/lab_pin.sym} 420 -10 0 0 {name=l131 sig_type=std_logic lab=WL7}
C {devices/lab_pin.sym} 420 10 0 0 {name=l132 sig_type=std_logic lab=WL8}
C {devices/lab_pin.sym} 420 30 0 0 {name=l133 sig_type=std_logic lab=WL9}
C {devices/lab_pin.sym} 420 50 0 0 {name=l134 sig_type=std_logic lab=WL10}
C {devices/lab_pin.sym} 420 70 0 0 {name=l135 sig_type=std_logic lab=WL11}
C {devices/lab_pin.sym} 420 90 0 0 {name=l136 sig_type=std_logic lab=WL12}
C {devices/lab_pin.sym} 420 110 0 0 {name=l137 sig_type=std_logic lab=WL13}
C {devices/lab_pin.sym} 420 130 0 0 {name=l138 sig_type=std_logic lab=WL14}
C {devices/lab_pin.sym} 420 150 0 0 {name=l139 sig_type=std_logic lab=WL15}
C {devices/lab_pin.sym} 500 -190 0 0 {name=l140 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 190 0 0 {name=l141 sig_type=std_logic lab=VSS}
C {precharge.sym} 500 600 0 0 {name=xpch1}
C {devices/lab_pin.sym} 420 590 0 0 {name=l142 sig_type=std_logic lab=pchb_l}
C {devices/lab_pin.sym} 580 590 0 0 {name=l143 sig_type=std_logic lab=BL1}
C {devices/lab_pin.sym} 580 610 0 0 {name=l144 sig_type=std_logic lab=BLB1}
C {devices/lab_pin.sym} 500 550 0 0 {name=l145 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 650 0 0 {name=l146 sig_type=std_logic lab=VSS}
C {bitcol16.sym} 1000 0 0 0 {name=xcol2}
C {devices/lab_pin.sym} 1080 -150 0 0 {name=l147 sig_type=std_logic lab=BL2}
C {devices/lab_pin.sym} 1080 -130 0 0 {name=l148 sig_type=std_logic lab=BLB2}
C {devices/lab_pin.sym} 920 -150 0 0 {name=l149 sig_type=std_logic lab=WL0}
C {devices/lab_pin.sym} 920 -130 0 0 {name=l150 sig_type=std_logic lab=WL1}
C {devices/lab_pin.sym} 920 -110 0 0 {name=l151 sig_type=std_logic lab=WL2}
C {devices/lab_pin.sym} 920 -90 0 0 {name=l152 sig_type=std_logic lab=WL3}
C {devices/lab_pin.sym} 920 -70 0 0 {name=l153 sig_type=std_logic lab=WL4}
C {devices/lab_pin.sym} 920 -50 0 0 {name=l154 sig_type=std_logic lab=WL5}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l155 sig_type=std_logic lab=WL6}
C {devices/lab_pin.sym} 920 -10 0 0 {name=l156 sig_type=std_logic lab=WL7}
C {devices/lab_pin.sym} 920 10 0 0 {name=l157 sig_type=std_logic lab=WL8}
C {devices/lab_pin.sym} 920 30 0 0 {name=l158 sig_type=std_logic lab=WL9}
C {devices/lab_pin.sym} 920 50 0 0 {name=l159 sig_type=std_logic lab=WL10}
C {devices/lab_pin.sym} 920 70 0 0 {name=l160 sig_type=std_logic lab=WL11}
C {devices/lab_pin.sym} 920 90 0 0 {name=l161 sig_type=std_logic lab=WL12}
C {devices/lab_pin.sym} 920 110 0 0 {name=l162 sig_type=std_logic lab=WL13}
C {devices/lab_pin.sym} 920 130 0 0 {name=l163 sig_type=std_logic lab=WL14}
C {devices/lab_pin.sym} 920 150 0 0 {name=l164 sig_type=std_logic lab=WL15}
C {devices/lab_pin.sym} 1000 -190 0 0 {name=l165 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1000 190 0 0 {name=l166 sig_type=std_logic lab=VSS}
C {precharge.sym} 1000 600 0 0 {name=xpch2}
C {devices/lab_pin.sym} 920 590 0 0 {name=l167 sig_type=std_logic lab=pchb_l}
C {devices/lab_pin.sym} 1080 590 0 0 {name=l168 sig_type=std_logic lab=BL2}
C {devices/lab_pin.sym} 1080 610 0 0 {name=l169 sig_type=std_logic lab=BLB2}
C {devices/lab_pin.sym} 1000 550 0 0 {name=l170 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1000 650 0 0 {name=l171 sig_type=std_logic lab=VSS}
C {bitcol16.sym} 1500 0 0 0 {name=xcol3}
C {devices/lab_pin.sym} 1580 -150 0 0 {name=l172 sig_type=std_logic lab=BL3}
C {devices/lab_pin.sym} 1580 -130 0 0 {name=l173 sig_type=std_logic lab=BLB3}
C {devices/lab_pin.sym} 1420 -150 0 0 {name=l174 sig_type=std_logic lab=WL0}
C {devices/lab_pin.sym} 1420 -130 0 0 {name=l175 sig_type=std_logic lab=WL1}
C {devices/lab_pin.sym} 1420 -110 0 0 {name=l176 sig_type=std_logic lab=WL2}
C {devices/lab_pin.sym} 1420 -90 0 0 {name=l177 sig_type=std_logic lab=WL3}
C {devices/lab_pin.sym} 1420 -70 0 0 {name=l178 sig_type=std_logic lab=WL4}
C {devices/lab_pin.sym} 1420 -50 0 0 {name=l179 sig_type=std_logic lab=WL5}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l180 sig_type=std_logic lab=WL6}
C {devices/lab_pin.sym} 1420 -10 0 0 {name=l181 sig_type=std_logic lab=WL7}
C {devices/lab_pin.sym} 1420 10 0 0 {name=l182 sig_type=std_logic lab=WL8}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l183 sig_type=std_logic lab=WL9}
C {devices/lab_pin.sym} 1420 50 0 0 {name=l184 sig_type=std_logic lab=WL10}
C {devices/lab_pin.sym} 1420 70 0 0 {name=l185 sig_type=std_logic lab=WL11}
C {devices/lab_pin.sym} 1420 90 0 0 {name=l186 sig_type=std_logic lab=WL12}
C {devices/lab_pin.sym} 1420 110 0 0 {name=l187 sig_type=std_logic lab=WL13}
C {devices/lab_pin.sym} 1420 130 0 0 {name=l188 sig_type=std_logic lab=WL14}
C {devices/lab_pin.sym} 1420 150 0 0 {name=l189 sig_type=std_logic lab=WL15}
C {devices/lab_pin.sym} 1500 -190 0 0 {name=l190 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1500 190 0 0 {name=l191 sig_type=std_logic lab=VSS}
C {precharge.sym} 1500 600 0 0 {name=xpch3}
C {devices/lab_pin.sym} 1420 590 0 0 {name=l192 sig_type=std_logic lab=pchb_l}
C {devices/lab_pin.sym} 1580 590 0 0 {name=l193 sig_type=std_logic lab=BL3}
C {devices/lab_pin.sym} 1580 610 0 0 {name=l194 sig_type=std_logic lab=BLB3}
C {devices/lab_pin.sym} 1500 550 0 0 {name=l195 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1500 650 0 0 {name=l196 sig_type=std_logic lab=VSS}
C {colmux4.sym} 500 900 0 0 {name=xmux}
C {devices/lab_pin.sym} 420 810 0 0 {name=l197 sig_type=std_logic lab=SEL0}
C {devices/lab_pin.sym} 420 830 0 0 {name=l198 sig_type=std_logic lab=SEL1}
C {devices/lab_pin.sym} 420 850 0 0 {name=l199 sig_type=std_logic lab=SEL2}
C {devices/lab_pin.sym} 420 870 0 0 {name=l200 sig_type=std_logic lab=SEL3}
C {devices/lab_pin.sym} 420 890 0 0 {name=l201 sig_type=std_logic lab=SELB0}
C {devices/lab_pin.sym} 420 910 0 0 {name=l202 sig_type=std_logic lab=SELB1}
C {devices/lab_pin.sym} 420 930 0 0 {name=l203 sig_type=std_logic lab=SELB2}
C {devices/lab_pin.sym} 420 950 0 0 {name=l204 sig_type=std_logic lab=SELB3}
C {devices/lab_pin.sym} 580 810 0 0 {name=l205 sig_type=std_logic lab=BL0}
C {devices/lab_pin.sym} 580 830 0 0 {name=l206 sig_type=std_logic lab=BL1}
C {devices/lab_pin.sym} 580 850 0 0 {name=l207 sig_type=std_logic lab=BL2}
C {devices/lab_pin.sym} 580 870 0 0 {name=l208 sig_type=std_logic lab=BL3}
C {devices/lab_pin.sym} 580 890 0 0 {name=l209 sig_type=std_logic lab=BLB0}
C {devices/lab_pin.sym} 580 910 0 0 {name=l210 sig_type=std_logic lab=BLB1}
C {devices/lab_pin.sym} 580 930 0 0 {name=l211 sig_type=std_logic lab=BLB2}
C {devices/lab_pin.sym} 580 950 0 0 {name=l212 sig_type=std_logic lab=BLB3}
C {devices/lab_pin.sym} 580 970 0 0 {name=l213 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 580 990 0 0 {name=l214 sig_type=std_logic lab=SNB}
C {devices/lab_pin.sym} 500 770 0 0 {name=l215 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 1030 0 0 {name=l216 sig_type=std_logic lab=VSS}
C {precharge.sym} 500 1300 0 0 {name=xpchd}
C {devices/lab_pin.sym} 420 1290 0 0 {name=l217 sig_type=std_logic lab=pchb_l}
C {devices/lab_pin.sym} 580 1290 0 0 {name=l218 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 580 1310 0 0 {name=l219 sig_type=std_logic lab=SNB}
C {devices/lab_pin.sym} 500 1250 0 0 {name=l220 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 1350 0 0 {name=l221 sig_type=std_logic lab=VSS}
C {ctrl_buf.sym} 0 1300 0 0 {name=xpbuf}
C {devices/lab_pin.sym} -80 1300 0 0 {name=l222 sig_type=std_logic lab=PCHB}
C {devices/lab_pin.sym} 80 1300 0 0 {name=l223 sig_type=std_logic lab=pchb_l}
C {devices/lab_pin.sym} 0 1260 0 0 {name=l224 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 1340 0 0 {name=l225 sig_type=std_logic lab=VSS}
C {write_driver.sym} 1000 1300 0 0 {name=xwd}
C {devices/lab_pin.sym} 920 1290 0 0 {name=l226 sig_type=std_logic lab=WE}
C {devices/lab_pin.sym} 920 1310 0 0 {name=l227 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 1080 1290 0 0 {name=l228 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 1080 1310 0 0 {name=l229 sig_type=std_logic lab=SNB}
C {devices/lab_pin.sym} 1000 1250 0 0 {name=l230 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1000 1350 0 0 {name=l231 sig_type=std_logic lab=VSS}

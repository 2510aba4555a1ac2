v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -280 60 -280 60 280 -60 280 -60 -280 {}
T {@symname} -55 -276 0 0 0.25 0.25 {}
T {@name} -55 264 0 0 0.2 0.2 {}
L 4 -80 -260 -60 -260 {}
B 5 -82.5 -262.5 -77.5 -257.5 {name=WL0 dir=in}
T {WL0} -55 -266 0 0 0.2 0.2 {}
L 4 -80 -240 -60 -240 {}
B 5 -82.5 -242.5 -77.5 -237.5 {name=WL1 dir=in}
T {WL1} -55 -246 0 0 0.2 0.2 {}
L 4 -80 -220 -60 -220 {}
B 5 -82.5 -222.5 -77.5 -217.5 {name=WL2 dir=in}
T {WL2} -55 -226 0 0 0.2 0.2 {}
L 4 -80 -200 -60 -200 {}
B 5 -82.5 -202.5 -77.5 -197.5 {name=WL3 dir=in}
T {WL3} -55 -206 0 0 0.2 0.2 {}
L 4 -80 -180 -60 -180 {}
B 5 -82.5 -182.5 -77.5 -177.5 {name=WL4 dir=in}
T {WL4} -55 -186 0 0 0.2 0.2 {}
L 4 -80 -160 -60 -160 {}
B 5 -82.5 -162.5 -77.5 -157.5 {name=WL5 dir=in}
T {WL5} -55 -166 0 0 0.2 0.2 {}
L 4 -80 -140 -60 -140 {}
B 5 -82.5 -142.5 -77.5 -137.5 {name=WL6 dir=in}
T {WL6} -55 -146 0 0 0.2 0.2 {}
L 4 -80 -120 -60 -120 {}
B 5 -82.5 -122.5 -77.5 -117.5 {name=WL7 dir=in}
T {WL7} -55 -126 0 0 0.2 0.2 {}
L 4 -80 -100 -60 -100 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=WL8 dir=in}
T {WL8} -55 -106 0 0 0.2 0.2 {}
L 4 -80 -80 -60 -80 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=WL9 dir=in}
T {WL9} -55 -86 0 0 0.2 0.2 {}
L 4 -80 -60 -60 -60 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=WL10 dir=in}
T {WL10} -55 -66 0 0 0.2 0.2 {}
L 4 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=WL11 dir=in}
T {WL11} -55 -46 0 0 0.2 0.2 {}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=WL12 dir=in}
T {WL12} -55 -26 0 0 0.2 0.2 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=WL13 dir=in}
T {WL13} -55 -6 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=WL14 dir=in}
T {WL14} -55 14 0 0 0.2 0.2 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=WL15 dir=in}
T {WL15} -55 34 0 0 0.2 0.2 {}
L 4 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=PCHB dir=in}
T {PCHB} -55 54 0 0 0.2 0.2 {}
L 4 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=WE dir=in}
T {WE} -55 74 0 0 0.2 0.2 {}
L 4 -80 100 -60 100 {}
B 5 -82.5 97.5 -77.5 102.5 {name=D dir=in}
T {D} -55 94 0 0 0.2 0.2 {}
L 4 -80 120 -60 120 {}
B 5 -82.5 117.5 -77.5 122.5 {name=SEL0 dir=in}
T {SEL0} -55 114 0 0 0.2 0.2 {}
L 4 -80 140 -60 140 {}
B 5 -82.5 137.5 -77.5 142.5 {name=SEL1 dir=in}
T {SEL1} -55 134 0 0 0.2 0.2 {}
L 4 -80 160 -60 160 {}
B 5 -82.5 157.5 -77.5 162.5 {name=SEL2 dir=in}
T {SEL2} -55 154 0 0 0.2 0.2 {}
L 4 -80 180 -60 180 {}
B 5 -82.5 177.5 -77.5 182.5 {name=SEL3 dir=in}
T {SEL3} -55 174 0 0 0.2 0.2 {}
L 4 -80 200 -60 200 {}
B 5 -82.5 197.5 -77.5 202.5 {name=SELB0 dir=in}
T {SELB0} -55 194 0 0 0.2 0.2 {}
L 4 -80 220 -60 220 {}
B 5 -82.5 217.5 -77.5 222.5 {name=SELB1 dir=in}
T {SELB1} -55 214 0 0 0.2 0.2 {}
L 4 -80 240 -60 240 {}
B 5 -82.5 237.5 -77.5 242.5 {name=SELB2 dir=in}
T {SELB2} -55 234 0 0 0.2 0.2 {}
L 4 -80 260 -60 260 {}
B 5 -82.5 257.5 -77.5 262.5 {name=SELB3 dir=in}
T {SELB3} -55 254 0 0 0.2 0.2 {}
L 4 80 -260 60 -260 {}
B 5 77.5 -262.5 82.5 -257.5 {name=SN dir=inout}
T {SN} 55 -266 0 1 0.2 0.2 {}
L 4 80 -240 60 -240 {}
B 5 77.5 -242.5 82.5 -237.5 {name=SNB dir=inout}
T {SNB} 55 -246 0 1 0.2 0.2 {}
L 4 0 -300 0 -280 {}
B 5 -2.5 -302.5 2.5 -297.5 {name=VDD dir=inout}
T {VDD} 4 -266 0 0 0.2 0.2 {}
L 4 0 300 0 280 {}
B 5 -2.5 297.5 2.5 302.5 {name=VSS dir=inout}
T {VSS} 4 250 0 0 0.2 0.2 {}

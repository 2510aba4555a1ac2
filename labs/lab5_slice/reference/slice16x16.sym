v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -240 60 -240 60 240 -60 240 -60 -240 {}
T {@symname} -55 -236 0 0 0.25 0.25 {}
T {@name} -55 224 0 0 0.2 0.2 {}
L 4 -80 -220 -60 -220 {}
B 5 -82.5 -222.5 -77.5 -217.5 {name=A0 dir=in}
T {A0} -55 -226 0 0 0.2 0.2 {}
L 4 -80 -200 -60 -200 {}
B 5 -82.5 -202.5 -77.5 -197.5 {name=A1 dir=in}
T {A1} -55 -206 0 0 0.2 0.2 {}
L 4 -80 -180 -60 -180 {}
B 5 -82.5 -182.5 -77.5 -177.5 {name=A2 dir=in}
T {A2} -55 -186 0 0 0.2 0.2 {}
L 4 -80 -160 -60 -160 {}
B 5 -82.5 -162.5 -77.5 -157.5 {name=A3 dir=in}
T {A3} -55 -166 0 0 0.2 0.2 {}
L 4 -80 -140 -60 -140 {}
B 5 -82.5 -142.5 -77.5 -137.5 {name=AB0 dir=in}
T {AB0} -55 -146 0 0 0.2 0.2 {}
L 4 -80 -120 -60 -120 {}
B 5 -82.5 -122.5 -77.5 -117.5 {name=AB1 dir=in}
T {AB1} -55 -126 0 0 0.2 0.2 {}
L 4 -80 -100 -60 -100 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=AB2 dir=in}
T {AB2} -55 -106 0 0 0.2 0.2 {}
L 4 -80 -80 -60 -80 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=AB3 dir=in}
T {AB3} -55 -86 0 0 0.2 0.2 {}
L 4 -80 -60 -60 -60 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=SEL0 dir=in}
T {SEL0} -55 -66 0 0 0.2 0.2 {}
L 4 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=SEL1 dir=in}
T {SEL1} -55 -46 0 0 0.2 0.2 {}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=SEL2 dir=in}
T {SEL2} -55 -26 0 0 0.2 0.2 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=SEL3 dir=in}
T {SEL3} -55 -6 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=SELB0 dir=in}
T {SELB0} -55 14 0 0 0.2 0.2 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=SELB1 dir=in}
T {SELB1} -55 34 0 0 0.2 0.2 {}
L 4 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=SELB2 dir=in}
T {SELB2} -55 54 0 0 0.2 0.2 {}
L 4 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=SELB3 dir=in}
T {SELB3} -55 74 0 0 0.2 0.2 {}
L 4 -80 100 -60 100 {}
B 5 -82.5 97.5 -77.5 102.5 {name=D0 dir=in}
T {D0} -55 94 0 0 0.2 0.2 {}
L 4 -80 120 -60 120 {}
B 5 -82.5 117.5 -77.5 122.5 {name=D1 dir=in}
T {D1} -55 114 0 0 0.2 0.2 {}
L 4 -80 140 -60 140 {}
B 5 -82.5 137.5 -77.5 142.5 {name=D2 dir=in}
T {D2} -55 134 0 0 0.2 0.2 {}
L 4 -80 160 -60 160 {}
B 5 -82.5 157.5 -77.5 162.5 {name=D3 dir=in}
T {D3} -55 154 0 0 0.2 0.2 {}
L 4 -80 180 -60 180 {}
B 5 -82.5 177.5 -77.5 182.5 {name=WE dir=in}
T {WE} -55 174 0 0 0.2 0.2 {}
L 4 -80 200 -60 200 {}
B 5 -82.5 197.5 -77.5 202.5 {name=PCHB dir=in}
T {PCHB} -55 194 0 0 0.2 0.2 {}
L 4 -80 220 -60 220 {}
B 5 -82.5 217.5 -77.5 222.5 {name=SLEEP dir=in}
T {SLEEP} -55 214 0 0 0.2 0.2 {}
L 4 80 -220 60 -220 {}
B 5 77.5 -222.5 82.5 -217.5 {name=SN0 dir=out}
T {SN0} 55 -226 0 1 0.2 0.2 {}
L 4 80 -200 60 -200 {}
B 5 77.5 -202.5 82.5 -197.5 {name=SN1 dir=out}
T {SN1} 55 -206 0 1 0.2 0.2 {}
L 4 80 -180 60 -180 {}
B 5 77.5 -182.5 82.5 -177.5 {name=SN2 dir=out}
T {SN2} 55 -186 0 1 0.2 0.2 {}
L 4 80 -160 60 -160 {}
B 5 77.5 -162.5 82.5 -157.5 {name=SN3 dir=out}
T {SN3} 55 -166 0 1 0.2 0.2 {}
L 4 80 -140 60 -140 {}
B 5 77.5 -142.5 82.5 -137.5 {name=SNB0 dir=out}
T {SNB0} 55 -146 0 1 0.2 0.2 {}
L 4 80 -120 60 -120 {}
B 5 77.5 -122.5 82.5 -117.5 {name=SNB1 dir=out}
T {SNB1} 55 -126 0 1 0.2 0.2 {}
L 4 80 -100 60 -100 {}
B 5 77.5 -102.5 82.5 -97.5 {name=SNB2 dir=out}
T {SNB2} 55 -106 0 1 0.2 0.2 {}
L 4 80 -80 60 -80 {}
B 5 77.5 -82.5 82.5 -77.5 {name=SNB3 dir=out}
T {SNB3} 55 -86 0 1 0.2 0.2 {}
L 4 0 -260 0 -240 {}
B 5 -2.5 -262.5 2.5 -257.5 {name=VDD dir=inout}
T {VDD} 4 -226 0 0 0.2 0.2 {}
L 4 0 260 0 240 {}
B 5 -2.5 257.5 2.5 262.5 {name=VSS dir=inout}
T {VSS} 4 210 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -170 60 -170 60 170 -60 170 -60 -170 {}
T {@symname} -55 -166 0 0 0.25 0.25 {}
T {@name} -55 154 0 0 0.2 0.2 {}
L 4 80 -150 60 -150 {}
B 5 77.5 -152.5 82.5 -147.5 {name=BL dir=inout}
T {BL} 55 -156 0 1 0.2 0.2 {}
L 4 80 -130 60 -130 {}
B 5 77.5 -132.5 82.5 -127.5 {name=BLB dir=inout}
T {BLB} 55 -136 0 1 0.2 0.2 {}
L 4 -80 -150 -60 -150 {}
B 5 -82.5 -152.5 -77.5 -147.5 {name=WL0 dir=in}
T {WL0} -55 -156 0 0 0.2 0.2 {}
L 4 -80 -130 -60 -130 {}
B 5 -82.5 -132.5 -77.5 -127.5 {name=WL1 dir=in}
T {WL1} -55 -136 0 0 0.2 0.2 {}
L 4 -80 -110 -60 -110 {}
B 5 -82.5 -112.5 -77.5 -107.5 {name=WL2 dir=in}
T {WL2} -55 -116 0 0 0.2 0.2 {}
L 4 -80 -90 -60 -90 {}
B 5 -82.5 -92.5 -77.5 -87.5 {name=WL3 dir=in}
T {WL3} -55 -96 0 0 0.2 0.2 {}
L 4 -80 -70 -60 -70 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=WL4 dir=in}
T {WL4} -55 -76 0 0 0.2 0.2 {}
L 4 -80 -50 -60 -50 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=WL5 dir=in}
T {WL5} -55 -56 0 0 0.2 0.2 {}
L 4 -80 -30 -60 -30 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=WL6 dir=in}
T {WL6} -55 -36 0 0 0.2 0.2 {}
L 4 -80 -10 -60 -10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=WL7 dir=in}
T {WL7} -55 -16 0 0 0.2 0.2 {}
L 4 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=WL8 dir=in}
T {WL8} -55 4 0 0 0.2 0.2 {}
L 4 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=WL9 dir=in}
T {WL9} -55 24 0 0 0.2 0.2 {}
L 4 -80 50 -60 50 {}
B 5 -82.5 47.5 -77.5 52.5 {name=WL10 dir=in}
T {WL10} -55 44 0 0 0.2 0.2 {}
L 4 -80 70 -60 70 {}
B 5 -82.5 67.5 -77.5 72.5 {name=WL11 dir=in}
T {WL11} -55 64 0 0 0.2 0.2 {}
L 4 -80 90 -60 90 {}
B 5 -82.5 87.5 -77.5 92.5 {name=WL12 dir=in}
T {WL12} -55 84 0 0 0.2 0.2 {}
L 4 -80 110 -60 110 {}
B 5 -82.5 107.5 -77.5 112.5 {name=WL13 dir=in}
T {WL13} -55 104 0 0 0.2 0.2 {}
L 4 -80 130 -60 130 {}
B 5 -82.5 127.5 -77.5 132.5 {name=WL14 dir=in}
T {WL14} -55 124 0 0 0.2 0.2 {}
L 4 -80 150 -60 150 {}
B 5 -82.5 147.5 -77.5 152.5 {name=WL15 dir=in}
T {WL15} -55 144 0 0 0.2 0.2 {}
L 4 0 -190 0 -170 {}
B 5 -2.5 -192.5 2.5 -187.5 {name=VDD dir=inout}
T {VDD} 4 -156 0 0 0.2 0.2 {}
L 4 0 190 0 170 {}
B 5 -2.5 187.5 2.5 192.5 {name=VSS dir=inout}
T {VSS} 4 140 0 0 0.2 0.2 {}

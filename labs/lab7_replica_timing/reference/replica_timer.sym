v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -30 60 -30 60 30 -60 30 -60 -30 {}
T {@symname} -55 -26 0 0 0.25 0.25 {}
T {@name} -55 14 0 0 0.2 0.2 {}
L 4 -80 -10 -60 -10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=WLEN dir=in}
T {WLEN} -55 -16 0 0 0.2 0.2 {}
L 4 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=PCHB dir=in}
T {PCHB} -55 4 0 0 0.2 0.2 {}
L 4 80 -10 60 -10 {}
B 5 77.5 -12.5 82.5 -7.5 {name=SAE dir=out}
T {SAE} 55 -16 0 1 0.2 0.2 {}
L 4 0 -50 0 -30 {}
B 5 -2.5 -52.5 2.5 -47.5 {name=VDD dir=inout}
T {VDD} 4 -16 0 0 0.2 0.2 {}
L 4 0 50 0 30 {}
B 5 -2.5 47.5 2.5 52.5 {name=VSS dir=inout}
T {VSS} 4 0 0 0 0.2 0.2 {}

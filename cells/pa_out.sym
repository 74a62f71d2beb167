v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -10 60 -10 {}
L 4 -60 170 60 170 {}
L 4 -60 -10 -60 170 {}
L 4 60 -10 60 170 {}
T {@symname} -50 -30 0 0 0.2 0.2 {}
T {@name} -50 180 0 0 0.2 0.2 {}
B 5 -82.5 7.5 -77.5 12.5 {name=op dir=inout}
L 4 -80 10 -60 10 {}
T {op} -55 5 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=on dir=inout}
L 4 -80 30 -60 30 {}
T {on} -55 25 0 0 0.15 0.15 {}
B 5 -82.5 47.5 -77.5 52.5 {name=outp dir=inout}
L 4 -80 50 -60 50 {}
T {outp} -55 45 0 0 0.15 0.15 {}
B 5 -82.5 67.5 -77.5 72.5 {name=outn dir=inout}
L 4 -80 70 -60 70 {}
T {outn} -55 65 0 0 0.15 0.15 {}
B 5 -82.5 87.5 -77.5 92.5 {name=vfc dir=inout}
L 4 -80 90 -60 90 {}
T {vfc} -55 85 0 0 0.15 0.15 {}
B 5 -82.5 107.5 -77.5 112.5 {name=vtrk dir=inout}
L 4 -80 110 -60 110 {}
T {vtrk} -55 105 0 0 0.15 0.15 {}
B 5 -82.5 127.5 -77.5 132.5 {name=vcc dir=inout}
L 4 -80 130 -60 130 {}
T {vcc} -55 125 0 0 0.15 0.15 {}
B 5 -82.5 147.5 -77.5 152.5 {name=gnd dir=inout}
L 4 -80 150 -60 150 {}
T {gnd} -55 145 0 0 0.15 0.15 {}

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
L 4 -60 210 60 210 {}
L 4 -60 -10 -60 210 {}
L 4 60 -10 60 210 {}
T {@symname} -50 -30 0 0 0.2 0.2 {}
T {@name} -50 220 0 0 0.2 0.2 {}
B 5 -82.5 7.5 -77.5 12.5 {name=in dir=inout}
L 4 -80 10 -60 10 {}
T {in} -55 5 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=col dir=inout}
L 4 -80 30 -60 30 {}
T {col} -55 25 0 0 0.15 0.15 {}
B 5 -82.5 47.5 -77.5 52.5 {name=fb dir=inout}
L 4 -80 50 -60 50 {}
T {fb} -55 45 0 0 0.15 0.15 {}
B 5 -82.5 67.5 -77.5 72.5 {name=c3 dir=inout}
L 4 -80 70 -60 70 {}
T {c3} -55 65 0 0 0.15 0.15 {}
B 5 -82.5 87.5 -77.5 92.5 {name=vagc dir=inout}
L 4 -80 90 -60 90 {}
T {vagc} -55 85 0 0 0.15 0.15 {}
B 5 -82.5 107.5 -77.5 112.5 {name=vcas dir=inout}
L 4 -80 110 -60 110 {}
T {vcas} -55 105 0 0 0.15 0.15 {}
B 5 -82.5 127.5 -77.5 132.5 {name=ibn dir=inout}
L 4 -80 130 -60 130 {}
T {ibn} -55 125 0 0 0.15 0.15 {}
B 5 -82.5 147.5 -77.5 152.5 {name=vtrk dir=inout}
L 4 -80 150 -60 150 {}
T {vtrk} -55 145 0 0 0.15 0.15 {}
B 5 -82.5 167.5 -77.5 172.5 {name=vcc dir=inout}
L 4 -80 170 -60 170 {}
T {vcc} -55 165 0 0 0.15 0.15 {}
B 5 -82.5 187.5 -77.5 192.5 {name=gnd dir=inout}
L 4 -80 190 -60 190 {}
T {gnd} -55 185 0 0 0.15 0.15 {}

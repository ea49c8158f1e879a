v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 -60 80 60 80 {}
L 4 -60 -80 -60 80 {}
L 4 60 -80 60 80 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=vdd dir=inout}
L 4 -80 -60 -60 -60 {}
T {vdd} -55 -66 0 0 0.2 0.2 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=vss dir=inout}
L 4 -80 -40 -60 -40 {}
T {vss} -55 -46 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=in dir=inout}
L 4 -80 -20 -60 -20 {}
T {in} -55 -26 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=out dir=inout}
L 4 -80 0 -60 0 {}
T {out} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=nb dir=inout}
L 4 -80 20 -60 20 {}
T {nb} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=pb dir=inout}
L 4 -80 40 -60 40 {}
T {pb} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=kick_b dir=inout}
L 4 -80 60 -60 60 {}
T {kick_b} -55 54 0 0 0.2 0.2 {}
T {@symname} -55 -105 0 0 0.3 0.3 {}
T {@name} -55 85 0 0 0.2 0.2 {}

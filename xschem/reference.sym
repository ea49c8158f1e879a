v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 -60 50 60 50 {}
L 4 -60 -50 -60 50 {}
L 4 60 -50 60 50 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=vdd dir=inout}
L 4 -80 -30 -60 -30 {}
T {vdd} -55 -36 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=vss dir=inout}
L 4 -80 30 -60 30 {}
T {vss} -55 24 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=vref dir=inout}
L 4 60 0 80 0 {}
T {vref} 25 -6 0 0 0.2 0.2 {}
T {@symname} -55 -75 0 0 0.3 0.3 {}
T {@name} -55 55 0 0 0.2 0.2 {}

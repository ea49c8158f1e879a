v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -20 40 -20 {}
L 4 -40 20 40 20 {}
L 4 -40 -20 -40 20 {}
L 4 40 -20 40 20 {}
L 7 0 -40 0 -20 {}
L 7 0 20 0 40 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=vg dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=sd dir=inout}
T {vg} 5 -35 0 0 0.2 0.2 {}
T {sd} 5 25 0 0 0.2 0.2 {}
T {@symname} -35 -10 0 0 0.25 0.25 {}
T {@name} 45 -20 0 0 0.2 0.2 {}

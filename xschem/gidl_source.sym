v {xschem version=3.4.7 file_version=1.2}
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
L 7 0 -100 0 -80 {}
L 7 0 80 0 100 {}
L 7 -80 -50 -60 -50 {}
L 7 -80 -30 -60 -30 {}
L 7 -80 -10 -60 -10 {}
L 7 -80 10 -60 10 {}
L 7 -80 30 -60 30 {}
L 7 -80 50 -60 50 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vg dir=inout}
B 5 -82.5 -52.5 -77.5 -47.5 {name=trim0 dir=in}
B 5 -82.5 -32.5 -77.5 -27.5 {name=trim1 dir=in}
B 5 -82.5 -12.5 -77.5 -7.5 {name=trim2 dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=trim3 dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=trim4 dir=in}
B 5 -82.5 47.5 -77.5 52.5 {name=trim5 dir=in}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {vg} 5 -75 0 0 0.2 0.2 {}
T {trim0} -55 -56 0 0 0.2 0.2 {}
T {trim1} -55 -36 0 0 0.2 0.2 {}
T {trim2} -55 -16 0 0 0.2 0.2 {}
T {trim3} -55 4 0 0 0.2 0.2 {}
T {trim4} -55 24 0 0 0.2 0.2 {}
T {trim5} -55 44 0 0 0.2 0.2 {}
T {vss} 5 62 0 0 0.2 0.2 {}
T {@symname} 5 -20 0 0 0.25 0.25 {}
T {@name} 65 -80 0 0 0.2 0.2 {}

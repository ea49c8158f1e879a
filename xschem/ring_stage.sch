v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RING STAGE} 100 -400 0 0 0.6 0.6 {}
T {MPS: copies the pb diode 1:1,
89 pA at code 32 (44 to 132 pA at tt)} 520 -200 0 0 0.25 0.25 {}
T {MPW: L=3 is the pfet bin with the least GIDL,
0.18 pA off at ff, 70 C} 520 -100 0 0 0.25 0.25 {}
T {MNW: L=6 leaks 0.54 pA off at ff, 70 C,
against 32 pA of starve current at code 0} 520 30 0 0 0.25 0.25 {}
T {MNS: copies the nb diode 1:1} 520 150 0 0 0.25 0.25 {}
T {MC: accumulation capacitor, n-well on vss,
about 0.36 pF and flat above 0.3 V,
sized for 11.2 Hz at 89 pA (tt)} 800 80 0 0 0.25 0.25 {}
N 100 -260 400 -260 {}
N 400 -260 760 -260 {}
N 100 260 400 260 {}
N 400 260 660 260 {}
N 660 260 700 260 {}
N 700 260 760 260 {}
N 400 -260 400 -190 {}
N 400 -130 400 -110 {}
N 400 -110 400 -90 {}
N 400 -30 400 0 {}
N 400 0 400 30 {}
N 400 90 400 110 {}
N 400 110 400 130 {}
N 400 190 400 260 {}
N 200 -160 360 -160 {}
N 200 0 320 0 {}
N 320 -60 320 0 {}
N 320 0 320 60 {}
N 320 -60 360 -60 {}
N 320 60 360 60 {}
N 200 160 360 160 {}
N 400 0 620 0 {}
N 620 0 760 0 {}
N 620 0 620 100 {}
N 660 130 660 260 {}
N 660 70 700 70 {}
N 700 70 700 260 {}
C {sky130_fd_pr/pfet_01v8.sym} 380 -160 0 0 {name=MPS
W=4
L=12
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 380 -60 0 0 {name=MPW
W=0.5
L=3
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 380 60 0 0 {name=MNW
W=0.5
L=6
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 380 160 0 0 {name=MNS
W=4
L=12
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 640 100 0 0 {name=MC
W=6
L=7.6
nf=1
mult=1
ad=1.74
pd=12.58
as=1.74
ps=12.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/iopin.sym} 100 -260 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 100 260 0 1 {name=p2 lab=vss}
C {devices/lab_pin.sym} 400 -160 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 -60 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 60 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 160 0 1 {name=l4 sig_type=std_logic lab=vss}
C {devices/iopin.sym} 200 -160 0 1 {name=p3 lab=pb}
C {devices/iopin.sym} 200 0 0 1 {name=p4 lab=in}
C {devices/iopin.sym} 200 160 0 1 {name=p5 lab=nb}
C {devices/iopin.sym} 760 0 0 0 {name=p6 lab=out}
C {devices/lab_pin.sym} 660 100 0 1 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 -110 0 1 {name=l6 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 400 110 0 1 {name=l7 sig_type=std_logic lab=dn}

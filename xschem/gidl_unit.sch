v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {GIDL UNIT} -160 -240 0 0 0.8 0.8 {}
T {W=0.42 L=0.2 sits inside the W 0.42-0.55 um, L 0.18-0.25 um bin, which
gives the most GIDL per finger of every candidate (343 fA at VG=1.45 V)
and the lowest junction share at 70 C (9.7%)} -160 80 0 0 0.3 0.3 {}
T {diffusions shared 0.28 um with the next finger or unit,
so ad=as=0.0588 and pd=ps=0.70 per finger} -160 190 0 0 0.3 0.3 {}
T {1.39 pA per unit at tt, 27 C, VG=1.45 V} -160 260 0 0 0.3 0.3 {}
C {devices/iopin.sym} -140 -140 0 0 {name=p1 lab=vg}
C {devices/iopin.sym} -140 -100 0 0 {name=p2 lab=sd}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=M1
W=0.42
L=0.2
nf=1
mult=1
ad=0.0588
pd=0.70
as=0.0588
ps=0.70
nrd=0.67 nrs=0.67
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 80 0 0 0 {name=p3 lab=vg}
C {devices/lab_pin.sym} 120 0 0 1 {name=p4 lab=vg}
C {devices/lab_pin.sym} 120 30 0 1 {name=p5 lab=sd}
C {devices/lab_pin.sym} 120 -30 0 1 {name=p6 lab=sd}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=M2
W=0.42
L=0.2
nf=1
mult=1
ad=0.0588
pd=0.70
as=0.0588
ps=0.70
nrd=0.67 nrs=0.67
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 240 0 0 0 {name=p7 lab=vg}
C {devices/lab_pin.sym} 280 0 0 1 {name=p8 lab=vg}
C {devices/lab_pin.sym} 280 30 0 1 {name=p9 lab=sd}
C {devices/lab_pin.sym} 280 -30 0 1 {name=p10 lab=sd}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=M3
W=0.42
L=0.2
nf=1
mult=1
ad=0.0588
pd=0.70
as=0.0588
ps=0.70
nrd=0.67 nrs=0.67
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 400 0 0 0 {name=p11 lab=vg}
C {devices/lab_pin.sym} 440 0 0 1 {name=p12 lab=vg}
C {devices/lab_pin.sym} 440 30 0 1 {name=p13 lab=sd}
C {devices/lab_pin.sym} 440 -30 0 1 {name=p14 lab=sd}
C {sky130_fd_pr/pfet_01v8.sym} 580 0 0 0 {name=M4
W=0.42
L=0.2
nf=1
mult=1
ad=0.0588
pd=0.70
as=0.0588
ps=0.70
nrd=0.67 nrs=0.67
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 560 0 0 0 {name=p15 lab=vg}
C {devices/lab_pin.sym} 600 0 0 1 {name=p16 lab=vg}
C {devices/lab_pin.sym} 600 30 0 1 {name=p17 lab=sd}
C {devices/lab_pin.sym} 600 -30 0 1 {name=p18 lab=sd}

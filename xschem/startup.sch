v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {STARTUP} 100 -520 0 0 0.6 0.6 {}
T {MD: two hvt W=0.84 L=8 in series. Its 13 um2 of gate is the largest
capacitance from vg to vdd, so it is kept small to limit the kick a supply
step gives vg. The block still draws under 4 pA at 1.98 V and 70 C.
MS over the diode MF lifts the trip to 0.78 to 0.81 V at 1.62 V
and 1.01 to 1.05 V at 1.98 V.} 100 460 0 0 0.25 0.25 {}
T {C2: 1.6 pF MIM from vdd to sense. A fast return of the supply
lifts vg by about 0.3 V through the gate of MD, up to the trip
at 1.62 V, so sense rides up with vdd to fire kick all the same.} 100 620 0 0 0.25 0.25 {}
T {MI1 to MI4: long hvt PMOS and long NMOS keep off-leakage
and GIDL under 0.5 pA each at 70 C} 760 460 0 0 0.25 0.25 {}
T {MB1 to MB3: MB3 copies 1/760 of the MB1 current, 3 to 13 nA,
while kick_b is low. The 5 pF on gate then falls at about 1 mV/us,
so the pass turns on and releases kick before gate goes
far below its working level.} 760 540 0 0 0.25 0.25 {}
N 60 -400 320 -400 {}
N 320 -400 500 -400 {}
N 500 -400 620 -400 {}
N 620 -400 820 -400 {}
N 820 -400 1020 -400 {}
N 1020 -400 1400 -400 {}
N 60 400 320 400 {}
N 320 400 620 400 {}
N 620 400 820 400 {}
N 820 400 1020 400 {}
N 1020 400 1220 400 {}
N 1220 400 1400 400 {}
N 320 -270 320 -260 {}
N 320 -260 320 -250 {}
N 280 -300 260 -300 {}
N 280 -220 260 -220 {}
N 260 -300 260 -220 {}
N 320 -400 320 -330 {}
N 320 -190 320 -140 {}
N 320 -140 320 -90 {}
N 280 -60 260 -60 {}
N 260 -60 260 -140 {}
N 260 -140 260 -220 {}
N 60 -140 260 -140 {}
N 320 -30 320 20 {}
N 320 20 320 80 {}
N 320 80 320 110 {}
N 280 140 280 80 {}
N 280 80 320 80 {}
N 320 170 320 400 {}
N 500 -400 500 -330 {}
N 500 -270 500 -140 {}
N 320 -140 400 -140 {}
N 400 -140 500 -140 {}
N 500 -140 560 -140 {}
N 620 -400 620 -250 {}
N 620 -190 620 -140 {}
N 620 -140 620 -90 {}
N 620 -30 620 400 {}
N 580 -220 560 -220 {}
N 560 -220 560 -140 {}
N 560 -140 560 -60 {}
N 560 -60 580 -60 {}
N 820 -400 820 -250 {}
N 820 -190 820 -140 {}
N 820 -140 820 -90 {}
N 820 -30 820 400 {}
N 780 -220 760 -220 {}
N 760 -220 760 -140 {}
N 760 -140 760 -60 {}
N 760 -60 780 -60 {}
N 620 -140 760 -140 {}
N 820 -140 1400 -140 {}
N 760 -220 760 -320 {}
N 760 -320 960 -320 {}
N 960 -320 1400 -320 {}
N 1020 -400 1020 -250 {}
N 980 -220 960 -220 {}
N 960 -220 960 -320 {}
N 1020 -190 1020 0 {}
N 1020 0 1020 120 {}
N 1020 120 1020 170 {}
N 980 200 960 200 {}
N 960 200 960 120 {}
N 960 120 1020 120 {}
N 1020 120 1160 120 {}
N 1160 120 1160 200 {}
N 1160 200 1180 200 {}
N 1020 230 1020 400 {}
N 1220 230 1220 400 {}
N 1220 170 1220 60 {}
N 1220 60 1400 60 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 -300 0 0 {name=MD_1
L=8
W=0.84
nf=1
mult=1
ad=0.1176
pd=1.12
as=0.2436
ps=2.26
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 -220 0 0 {name=MD_2
L=8
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.1176
ps=1.12
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 300 -60 0 0 {name=MS
L=8
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 300 140 0 0 {name=MF
L=8
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -300 2 0 {name=C2 model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 -220 0 0 {name=MI1
L=8
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 600 -60 0 0 {name=MI2
L=16
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 -220 0 0 {name=MI3
L=8
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 800 -60 0 0 {name=MI4
L=8
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 -220 0 0 {name=MB1
L=16
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MB2
L=0.5
W=10
nf=1
mult=1
ad=2.9
pd=20.58
as=2.9
ps=20.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MB3
L=16
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/iopin.sym} 60 -400 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 60 400 0 1 {name=p2 lab=vss}
C {devices/iopin.sym} 60 -140 0 1 {name=p3 lab=vg}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 -220 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 -60 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 140 0 1 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -220 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 -60 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 -220 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 -60 0 1 {name=l8 sig_type=std_logic lab=vss}
C {devices/iopin.sym} 1400 -140 0 0 {name=p4 lab=kick}
C {devices/iopin.sym} 1400 -320 0 0 {name=p5 lab=kick_b}
C {devices/iopin.sym} 1400 60 0 0 {name=p6 lab=gate}
C {devices/lab_pin.sym} 1020 -220 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -260 0 1 {name=l12 sig_type=std_logic lab=sense1}
C {devices/lab_pin.sym} 400 -140 0 1 {name=l13 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 320 20 0 1 {name=l14 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l15 sig_type=std_logic lab=bias}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {STARTUP} 0 -120 0 0 0.8 0.8 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 0 0 0 {name=MD_1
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
C {devices/lab_pin.sym} 220 30 0 1 {name=l1 sig_type=std_logic lab=sense1}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 120 0 0 {name=MD_2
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
C {devices/lab_pin.sym} 220 150 0 1 {name=l5 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 180 120 0 0 {name=l6 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 220 90 0 1 {name=l7 sig_type=std_logic lab=sense1}
C {devices/lab_pin.sym} 220 120 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MS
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
C {devices/lab_pin.sym} 220 370 0 1 {name=l9 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 180 400 0 0 {name=l10 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 220 430 0 1 {name=l11 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 220 400 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 520 0 0 {name=MF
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
C {devices/lab_pin.sym} 220 490 0 1 {name=l13 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 180 520 0 0 {name=l14 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 220 550 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 520 0 1 {name=l16 sig_type=std_logic lab=vss}
T {MD: two hvt W=0.84 L=8 in series. Its 13 um2 of gate is the largest
capacitance from vg to vdd, so it is kept small to limit the kick a supply
step gives vg. The block still draws under 4 pA at 1.98 V and 70 C.
MS over the diode MF lifts the trip to 0.78 to 0.81 V at 1.62 V
and 1.01 to 1.05 V at 1.98 V.} 350 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 250 0 0 {name=C2 model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 220 0 1 {name=l17 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 600 280 0 1 {name=l18 sig_type=std_logic lab=vdd}
T {C2: 1.6 pF MIM from vdd to sense. A fast return of the supply
lifts vg by about 0.3 V through the gate of MD, up to the trip
at 1.62 V, so sense rides up with vdd to fire kick all the same.} 640 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 0 0 0 {name=MI1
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
C {devices/lab_pin.sym} 1020 30 0 1 {name=l19 sig_type=std_logic lab=kick_b}
C {devices/lab_pin.sym} 980 0 0 0 {name=l20 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 120 0 0 {name=MI2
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
C {devices/lab_pin.sym} 1020 90 0 1 {name=l23 sig_type=std_logic lab=kick_b}
C {devices/lab_pin.sym} 980 120 0 0 {name=l24 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 1020 150 0 1 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 120 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1500 0 0 0 {name=MI3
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
C {devices/lab_pin.sym} 1520 30 0 1 {name=l27 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l28 sig_type=std_logic lab=kick_b}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 120 0 0 {name=MI4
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
C {devices/lab_pin.sym} 1520 90 0 1 {name=l31 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 1480 120 0 0 {name=l32 sig_type=std_logic lab=kick_b}
C {devices/lab_pin.sym} 1520 150 0 1 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 120 0 1 {name=l34 sig_type=std_logic lab=vss}
T {MI1 to MI4: long hvt PMOS and long NMOS keep off-leakage
and GIDL under 0.5 pA each at 70 C} 1650 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 400 0 0 {name=MB1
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
C {devices/lab_pin.sym} 1020 430 0 1 {name=l35 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 980 400 0 0 {name=l36 sig_type=std_logic lab=kick_b}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 520 0 0 {name=MB2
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
C {devices/lab_pin.sym} 1020 490 0 1 {name=l39 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 980 520 0 0 {name=l40 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 1020 550 0 1 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 520 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 520 0 0 {name=MB3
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
C {devices/lab_pin.sym} 1520 490 0 1 {name=l43 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1480 520 0 0 {name=l44 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 1520 550 0 1 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 520 0 1 {name=l46 sig_type=std_logic lab=vss}
T {MB1 to MB3: MB3 copies 1/760 of the MB1 current, 3 to 13 nA, while kick_b is low.
The 5 pF on gate then falls at about 1 mV/us, so the pass turns on
and releases kick before gate goes far below its working level.} 1650 400 0 0 0.25 0.25 {}
C {devices/iopin.sym} -300 0 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -300 40 0 0 {name=p_vss lab=vss}
C {devices/iopin.sym} -300 80 0 0 {name=p_gate lab=gate}
C {devices/iopin.sym} -300 120 0 0 {name=p_vg lab=vg}
C {devices/iopin.sym} -300 160 0 0 {name=p_kick lab=kick}
C {devices/iopin.sym} -300 200 0 0 {name=p_kick_b lab=kick_b}

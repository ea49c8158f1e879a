v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RING STAGE} 0 -560 0 0 0.8 0.8 {}
C {devices/iopin.sym} -400 -440 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -400 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -360 0 0 {name=p3 lab=in}
C {devices/iopin.sym} -400 -320 0 0 {name=p4 lab=out}
C {devices/iopin.sym} -400 -280 0 0 {name=p5 lab=nb}
C {devices/iopin.sym} -400 -240 0 0 {name=p6 lab=pb}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MPS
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
C {devices/lab_pin.sym} -20 -300 0 0 {name=l1 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l3 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {W=4 L=12 copies the pb diode of mirror 1:1
sized for 89 pA at code 32 (44 to 132 pA at tt)} 120 -325 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -160 0 0 {name=MPW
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
C {devices/lab_pin.sym} -20 -160 0 0 {name=l5 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 -190 0 1 {name=l6 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l7 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 20 -160 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {L=3 is the pfet bin with the least GIDL
so the off switch leaks 0.18 pA at ff, 70 C} 120 -185 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -20 0 0 {name=MNW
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
C {devices/lab_pin.sym} -20 -20 0 0 {name=l9 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l10 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 20 10 0 1 {name=l11 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 20 -20 0 1 {name=l12 sig_type=std_logic lab=vss}
T {L=6 so the off switch leaks 0.54 pA at ff, 70 C
against 32 pA of starve current at code 0} 120 -45 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=MNS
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
C {devices/lab_pin.sym} -20 120 0 0 {name=l13 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 20 90 0 1 {name=l14 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 20 150 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 120 0 1 {name=l16 sig_type=std_logic lab=vss}
T {W=4 L=12 copies the nb diode of mirror 1:1
sized for 89 pA at code 32 (44 to 132 pA at tt)} 120 95 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 280 0 0 {name=MC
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
C {devices/lab_pin.sym} -20 280 0 0 {name=l17 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 20 250 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 310 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 280 0 1 {name=l20 sig_type=std_logic lab=vss}
T {accumulation capacitor with its n-well on vss, about 0.36 pF
and flat above 0.3 V, sized for 11.2 Hz at 89 pA at tt} 120 255 0 0 0.3 0.3 {}

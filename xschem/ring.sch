v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RING} 0 -560 0 0 0.8 0.8 {}
C {devices/iopin.sym} -400 -440 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -400 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -360 0 0 {name=p3 lab=nb}
C {devices/iopin.sym} -400 -320 0 0 {name=p4 lab=pb}
C {devices/iopin.sym} -400 -280 0 0 {name=p5 lab=kick}
C {devices/iopin.sym} -400 -240 0 0 {name=p6 lab=kick_b}
C {devices/iopin.sym} -400 -200 0 0 {name=p7 lab=tap}
C {ring_stage.sym} 0 -300 0 0 {name=x1}
C {devices/lab_pin.sym} -80 -350 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -80 -330 0 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -80 -310 0 0 {name=l3 sig_type=std_logic lab=n8}
C {devices/lab_pin.sym} -80 -290 0 0 {name=l4 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} -80 -270 0 0 {name=l5 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} -80 -250 0 0 {name=l6 sig_type=std_logic lab=pb}
C {ring_stage.sym} 400 -300 0 0 {name=x2}
C {devices/lab_pin.sym} 320 -350 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 -330 0 0 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -310 0 0 {name=l9 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 320 -290 0 0 {name=l10 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l11 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 320 -250 0 0 {name=l12 sig_type=std_logic lab=pb}
C {ring_stage.sym} 800 -300 0 0 {name=x3}
C {devices/lab_pin.sym} 720 -350 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 -330 0 0 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 -310 0 0 {name=l15 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 720 -290 0 0 {name=l16 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 720 -270 0 0 {name=l17 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 720 -250 0 0 {name=l18 sig_type=std_logic lab=pb}
C {ring_stage.sym} 0 -80 0 0 {name=x4}
C {devices/lab_pin.sym} -80 -130 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -80 -110 0 0 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -80 -90 0 0 {name=l21 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} -80 -70 0 0 {name=l22 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} -80 -50 0 0 {name=l23 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} -80 -30 0 0 {name=l24 sig_type=std_logic lab=pb}
C {ring_stage.sym} 400 -80 0 0 {name=x5}
C {devices/lab_pin.sym} 320 -130 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 -110 0 0 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -90 0 0 {name=l27 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 320 -70 0 0 {name=l28 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 320 -50 0 0 {name=l29 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l30 sig_type=std_logic lab=pb}
C {ring_stage.sym} 800 -80 0 0 {name=x6}
C {devices/lab_pin.sym} 720 -130 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 -110 0 0 {name=l32 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 -90 0 0 {name=l33 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 720 -70 0 0 {name=l34 sig_type=std_logic lab=n5}
C {devices/lab_pin.sym} 720 -50 0 0 {name=l35 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l36 sig_type=std_logic lab=pb}
C {ring_stage.sym} 0 140 0 0 {name=x7}
C {devices/lab_pin.sym} -80 90 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -80 110 0 0 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -80 130 0 0 {name=l39 sig_type=std_logic lab=n5}
C {devices/lab_pin.sym} -80 150 0 0 {name=l40 sig_type=std_logic lab=n6}
C {devices/lab_pin.sym} -80 170 0 0 {name=l41 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} -80 190 0 0 {name=l42 sig_type=std_logic lab=pb}
C {ring_stage.sym} 400 140 0 0 {name=x8}
C {devices/lab_pin.sym} 320 90 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 110 0 0 {name=l44 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 130 0 0 {name=l45 sig_type=std_logic lab=n6}
C {devices/lab_pin.sym} 320 150 0 0 {name=l46 sig_type=std_logic lab=n7}
C {devices/lab_pin.sym} 320 170 0 0 {name=l47 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 320 190 0 0 {name=l48 sig_type=std_logic lab=pb}
C {ring_stage.sym} 800 140 0 0 {name=x9}
C {devices/lab_pin.sym} 720 90 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 110 0 0 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 130 0 0 {name=l51 sig_type=std_logic lab=n7}
C {devices/lab_pin.sym} 720 150 0 0 {name=l52 sig_type=std_logic lab=n8}
C {devices/lab_pin.sym} 720 170 0 0 {name=l53 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 720 190 0 0 {name=l54 sig_type=std_logic lab=pb}
T {nine stages starved by nb and pb, sized for 89 pA at code 32 (11.2 Hz at tt)} -400 380 0 0 0.3 0.3 {}
T {tap is a plain wire from the output of x1 to schmitt_buffer,
about 50 um of metal 1 and 2, so about 5 fF} -400 430 0 0 0.3 0.3 {}
T {KICK} 1400 -480 0 0 0.4 0.4 {}
T {kick pulls even nodes low and kick_b pulls odd nodes high,
so x1 alone sees a conflict and leaves one edge on release} 1400 -430 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -280 0 0 {name=MK0
W=0.5
L=12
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
C {devices/lab_pin.sym} 1380 -280 0 0 {name=l55 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 1420 -310 0 1 {name=l56 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 1420 -250 0 1 {name=l57 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 -280 0 1 {name=l58 sig_type=std_logic lab=vss}
T {L=12 so the released pull-down leaks 0.3 pA at ff, 70 C
and still sinks about 5 uA while kick is high} 1520 -305 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -140 0 0 {name=MK1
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
C {devices/lab_pin.sym} 1380 -140 0 0 {name=l59 sig_type=std_logic lab=kick_b}
C {devices/lab_pin.sym} 1420 -170 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 -110 0 1 {name=l61 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1420 -140 0 1 {name=l62 sig_type=std_logic lab=vdd}
T {L=3 is the low-GIDL pfet bin, 0.18 pA at ff, 70 C
when released, about 4 uA while kick_b is low} 1520 -165 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MK2
W=0.5
L=12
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
C {devices/lab_pin.sym} 1380 0 0 0 {name=l63 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l64 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l65 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l66 sig_type=std_logic lab=vss}
T {same size as MK0} 1520 -25 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 140 0 0 {name=MK3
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
C {devices/lab_pin.sym} 1380 140 0 0 {name=l67 sig_type=std_logic lab=kick_b}
C {devices/lab_pin.sym} 1420 110 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l69 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 1420 140 0 1 {name=l70 sig_type=std_logic lab=vdd}
T {same size as MK1} 1520 115 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 280 0 0 {name=MK4
W=0.5
L=12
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
C {devices/lab_pin.sym} 1380 280 0 0 {name=l71 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 1420 250 0 1 {name=l72 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 1420 310 0 1 {name=l73 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 280 0 1 {name=l74 sig_type=std_logic lab=vss}
T {same size as MK0} 1520 255 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 420 0 0 {name=MK5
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
C {devices/lab_pin.sym} 1380 420 0 0 {name=l75 sig_type=std_logic lab=kick_b}
C {devices/lab_pin.sym} 1420 390 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 450 0 1 {name=l77 sig_type=std_logic lab=n5}
C {devices/lab_pin.sym} 1420 420 0 1 {name=l78 sig_type=std_logic lab=vdd}
T {same size as MK1} 1520 395 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 560 0 0 {name=MK6
W=0.5
L=12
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
C {devices/lab_pin.sym} 1380 560 0 0 {name=l79 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 1420 530 0 1 {name=l80 sig_type=std_logic lab=n6}
C {devices/lab_pin.sym} 1420 590 0 1 {name=l81 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 560 0 1 {name=l82 sig_type=std_logic lab=vss}
T {same size as MK0} 1520 535 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 700 0 0 {name=MK7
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
C {devices/lab_pin.sym} 1380 700 0 0 {name=l83 sig_type=std_logic lab=kick_b}
C {devices/lab_pin.sym} 1420 670 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 730 0 1 {name=l85 sig_type=std_logic lab=n7}
C {devices/lab_pin.sym} 1420 700 0 1 {name=l86 sig_type=std_logic lab=vdd}
T {same size as MK1} 1520 675 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 840 0 0 {name=MK8
W=0.5
L=12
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
C {devices/lab_pin.sym} 1380 840 0 0 {name=l87 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 1420 810 0 1 {name=l88 sig_type=std_logic lab=n8}
C {devices/lab_pin.sym} 1420 870 0 1 {name=l89 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 840 0 1 {name=l90 sig_type=std_logic lab=vss}
T {same size as MK0} 1520 815 0 0 0.3 0.3 {}

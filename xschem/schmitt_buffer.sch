v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SCHMITT BUFFER} 0 -560 0 0 0.8 0.8 {}
C {devices/iopin.sym} -400 -440 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -400 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -360 0 0 {name=p3 lab=in}
C {devices/iopin.sym} -400 -320 0 0 {name=p4 lab=out}
C {devices/iopin.sym} -400 -280 0 0 {name=p5 lab=nb}
C {devices/iopin.sym} -400 -240 0 0 {name=p6 lab=pb}
T {SCHMITT TRIGGER} 0 -480 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -380 0 0 {name=MIP1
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
C {devices/lab_pin.sym} -20 -380 0 0 {name=l1 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 20 -410 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -350 0 1 {name=l3 sig_type=std_logic lab=iu}
C {devices/lab_pin.sym} 20 -380 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {two pb copies against one in the keeper, so the input
stage always overrides it, 2 x 89 pA at code 32} 120 -405 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -280 0 0 {name=MIP2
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
C {devices/lab_pin.sym} -20 -280 0 0 {name=l5 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 20 -310 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l7 sig_type=std_logic lab=iu}
C {devices/lab_pin.sym} 20 -280 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {second pb copy of the pair} 120 -305 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -180 0 0 {name=MIPW
W=0.5
L=0.5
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
C {devices/lab_pin.sym} -20 -180 0 0 {name=l9 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 -210 0 1 {name=l10 sig_type=std_logic lab=iu}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l11 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {short switches keep their channel charge off node a,
so a slews fast, and load the tap with about 5 fF} 120 -205 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -80 0 0 {name=MINW
W=0.5
L=0.5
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
C {devices/lab_pin.sym} -20 -80 0 0 {name=l13 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l14 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l15 sig_type=std_logic lab=id}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l16 sig_type=std_logic lab=vss}
T {L=0.5 for the same reason as MIPW} 120 -105 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 20 0 0 {name=MIN1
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
C {devices/lab_pin.sym} -20 20 0 0 {name=l17 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 20 -10 0 1 {name=l18 sig_type=std_logic lab=id}
C {devices/lab_pin.sym} 20 50 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 20 0 1 {name=l20 sig_type=std_logic lab=vss}
T {two nb copies against one in the keeper,
2 x 89 pA at code 32} 120 -5 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=MIN2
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
C {devices/lab_pin.sym} -20 120 0 0 {name=l21 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 20 90 0 1 {name=l22 sig_type=std_logic lab=id}
C {devices/lab_pin.sym} 20 150 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 120 0 1 {name=l24 sig_type=std_logic lab=vss}
T {second nb copy of the pair} 120 95 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=MKP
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
C {devices/lab_pin.sym} -20 260 0 0 {name=l25 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 20 230 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 290 0 1 {name=l27 sig_type=std_logic lab=ku}
C {devices/lab_pin.sym} 20 260 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {keeper from b back onto a, one pb copy (89 pA at code 32),
holds a against mismatch between the input-stage halves} 120 235 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 360 0 0 {name=MKPW
W=0.5
L=0.5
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
C {devices/lab_pin.sym} -20 360 0 0 {name=l29 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 20 330 0 1 {name=l30 sig_type=std_logic lab=ku}
C {devices/lab_pin.sym} 20 390 0 1 {name=l31 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 20 360 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {L=0.5 so the keeper adds little load on b} 120 335 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 460 0 0 {name=MKNW
W=0.5
L=0.5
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
C {devices/lab_pin.sym} -20 460 0 0 {name=l33 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 20 430 0 1 {name=l34 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 20 490 0 1 {name=l35 sig_type=std_logic lab=kd}
C {devices/lab_pin.sym} 20 460 0 1 {name=l36 sig_type=std_logic lab=vss}
T {L=0.5 so the keeper adds little load on b} 120 435 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 560 0 0 {name=MKN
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
C {devices/lab_pin.sym} -20 560 0 0 {name=l37 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 20 530 0 1 {name=l38 sig_type=std_logic lab=kd}
C {devices/lab_pin.sym} 20 590 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 560 0 1 {name=l40 sig_type=std_logic lab=vss}
T {one nb copy, half of the input stage} 120 535 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -380 0 0 {name=MSP
W=12
L=1.5
nf=2
mult=1
ad=1.68
pd=12.56
as=3.48
ps=25.16
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 880 -380 0 0 {name=l41 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 920 -410 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 -350 0 1 {name=l43 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 920 -380 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {2.1 nA limiter at code 32, enough to turn b in a few
microseconds while a moves at tens of mV/us} 1020 -405 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -280 0 0 {name=MSPW
W=0.5
L=0.5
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
C {devices/lab_pin.sym} 880 -280 0 0 {name=l45 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 920 -310 0 1 {name=l46 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 920 -250 0 1 {name=l47 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 920 -280 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {L=0.5 keeps the load and the kickback on a small} 1020 -305 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -180 0 0 {name=MSNW
W=0.5
L=0.5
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
C {devices/lab_pin.sym} 880 -180 0 0 {name=l49 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 920 -210 0 1 {name=l50 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 920 -150 0 1 {name=l51 sig_type=std_logic lab=sd}
C {devices/lab_pin.sym} 920 -180 0 1 {name=l52 sig_type=std_logic lab=vss}
T {L=0.5 keeps the load and the kickback on a small} 1020 -205 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -80 0 0 {name=MSN
W=32
L=1.5
nf=4
mult=1
ad=4.48
pd=33.12
as=6.88
ps=49.72
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 880 -80 0 0 {name=l53 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 920 -110 0 1 {name=l54 sig_type=std_logic lab=sd}
C {devices/lab_pin.sym} 920 -50 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 -80 0 1 {name=l56 sig_type=std_logic lab=vss}
T {2.9 nA limiter at code 32, the nfet current per width
hardly rises below L=1.5, so width sets it} 1020 -105 0 0 0.3 0.3 {}
T {MIDDLE INVERTER} 1800 -480 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -380 0 0 {name=MMP
W=32
L=1.5
nf=4
mult=1
ad=4.48
pd=33.12
as=6.88
ps=49.72
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 -380 0 0 {name=l57 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1820 -410 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 -350 0 1 {name=l59 sig_type=std_logic lab=mu}
C {devices/lab_pin.sym} 1820 -380 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {5.2 nA limiter at code 32, so the crowbar while b
crosses stays at a few femtocoulombs per edge} 1920 -405 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -280 0 0 {name=MMPW
W=0.5
L=0.5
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
C {devices/lab_pin.sym} 1780 -280 0 0 {name=l61 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1820 -310 0 1 {name=l62 sig_type=std_logic lab=mu}
C {devices/lab_pin.sym} 1820 -250 0 1 {name=l63 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 1820 -280 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {L=0.5 keeps the load on b small} 1920 -305 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -180 0 0 {name=MMNW
W=0.5
L=0.5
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
C {devices/lab_pin.sym} 1780 -180 0 0 {name=l65 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1820 -210 0 1 {name=l66 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 1820 -150 0 1 {name=l67 sig_type=std_logic lab=md}
C {devices/lab_pin.sym} 1820 -180 0 1 {name=l68 sig_type=std_logic lab=vss}
T {L=0.5 keeps the load on b small} 1920 -205 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -80 0 0 {name=MMN
W=80
L=1.5
nf=8
mult=1
ad=11.2
pd=82.24
as=14.2
ps=102.84
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 -80 0 0 {name=l69 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1820 -110 0 1 {name=l70 sig_type=std_logic lab=md}
C {devices/lab_pin.sym} 1820 -50 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 -80 0 1 {name=l72 sig_type=std_logic lab=vss}
T {7.3 nA limiter at code 32, wide for the same reason as MSN} 1920 -105 0 0 0.3 0.3 {}
T {OUTPUT INVERTER} 1800 80 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 180 0 0 {name=MFP
W=0.5
L=1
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
C {devices/lab_pin.sym} 1780 180 0 0 {name=l73 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 1820 150 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 210 0 1 {name=l75 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1820 180 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {L=1 trims the crowbar while c crosses, and out still switches
in under 0.3 us into one sky130_fd_sc_hd input at every corner} 1920 155 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 280 0 0 {name=MFN
W=0.5
L=1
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
C {devices/lab_pin.sym} 1780 280 0 0 {name=l77 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 1820 250 0 1 {name=l78 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1820 310 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 280 0 1 {name=l80 sig_type=std_logic lab=vss}
T {L=1 for the same reason as MFP} 1920 255 0 0 0.3 0.3 {}

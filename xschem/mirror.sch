v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MIRROR} 100 -560 0 0 0.6 0.6 {}
T {MP (pass), MC (copy): six W=0.42 L=20 in series, 50 um2 each,
for 36 to 177 pA. W/L of 1/286 puts Vsg at 0.13 to 0.57 V,
so at 1.62 V gate stays 4 Ut below vdd and above the OTA tail.
The stack screens the copy from its drain at MNBC,
so the copy stays within 1% of the array current.} 1220 -360 0 0 0.25 0.25 {}
T {MNB, MNC, MPB: W=4 L=12 like every starve device
of the ring (ratio 1), 89 pA at code 32 (tt)} 1220 340 0 0 0.25 0.25 {}
T {MNBC, MNCC: W=4 L=12 like MNB. They carry the same
current from the same source voltage, so MNCC holds
MNC's drain within 4 mV of nb. With its drain at pb
MNC copied 6 to 13% high.} 1220 160 0 0 0.25 0.25 {}
N 60 -440 380 -440 {}
N 380 -440 620 -440 {}
N 620 -440 920 -440 {}
N 920 -440 1140 -440 {}
N 60 440 620 440 {}
N 620 440 920 440 {}
N 920 440 1140 440 {}
N 380 -290 380 -280 {}
N 380 -280 380 -270 {}
N 380 -210 380 -200 {}
N 380 -200 380 -190 {}
N 380 -130 380 -120 {}
N 380 -120 380 -110 {}
N 380 -50 380 -40 {}
N 380 -40 380 -30 {}
N 380 30 380 40 {}
N 380 40 380 50 {}
N 420 -320 500 -320 {}
N 420 -240 500 -240 {}
N 420 -160 500 -160 {}
N 420 -80 500 -80 {}
N 420 0 500 0 {}
N 420 80 500 80 {}
N 500 -320 500 -240 {}
N 500 -240 500 -160 {}
N 500 -160 500 -80 {}
N 500 -80 500 0 {}
N 500 0 500 80 {}
N 620 -290 620 -280 {}
N 620 -280 620 -270 {}
N 620 -210 620 -200 {}
N 620 -200 620 -190 {}
N 620 -130 620 -120 {}
N 620 -120 620 -110 {}
N 620 -50 620 -40 {}
N 620 -40 620 -30 {}
N 620 30 620 40 {}
N 620 40 620 50 {}
N 580 -320 500 -320 {}
N 580 -240 500 -240 {}
N 580 -160 500 -160 {}
N 580 -80 500 -80 {}
N 580 0 500 0 {}
N 580 80 500 80 {}
N 500 -320 500 -240 {}
N 500 -240 500 -160 {}
N 500 -160 500 -80 {}
N 500 -80 500 0 {}
N 500 0 500 80 {}
N 380 -440 380 -350 {}
N 620 -440 620 -350 {}
N 60 180 500 180 {}
N 500 180 500 80 {}
N 380 110 380 260 {}
N 380 260 60 260 {}
N 620 110 620 160 {}
N 620 160 620 210 {}
N 580 240 560 240 {}
N 560 240 560 160 {}
N 560 160 620 160 {}
N 620 160 860 160 {}
N 860 160 860 240 {}
N 860 240 880 240 {}
N 620 270 620 300 {}
N 620 300 620 330 {}
N 580 360 560 360 {}
N 560 360 560 340 {}
N 560 340 560 300 {}
N 560 300 620 300 {}
N 620 300 860 300 {}
N 860 300 860 360 {}
N 860 360 880 360 {}
N 60 340 560 340 {}
N 620 390 620 440 {}
N 920 390 920 440 {}
N 920 270 920 300 {}
N 920 300 920 330 {}
N 920 -440 920 -350 {}
N 920 -290 920 -260 {}
N 920 -260 920 0 {}
N 920 0 920 210 {}
N 880 -320 860 -320 {}
N 860 -320 860 -260 {}
N 860 -260 920 -260 {}
N 920 0 1140 0 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -320 0 1 {name=MP_1
L=20
W=0.42
nf=1
mult=1
ad=0.0588
pd=0.7
as=0.1218
ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -240 0 1 {name=MP_2
L=20
W=0.42
nf=1
mult=1
ad=0.0588
pd=0.7
as=0.0588
ps=0.7
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -160 0 1 {name=MP_3
L=20
W=0.42
nf=1
mult=1
ad=0.0588
pd=0.7
as=0.0588
ps=0.7
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -80 0 1 {name=MP_4
L=20
W=0.42
nf=1
mult=1
ad=0.0588
pd=0.7
as=0.0588
ps=0.7
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 1 {name=MP_5
L=20
W=0.42
nf=1
mult=1
ad=0.0588
pd=0.7
as=0.0588
ps=0.7
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 80 0 1 {name=MP_6
L=20
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.0588
ps=0.7
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -320 0 0 {name=MC_1
L=20
W=0.42
nf=1
mult=1
ad=0.0588
pd=0.7
as=0.1218
ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -240 0 0 {name=MC_2
L=20
W=0.42
nf=1
mult=1
ad=0.0588
pd=0.7
as=0.0588
ps=0.7
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -160 0 0 {name=MC_3
L=20
W=0.42
nf=1
mult=1
ad=0.0588
pd=0.7
as=0.0588
ps=0.7
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -80 0 0 {name=MC_4
L=20
W=0.42
nf=1
mult=1
ad=0.0588
pd=0.7
as=0.0588
ps=0.7
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=MC_5
L=20
W=0.42
nf=1
mult=1
ad=0.0588
pd=0.7
as=0.0588
ps=0.7
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 80 0 0 {name=MC_6
L=20
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.0588
ps=0.7
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 600 360 0 0 {name=MNB
L=12
W=4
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
C {sky130_fd_pr/nfet_01v8.sym} 900 360 0 0 {name=MNC
L=12
W=4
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
C {sky130_fd_pr/nfet_01v8.sym} 600 240 0 0 {name=MNBC
L=12
W=4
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
C {sky130_fd_pr/nfet_01v8.sym} 900 240 0 0 {name=MNCC
L=12
W=4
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
C {sky130_fd_pr/pfet_01v8.sym} 900 -320 0 0 {name=MPB
L=12
W=4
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
C {devices/iopin.sym} 60 -440 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 60 440 0 1 {name=p2 lab=vss}
C {devices/lab_pin.sym} 380 -320 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 -240 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 -160 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 -80 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 0 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 80 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 -320 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 -240 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 -160 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 -80 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 0 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 80 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {devices/iopin.sym} 60 180 0 1 {name=p3 lab=gate}
C {devices/iopin.sym} 60 260 0 1 {name=p4 lab=vg}
C {devices/lab_pin.sym} 620 360 0 1 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 360 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 -320 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/iopin.sym} 1140 0 0 0 {name=p5 lab=pb}
C {devices/iopin.sym} 60 340 0 1 {name=p6 lab=nb}
C {devices/lab_pin.sym} 380 -280 0 0 {name=l16 sig_type=std_logic lab=pass1}
C {devices/lab_pin.sym} 620 -280 0 1 {name=l17 sig_type=std_logic lab=copy1}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l18 sig_type=std_logic lab=pass2}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l19 sig_type=std_logic lab=copy2}
C {devices/lab_pin.sym} 380 -120 0 0 {name=l20 sig_type=std_logic lab=pass3}
C {devices/lab_pin.sym} 620 -120 0 1 {name=l21 sig_type=std_logic lab=copy3}
C {devices/lab_pin.sym} 380 -40 0 0 {name=l22 sig_type=std_logic lab=pass4}
C {devices/lab_pin.sym} 620 -40 0 1 {name=l23 sig_type=std_logic lab=copy4}
C {devices/lab_pin.sym} 380 40 0 0 {name=l24 sig_type=std_logic lab=pass5}
C {devices/lab_pin.sym} 620 40 0 1 {name=l25 sig_type=std_logic lab=copy5}
C {devices/lab_pin.sym} 620 240 0 1 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 240 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 160 0 1 {name=l28 sig_type=std_logic lab=cascode}
C {devices/lab_pin.sym} 920 300 0 1 {name=l29 sig_type=std_logic lab=nc_drain}

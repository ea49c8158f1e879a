v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CLAMP OTA} 100 -560 0 0 0.6 0.6 {}
T {M3, M4: six W=0.84 L=20 in series, 101 um2 per load.
Twice the pass W/L, so a load can source the whole tail
even with gate pulled low and the OTA cannot latch there.
Low-Vt like the pass, so diode sits near gate at balance.} 1100 -380 0 0 0.25 0.25 {}
T {C1: 5 pF MIM from gate to vdd. It keeps its value at any bias,
so gate follows a supply step and the pass Vsg is held.
The loop bench gives 53.9 deg at worst (ff_hot, code 63).} 1100 -160 0 0 0.25 0.25 {}
T {M1, M2: W=5 L=13 (65 um2) keeps the input offset near 1 mV,
because the array current moves about 1% per mV of vg} 1100 200 0 0 0.25 0.25 {}
T {MT1, MT2: two copies of the nb diode (W=4 L=12),
tail = 2 x array current, 178 pA at code 32 (tt),
72 to 354 pA over codes and corners} 1100 360 0 0 0.25 0.25 {}
N 60 -440 380 -440 {}
N 380 -440 620 -440 {}
N 620 -440 800 -440 {}
N 800 -440 1000 -440 {}
N 60 540 460 540 {}
N 460 540 620 540 {}
N 620 540 1000 540 {}
N 380 -310 380 -300 {}
N 380 -300 380 -290 {}
N 380 -230 380 -220 {}
N 380 -220 380 -210 {}
N 380 -150 380 -140 {}
N 380 -140 380 -130 {}
N 380 -70 380 -60 {}
N 380 -60 380 -50 {}
N 380 10 380 20 {}
N 380 20 380 30 {}
N 420 -340 500 -340 {}
N 420 -260 500 -260 {}
N 420 -180 500 -180 {}
N 420 -100 500 -100 {}
N 420 -20 500 -20 {}
N 420 60 500 60 {}
N 500 -340 500 -260 {}
N 500 -260 500 -180 {}
N 500 -180 500 -100 {}
N 500 -100 500 -20 {}
N 500 -20 500 60 {}
N 620 -310 620 -300 {}
N 620 -300 620 -290 {}
N 620 -230 620 -220 {}
N 620 -220 620 -210 {}
N 620 -150 620 -140 {}
N 620 -140 620 -130 {}
N 620 -70 620 -60 {}
N 620 -60 620 -50 {}
N 620 10 620 20 {}
N 620 20 620 30 {}
N 580 -340 500 -340 {}
N 580 -260 500 -260 {}
N 580 -180 500 -180 {}
N 580 -100 500 -100 {}
N 580 -20 500 -20 {}
N 580 60 500 60 {}
N 500 -340 500 -260 {}
N 500 -260 500 -180 {}
N 500 -180 500 -100 {}
N 500 -100 500 -20 {}
N 500 -20 500 60 {}
N 380 -440 380 -370 {}
N 620 -440 620 -370 {}
N 500 60 500 140 {}
N 500 140 440 140 {}
N 440 140 380 140 {}
N 380 90 380 140 {}
N 380 140 380 200 {}
N 620 90 620 140 {}
N 620 140 620 200 {}
N 60 230 340 230 {}
N 1000 230 660 230 {}
N 380 260 380 300 {}
N 380 300 460 300 {}
N 460 300 540 300 {}
N 540 300 620 300 {}
N 620 260 620 300 {}
N 620 300 620 350 {}
N 460 300 460 350 {}
N 460 410 460 540 {}
N 620 410 620 540 {}
N 60 480 400 480 {}
N 400 480 560 480 {}
N 420 380 400 380 {}
N 400 380 400 480 {}
N 580 380 560 380 {}
N 560 380 560 480 {}
N 800 -440 800 -330 {}
N 800 -270 800 140 {}
N 620 140 800 140 {}
N 800 140 1000 140 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 230 0 0 {name=M1
L=13
W=5
nf=1
mult=1
ad=1.45
pd=10.58
as=1.45
ps=10.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 640 230 0 1 {name=M2
L=13
W=5
nf=1
mult=1
ad=1.45
pd=10.58
as=1.45
ps=10.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -340 0 1 {name=M3_1
L=20
W=0.84
nf=1
mult=1
ad=0.1176
pd=1.12
as=0.2436
ps=2.26
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -260 0 1 {name=M3_2
L=20
W=0.84
nf=1
mult=1
ad=0.1176
pd=1.12
as=0.1176
ps=1.12
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -180 0 1 {name=M3_3
L=20
W=0.84
nf=1
mult=1
ad=0.1176
pd=1.12
as=0.1176
ps=1.12
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -100 0 1 {name=M3_4
L=20
W=0.84
nf=1
mult=1
ad=0.1176
pd=1.12
as=0.1176
ps=1.12
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -20 0 1 {name=M3_5
L=20
W=0.84
nf=1
mult=1
ad=0.1176
pd=1.12
as=0.1176
ps=1.12
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 60 0 1 {name=M3_6
L=20
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.1176
ps=1.12
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -340 0 0 {name=M4_1
L=20
W=0.84
nf=1
mult=1
ad=0.1176
pd=1.12
as=0.2436
ps=2.26
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -260 0 0 {name=M4_2
L=20
W=0.84
nf=1
mult=1
ad=0.1176
pd=1.12
as=0.1176
ps=1.12
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -180 0 0 {name=M4_3
L=20
W=0.84
nf=1
mult=1
ad=0.1176
pd=1.12
as=0.1176
ps=1.12
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -100 0 0 {name=M4_4
L=20
W=0.84
nf=1
mult=1
ad=0.1176
pd=1.12
as=0.1176
ps=1.12
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -20 0 0 {name=M4_5
L=20
W=0.84
nf=1
mult=1
ad=0.1176
pd=1.12
as=0.1176
ps=1.12
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 60 0 0 {name=M4_6
L=20
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.1176
ps=1.12
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 440 380 0 0 {name=MT1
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
C {sky130_fd_pr/nfet_01v8.sym} 600 380 0 0 {name=MT2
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -300 2 0 {name=C1 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/iopin.sym} 60 -440 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 60 540 0 1 {name=p2 lab=vss}
C {devices/lab_pin.sym} 380 -340 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 -260 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 -180 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 -20 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 60 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 -340 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 -260 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 -180 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 -20 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 60 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 230 0 1 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 230 0 0 {name=l14 sig_type=std_logic lab=vss}
C {devices/iopin.sym} 60 230 0 1 {name=p3 lab=vg}
C {devices/iopin.sym} 1000 230 0 0 {name=p4 lab=vref}
C {devices/lab_pin.sym} 460 380 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 380 0 1 {name=l16 sig_type=std_logic lab=vss}
C {devices/iopin.sym} 60 480 0 1 {name=p5 lab=nb}
C {devices/iopin.sym} 1000 140 0 0 {name=p6 lab=gate}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l17 sig_type=std_logic lab=diode1}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l18 sig_type=std_logic lab=load1}
C {devices/lab_pin.sym} 380 -220 0 0 {name=l19 sig_type=std_logic lab=diode2}
C {devices/lab_pin.sym} 620 -220 0 1 {name=l20 sig_type=std_logic lab=load2}
C {devices/lab_pin.sym} 380 -140 0 0 {name=l21 sig_type=std_logic lab=diode3}
C {devices/lab_pin.sym} 620 -140 0 1 {name=l22 sig_type=std_logic lab=load3}
C {devices/lab_pin.sym} 380 -60 0 0 {name=l23 sig_type=std_logic lab=diode4}
C {devices/lab_pin.sym} 620 -60 0 1 {name=l24 sig_type=std_logic lab=load4}
C {devices/lab_pin.sym} 380 20 0 0 {name=l25 sig_type=std_logic lab=diode5}
C {devices/lab_pin.sym} 620 20 0 1 {name=l26 sig_type=std_logic lab=load5}
C {devices/lab_pin.sym} 440 140 0 1 {name=l27 sig_type=std_logic lab=diode}
C {devices/lab_pin.sym} 540 300 0 1 {name=l28 sig_type=std_logic lab=tail}

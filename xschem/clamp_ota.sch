v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CLAMP OTA} 0 -120 0 0 0.8 0.8 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 850 0 0 {name=M1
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
C {devices/lab_pin.sym} 220 820 0 1 {name=l1 sig_type=std_logic lab=diode}
C {devices/lab_pin.sym} 180 850 0 0 {name=l2 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 220 880 0 1 {name=l3 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 220 850 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 850 0 0 {name=M2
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
C {devices/lab_pin.sym} 920 820 0 1 {name=l5 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 880 850 0 0 {name=l6 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 920 880 0 1 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 920 850 0 1 {name=l8 sig_type=std_logic lab=vss}
T {M1, M2: W=5 L=13 (65 um2) so the input offset stays near 1 mV,
because the array current moves about 1% per mV of vg} 1050 820 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=M3_1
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
C {devices/lab_pin.sym} 220 30 0 1 {name=l9 sig_type=std_logic lab=diode1}
C {devices/lab_pin.sym} 180 0 0 0 {name=l10 sig_type=std_logic lab=diode}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 120 0 0 {name=M3_2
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
C {devices/lab_pin.sym} 220 150 0 1 {name=l13 sig_type=std_logic lab=diode2}
C {devices/lab_pin.sym} 180 120 0 0 {name=l14 sig_type=std_logic lab=diode}
C {devices/lab_pin.sym} 220 90 0 1 {name=l15 sig_type=std_logic lab=diode1}
C {devices/lab_pin.sym} 220 120 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 240 0 0 {name=M3_3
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
C {devices/lab_pin.sym} 220 270 0 1 {name=l17 sig_type=std_logic lab=diode3}
C {devices/lab_pin.sym} 180 240 0 0 {name=l18 sig_type=std_logic lab=diode}
C {devices/lab_pin.sym} 220 210 0 1 {name=l19 sig_type=std_logic lab=diode2}
C {devices/lab_pin.sym} 220 240 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 360 0 0 {name=M3_4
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
C {devices/lab_pin.sym} 220 390 0 1 {name=l21 sig_type=std_logic lab=diode4}
C {devices/lab_pin.sym} 180 360 0 0 {name=l22 sig_type=std_logic lab=diode}
C {devices/lab_pin.sym} 220 330 0 1 {name=l23 sig_type=std_logic lab=diode3}
C {devices/lab_pin.sym} 220 360 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 480 0 0 {name=M3_5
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
C {devices/lab_pin.sym} 220 510 0 1 {name=l25 sig_type=std_logic lab=diode5}
C {devices/lab_pin.sym} 180 480 0 0 {name=l26 sig_type=std_logic lab=diode}
C {devices/lab_pin.sym} 220 450 0 1 {name=l27 sig_type=std_logic lab=diode4}
C {devices/lab_pin.sym} 220 480 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 600 0 0 {name=M3_6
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
C {devices/lab_pin.sym} 220 630 0 1 {name=l29 sig_type=std_logic lab=diode}
C {devices/lab_pin.sym} 180 600 0 0 {name=l30 sig_type=std_logic lab=diode}
C {devices/lab_pin.sym} 220 570 0 1 {name=l31 sig_type=std_logic lab=diode5}
C {devices/lab_pin.sym} 220 600 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=M4_1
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
C {devices/lab_pin.sym} 920 30 0 1 {name=l33 sig_type=std_logic lab=load1}
C {devices/lab_pin.sym} 880 0 0 0 {name=l34 sig_type=std_logic lab=diode}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 0 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 120 0 0 {name=M4_2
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
C {devices/lab_pin.sym} 920 150 0 1 {name=l37 sig_type=std_logic lab=load2}
C {devices/lab_pin.sym} 880 120 0 0 {name=l38 sig_type=std_logic lab=diode}
C {devices/lab_pin.sym} 920 90 0 1 {name=l39 sig_type=std_logic lab=load1}
C {devices/lab_pin.sym} 920 120 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 240 0 0 {name=M4_3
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
C {devices/lab_pin.sym} 920 270 0 1 {name=l41 sig_type=std_logic lab=load3}
C {devices/lab_pin.sym} 880 240 0 0 {name=l42 sig_type=std_logic lab=diode}
C {devices/lab_pin.sym} 920 210 0 1 {name=l43 sig_type=std_logic lab=load2}
C {devices/lab_pin.sym} 920 240 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 360 0 0 {name=M4_4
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
C {devices/lab_pin.sym} 920 390 0 1 {name=l45 sig_type=std_logic lab=load4}
C {devices/lab_pin.sym} 880 360 0 0 {name=l46 sig_type=std_logic lab=diode}
C {devices/lab_pin.sym} 920 330 0 1 {name=l47 sig_type=std_logic lab=load3}
C {devices/lab_pin.sym} 920 360 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 480 0 0 {name=M4_5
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
C {devices/lab_pin.sym} 920 510 0 1 {name=l49 sig_type=std_logic lab=load5}
C {devices/lab_pin.sym} 880 480 0 0 {name=l50 sig_type=std_logic lab=diode}
C {devices/lab_pin.sym} 920 450 0 1 {name=l51 sig_type=std_logic lab=load4}
C {devices/lab_pin.sym} 920 480 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 600 0 0 {name=M4_6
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
C {devices/lab_pin.sym} 920 630 0 1 {name=l53 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 880 600 0 0 {name=l54 sig_type=std_logic lab=diode}
C {devices/lab_pin.sym} 920 570 0 1 {name=l55 sig_type=std_logic lab=load5}
C {devices/lab_pin.sym} 920 600 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {M3, M4: six W=0.84 L=20 in series, 101 um2 per load.
Twice the pass W/L, so a load can source the whole tail
even with gate pulled low and the OTA cannot latch there.
Low-Vt like the pass, so diode sits near gate at balance.} 1050 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1050 0 0 {name=MT1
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
C {devices/lab_pin.sym} 220 1020 0 1 {name=l57 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 180 1050 0 0 {name=l58 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 220 1080 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 1050 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 1050 0 0 {name=MT2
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
C {devices/lab_pin.sym} 920 1020 0 1 {name=l61 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 880 1050 0 0 {name=l62 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 920 1080 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 1050 0 1 {name=l64 sig_type=std_logic lab=vss}
T {MT1, MT2: two copies of the nb diode (W=4 L=12), tail = 2 x array current,
178 pA at code 32 (tt), 72 to 354 pA over codes and corners} 1050 1020 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1750 850 0 0 {name=C1 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1750 820 0 1 {name=l65 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1750 880 0 1 {name=l66 sig_type=std_logic lab=vdd}
T {C1: 5 pF MIM from gate to vdd. It keeps its value at any bias,
so gate follows a supply step and the pass Vsg is held.
Smallest value that keeps 58 deg or more (ss, code 63).} 1800 820 0 0 0.25 0.25 {}
C {devices/iopin.sym} -300 0 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -300 40 0 0 {name=p_vss lab=vss}
C {devices/iopin.sym} -300 80 0 0 {name=p_vref lab=vref}
C {devices/iopin.sym} -300 120 0 0 {name=p_vg lab=vg}
C {devices/iopin.sym} -300 160 0 0 {name=p_gate lab=gate}
C {devices/iopin.sym} -300 200 0 0 {name=p_nb lab=nb}

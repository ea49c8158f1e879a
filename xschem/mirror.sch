v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MIRROR} 0 -120 0 0 0.8 0.8 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=MP_1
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
C {devices/lab_pin.sym} 220 30 0 1 {name=l1 sig_type=std_logic lab=pass1}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 120 0 0 {name=MP_2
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
C {devices/lab_pin.sym} 220 150 0 1 {name=l5 sig_type=std_logic lab=pass2}
C {devices/lab_pin.sym} 180 120 0 0 {name=l6 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 220 90 0 1 {name=l7 sig_type=std_logic lab=pass1}
C {devices/lab_pin.sym} 220 120 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 240 0 0 {name=MP_3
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
C {devices/lab_pin.sym} 220 270 0 1 {name=l9 sig_type=std_logic lab=pass3}
C {devices/lab_pin.sym} 180 240 0 0 {name=l10 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 220 210 0 1 {name=l11 sig_type=std_logic lab=pass2}
C {devices/lab_pin.sym} 220 240 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 360 0 0 {name=MP_4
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
C {devices/lab_pin.sym} 220 390 0 1 {name=l13 sig_type=std_logic lab=pass4}
C {devices/lab_pin.sym} 180 360 0 0 {name=l14 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 220 330 0 1 {name=l15 sig_type=std_logic lab=pass3}
C {devices/lab_pin.sym} 220 360 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 480 0 0 {name=MP_5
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
C {devices/lab_pin.sym} 220 510 0 1 {name=l17 sig_type=std_logic lab=pass5}
C {devices/lab_pin.sym} 180 480 0 0 {name=l18 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 220 450 0 1 {name=l19 sig_type=std_logic lab=pass4}
C {devices/lab_pin.sym} 220 480 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 600 0 0 {name=MP_6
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
C {devices/lab_pin.sym} 220 630 0 1 {name=l21 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 180 600 0 0 {name=l22 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 220 570 0 1 {name=l23 sig_type=std_logic lab=pass5}
C {devices/lab_pin.sym} 220 600 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=MC_1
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
C {devices/lab_pin.sym} 920 30 0 1 {name=l25 sig_type=std_logic lab=copy1}
C {devices/lab_pin.sym} 880 0 0 0 {name=l26 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 0 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 120 0 0 {name=MC_2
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
C {devices/lab_pin.sym} 920 150 0 1 {name=l29 sig_type=std_logic lab=copy2}
C {devices/lab_pin.sym} 880 120 0 0 {name=l30 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 920 90 0 1 {name=l31 sig_type=std_logic lab=copy1}
C {devices/lab_pin.sym} 920 120 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 240 0 0 {name=MC_3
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
C {devices/lab_pin.sym} 920 270 0 1 {name=l33 sig_type=std_logic lab=copy3}
C {devices/lab_pin.sym} 880 240 0 0 {name=l34 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 920 210 0 1 {name=l35 sig_type=std_logic lab=copy2}
C {devices/lab_pin.sym} 920 240 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 360 0 0 {name=MC_4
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
C {devices/lab_pin.sym} 920 390 0 1 {name=l37 sig_type=std_logic lab=copy4}
C {devices/lab_pin.sym} 880 360 0 0 {name=l38 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 920 330 0 1 {name=l39 sig_type=std_logic lab=copy3}
C {devices/lab_pin.sym} 920 360 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 480 0 0 {name=MC_5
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
C {devices/lab_pin.sym} 920 510 0 1 {name=l41 sig_type=std_logic lab=copy5}
C {devices/lab_pin.sym} 880 480 0 0 {name=l42 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 920 450 0 1 {name=l43 sig_type=std_logic lab=copy4}
C {devices/lab_pin.sym} 920 480 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 600 0 0 {name=MC_6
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
C {devices/lab_pin.sym} 920 630 0 1 {name=l45 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 880 600 0 0 {name=l46 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 920 570 0 1 {name=l47 sig_type=std_logic lab=copy5}
C {devices/lab_pin.sym} 920 600 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {MP (pass), MC (copy): six W=0.42 L=20 in series, 50 um2 each,
sized for 36 to 177 pA. W/L of 1/286 puts Vsg at 0.13 to 0.57 V,
so at 1.62 V gate stays 4 Ut below vdd and above the OTA tail.
The series devices screen the copy from its drain at nb,
so the copy stays within 1% of the array current.} 1050 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 850 0 0 {name=MNB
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
C {devices/lab_pin.sym} 920 820 0 1 {name=l49 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 880 850 0 0 {name=l50 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 920 880 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 850 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 850 0 0 {name=MNC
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
C {devices/lab_pin.sym} 1620 820 0 1 {name=l53 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1580 850 0 0 {name=l54 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1620 880 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 850 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 650 0 0 {name=MPB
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
C {devices/lab_pin.sym} 1620 680 0 1 {name=l57 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1580 650 0 0 {name=l58 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1620 620 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 650 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {MNB, MNC, MPB: W=4 L=12 like every starve device of the ring (ratio 1),
carrying the array current, 89 pA at code 32 (tt)} 1750 620 0 0 0.25 0.25 {}
C {devices/iopin.sym} -300 0 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -300 40 0 0 {name=p_vss lab=vss}
C {devices/iopin.sym} -300 80 0 0 {name=p_gate lab=gate}
C {devices/iopin.sym} -300 120 0 0 {name=p_vg lab=vg}
C {devices/iopin.sym} -300 160 0 0 {name=p_nb lab=nb}
C {devices/iopin.sym} -300 200 0 0 {name=p_pb lab=pb}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SCHMITT BUFFER} 60 -640 0 0 0.6 0.6 {}
T {MHA: holds a high while kick_b is low, the state that matches
the tap held low, so the buffer leaves start-up on its input
and out first moves on the first tap edge. Without it a stayed
low while pb was off, and out rose before the ring moved.
W=0.5 L=3 like MHC: 0.18 pA of GIDL at ff, 70 C once released.} 560 -560 0 0 0.25 0.25 {}
T {MHC: holds c high, so out low, while kick_b is low at power-up,
when nb and pb carry almost nothing and c is not driven.
W=0.5 L=3 like the kick pull-ups of the ring. It sources
microamperes against the nanoamperes of MMN, and its GIDL is
0.18 pA at ff, 70 C once released.} 1700 -520 0 0 0.25 0.25 {}
T {MIP1, MIP2: two pb copies against one in the keeper,
so the input stage always overrides it, 2 x 89 pA at code 32.
MIN1, MIN2: two nb copies against one in the keeper.
MIPW, MINW: L=0.5 keeps the channel charge off a, so a slews
fast, and the tap sees about 5 fF.} 60 300 0 0 0.25 0.25 {}
T {MSP: W/L 24 times the pb diode's, enough to turn b in a few
microseconds while a moves at tens of mV/us.
MSN: W/L 64 times the nb diode's. The nfet current per width hardly
rises below L=1.5, so width sets it.
MSPW, MSNW: L=0.5 keeps the load and the kickback on a small.} 760 300 0 0 0.25 0.25 {}
T {MKP, MKN: keeper from b back onto a, one pb and one nb copy
(89 pA at code 32), holds a against mismatch between
the input-stage halves. MKPW, MKNW: L=0.5 so the keeper
adds little load on b.} 1160 460 0 0 0.25 0.25 {}
T {MMP: W/L 64 times the pb diode's, so the crowbar while b crosses
stays at a few femtocoulombs per edge.
MMN: W/L 160 times the nb diode's, wide for the same reason as MSN.
MMPW, MMNW: L=0.5 keeps the load on b small.
CU, CD: MIM 5 x 5 um, about 50 fF each from mu to vdd and
from md to vss, several times c. When MMPW or MMNW turns on,
c takes their charge and lands past the output inverter's
threshold within nanoseconds. Without them c stopped at 0.77 V,
the threshold at ff_hot, and crawled on the limited current:
out fell in 0.19 us, 0.7 us over mismatch. Each is tied to the
rail its node rests at, so a supply ramp carries mu up with
vdd: an nfet gate capacitor to vss held mu low during a slow
ramp and pulled c down through MMPW.} 1560 300 0 0 0.25 0.25 {}
T {MFP, MFN: L=0.5. c crosses their threshold within
nanoseconds, so their crowbar is brief, and the gate
charge that a fast c couples onto out is half that of
L=1: out rises 40 mV above the rail at ss_cold, not 95.
Out switches in under 0.04 us into one
sky130_fd_sc_hd input at every corner.} 1960 460 0 0 0.25 0.25 {}
N 60 -300 240 -300 {}
N 240 -300 400 -300 {}
N 400 -300 660 -300 {}
N 660 -300 800 -300 {}
N 800 -300 1200 -300 {}
N 1200 -300 1600 -300 {}
N 1600 -300 1660 -300 {}
N 1660 -300 1760 -300 {}
N 1760 -300 2000 -300 {}
N 2000 -300 2200 -300 {}
N 60 240 240 240 {}
N 240 240 400 240 {}
N 400 240 800 240 {}
N 800 240 1200 240 {}
N 1200 240 1600 240 {}
N 1600 240 1660 240 {}
N 1660 240 2000 240 {}
N 2000 240 2200 240 {}
N 400 -300 400 -230 {}
N 400 -170 400 -160 {}
N 400 -160 400 -150 {}
N 400 -90 400 -40 {}
N 400 -40 400 10 {}
N 400 70 400 80 {}
N 400 80 400 90 {}
N 400 150 400 240 {}
N 360 -120 340 -120 {}
N 340 -120 340 -40 {}
N 340 -40 340 40 {}
N 340 40 360 40 {}
N 240 -300 240 -230 {}
N 240 -170 240 -160 {}
N 240 -160 400 -160 {}
N 240 150 240 240 {}
N 240 90 240 80 {}
N 240 80 400 80 {}
N 60 -40 340 -40 {}
N 800 -300 800 -230 {}
N 800 -170 800 -160 {}
N 800 -160 800 -150 {}
N 800 -90 800 -40 {}
N 800 -40 800 10 {}
N 800 70 800 80 {}
N 800 80 800 90 {}
N 800 150 800 240 {}
N 760 -120 740 -120 {}
N 740 -120 740 -40 {}
N 740 -40 740 40 {}
N 740 40 760 40 {}
N 400 -40 480 -40 {}
N 480 -40 540 -40 {}
N 540 -40 660 -40 {}
N 660 -40 740 -40 {}
N 1200 -300 1200 -230 {}
N 1200 -170 1200 -160 {}
N 1200 -160 1200 -150 {}
N 1200 -90 1200 -40 {}
N 1200 -40 1200 10 {}
N 1200 70 1200 80 {}
N 1200 80 1200 90 {}
N 1200 150 1200 240 {}
N 1160 -120 1140 -120 {}
N 1140 -120 1140 -40 {}
N 1140 -40 1140 40 {}
N 1140 40 1160 40 {}
N 800 -40 880 -40 {}
N 880 -40 1140 -40 {}
N 1200 -40 1340 -40 {}
N 1340 -40 1340 -360 {}
N 1340 -360 540 -360 {}
N 540 -360 540 -40 {}
N 1600 -300 1600 -230 {}
N 1600 -170 1600 -160 {}
N 1600 -160 1600 -150 {}
N 1600 -90 1600 -40 {}
N 1600 -40 1600 10 {}
N 1600 70 1600 80 {}
N 1600 80 1600 90 {}
N 1600 150 1600 240 {}
N 1560 -120 1540 -120 {}
N 1540 -120 1540 40 {}
N 1540 40 1560 40 {}
N 1140 40 1140 200 {}
N 1140 200 1540 200 {}
N 1540 200 1540 40 {}
N 2000 -300 2000 -150 {}
N 2000 -90 2000 -40 {}
N 2000 -40 2000 10 {}
N 2000 70 2000 240 {}
N 1960 -120 1940 -120 {}
N 1940 -120 1940 -40 {}
N 1940 -40 1940 40 {}
N 1940 40 1960 40 {}
N 1600 -40 1680 -40 {}
N 1680 -40 1760 -40 {}
N 1760 -40 1940 -40 {}
N 2000 -40 2200 -40 {}
N 1760 -300 1760 -150 {}
N 1760 -90 1760 -40 {}
N 660 -300 660 -150 {}
N 1600 -160 1660 -160 {}
N 1600 80 1660 80 {}
N 1660 -300 1660 -220 {}
N 1660 140 1660 240 {}
N 660 -90 660 -40 {}
C {sky130_fd_pr/pfet_01v8.sym} 380 -200 0 0 {name=MIP1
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
C {sky130_fd_pr/pfet_01v8.sym} 220 -200 0 0 {name=MIP2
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
C {sky130_fd_pr/pfet_01v8.sym} 380 -120 0 0 {name=MIPW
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
C {sky130_fd_pr/nfet_01v8.sym} 380 40 0 0 {name=MINW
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
C {sky130_fd_pr/nfet_01v8.sym} 380 120 0 0 {name=MIN1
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
C {sky130_fd_pr/nfet_01v8.sym} 220 120 0 0 {name=MIN2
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
C {sky130_fd_pr/pfet_01v8.sym} 1180 -200 0 0 {name=MKP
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
C {sky130_fd_pr/pfet_01v8.sym} 1180 -120 0 0 {name=MKPW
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
C {sky130_fd_pr/nfet_01v8.sym} 1180 40 0 0 {name=MKNW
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
C {sky130_fd_pr/nfet_01v8.sym} 1180 120 0 0 {name=MKN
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
C {sky130_fd_pr/pfet_01v8.sym} 780 -200 0 0 {name=MSP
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
C {sky130_fd_pr/pfet_01v8.sym} 780 -120 0 0 {name=MSPW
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
C {sky130_fd_pr/nfet_01v8.sym} 780 40 0 0 {name=MSNW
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
C {sky130_fd_pr/nfet_01v8.sym} 780 120 0 0 {name=MSN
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
C {sky130_fd_pr/pfet_01v8.sym} 1580 -200 0 0 {name=MMP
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
C {sky130_fd_pr/pfet_01v8.sym} 1580 -120 0 0 {name=MMPW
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
C {sky130_fd_pr/nfet_01v8.sym} 1580 40 0 0 {name=MMNW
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
C {sky130_fd_pr/nfet_01v8.sym} 1580 120 0 0 {name=MMN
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
C {sky130_fd_pr/pfet_01v8.sym} 1980 -120 0 0 {name=MFP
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
C {sky130_fd_pr/nfet_01v8.sym} 1980 40 0 0 {name=MFN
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
C {sky130_fd_pr/pfet_01v8.sym} 1740 -120 0 0 {name=MHC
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
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 640 -120 0 0 {name=MHA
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
spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1660 -190 2 0 {name=CU model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1660 110 0 0 {name=CD model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/iopin.sym} 60 -300 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 60 240 0 1 {name=p2 lab=vss}
C {devices/iopin.sym} 60 -500 0 1 {name=p3 lab=pb}
C {devices/iopin.sym} 60 -460 0 1 {name=p4 lab=nb}
C {devices/iopin.sym} 60 -420 0 1 {name=p5 lab=kick_b}
C {devices/lab_pin.sym} 360 -200 0 0 {name=l1 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 360 120 0 0 {name=l2 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 400 -200 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 -120 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 40 0 1 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 120 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 200 -200 0 0 {name=l7 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 200 120 0 0 {name=l8 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 240 -200 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 240 120 0 1 {name=l10 sig_type=std_logic lab=vss}
C {devices/iopin.sym} 60 -40 0 1 {name=p6 lab=in}
C {devices/lab_pin.sym} 760 -200 0 0 {name=l11 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 760 120 0 0 {name=l12 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 800 -200 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 -120 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 40 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 120 0 1 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1160 -200 0 0 {name=l17 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1160 120 0 0 {name=l18 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1200 -200 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1200 -120 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1200 40 0 1 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1200 120 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1560 -200 0 0 {name=l23 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1560 120 0 0 {name=l24 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1600 -200 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1600 -120 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1600 40 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1600 120 0 1 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2000 -120 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2000 40 0 1 {name=l30 sig_type=std_logic lab=vss}
C {devices/iopin.sym} 2200 -40 0 0 {name=p7 lab=out}
C {devices/lab_pin.sym} 1720 -120 0 0 {name=l31 sig_type=std_logic lab=kick_b}
C {devices/lab_pin.sym} 1760 -120 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 -160 0 1 {name=l33 sig_type=std_logic lab=iu}
C {devices/lab_pin.sym} 400 80 0 1 {name=l34 sig_type=std_logic lab=id}
C {devices/lab_pin.sym} 800 -160 0 1 {name=l35 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 800 80 0 1 {name=l36 sig_type=std_logic lab=sd}
C {devices/lab_pin.sym} 1200 -160 0 1 {name=l37 sig_type=std_logic lab=ku}
C {devices/lab_pin.sym} 1200 80 0 1 {name=l38 sig_type=std_logic lab=kd}
C {devices/lab_pin.sym} 1600 -160 0 1 {name=l39 sig_type=std_logic lab=mu}
C {devices/lab_pin.sym} 1600 80 0 1 {name=l40 sig_type=std_logic lab=md}
C {devices/lab_pin.sym} 480 -40 0 1 {name=l41 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 880 -40 0 1 {name=l42 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1680 -40 0 1 {name=l43 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 620 -120 0 0 {name=l44 sig_type=std_logic lab=kick_b}
C {devices/lab_pin.sym} 660 -120 0 1 {name=l45 sig_type=std_logic lab=vdd}

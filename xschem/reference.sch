v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {REFERENCE} 60 -840 0 0 0.6 0.6 {}
T {Four cells in series, each fed from vdd by its own natives.
A cell's diodes carry the natives of that cell and of every cell
above it, so MD copies are 8, 6, 4 and 2 from the bottom up and
every cell runs at the same current density, about 0.36 V a cell.} 60 -760 0 0 0.25 0.25 {}
T {MN: nfet_05v0_nvt W=1 L=8, a size the kit lists for the native.
W=1 L=25 stops ngspice at tt (pdits below zero in its bin).
With Vgs=0 and its body a cell below its source, one carries about
46 pA at tt, 27 C, so the stack takes 0.37 nA (0.66 nW).
Two a cell bring vref within 1 mV 10 ms after a 1 ms ramp
at ss, 0 C, with the OTA input on vref (37 ms with one).} 1420 -600 0 0 0.25 0.25 {}
T {MD: nfet_g5v0d10v5 W=3.2 L=4.4, diode-connected.
The width sets the cell's slope: narrower cells rise with
temperature, wider ones fall. W=3.2 holds vref within 4.5 mV
over 0 to 70 C at tt, ss and ff. The length then sets the
cell voltage (about 11 mV a cell for each um), for 1.44 V at tt.
Sigma of vref over 30 samples: 4.9 mV at tt.} 1420 -480 0 0 0.25 0.25 {}
T {Cells 2 to 4 sit in isolated p-wells on their own bottom node,
over deep n-well on vdd, so no native sees more than one cell
of body bias. Cell 1 sits in the substrate.
CW2 to CW4: p-well to deep n-well capacitance at its reverse bias,
from the kit's junction constants and estimated well sizes
(640, 520 and 400 um2). The kit's diode_pw2dn is left out because
it gives ngspice a false operating point (design notes).
DDN: deep n-well to substrate, estimated until the cell is drawn.} 1420 -360 0 0 0.25 0.25 {}
C {devices/iopin.sym} 40 -700 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 460 0 1 {name=p2 lab=vss}
C {devices/iopin.sym} 620 -480 0 0 {name=p3 lab=vref}
N 40 -700 240 -700 {lab=vdd}
N 40 460 240 460 {lab=vss}
C {devices/lab_pin.sym} 240 -700 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 240 460 0 1 {name=l2 lab=vss}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 100 -540 0 0 {name=MN4_1 L=8 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 220 -540 0 0 {name=MN4_2 L=8 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -420 0 0 {name=MD4_1 L=4.4 W=3.2 nf=1 mult=1 ad=0.928 pd=6.98 as=0.928 ps=6.98 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 -420 0 0 {name=MD4_2 L=4.4 W=3.2 nf=1 mult=1 ad=0.928 pd=6.98 as=0.928 ps=6.98 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 120 -590 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 240 -590 0 0 {name=l4 lab=vdd}
C {devices/lab_pin.sym} 150 -540 0 1 {name=l5 lab=c3}
C {devices/lab_pin.sym} 270 -540 0 1 {name=l6 lab=c3}
C {devices/lab_pin.sym} 420 -370 0 0 {name=l7 lab=c3}
C {devices/lab_pin.sym} 450 -420 0 1 {name=l8 lab=c3}
C {devices/lab_pin.sym} 540 -370 0 0 {name=l9 lab=c3}
C {devices/lab_pin.sym} 570 -420 0 1 {name=l10 lab=c3}
N 120 -590 120 -570 {lab=vdd}
N 240 -590 240 -570 {lab=vdd}
N 120 -540 150 -540 {lab=c3}
N 240 -540 270 -540 {lab=c3}
N 80 -540 60 -540 {lab=vref}
N 60 -540 60 -480 {lab=vref}
N 200 -540 180 -540 {lab=vref}
N 180 -540 180 -480 {lab=vref}
N 120 -510 120 -480 {lab=vref}
N 240 -510 240 -480 {lab=vref}
N 60 -480 120 -480 {lab=vref}
N 120 -480 180 -480 {lab=vref}
N 180 -480 240 -480 {lab=vref}
N 240 -480 380 -480 {lab=vref}
N 380 -480 420 -480 {lab=vref}
N 420 -480 500 -480 {lab=vref}
N 500 -480 540 -480 {lab=vref}
N 540 -480 620 -480 {lab=vref}
N 420 -450 420 -480 {lab=vref}
N 380 -420 380 -480 {lab=vref}
N 540 -450 540 -480 {lab=vref}
N 500 -420 500 -480 {lab=vref}
N 420 -390 420 -370 {lab=c3}
N 420 -420 450 -420 {lab=c3}
N 540 -390 540 -370 {lab=c3}
N 540 -420 570 -420 {lab=c3}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 100 -280 0 0 {name=MN3_1 L=8 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 220 -280 0 0 {name=MN3_2 L=8 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -160 0 0 {name=MD3_1 L=4.4 W=3.2 nf=1 mult=1 ad=0.928 pd=6.98 as=0.928 ps=6.98 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 -160 0 0 {name=MD3_2 L=4.4 W=3.2 nf=1 mult=1 ad=0.928 pd=6.98 as=0.928 ps=6.98 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 -160 0 0 {name=MD3_3 L=4.4 W=3.2 nf=1 mult=1 ad=0.928 pd=6.98 as=0.928 ps=6.98 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 760 -160 0 0 {name=MD3_4 L=4.4 W=3.2 nf=1 mult=1 ad=0.928 pd=6.98 as=0.928 ps=6.98 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 120 -330 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 240 -330 0 0 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 150 -280 0 1 {name=l13 lab=c2}
C {devices/lab_pin.sym} 270 -280 0 1 {name=l14 lab=c2}
C {devices/lab_pin.sym} 420 -110 0 0 {name=l15 lab=c2}
C {devices/lab_pin.sym} 450 -160 0 1 {name=l16 lab=c2}
C {devices/lab_pin.sym} 540 -110 0 0 {name=l17 lab=c2}
C {devices/lab_pin.sym} 570 -160 0 1 {name=l18 lab=c2}
C {devices/lab_pin.sym} 660 -110 0 0 {name=l19 lab=c2}
C {devices/lab_pin.sym} 690 -160 0 1 {name=l20 lab=c2}
C {devices/lab_pin.sym} 780 -110 0 0 {name=l21 lab=c2}
C {devices/lab_pin.sym} 810 -160 0 1 {name=l22 lab=c2}
C {devices/lab_pin.sym} 860 -220 0 1 {name=l23 lab=c3}
N 120 -330 120 -310 {lab=vdd}
N 240 -330 240 -310 {lab=vdd}
N 120 -280 150 -280 {lab=c2}
N 240 -280 270 -280 {lab=c2}
N 80 -280 60 -280 {lab=c3}
N 60 -280 60 -220 {lab=c3}
N 200 -280 180 -280 {lab=c3}
N 180 -280 180 -220 {lab=c3}
N 120 -250 120 -220 {lab=c3}
N 240 -250 240 -220 {lab=c3}
N 60 -220 120 -220 {lab=c3}
N 120 -220 180 -220 {lab=c3}
N 180 -220 240 -220 {lab=c3}
N 240 -220 380 -220 {lab=c3}
N 380 -220 420 -220 {lab=c3}
N 420 -220 500 -220 {lab=c3}
N 500 -220 540 -220 {lab=c3}
N 540 -220 620 -220 {lab=c3}
N 620 -220 660 -220 {lab=c3}
N 660 -220 740 -220 {lab=c3}
N 740 -220 780 -220 {lab=c3}
N 780 -220 860 -220 {lab=c3}
N 420 -190 420 -220 {lab=c3}
N 380 -160 380 -220 {lab=c3}
N 540 -190 540 -220 {lab=c3}
N 500 -160 500 -220 {lab=c3}
N 660 -190 660 -220 {lab=c3}
N 620 -160 620 -220 {lab=c3}
N 780 -190 780 -220 {lab=c3}
N 740 -160 740 -220 {lab=c3}
N 420 -130 420 -110 {lab=c2}
N 420 -160 450 -160 {lab=c2}
N 540 -130 540 -110 {lab=c2}
N 540 -160 570 -160 {lab=c2}
N 660 -130 660 -110 {lab=c2}
N 660 -160 690 -160 {lab=c2}
N 780 -130 780 -110 {lab=c2}
N 780 -160 810 -160 {lab=c2}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 100 -20 0 0 {name=MN2_1 L=8 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 220 -20 0 0 {name=MN2_2 L=8 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 100 0 0 {name=MD2_1 L=4.4 W=3.2 nf=1 mult=1 ad=0.928 pd=6.98 as=0.928 ps=6.98 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 100 0 0 {name=MD2_2 L=4.4 W=3.2 nf=1 mult=1 ad=0.928 pd=6.98 as=0.928 ps=6.98 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 100 0 0 {name=MD2_3 L=4.4 W=3.2 nf=1 mult=1 ad=0.928 pd=6.98 as=0.928 ps=6.98 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 760 100 0 0 {name=MD2_4 L=4.4 W=3.2 nf=1 mult=1 ad=0.928 pd=6.98 as=0.928 ps=6.98 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 100 0 0 {name=MD2_5 L=4.4 W=3.2 nf=1 mult=1 ad=0.928 pd=6.98 as=0.928 ps=6.98 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 100 0 0 {name=MD2_6 L=4.4 W=3.2 nf=1 mult=1 ad=0.928 pd=6.98 as=0.928 ps=6.98 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 120 -70 0 0 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 240 -70 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 150 -20 0 1 {name=l26 lab=c1}
C {devices/lab_pin.sym} 270 -20 0 1 {name=l27 lab=c1}
C {devices/lab_pin.sym} 420 150 0 0 {name=l28 lab=c1}
C {devices/lab_pin.sym} 450 100 0 1 {name=l29 lab=c1}
C {devices/lab_pin.sym} 540 150 0 0 {name=l30 lab=c1}
C {devices/lab_pin.sym} 570 100 0 1 {name=l31 lab=c1}
C {devices/lab_pin.sym} 660 150 0 0 {name=l32 lab=c1}
C {devices/lab_pin.sym} 690 100 0 1 {name=l33 lab=c1}
C {devices/lab_pin.sym} 780 150 0 0 {name=l34 lab=c1}
C {devices/lab_pin.sym} 810 100 0 1 {name=l35 lab=c1}
C {devices/lab_pin.sym} 900 150 0 0 {name=l36 lab=c1}
C {devices/lab_pin.sym} 930 100 0 1 {name=l37 lab=c1}
C {devices/lab_pin.sym} 1020 150 0 0 {name=l38 lab=c1}
C {devices/lab_pin.sym} 1050 100 0 1 {name=l39 lab=c1}
C {devices/lab_pin.sym} 1100 40 0 1 {name=l40 lab=c2}
N 120 -70 120 -50 {lab=vdd}
N 240 -70 240 -50 {lab=vdd}
N 120 -20 150 -20 {lab=c1}
N 240 -20 270 -20 {lab=c1}
N 80 -20 60 -20 {lab=c2}
N 60 -20 60 40 {lab=c2}
N 200 -20 180 -20 {lab=c2}
N 180 -20 180 40 {lab=c2}
N 120 10 120 40 {lab=c2}
N 240 10 240 40 {lab=c2}
N 60 40 120 40 {lab=c2}
N 120 40 180 40 {lab=c2}
N 180 40 240 40 {lab=c2}
N 240 40 380 40 {lab=c2}
N 380 40 420 40 {lab=c2}
N 420 40 500 40 {lab=c2}
N 500 40 540 40 {lab=c2}
N 540 40 620 40 {lab=c2}
N 620 40 660 40 {lab=c2}
N 660 40 740 40 {lab=c2}
N 740 40 780 40 {lab=c2}
N 780 40 860 40 {lab=c2}
N 860 40 900 40 {lab=c2}
N 900 40 980 40 {lab=c2}
N 980 40 1020 40 {lab=c2}
N 1020 40 1100 40 {lab=c2}
N 420 70 420 40 {lab=c2}
N 380 100 380 40 {lab=c2}
N 540 70 540 40 {lab=c2}
N 500 100 500 40 {lab=c2}
N 660 70 660 40 {lab=c2}
N 620 100 620 40 {lab=c2}
N 780 70 780 40 {lab=c2}
N 740 100 740 40 {lab=c2}
N 900 70 900 40 {lab=c2}
N 860 100 860 40 {lab=c2}
N 1020 70 1020 40 {lab=c2}
N 980 100 980 40 {lab=c2}
N 420 130 420 150 {lab=c1}
N 420 100 450 100 {lab=c1}
N 540 130 540 150 {lab=c1}
N 540 100 570 100 {lab=c1}
N 660 130 660 150 {lab=c1}
N 660 100 690 100 {lab=c1}
N 780 130 780 150 {lab=c1}
N 780 100 810 100 {lab=c1}
N 900 130 900 150 {lab=c1}
N 900 100 930 100 {lab=c1}
N 1020 130 1020 150 {lab=c1}
N 1020 100 1050 100 {lab=c1}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 100 240 0 0 {name=MN1_1 L=8 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 220 240 0 0 {name=MN1_2 L=8 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 360 0 0 {name=MD1_1 L=4.4 W=3.2 nf=1 mult=1 ad=0.928 pd=6.98 as=0.928 ps=6.98 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 360 0 0 {name=MD1_2 L=4.4 W=3.2 nf=1 mult=1 ad=0.928 pd=6.98 as=0.928 ps=6.98 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 360 0 0 {name=MD1_3 L=4.4 W=3.2 nf=1 mult=1 ad=0.928 pd=6.98 as=0.928 ps=6.98 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 760 360 0 0 {name=MD1_4 L=4.4 W=3.2 nf=1 mult=1 ad=0.928 pd=6.98 as=0.928 ps=6.98 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 360 0 0 {name=MD1_5 L=4.4 W=3.2 nf=1 mult=1 ad=0.928 pd=6.98 as=0.928 ps=6.98 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 360 0 0 {name=MD1_6 L=4.4 W=3.2 nf=1 mult=1 ad=0.928 pd=6.98 as=0.928 ps=6.98 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1120 360 0 0 {name=MD1_7 L=4.4 W=3.2 nf=1 mult=1 ad=0.928 pd=6.98 as=0.928 ps=6.98 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1240 360 0 0 {name=MD1_8 L=4.4 W=3.2 nf=1 mult=1 ad=0.928 pd=6.98 as=0.928 ps=6.98 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 120 190 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 240 190 0 0 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 150 240 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 270 240 0 1 {name=l44 lab=vss}
C {devices/lab_pin.sym} 420 410 0 0 {name=l45 lab=vss}
C {devices/lab_pin.sym} 450 360 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 540 410 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 570 360 0 1 {name=l48 lab=vss}
C {devices/lab_pin.sym} 660 410 0 0 {name=l49 lab=vss}
C {devices/lab_pin.sym} 690 360 0 1 {name=l50 lab=vss}
C {devices/lab_pin.sym} 780 410 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 810 360 0 1 {name=l52 lab=vss}
C {devices/lab_pin.sym} 900 410 0 0 {name=l53 lab=vss}
C {devices/lab_pin.sym} 930 360 0 1 {name=l54 lab=vss}
C {devices/lab_pin.sym} 1020 410 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1050 360 0 1 {name=l56 lab=vss}
C {devices/lab_pin.sym} 1140 410 0 0 {name=l57 lab=vss}
C {devices/lab_pin.sym} 1170 360 0 1 {name=l58 lab=vss}
C {devices/lab_pin.sym} 1260 410 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1290 360 0 1 {name=l60 lab=vss}
C {devices/lab_pin.sym} 1340 300 0 1 {name=l61 lab=c1}
N 120 190 120 210 {lab=vdd}
N 240 190 240 210 {lab=vdd}
N 120 240 150 240 {lab=vss}
N 240 240 270 240 {lab=vss}
N 80 240 60 240 {lab=c1}
N 60 240 60 300 {lab=c1}
N 200 240 180 240 {lab=c1}
N 180 240 180 300 {lab=c1}
N 120 270 120 300 {lab=c1}
N 240 270 240 300 {lab=c1}
N 60 300 120 300 {lab=c1}
N 120 300 180 300 {lab=c1}
N 180 300 240 300 {lab=c1}
N 240 300 380 300 {lab=c1}
N 380 300 420 300 {lab=c1}
N 420 300 500 300 {lab=c1}
N 500 300 540 300 {lab=c1}
N 540 300 620 300 {lab=c1}
N 620 300 660 300 {lab=c1}
N 660 300 740 300 {lab=c1}
N 740 300 780 300 {lab=c1}
N 780 300 860 300 {lab=c1}
N 860 300 900 300 {lab=c1}
N 900 300 980 300 {lab=c1}
N 980 300 1020 300 {lab=c1}
N 1020 300 1100 300 {lab=c1}
N 1100 300 1140 300 {lab=c1}
N 1140 300 1220 300 {lab=c1}
N 1220 300 1260 300 {lab=c1}
N 1260 300 1340 300 {lab=c1}
N 420 330 420 300 {lab=c1}
N 380 360 380 300 {lab=c1}
N 540 330 540 300 {lab=c1}
N 500 360 500 300 {lab=c1}
N 660 330 660 300 {lab=c1}
N 620 360 620 300 {lab=c1}
N 780 330 780 300 {lab=c1}
N 740 360 740 300 {lab=c1}
N 900 330 900 300 {lab=c1}
N 860 360 860 300 {lab=c1}
N 1020 330 1020 300 {lab=c1}
N 980 360 980 300 {lab=c1}
N 1140 330 1140 300 {lab=c1}
N 1100 360 1100 300 {lab=c1}
N 1260 330 1260 300 {lab=c1}
N 1220 360 1220 300 {lab=c1}
N 420 390 420 410 {lab=vss}
N 420 360 450 360 {lab=vss}
N 540 390 540 410 {lab=vss}
N 540 360 570 360 {lab=vss}
N 660 390 660 410 {lab=vss}
N 660 360 690 360 {lab=vss}
N 780 390 780 410 {lab=vss}
N 780 360 810 360 {lab=vss}
N 900 390 900 410 {lab=vss}
N 900 360 930 360 {lab=vss}
N 1020 390 1020 410 {lab=vss}
N 1020 360 1050 360 {lab=vss}
N 1140 390 1140 410 {lab=vss}
N 1140 360 1170 360 {lab=vss}
N 1260 390 1260 410 {lab=vss}
N 1260 360 1290 360 {lab=vss}
C {devices/capa.sym} 1480 -100 0 0 {name=CW4 m=1 value=140f}
C {devices/capa.sym} 1600 -100 0 0 {name=CW3 m=1 value=165f}
C {devices/capa.sym} 1720 -100 0 0 {name=CW2 m=1 value=190f}
C {sky130_fd_pr/diode.sym} 1840 -100 0 0 {name=DDN model=model__parasitic__diode_ps2dn area=2500 perim=348 spiceprefix=X}
C {devices/lab_pin.sym} 1480 -150 0 0 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 1480 -50 0 0 {name=l63 lab=c3}
C {devices/lab_pin.sym} 1600 -50 0 0 {name=l64 lab=c2}
C {devices/lab_pin.sym} 1720 -50 0 0 {name=l65 lab=c1}
C {devices/lab_pin.sym} 1840 -50 0 0 {name=l66 lab=vss}
N 1480 -150 1600 -150 {lab=vdd}
N 1600 -150 1720 -150 {lab=vdd}
N 1720 -150 1840 -150 {lab=vdd}
N 1480 -150 1480 -130 {lab=vdd}
N 1600 -150 1600 -130 {lab=vdd}
N 1720 -150 1720 -130 {lab=vdd}
N 1840 -150 1840 -130 {lab=vdd}
N 1480 -70 1480 -50 {lab=c3}
N 1600 -70 1600 -50 {lab=c2}
N 1720 -70 1720 -50 {lab=c1}
N 1840 -70 1840 -50 {lab=vss}

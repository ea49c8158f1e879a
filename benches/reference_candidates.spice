* Rival reference stacks, against which the reference leaf was chosen

* Neither stack carries the leaf's well capacitors or deep n-well diode, so
* their start-up times are those of the transistors alone.

* THREE CELLS
* One native a cell over long, narrow diodes, about 0.48 V a cell and rising
* with temperature.
.subckt reference_three vdd vss vref
* CELL 3
XMN3_1 vdd vref vref c2 sky130_fd_pr__nfet_05v0_nvt L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd='0.29 / W' nrs='0.29 / W'
XMD3_1 vref vref c2 c2 sky130_fd_pr__nfet_g5v0d10v5 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd='0.29 / W' nrs='0.29 / W'
* CELL 2
XMN2_1 vdd c2 c2 c1 sky130_fd_pr__nfet_05v0_nvt L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd='0.29 / W' nrs='0.29 / W'
XMD2_1 c2 c2 c1 c1 sky130_fd_pr__nfet_g5v0d10v5 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd='0.29 / W' nrs='0.29 / W'
XMD2_2 c2 c2 c1 c1 sky130_fd_pr__nfet_g5v0d10v5 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd='0.29 / W' nrs='0.29 / W'
* CELL 1
XMN1_1 vdd c1 c1 vss sky130_fd_pr__nfet_05v0_nvt L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd='0.29 / W' nrs='0.29 / W'
XMD1_1 c1 c1 vss vss sky130_fd_pr__nfet_g5v0d10v5 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd='0.29 / W' nrs='0.29 / W'
XMD1_2 c1 c1 vss vss sky130_fd_pr__nfet_g5v0d10v5 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd='0.29 / W' nrs='0.29 / W'
XMD1_3 c1 c1 vss vss sky130_fd_pr__nfet_g5v0d10v5 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd='0.29 / W' nrs='0.29 / W'
.ends

* ONE NATIVE A CELL
* The leaf's cells with one native in place of two, so half the diodes.
.subckt reference_single vdd vss vref
* CELL 4
XMN4_1 vdd vref vref c3 sky130_fd_pr__nfet_05v0_nvt L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd='0.29 / W' nrs='0.29 / W'
XMD4_1 vref vref c3 c3 sky130_fd_pr__nfet_g5v0d10v5 L=4.4 W=3.2 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98 nrd='0.29 / W' nrs='0.29 / W'
* CELL 3
XMN3_1 vdd c3 c3 c2 sky130_fd_pr__nfet_05v0_nvt L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd='0.29 / W' nrs='0.29 / W'
XMD3_1 c3 c3 c2 c2 sky130_fd_pr__nfet_g5v0d10v5 L=4.4 W=3.2 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98 nrd='0.29 / W' nrs='0.29 / W'
XMD3_2 c3 c3 c2 c2 sky130_fd_pr__nfet_g5v0d10v5 L=4.4 W=3.2 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98 nrd='0.29 / W' nrs='0.29 / W'
* CELL 2
XMN2_1 vdd c2 c2 c1 sky130_fd_pr__nfet_05v0_nvt L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd='0.29 / W' nrs='0.29 / W'
XMD2_1 c2 c2 c1 c1 sky130_fd_pr__nfet_g5v0d10v5 L=4.4 W=3.2 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98 nrd='0.29 / W' nrs='0.29 / W'
XMD2_2 c2 c2 c1 c1 sky130_fd_pr__nfet_g5v0d10v5 L=4.4 W=3.2 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98 nrd='0.29 / W' nrs='0.29 / W'
XMD2_3 c2 c2 c1 c1 sky130_fd_pr__nfet_g5v0d10v5 L=4.4 W=3.2 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98 nrd='0.29 / W' nrs='0.29 / W'
* CELL 1
XMN1_1 vdd c1 c1 vss sky130_fd_pr__nfet_05v0_nvt L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd='0.29 / W' nrs='0.29 / W'
XMD1_1 c1 c1 vss vss sky130_fd_pr__nfet_g5v0d10v5 L=4.4 W=3.2 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98 nrd='0.29 / W' nrs='0.29 / W'
XMD1_2 c1 c1 vss vss sky130_fd_pr__nfet_g5v0d10v5 L=4.4 W=3.2 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98 nrd='0.29 / W' nrs='0.29 / W'
XMD1_3 c1 c1 vss vss sky130_fd_pr__nfet_g5v0d10v5 L=4.4 W=3.2 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98 nrd='0.29 / W' nrs='0.29 / W'
XMD1_4 c1 c1 vss vss sky130_fd_pr__nfet_g5v0d10v5 L=4.4 W=3.2 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98 nrd='0.29 / W' nrs='0.29 / W'
.ends

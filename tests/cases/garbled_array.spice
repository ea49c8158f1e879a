.subckt gidl_source vg trim0 trim1 trim2 trim3 trim4 trim5 vss
X0 sd4 vg sd4 vg sky130_fd_pr__pfet_01v8 ad=0.0609 pd=0.71 as=0.0609 ps=0. 71 w=0.42 l=0.2
X1 sd4 vg sd4 vg sky130_fd_pr__pfet_01v8 ad=0.0609 pd=0.71 as=0.0609 ps=w=0.42 l=0.2
.ends gidl_source

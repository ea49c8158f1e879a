* n-well of the drawn GIDL array against the substrate

* Area and perimeter are the ones that layout/gidl_source.tcl prints, and the
* Makefile refuses an extracted array whose well differs. The well's
* capacitance is counted here, by the diode's junction capacitance, because it
* follows bias and corner and the schematic runs have no other copy.
* scripts/finger_junctions.tcl takes Magic's area capacitance of the well
* (0.12 fF/um2) off the extracted array's vg to vss capacitor.
.subckt gidl_well vg vss
XD1 vss vg sky130_fd_pr__model__parasitic__diode_pd2nw area=901.53 perim=135.06
.ends gidl_well

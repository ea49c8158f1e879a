* Wake timer model with its trim pins driven from a 0.9 V rail and the others at 0.1 V, code 21

.include @HEADER@
.include @CELLS@

vdd vdd 0 1.8
vref vref 0 1.45
vhalf half 0 0.9
vlow low 0 0.1

.model timer badgiro
n1 vdd 0 vref half low half low half low out timer
x1 out 0 0 vdd vdd wake sky130_fd_sc_hd__inv_1

.tran 1m 1.5

.control
pre_osdi @OSDI@
.endc
.end

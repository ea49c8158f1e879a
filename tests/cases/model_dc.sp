* Wake timer model on a DC supply, hd inverter load

.include @HEADER@
.include @CELLS@

vdd vdd 0 1.8
vref vref 0 1.45

.model timer badgiro
n1 vdd 0 vref 0 0 0 0 0 vdd out timer
x1 out 0 0 vdd vdd wake sky130_fd_sc_hd__inv_1

.tran 1m 1

.control
pre_osdi @OSDI@
.endc
.end

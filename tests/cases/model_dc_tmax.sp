* Wake timer model on a DC supply, capacitor load, maximum step

.include @HEADER@

vdd vdd 0 1.8
vref vref 0 1.45

.model timer badgiro
n1 vdd 0 vref 0 0 0 0 0 vdd out timer
cload out 0 1p

.tran 1m 1 0 100u

.control
pre_osdi @OSDI@
.endc
.end

* Wake timer model on a supply ramp, capacitor load, long print step

.include @HEADER@

vdd vdd 0 pwl(0 0 1m 1.8)
vref vref 0 1.45

.model timer badgiro
n1 vdd 0 vref 0 0 0 0 0 vdd out timer
cload out 0 1p

.tran 0.1 3

.control
pre_osdi @OSDI@
.endc
.end

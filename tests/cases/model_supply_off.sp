* Wake timer model's supply current at 0 V and 0.5 V, code 32

.include @HEADER@

vdd vdd 0 0
vref vref 0 1.45
rload out 0 1g

.model timer badgiro
n1 vdd 0 vref 0 0 0 0 0 vdd out timer

.control
pre_osdi @OSDI@
op
print i(vdd)
alter vdd dc = 0.5
op
print i(vdd)
alter vdd dc = 1.8
op
print i(vdd)
quit
.endc
.end

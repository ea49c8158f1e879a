* Crossing current of the sky130_fd_sc_hd__inv_1 load and the output edge it allows

* The edge row bounds the crowbar charge that the hd input draws while out
* crosses. This deck sweeps the input of one inverter across the corner's
* supply, integrates the supply current over the input voltage, and turns
* that into charge per microsecond of a linear 10 to 90% edge: the input
* moves 0.8 vdd in the edge time t, so one edge draws
* t * integral(I dV) / (0.8 vdd).
*
* BUDGET
* The IP draws about 1.13 nW at 1.8 V, about 63 pC in a 100 ms period. The
* hd input may take 5% of that, 3.1 pC a period, in two edges: 1.57 pC an
* edge. edge_limit_us is the 10 to 90% edge time that spends it.

* The input is a fraction of the supply, so one sweep of vfrac from 0 to 1
* crosses the whole input range at any supply.
vp    p    0 {vdd}
vfrac frac 0 0
bin   a    0 v=v(frac)*v(p)
xinv  a 0 0 p p y sky130_fd_sc_hd__inv_1

.control
set num_threads=1

* CROSSING CURRENT
dc vfrac 0 1 0.5m
let ip = -i(vp)
meas dc vsupply find v(p) at=0
meas dc peak_a max ip
* integ runs over the swept fraction, so the supply turns it into volts
meas dc area_frac integ ip
let area_av = vsupply*area_frac
let peak_ua = 1e6*peak_a
let crowbar_pc_per_us = 1e6*area_av/(0.8*vsupply)
let budget_pc = 0.05*63/2
let edge_limit_us = budget_pc/crowbar_pc_per_us
echo "peak_ua = $&peak_ua"
echo "crowbar_pc_per_us = $&crowbar_pc_per_us"
echo "edge_limit_us = $&edge_limit_us"

* LOWEST SUPPLY WITH GAIN
* The power-up bench counts output edges from the supply at which an hd
* input can first tell one level from the other: its voltage gain reaches
* one. The end points of each sweep are left out of the slope, and a supply
* above those swept prints 1.
set gain_one = 1
foreach vs 0.30 0.25 0.20 0.15 0.12 0.10 0.09 0.08 0.07 0.06 0.05 0.04
  alter vp dc = $vs
  dc vfrac 0 1 0.5m
  let slope = abs(deriv(v(y)))/$vs
  let n = length(slope)
  let inner = slope[4,n-5]
  let gain = vecmax(inner)
  if gain >= 1
    set gain_one = $vs
  end
end
echo "gain_one_v = $gain_one"

quit
.endc
.end

* Badgiro ring and buffer frequency against the current drawn from vg

.param ibias=90p
.param tstop=3
.param vsupply={vdd}

.include spice/badgiro.spice
* Without the array's load on vg, a 200 us step left ngspice short of a time
* step at an output edge in 3 of 54 runs over temperature, supply and current.
* At 100 us none of them failed, and the frequency moved by 0.15% at most.
* With the buffer's charge reservoirs, the run at ff, 70 C, 1.62 V and code
* 63's current stopped short of a time step at 5.4 ms again, and the 1 fC
* chgtol of the oscillator bench lets it through.
.tran 2u {tstop} 0 100u
.option method=gear trtol=0.2 chgtol=1e-15

* The run stops at the fourth rising edge of the output.
.option autostop
.meas tran stop_edge when v(out)={vsupply/2} rise=4

* SUPPLY AND REFERENCE
* As in the oscillator bench: both ramp from zero in 1 ms through their source resistances.
vsup  sup  0 pwl(0 0 1m {vsupply})
rsup  sup  vdd 10
vload supl 0 pwl(0 0 1m {vsupply})
rload supl vddl 10
vrefs refs 0 pwl(0 0 1m {vref})
rref  refs vref 10k
vground vss 0 0

* BIAS CURRENT IN PLACE OF THE ARRAY
* The sink follows vg as the array's GIDL does, e-folding in 0.1 V about the
* reference's final value, so it draws almost nothing while the supply ramps,
* and the clamp loop keeps the array's conductance on vg. A sink of fixed
* current makes the loop oscillate. The array's n-well diode stays on vg, as in
* the top level's GIDL source, and vmeter reads what both draw.
vmeter vg sink 0
bsink  sink vss i = {ibias}*exp((v(sink) - {vref})/0.1)
xwell  sink vss gidl_well

* CLAMP, RING AND BUFFER
* The top level's blocks without its GIDL source.
xbias   vdd vss vref vg nb pb kick kick_b badgiro_bias
xosc    vdd vss nb pb kick kick_b tap out badgiro_oscillator
xload   out vss vss vddl vddl wake sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(out) v(vdd) i(vmeter)
run

* ONE PERIOD AFTER THE SECOND
meas tran vsupply find v(vdd) at=2m
let half = 0.5*vsupply
meas tran rise3 when v(out)=$&half rise=3
meas tran rise4 when v(out)=$&half rise=4
meas tran drawn avg i(vmeter) from=$&rise3 to=$&rise4
let freq_hz = 1/(rise4 - rise3)
let ivg_pa = 1e12*drawn
echo "freq_hz = $&freq_hz"
echo "ivg_pa = $&ivg_pa"
quit
.endc
.end

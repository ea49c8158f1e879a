* Badgiro array current with vg held by the clamp, codes 0, 32 and 63

.param code=0
.param vsupply={vdd}

.include spice/badgiro.spice

* SUPPLY AND REFERENCE
vsup sup 0 {vsupply}
rsup sup vdd 10
vrefs refs 0 {vref}
rref refs vref 10k
vground vss 0 0

* TRIM PINS
.include benches/trim_pins.sp

* SOURCE AND CLAMP
* vmeter reads the current that the clamp delivers to the array and its well.
xsource array t0 t1 t2 t3 t4 t5 vss badgiro_source
vmeter  vg array 0
xbias   vdd vss vref vg nb pb kick kick_b badgiro_bias

.control
set num_threads=1
* Should Newton and gmin stepping stall on the floating sd nodes of switched-off
* trim groups, the operating point falls back to a 40 ms settling run.
optran 0 0 0 20u 40m 0
set worst_mv = 0
foreach c 0 32 63
  alterparam code=$c
  reset
  op
  let current = 1e12*i(vmeter)
  let offset = 1000*abs(v(vg)-v(vref))
  echo i{$c}_pa = $&current
  if offset > $worst_mv
    set worst_mv = $&offset
  end
end
echo "vg_error_mv = $worst_mv"
quit
.endc
.end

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
* Bit k of code, from the supply or ground through 1k.
vt0 t0s vss {vsupply*(code-2*floor(code/2))}
vt1 t1s vss {vsupply*(floor(code/2)-2*floor(code/4))}
vt2 t2s vss {vsupply*(floor(code/4)-2*floor(code/8))}
vt3 t3s vss {vsupply*(floor(code/8)-2*floor(code/16))}
vt4 t4s vss {vsupply*(floor(code/16)-2*floor(code/32))}
vt5 t5s vss {vsupply*floor(code/32)}
rt0 t0s t0 1k
rt1 t1s t1 1k
rt2 t2s t2 1k
rt3 t3s t3 1k
rt4 t4s t4 1k
rt5 t5s t5 1k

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

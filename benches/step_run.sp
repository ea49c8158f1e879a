* Badgiro clamp run under supply steps, shared by the decks of both top levels

* SUPPLY
* Ramp in 1 ms, then 10 us steps to the far end of 1.62..1.98 V at 40 ms and
* back at 190 ms. Each window lasts 150 ms, longer than the row's limit.
vsup sup 0 pwl(0 0 1m {vdd} 40m {vdd} 40.01m {vfar} 190m {vfar} 190.01m {vdd})
rsup sup vdd 10
vground vss 0 0

* TRIM PINS
.include benches/trim_pins.sp

* CLAMP
xsource vg t0 t1 t2 t3 t4 t5 vss badgiro_source
xbias   vdd vss vref vg nb pb kick kick_b badgiro_bias

* RING AND BUFFER
* They load nb and pb as in the top level, held still by their kick pins as
* at start-up, so that the run stays a clamp-only one of a few seconds
* (benches/loop.sp says why they are held).
rhold   vdd kick_held 10k
rholdb  kick_held_b vss 10k
xosc    vdd vss nb pb kick_held kick_held_b tap out badgiro_oscillator

.control
set num_threads=1
save v(vg) v(vdd)
tran 10u 340m 0 50u

* RECOVERY AFTER EACH STEP
* The band is centred on vg's mean over the last 10 ms before the next step
* or the end, because vg need not return to its value before the step. A run
* still outside the band at that point counts as the whole window, which fails
* the row.
set recover_ms = 0
foreach edge 40m 190m
  let start = $edge
  let stop = start + 150m
  let final_from = stop - 10m
  meas tran centre avg v(vg) from=$&final_from to=$&stop
  let error = abs(v(vg) - centre)
  meas tran peak max error from=$&start to=$&stop
  meas tran tail find error at=$&stop
  let recovered = 150
  if tail <= 3m
    let recovered = 0
    if peak > 3m
      let settled = stop
      meas tran settled when error=3m fall=last from=$&start to=$&stop
      let recovered = 1000*(settled - start)
    end
  end
  echo "step at $edge: vg settles to $&centre V, off by up to $&peak V, within 3 mV after $&recovered ms"
  if recovered > $recover_ms
    set recover_ms = $&recovered
  end
end
echo "recover_ms = $recover_ms"

* Without quit, ngspice -b runs the deck again after this block.
quit
.endc
.end

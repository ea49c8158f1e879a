* Badgiro clamp loop stability and headroom

.param code=0

.include spice/badgiro.spice

* SUPPLY AND REFERENCE
vsup sup 0 {vdd}
rsup sup vdd 10
vrefs refs 0 {vref}
rref refs vref 10k
vground vss 0 0

* TRIM PINS
.include benches/trim_pins.sp

* CLAMP
* The top level's blocks, with the bias block's two halves placed apart so that
* the probe can open gate between the OTA output and the mirror.
xsource vg t0 t1 t2 t3 t4 t5 vss badgiro_source
xamp    vdd vss vref vg gate nb kick kick_b badgiro_amplifier
xcopy   vdd vss probe vg nb pb badgiro_mirror

* LOOP BREAK
* Tian probe between the OTA output and the pass gate.
vprobe probe gate dc 0 ac 0
iprobe vss probe dc 0 ac 0

* RING AND BUFFER
* They load nb and pb as in the top level, held still by their kick pins as
* at start-up, which leaves their starve and limiter devices as plain gate
* loads. The ring has no DC state of its own, and at the balanced state that
* op finds every stage's gain multiplies those gates' capacitance. Run that
* way, the unity-gain frequency at code 0 fell from 77 Hz to 2.5 Hz (signoff
* sim at tt, extracted core).
rhold   vdd kick_held 10k
rholdb  kick_held_b vss 10k
xosc    vdd vss nb pb kick_held kick_held_b tap out badgiro_oscillator

.control
set num_threads=1
* Should Newton and gmin stepping stall on the floating sd nodes of switched-off
* trim groups, the operating point falls back to a 40 ms settling run.
optran 0 0 0 20u 40m 0
set worst_pm = 180
set worst_hr = 1000
foreach c 0 63
  alterparam code=$c
  reset

  * BIAS POINT
  op
  let verror = 1000*abs(v(vg)-v(vref))
  let kicked = v(kick)/v(vdd)
  set verror = $&verror
  set kicked = $&kicked

  * LOOP GAIN
  alter @vprobe[acmag]=1
  alter @iprobe[acmag]=0
  ac dec 20 10m 100k
  set voltplot = $curplot
  alter @vprobe[acmag]=0
  alter @iprobe[acmag]=1
  ac dec 20 10m 100k
  let tv = -{$voltplot}.v(gate)/{$voltplot}.v(probe)
  let ti = i(vprobe)/(1-i(vprobe))
  let loop = (tv*ti-1)/(tv+ti+2)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  * A failed measure leaves these values, which give no margin, rather than
  * the previous code's.
  let unity = 0
  let unity_deg = -180
  meas ac unity when loop_db=0 fall=1
  meas ac unity_deg find loop_deg at=unity
  let margin = 180+unity_deg
  * A bias point off regulation gives a meaningless margin, so it counts as zero.
  if $verror > 10
    echo "code $c: vg is $verror mV from vref, no margin taken"
    let margin = 0
  end
  if $kicked > 0.5
    echo "code $c: start-up still asserted, no margin taken"
    let margin = 0
  end
  echo "code $c: unity gain at $&unity Hz, margin $&margin deg"
  if margin < $worst_pm
    set worst_pm = $&margin
  end

  * HEADROOM AT 1.62 V
  * The tail margin shrinks with the supply, so every corner is also solved at 1.62 V.
  alter vsup 1.62
  op
  let above_tail = 1000*(v(gate)-v(xamp.xota.tail))
  let below_vdd = 1000*(v(vdd)-v(gate))
  echo "code $c at 1.62 V: gate $&above_tail mV above tail, $&below_vdd mV below vdd"
  if above_tail < $worst_hr
    set worst_hr = $&above_tail
  end
  if below_vdd < $worst_hr
    set worst_hr = $&below_vdd
  end
end
echo "phase_margin_deg = $worst_pm"
echo "headroom_mv = $worst_hr"

* Without quit, ngspice -b runs the deck again after this block.
quit
.endc
.end

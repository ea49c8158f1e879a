* Badgiro clamp loop stability and headroom

.param code=0

.include spice/gidl_well.spice

* SUPPLY AND REFERENCE
vsup sup 0 {vdd}
rsup sup vdd 10
vrefs refs 0 {vref}
rref refs vref 10k
vground vss 0 0

* TRIM PINS
* Bit k of code, from the supply or ground through 10k.
vt0 t0s vss {vdd*(code-2*floor(code/2))}
vt1 t1s vss {vdd*(floor(code/2)-2*floor(code/4))}
vt2 t2s vss {vdd*(floor(code/4)-2*floor(code/8))}
vt3 t3s vss {vdd*(floor(code/8)-2*floor(code/16))}
vt4 t4s vss {vdd*(floor(code/16)-2*floor(code/32))}
vt5 t5s vss {vdd*floor(code/32)}
rt0 t0s t0 10k
rt1 t1s t1 10k
rt2 t2s t2 10k
rt3 t3s t3 10k
rt4 t4s t4 10k
rt5 t5s t5 10k

* CLAMP
xarray  vg t0 t1 t2 t3 t4 t5 vss gidl_source
xwell   vg vss gidl_well
xota    vdd vss vref vg gate nb clamp_ota
xmirror vdd vss probe vg nb pb mirror
xstart  vdd vss gate vg kick kick_b startup

* LOOP BREAK
* Tian probe between the OTA output and the pass gate.
vprobe probe gate dc 0 ac 0
iprobe vss probe dc 0 ac 0

* RING BIAS LOAD
* Gate capacitance of the nine starve devices on each bias line.
xn1 vss nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
xn2 vss nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
xn3 vss nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
xn4 vss nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
xn5 vss nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
xn6 vss nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
xn7 vss nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
xn8 vss nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
xn9 vss nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
xp1 vdd pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=12 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
xp2 vdd pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=12 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
xp3 vdd pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=12 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
xp4 vdd pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=12 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
xp5 vdd pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=12 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
xp6 vdd pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=12 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
xp7 vdd pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=12 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
xp8 vdd pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=12 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
xp9 vdd pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=12 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1

* WIRE LOADS
* vg has no estimate because the extracted array carries its wiring.
cgate  gate   vss 8f
cnb    nb     vss 15f
cpb    pb     vss 15f
ckick  kick   vss 10f
ckickb kick_b vss 10f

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
  let above_tail = 1000*(v(gate)-v(xota.tail))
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
.endc
.end

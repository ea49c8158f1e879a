* Badgiro clamp recovery from supply steps

.param code=0
.param vfar={vdd < 1.8 ? 1.98 : 1.62}

.include spice/gidl_well.spice

* SUPPLY AND REFERENCE
* Ramp in 1 ms, then 10 us steps to the far end of 1.62..1.98 V at 40 ms and back at 80 ms.
vsup sup 0 pwl(0 0 1m {vdd} 40m {vdd} 40.01m {vfar} 80m {vfar} 80.01m {vdd})
rsup sup vdd 10
vrefs refs 0 pwl(0 0 1m {vref})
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
xmirror vdd vss gate vg nb pb mirror
xstart  vdd vss gate vg kick kick_b startup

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
tran 10u 120m 0 50u
let error = abs(v(vg)-v(vref))

* RECOVERY AFTER EACH STEP
set recover_ms = 0
foreach edge 40m 80m
  let start = $edge
  let stop = start + 40m
  let window_end = stop - 0.1m
  meas tran peak max error from=$&start to=$&stop
  meas tran tail find error at=$&window_end
  let recovered = 0
  if peak > 3m
    meas tran settled when error=3m fall=last from=$&start to=$&stop
    let recovered = 1000*(settled - start)
  end
  * Still outside the band at the end of the window counts as the whole window.
  if tail > 3m
    let recovered = 40
  end
  echo "step at $edge: vg off by up to $&peak V, back within 3 mV after $&recovered ms"
  if recovered > $recover_ms
    set recover_ms = $&recovered
  end
end
echo "recover_ms = $recover_ms"
.endc
.end

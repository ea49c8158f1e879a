* Badgiro starve current noise run, shared by the decks of both top levels

* TRIM PINS
.include benches/trim_pins.sp

* CLAMP
* varray reads what the array and its well draw from vg.
varray  vg array 0
xsource array t0 t1 t2 t3 t4 t5 vss badgiro_source
xbias   vdd vss vref vg nb pb kick kick_b badgiro_bias

* ARRAY SHOT NOISE
* BSIM4 gives GIDL no noise, so the array current gets full shot noise here.
* The thermal noise current of rshot circulates through vshot and fshot
* copies it into vg. No DC flows, and rshot is set to 2kT/(q I) after the
* operating point, which makes 4kT/R equal to 2qI of the array current.
rshot shot vss 1g
vshot shot vss 0
fshot vg vss vshot 1

* RING AND BUFFER
* They load nb and pb as in the top level, held still by their kick pins as
* at start-up, so that their starve and limiter devices are plain gate loads
* (benches/loop.sp says why).
rhold   vdd kick_held 10k
rholdb  kick_held_b vss 10k
xosc    vdd vss nb pb kick_held kick_held_b tap out badgiro_oscillator

* SENSED STARVE DEVICES
* One more of each starve device, copying nb and pb as a ring stage does.
xn1 drain_n nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
xp1 drain_p pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=12 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1

* STARVE CURRENT SENSE
* Both drains are held at mid-supply by ideal sources, so each sense source
* carries the short-circuit drain current, which is what charges a ring node
* through a saturated starve device. The H sources are noiseless and turn
* each current into a voltage at 1 V/A, so V^2/Hz reads as A^2/Hz. out_sum
* is the mean of the two currents, for the noise that both lines share.
vhold    held vss {vdd/2}
vsense_n held drain_n 0
vsense_p drain_p held 0
hsense_n out_n vss vsense_n 1
hsense_p out_p vss vsense_p 1
hsum_n   out_sum sum_mid vsense_n 0.5
hsum_p   sum_mid vss vsense_p 0.5

.control
set num_threads=1

* OPERATING POINT
op
let verror = 1000*abs(v(vg)-v(vref))
let kicked = v(kick)/v(vdd)
if verror > 10
  echo "Error: vg is $&verror mV from vref"
  quit 1
end
if kicked > 0.5
  echo "Error: start-up still asserted"
  quit 1
end
let temp_c = @rshot[temp]
let vdd_v = v(vdd)
let iarray_pa = 1e12*i(varray)
let istarve_n_pa = 1e12*i(vsense_n)
let istarve_p_pa = 1e12*i(vsense_p)
echo "temp_c = $&temp_c"
echo "vdd_v = $&vdd_v"
echo "iarray_pa = $&iarray_pa"
echo "istarve_n_pa = $&istarve_n_pa"
echo "istarve_p_pa = $&istarve_p_pa"
let rshot_ohm = 2*boltz*(temp_c+273.15)/(echarge*1e-12*iarray_pa)
alter rshot = rshot_ohm
set current_n = $&istarve_n_pa
set current_p = $&istarve_p_pa

* SPECTRA
* Ten points a decade, each with every device's share.
noise v(out_n) vreference dec 10 0.01 100k 1
setplot noise1
let total = onoise_spectrum^2
let own = onoise.m.xn1.msky130_fd_pr__nfet_01v8^2
let gain = onoise_spectrum/inoise_spectrum

noise v(out_p) vreference dec 10 0.01 100k 1
setplot noise3
let total = onoise_spectrum^2
let own = onoise.m.xp1.msky130_fd_pr__pfet_01v8^2

noise v(out_sum) vreference dec 10 0.01 100k
setplot noise5
let s_n = noise1.total
let own_n = noise1.own
let s_p = noise3.total
let own_p = noise3.own
let s_sum = onoise_spectrum^2
set wr_singlescale
set wr_vecnames
wrdata spectrum.txt s_n own_n s_p own_p s_sum

* SHARES AT 1, 10, 100 AND 1000 HZ
* Written whole, for scripts/jitter.tcl to rank the devices.
set filetype=ascii
noise v(out_n) vreference dec 1 1 1k 1
setplot noise7
write shares_n.raw
noise v(out_p) vreference dec 1 1 1k 1
setplot noise9
write shares_p.raw

* FIGURES
* Densities in fA/rtHz, and as power against 2qI of the same current.
let shot_n = 2*echarge*1e-12*$current_n
let shot_p = 2*echarge*1e-12*$current_p
let shot_n_fa = 1e15*sqrt(shot_n)
let shot_p_fa = 1e15*sqrt(shot_p)
let noise_n_1hz_fa = 1e15*noise7.onoise_spectrum[0]
let noise_n_1khz_fa = 1e15*noise7.onoise_spectrum[3]
let noise_p_1hz_fa = 1e15*noise9.onoise_spectrum[0]
let noise_p_1khz_fa = 1e15*noise9.onoise_spectrum[3]
let excess_n_1hz = noise7.onoise_spectrum[0]^2/shot_n
let excess_n_1khz = noise7.onoise_spectrum[3]^2/shot_n
let excess_p_1hz = noise9.onoise_spectrum[0]^2/shot_p
let excess_p_1khz = noise9.onoise_spectrum[3]^2/shot_p
let own_n_1hz_pct = 100*(noise7.onoise.m.xn1.msky130_fd_pr__nfet_01v8[0]/noise7.onoise_spectrum[0])^2
let own_n_1khz_pct = 100*(noise7.onoise.m.xn1.msky130_fd_pr__nfet_01v8[3]/noise7.onoise_spectrum[3])^2
let own_p_1hz_pct = 100*(noise9.onoise.m.xp1.msky130_fd_pr__pfet_01v8[0]/noise9.onoise_spectrum[0])^2
let own_p_1khz_pct = 100*(noise9.onoise.m.xp1.msky130_fd_pr__pfet_01v8[3]/noise9.onoise_spectrum[3])^2

* VREF
* The noise at vref that would equal the circuit's own at 1 Hz, and the
* starve current's sensitivity to vref at 0.01 Hz.
let vref_noise_1hz_nv = 1e9*noise7.inoise_spectrum[0]
let isens_pct_per_mv = 0.1*noise1.gain[0]/(1e-12*$current_n)
echo "shot_n_fa = $&shot_n_fa"
echo "noise_n_1hz_fa = $&noise_n_1hz_fa"
echo "noise_n_1khz_fa = $&noise_n_1khz_fa"
echo "excess_n_1hz = $&excess_n_1hz"
echo "excess_n_1khz = $&excess_n_1khz"
echo "own_n_1hz_pct = $&own_n_1hz_pct"
echo "own_n_1khz_pct = $&own_n_1khz_pct"
echo "shot_p_fa = $&shot_p_fa"
echo "noise_p_1hz_fa = $&noise_p_1hz_fa"
echo "noise_p_1khz_fa = $&noise_p_1khz_fa"
echo "excess_p_1hz = $&excess_p_1hz"
echo "excess_p_1khz = $&excess_p_1khz"
echo "own_p_1hz_pct = $&own_p_1hz_pct"
echo "own_p_1khz_pct = $&own_p_1khz_pct"
echo "vref_noise_1hz_nv = $&vref_noise_1hz_nv"
echo "isens_pct_per_mv = $&isens_pct_per_mv"
quit
.endc
.end

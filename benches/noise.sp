* Badgiro starve current noise at code 32

.param code=32

.include spice/badgiro.spice

* SUPPLY AND REFERENCE
* The reference source is noiseless, so the figures leave out the noise of
* whatever drives vref. Its ac 1 makes the input-referred noise the vref
* noise that would match the circuit's own.
vsup vdd 0 {vdd}
vreference vref 0 dc {vref} ac 1
vground vss 0 0

.include benches/noise_run.sp

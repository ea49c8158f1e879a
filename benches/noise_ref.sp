* Badgiro on its own reference, starve current noise at code 32

.param code=32

.include spice/badgiro_ref.spice

* SUPPLY AND REFERENCE
* The top level's reference, with its own noise. vreference, 0 V in series
* with its output, is only the input of the noise analyses and carries no
* current.
vsup vdd 0 {vdd}
xvref vdd vss vref_out badgiro_vref
vreference vref vref_out dc 0 ac 1
vground vss 0 0

.include benches/noise_run.sp

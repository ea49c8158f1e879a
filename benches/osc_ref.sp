* Badgiro on its own reference, oscillator at one trim code

.param code=32
.param tstop=2
.param vsupply={vdd}
.param ramp=1m
.param dip=100
.param settle=0

.include benches/fixture_ref.sp
.include benches/osc_run.sp

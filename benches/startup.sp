* Badgiro start-up from the supply ramp at codes 0 and 63

.param code=0
.param tstop=0.35
.param vsupply={vdd}
.param ramp=1m
.param dip=100

.include benches/fixture.sp
.include benches/startup_run.sp

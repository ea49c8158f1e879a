* Badgiro clamp recovery from supply steps

.param code=0
.param vfar={vdd < 1.8 ? 1.98 : 1.62}

.include spice/badgiro.spice

* REFERENCE
* A bench source, not on vdd.
vrefs refs 0 pwl(0 0 1m {vref})
rref refs vref 10k

.include benches/step_run.sp

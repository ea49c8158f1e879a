* Badgiro on its own reference, clamp recovery from supply steps

.param code=0
.param vfar={vdd < 1.8 ? 1.98 : 1.62}

.include spice/badgiro_ref.spice

* REFERENCE
* The top level's own, on the stepped supply.
xvref vdd vss vref badgiro_vref

.include benches/step_run.sp

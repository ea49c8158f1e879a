Design notes
============

Each entry is a failure met while designing, with its cause and the fix.

Unit junction share
-------------------

A single pfet_01v8 finger with its own end diffusions (0.29 um long) drew
28% of its 70 C current from the p+ to n-well junctions, against a 10% target.
The junction current is almost all sidewall away from the gate edge, so the
unit was changed to fingers that share 0.28 um diffusions with their
neighbours. The share is then 9.7% at tt and 7.4% at ss, but 12.9% at ff,
where the GIDL is smallest. The ff figure stays over target and is covered by
the trim_tempco row (``make unit``, schematic).

Trim switch leakage
-------------------

Two nfet_01v8 L=8 um in series as the trim switch leaked 0.15 to 0.27 pA per
off group at 70 C, up to 1.6 pA at code 0, which is a drift that trim cannot
remove. The switch is two nfet_g5v0d10v5 W=0.42 L=8 in series, and an off
group now draws 18 to 21 fA from ``vg`` at 70 C (``make unit``, schematic).
The drawn array therefore needs a thick-oxide layer around the switches.

Simulation time of the whole circuit
------------------------------------

With ``abstol=1e-16`` a whole-circuit transient took 28 Newton iterations a
time point, 510 s for 120 ms at tt. ``abstol=1e-13`` and ``vntol=1e-5`` cut
this to 26 s, and the ring period moved from 89.19 ms to 89.18 ms. A tolerance
of 0.1 pA is 0.1% of the 89 pA starve current at code 32. ``gmin=1e-15``
stays, because gmin adds current where abstol only ends the iteration. The
unit characterisation keeps ``abstol=1e-16``. A larger ``reltol`` (2e-3) was
also tried and moved the period by 4%, so it was not kept. The osc deck also
stops at the fourth rising edge (``.option autostop``), so a run at code 32
and tt takes about 48 s.

Kit facts that differ from the plan
-----------------------------------

The plan expected the GIDL to fall at ss and rise at ff through the oxide
thickness, and each unit to carry about 10% mismatch. In the kit's models the
pfet_01v8 oxide does not move between corners, and the spread comes from the
active-width shift acting on the bin's width term, so the unit current is
1.34 times typical at ss and 0.73 times at ff. The toxe mismatch term of the
kit's pfet_01v8 is commented out, so the units show no mismatch in
simulation. Code 32 still aims at about 11 Hz at tt, and the trim range covers
both directions.

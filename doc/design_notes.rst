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

Pass device at ff
-----------------

A single pfet_01v8_lvt W=4 L=12 pass device carried about 100 pA at zero
gate-source voltage at ff and 70 C, so code 0 needed the gate above vdd. Pass
and copy are six W=0.42 L=20 devices in series (W/L of 1/286), which puts the
gate-source voltage between 0.13 and 0.57 V over codes and corners. The narrow
stack also removed an 8 to 10% copy error that drain-side GIDL and drain
voltage gave the wide single devices; the copy is now within 1%.

OTA latch and offset
--------------------

With loads weaker than the pass device, the OTA had a second stable state with
the gate near 0 V, because its tail (twice the copy current) exceeded what the
loads could supply. Loads at twice the pass W/L removed it. Loads at seven
times left only 2.6 Ut across the diode side and a 2.7 mV error on ``vg`` at
ff, and twice also cut that error below 0.4 mV.

Startup static current and trip
-------------------------------

Short PMOS devices in the detector drew up to 8.9 pA of GIDL at ss and
1.98 V. Long pfet_01v8_hvt devices cut the total to 3.5 pA. The detector
tripped at only 0.52 to 0.66 V, so a diode-connected NMOS foot was added,
which raises it to 0.78 to 1.05 V. After a fast supply return at ss the pass
device lifts ``vg`` to about 0.81 V, right at that trip, and the kick did not
fire. A 1.6 pF MIM capacitor from vdd to the sense node lifts the sense node
with the supply, and the kick now fires at every corner.

Supply step coupling
--------------------

A 40 um2 detector PMOS gate on ``vg`` coupled supply steps onto the clamp node
(124 mV and 9.7 ms of recovery at ff). Shrinking it to 13 um2 gave 90 mV and
5.6 ms. The step bench now gives 6.4 ms at worst (ff_hot, ``signoff sim
signoff/badgiro.toml step``, extracted core).

Output buffer edges
-------------------

The first buffer (Schmitt trigger, a 3 nA middle inverter, then the output
inverter) gave 2 to 20 us edges, because a starved inverter's output moves
only as fast as its input leaves the region where both halves conduct. A
limited output stage was added to the Schmitt trigger and the limiters were
doubled. A latch fed back from the output stalled at the output inverter's
threshold (1 to 2.6 us edges, up to 39 pC an edge at ff) and was dropped.
Long input switches (L=3 and 6 um) left their channel charge on the Schmitt
node, so they are L=0.5 um. The nfet limiters are wide (W=80 um) rather than
short, because their current per micrometre hardly changes between L=0.35 and
1.5 um. The middle inverter's limiters are sized by W/L against the bias
diodes, 64 times for MMP and 160 times for MMN.

Ring switch leakage
-------------------

The minimum pfet switch (0.42 by 0.15 um) leaks 2 nA at ff and 70 C. The ring
switches are W=0.5 with L=3 um for the PMOS, the length with the least GIDL
(0.18 pA off), and L=6 um for the NMOS (0.54 pA off). The leakage ratio is 73
at worst.

Numerical glitches
------------------

In a block bench with the trapezoidal method and a 50 us maximum step, a false
3 us pulse appeared at the buffer output on about one edge in 60, and one
fixed-seed mismatch sample at ff_hot read half a period (17.7 Hz against about
8.7 Hz) from a pulse of the same kind. The cause is the integrator, not the
circuit. The trapezoidal rule does not damp a stiff mode, so where a step
crosses the buffer's snap, the fast nodes keep an error that changes sign at
every time point. In a trapezoidal run with ``trtol=0.2`` at tt, node ``a`` of
the buffer swung 1.08, 1.12, 1.09, 1.11 V on successive points after the snap,
and the hd load's supply current alternated between +0.3 and -0.3 uA for 2,113
of 2,624 points, so power read 3.47 nW. With a coarse step the same error
shows on ``out`` as a fall, a rise and a second fall. Gear integration damps
these modes, so every whole-circuit bench now uses it (``benches/fixture.sp``).

Output edges in the simulator
-----------------------------

The output edge lasts about 20 ns, because the output inverter is driven
through its threshold by the slowly moving middle node. ngspice's step
control does not see the femtocoulomb charges there, so at the default
``trtol`` a single 200 us step crossed the edge, and the osc bench read an
edge of 160 us (trapezoidal) or 118 us (Gear). A meas result also keeps only
seven digits, which rounds a 10% or 90% crossing time near 0.2 s to 0.1 us.
We compared these runs of the osc deck at tt, code 32, on the schematic:

.. list-table::
   :header-rows: 1

   * - method
     - edge rise / fall (ns)
     - power (nW)
     - freq (Hz)
     - CPU (s)
   * - trapezoidal, default trtol
     - 160,000 (one step)
     - 1.1214
     - 11.202
     - 20
   * - Gear, default trtol
     - 118,000 / 1,190
     - 1.1364
     - 11.218
     - 24
   * - Gear, trtol=0.5
     - 19.2 / 39.6
     - 1.1287
     - 11.215
     - 33
   * - Gear, trtol=0.2
     - 20.0 / 18.6
     - 1.1299
     - 11.221
     - 37
   * - Gear, trtol=0.2, steps of at most 0.5 us over 300 us around three edges
     - 20.1 / 18.3
     - 1.1313
     - 11.219
     - 65

The last row is the reference. Gear with ``trtol=0.2`` agrees with it within
1 ns on the edges and 0.13% on power, so the osc and edges benches use it.
The edges are measured with ``trig`` and ``targ``, which return the
difference itself. The CPU times were taken with several runs side by side.


Junctions of the drawn array
----------------------------

Magic's netlist of the drawn array put the junction area and perimeter of
each ``sd`` node on one finger and counted every gate edge as isolation
sidewall: the fixed group carried 173.6 um of sidewall against 79.9 um drawn,
and trim5 169.4 um against 77.1 um. At ff_hot this drew 31.4% more current per
unit than the schematic, while at 27 C the error stayed under 0.5%. The drawn
cells therefore sign off on ``build/layout/gidl_source.spice``, which
``scripts/finger_junctions.tcl`` writes from Magic's netlist with each
finger's own junction, and ``tests/junctions.tcl`` checks the sidewall per
``sd`` node against the drawn fingers.

The first rows ended each segment of a group with a finger whose outer
diffusion was not shared, so every segment end carried the junction twice.
The array then drew 5.1% more per unit than the schematic at ff_hot. Dropping
the end fingers brought this to 2.9%, and cutting the segments from 29 to 15
(each group in as few segments as its centroid allows) to 1.84%
(``signoff sim signoff/badgiro_core.toml array_current --corner ff_hot``,
extracted array).

Array current bench
-------------------

The first array current bench found its operating point with ``optran``,
and the currents per unit it gave were wrong (its figures were not kept). With
a plain ``op`` the extracted array gives 1.3862, 1.3859 and 1.3859 pA per unit
at codes 0, 32 and 63 at tt, against the schematic's 1.3861, 1.3858 and
1.3857 pA, so the bench uses it.

Extraction order
----------------

``signoff extract`` reads the whole configuration, and the ``extracted`` key
of the array named a file that the extraction itself was to produce, so the
first extraction failed on a clean tree. The Makefile runs it with
``-D array_netlist=`` and ``--out build/layout/extract`` and then writes the
netlist with each finger's junction.

Output pulse at power-up
------------------------

At ss_cold with the 1 ms supply ramp, ``out`` gave one high pulse from 3.5 to
7.0 ms before the ring tap had moved, because ``nb`` and ``pb`` carried almost
nothing and the buffer's middle node ``c`` was not driven. The startup bench
read the end of that pulse as the first edge. A pfet_01v8 W=0.5 L=3 (MHC)
now holds ``c`` high, so ``out`` low, while ``kick_b`` is low, and the startup
bench takes the first output edge after both the clamp settling and the first
tap crossing.

Sheets redrawn with wires
-------------------------

The five irregular sheets (``clamp_ota``, ``mirror``, ``startup``,
``ring_stage``, ``schmitt_buffer``) had been grids of devices and net labels
written by Python sheet writers. They were redrawn as wired schematics and
the writers removed; ``scripts/ring.tcl`` types out the ring. The former
internal net names and device order were kept, and a parent netlist is built
again when a child sheet changes. ``tclsh scripts/netlist_diff.tcl``, which
sorts the devices and names each internal net by the terminals it joins,
compared the netlists built before the redraw with those built after it:
every sheet gave the same devices, except ``gidl_source``, whose n-well diode
had moved to ``spice/gidl_well.spice`` in the meantime (compared again after
the merge: same). The merged tree differs from the tree before the merge only
in the buffer's MHC device and its ``kick_b`` port.

Mirror copy at low supply and 70 C
----------------------------------

At the ff_hot_low crossing (ff, 70 C, 1.62 V) the drawn mirror copied
1.003% high at 177 pA, against the project's 1% ``mirror_ratio`` limit
(``make crossings``, extracted mirror). The pass stack has only vdd - vref,
0.17 V, from source to drain there, against about 1.4 V on the copy stack,
whose drain sits at ``nb`` (0.15 to 0.21 V). At 1.98 V the same mirror copies
within 0.235%. The pb cascode (next entries) moved the copy stack's drain
from ``nb`` up to the MNBC diode, 0.34 to 0.78 V, and the same crossing now
copies 0.990% high, inside the limit with little margin (``make crossings``,
extracted mirror, ``doc/crossings.rst``).

Tests on a clean tree
---------------------

``.ci/run`` on a clean clone failed in ``make tcltest``: the junction tests
read ``build/layout/gidl_source.spice`` and ``build/extracted/gidl_source.spice``,
which only ``make netlists`` writes, and a working tree with an old build had
hidden it. ``tcltest`` now depends on ``netlists``.

Ring bench with a fixed sink
----------------------------

The model takes the ring and buffer's frequency against the current drawn
from ``vg``, so its block bench replaces the array by a sink. A sink of fixed
current (a long nfet mirror fed from a bench source) made the clamp loop
oscillate at tt: ``vg`` swung between 0.84 and 1.75 V and the output ran at
150 Hz. The array's own conductance on ``vg`` (its current e-folds in about
0.1 V) is what keeps the second pole of the loop away, and a current sink has
none. The bench's sink now follows ``vg`` as the array does, e-folding in
0.1 V, and the real clamp holds ``vg`` within 0.4 mV with it. The sink first
referred the exponent to ``v(vref)``, which is 0 V at the start of the ramp,
so it drew its full current before the supply was up, and the first
operating point put ``vg`` at -89 kV. It now refers to vref's final value.

The ring bench also failed with "timestep too small" at an output edge in 3 of
54 runs over temperature, supply and current with a 200 us maximum step, where
the whole circuit, whose ``vg`` carries the array, never did. At 100 us none
of the 54 failed and the frequency moved by 0.15% at most, so the ring bench
uses 100 us.

Model start-up and fold crossing
--------------------------------

The first model started from a kick of its integrator by the supply ramp.
With Gear's long steps the comparator stayed on its unstable middle branch
through the ramp, so the output followed vdd and the first edge came at an
arbitrary time. Below ``v_start`` (1 V) the integrator now stands still and an
offset leaves the comparator only its low state, so the output is held low
during the ramp, as ``kick_b`` holds the transistors' output. Long steps also
let Newton jump to the other branch before ``x`` reached the fold, which
shortened the period by up to 20% at large maximum steps and by 0.04% at
20 us. The model bounds its next step to a quarter of the time left to the
fold (``$bound_step``), and the period is then within 6e-5 of ``1/freq`` up to
700 Hz (``tests/model.tcl``).

Model temperature between the fitted points
-------------------------------------------

The model is fitted at 0, 27 and 70 C, and the array's current per unit grows
by 12% from 45 to 70 C through its junctions. With a junction activation
energy of 1 eV the fitted unit current at 45 C came out 0.35 to 0.53% below
the array bench's, and with 0.8 eV within 0.16% at tt, ss and ff, so the fit
uses 0.8 eV. The array's code-independent leakage is not smooth in
temperature (0.11, 0.57, -0.27 and 1.16 pA at 0, 27, 45 and 70 C at tt, from a
line through codes 0, 32 and 63), because it holds the floating ``sd`` nodes of
the switched-off groups. Its interpolation leaves the model's array current at
code 0 and 45 C 2 to 4% from the bench's. At the trimmed codes the model's
frequency over 0 to 70 C stays within 1.9% of the transistors' (the datasheet's
model accuracy table). These figures were taken with the array's
dummies in the netlist, whose spurious current sat in that leakage (see
"Frequency against the time step"). Without them the tt fit of ``make
sweeps`` gives -0.16 pA at 27 C, and at the trimmed codes the model stays
within 0.81% of the transistors over 0 to 70 C.

Model bench and sweep scripts
-----------------------------

The first model bench at tt stopped on its ring run at 0 C, because the fit
refused any run whose temperature was not above zero, a check meant for
currents and frequencies. Temperature is now only checked to be a number.
The first ``make sweeps`` failed at every corner and recorded it: the trimmed
code is looked up at 27 C, and the 5 C grid has no 27 C point. The grid now
holds 27 C as well. In the model's own decks the default ``trtol`` stepped
over the output edge and read a 2% overshoot on the hd input as 101 to 102%
swing, so they use Gear with ``trtol=0.2`` as the oscillator bench does.

Unit mismatch deck without a seed
---------------------------------

The unit notes gave a threshold spread of 20 mV for the fingers under tt_mm,
but two runs of ``make unit`` printed 18.4 and 19.3 mV. ngspice seeds its
random numbers from the clock when a deck sets no seed, and the mismatch deck
set none. It now sets ``seed=1``, two runs print the same 22.7 mV, and the
notes give that figure. The mismatch row of the whole circuit was not
affected, because signoff draws its samples with fixed seeds.

Job runner failures out of order
--------------------------------

The first job runner raised its failures in the order that the runs ended, so
a test with two refused runs passed or failed with the timing of the two
ngspice processes (``tests/runner.tcl`` failed once, with the two
messages swapped, in the runs of ``make tcltest`` made while working). The runner now raises them in the order of the runs, and
five runs of the test in a row passed.

Model under the default simulator options
-----------------------------------------

A deck as a user writes it, with a plain ``.tran 1m 1`` and no ``.option``
line, ran the model at 11.25 to 12.95 Hz from period to period where its
equation gives 11.25 Hz (code 32, tt defaults, model), and with a DC supply
from t = 0 it sat at its middle point with ``out`` at 0.9 V. The comparator's
1 ns time constant against millisecond steps left the trapezoidal rule an
undamped mode on ``s``, so the error left by each jump persisted, Newton fell
off the branch as much as 7% of a half period before the fold, and the output
edge, taken inside one step, rang by up to 10% of vdd on the output, whose
femtocoulombs the step control does not see. The model's own decks had hidden
this with Gear and ``trtol=0.2``.

The comparator's time constant is now 1e-5 of the period. The step is
bounded to a quarter of the time left to the fold plus that time constant,
counted as zero once ``x`` is past the fold (the bound had grown again there),
and to a quarter of the time ``s`` needs to reach zero plus ``r_out*c_out``,
so the output edge is taken in steps of about 19 ns. For the first
microsecond the comparator is held low, so the operating point lies on the
low branch. Four default-option decks under ``tests/cases`` now hold every
period within 0.01% of the equation (``tests/model.tcl``, model).

Model at low supply
-------------------

Held at 1.0 V the model ran at half its slope and with half its start-up
offset, because its release threshold ``v_start`` was 1.0 V, and its fitted
supply law does not describe the transistors there anyway: the oscillator
bench at tt and code 32 gave 14.45, 19.79, 206.3, 154.1 and 86.65 Hz at
1.55, 1.5, 1.4, 1.2 and 1.0 V (``signoff sim signoff/badgiro.toml osc
--corner tt --samples 0 -j 1 --at vdd=1.0,1.2,1.4,1.5,1.55``, extracted array
and mirror), against 14.0 to 35.6 Hz from the model. The model is not made
to follow this. Its header and the datasheet give 1.62 to 1.98 V as its
valid range, ``v_start`` is 0.9 V, so 1.0 V lies on the extrapolated law, and
``tests/model.tcl`` checks the law at 1.2 V and the held output at 0.8 V.

Trim pin threshold
------------------

The model switched a trim group at half the supply, with a 20 mV width, so a
pin at 0.9 V counted as half a bit. The group's switch is two
nfet_g5v0d10v5 W=0.42 L=8 in series with the pin on both gates, and its
subthreshold current only has to carry the group's few picoamperes. A DC
sweep of each pin from 0 V to vdd, the other pins at 0 V and ``vg`` at
1.45 V, on the extracted array with the corner's MOS models, put the pin
voltage at which a group is half on at 0.330 V (trim0) to 0.483 V (trim5) at
tt, 0.433 to 0.593 V at ss_cold and 0.198 to 0.349 V at ff_hot, about 30 mV
higher for each bit because each larger group needs twice the current. Every
group is 99% on by 0.83 V. The model now takes the tt thresholds (``v_trim``,
``v_trim_step``, ``v_trim_width``), and a deck with pins at 0.9 and 0.1 V runs
at code 21 within 0.05% (``tests/cases/model_pins.sp``).

Model supply current without a supply
-------------------------------------

The model drew 7 times the array current, 0.62 nA, from ``vdd`` whatever the
supply, also at 0 V, where the transistors draw nothing. The current is now
scaled by the same release factor as the oscillator, so it falls to zero
below ``v_start``, and ``tests/cases/model_supply_off.sp`` checks it at 0, 0.5
and 1.8 V.

Model defaults
--------------

The module's defaults and the datasheet's parameter table were an earlier
fit: ``beta``, ``q0``, ``qv1``, ``qv2``, ``qt1`` and ``qt2`` differed from what the
model bench printed at tt (beta 1.02194 against 1.02041, q0 7.933 against
7.938 pC). ``tclsh scripts/model.tcl defaults FILE`` now writes a bench's
``badgiro.model`` into the module's parameter lines, and the defaults are
the model bench's tt fit.

Bias line loads in the clamp benches
------------------------------------

The loop, step and noise benches typed their own copy of the bias block and
loaded ``nb`` and ``pb`` with the nine starve devices of the ring only. The
buffer's limiters (about 310 um2 of gate on ``nb`` and 210 um2 on ``pb``)
were missing. The top level now places its clamp as two subcircuits,
``badgiro_amplifier`` (OTA, start-up) and ``badgiro_mirror`` (pass device and
copies), and its ring and buffer as ``badgiro_oscillator``, and every bench
places those. The top level was flattened from the schematic netlists before
and after the split, with the new level of instance names left out, and
``tclsh scripts/netlist_diff.tcl`` found the same 639 devices in both. The
oscillator bench at tt (extracted core) moved from 11.192 to 11.176 Hz with
it, and its output fall time, a datasheet figure, from 0.057 to 0.276 us. A
run of the split netlist with the former trim sources gave 0.241 us. The
pins are static in all three, so the fall time follows the simulator's time
points rather than the circuit.

With the real ring and buffer on the bias lines, the loop bench's operating
point put every stage at its balanced point, where the stage gain multiplies
the gate capacitance of the starve devices. The unity-gain frequency at code
0 fell from 77 to 2.5 Hz and the margin rose to 90 degrees
(``signoff sim signoff/badgiro.toml loop --corner tt``, extracted core). The ring
has no DC state of its own, so the loop, step and noise benches hold the ring
and buffer still through their kick pins, as at start-up, and their devices
then load the lines with their gate capacitance as between edges. The worst
phase margin went from 56.9, 57.3 and 52.1 degrees to 58.1, 58.4 and 53.4
degrees at tt, ss_cold and ff_hot (same command at each corner).

Leakage bench without the kick devices
--------------------------------------

The leakage bench left out the released kick device on each ring node. A
held-high stage now carries the kick nfet to vss of the tap and even nodes,
and a held-low stage the kick pfet to vdd of the odd nodes, from its metered
supply. The ratio at 70 C went from 110, 156 and 73 to 67, 90 and 46 at the
tt, ss_cold and ff_hot processes (``signoff sim signoff/badgiro.toml leak``,
schematic). The row's minimum is 10.

Start-up settling band
----------------------

The startup bench counted the clamp as settled at the last crossing of 1.445
or 1.455 V, and both measures were allowed to fail, so with ``vg`` outside
that band the time was set by the first output edge alone. The band is now
5 mV either side of the run's final ``vg`` (its mean over the last 10 ms).
``vg`` rises from zero, so a run without a crossing of the lower edge has
not settled and prints no time, and that measure is no longer in
``may_fail``. The bench also gets ``trtol=0.2`` as the other whole-circuit
benches have. The start-up time went from 97.7, 13.9 and 125.1 ms to 97.9,
13.9 and 124.4 ms at tt, ss_cold and ff_hot (``signoff sim
signoff/badgiro.toml startup``, extracted core).

Supply step windows
-------------------

The step bench judged recovery in 40 ms windows against the 100 ms limit and
against ``vg`` before the step. A recovery longer than the window voided the
run, a ``vg`` that entered the band and left it again printed the capped
40 ms and passed, and a reference that moves with the supply would never let
``vg`` return. The band is now centred on ``vg``'s mean over the last 10 ms
before the next step or the end, the steps are 150 ms apart with 150 ms after
the second, and a run outside the band at that point prints the whole window,
which fails the row. The worst recovery went from 4.8, 4.0 and 6.9 ms to 4.8,
4.2 and 6.4 ms at tt, ss_cold and ff_hot (``signoff sim signoff/badgiro.toml
step``, extracted core). The bench stays a clamp-only run of about a minute.

Trim pins in a supply dip
-------------------------

The fixture held the trim pins at full level while ``vdd`` dipped to 0.5 V,
and the clamp benches drove them through 1k, 10k or no resistance. The pins
come from logic on the same supply, so ``benches/trim_pins.sp`` now drives
them at ``vdd`` or ground through 10k in every deck. The bench reference
still holds ``vref`` through the dip, and ``benches/fixture.sp`` says why.

The first version of that include wrote each level as ``{expression}*v(vdd)``
in a B source. ngspice pasted the expression in without brackets, so code 32
put -25.6 V on trim0 and code 63 ran as code 32: the clamped array bench read
89.35 pA at code 63. With the brackets it reads 44.85, 89.19 and 132.15 pA at
codes 0, 32 and 63 (``benches/array_clamped.sp`` at tt under the sign-off
header, extracted array), and every bench at a code other than 0 was run
again.

Copy into pb
------------

The mirror bench held ``pb`` at ``vdd``, so the pb copy was never checked.
Checked, the pb diode carried 8.9 to 10.3% more than the array current at
tt, 6.4 to 7.6% at ss_cold and 11.7 to 13.3% at ff_hot, against the 1% row
(``signoff sim signoff/badgiro_core.toml mirror_ratio``, extracted mirror).
The nb diode copied within 0.64%. The cause was the drain voltage of the
copy MNC. It sat at ``pb``, 0.8 to 1.4 V, against the 0.15 to 0.35 V of the
nb diode MNB that it mirrors, and with ``pb`` held at 1.8 V it copied 17%
high.

MNC now has a cascode, MNCC, whose gate is the drain of a second diode, MNBC,
stacked on MNB. Both are W=4 L=12 like MNB. They carry the same current with
their sources near ``nb``, so MNCC holds MNC's drain 0.2 to 3.8 mV above
``nb``. The copy stack's drain moves up from ``nb`` to the MNBC diode, 0.34
to 0.78 V over the bench's currents and corners, which still leaves 0.84 V
across the stack at ss_cold (the schematic netlist in the bench's deck at
tt, ss_cold and ff_hot). ``pb`` is still the voltage of the plain MPB diode,
and no port was added. The cascodes are drawn in a second row above MNB
and MNC, inside the same p-tap ring, and the mirror's area grew from 1180.7 to 1344 um2
(``signoff run signoff/badgiro_core.toml --only drc,lvs``).

The mirror bench on the extracted mirror, with
``signoff sim signoff/badgiro_core.toml mirror_ratio --corner C --samples 0 -j 1``
(ff_hot_low with ``benches/crossings_core.toml``):

.. list-table::
   :header-rows: 1

   * - corner
     - nb copy
     - pb copy before
     - pb copy after
     - error_pct after
   * - tt
     - 1.0014 to 1.0015
     - 1.0886 to 1.1026
     - 1.0016 to 1.0018
     - 0.182
   * - ss_cold
     - 1.0049 to 1.0064
     - 1.0636 to 1.0756
     - 1.0050 to 1.0064
     - 0.637
   * - ff_hot
     - 1.0016 to 1.0020
     - 1.1166 to 1.1335
     - 1.0021 to 1.0029
     - 0.290
   * - ff_hot_low
     - 1.0076 to 1.0096
     - not run
     - 1.0082 to 1.0099
     - 0.990

The nb copy is unchanged at the three corners, and the pb copy now follows
it. What is left is the copy stack's own error, largest at low supply, where
the ff_hot_low crossing reads 0.990% against the 1.003% of the nb copy
before.

The pb current fell by the former copy error, so the ring slows. The
oscillator bench at code 32 (``signoff sim signoff/badgiro.toml osc --corner
C --samples 0 -j 1``, extracted array and mirror, schematic of the other
blocks) gave:

.. list-table::
   :header-rows: 1

   * - corner
     - freq_hz
     - duty_pct
     - power_nw
   * - tt, before
     - 11.176
     - 50.735
     - 1.1221
   * - tt, after
     - 10.690
     - 50.373
     - 1.0978
   * - ff_hot, before
     - 8.2123
     - 50.675
     - 1.2218
   * - ff_hot, after
     - 7.6648
     - 50.214
     - 1.1547

The shifts (-4.3% and -6.7%) are two to three times the 2.3% that the
maximum step alone moved this figure, and they go the way the lower pb
current predicts. The clamp's phase margin went from 53.4 to 54.1 degrees at
ff_hot and from 58.4 to 58.7 degrees at ss_cold (``loop``), and start-up
from 124.4 to 135.4 ms at ff_hot and from 13.9 to 16.4 ms at ss_cold
(``startup``), same command and netlists. The trim, model, sweep and
datasheet runs were made with the former mirror and were not run again.

Frequency against the time step
-------------------------------

At code 32 and ff_hot the oscillator bench gave 8.210, 8.095 and 8.285 Hz
with maximum steps of 200, 20 and 5 us, and 8.160 and 8.131 Hz at 50 and
10 us (copies of the deck that signoff wrote, edited by hand and run
outside CI, as were the runs below). Each run was steady from its third
period on (eight periods within 0.03%), so the one period that the bench
reads was not the cause. Neither
was the Newton or truncation tolerance: ``reltol=1e-4`` at 20 us gave
8.094 Hz, and ``vntol=1e-7`` at 20 and 200 us moved nothing. Replacing the
array with a current sink that follows ``vg`` left 8.310, 8.305 and
8.307 Hz at 200, 50 and 20 us, so the spread came from the array.

With ``vg`` held at 1.45 V by a source at ff_hot, the array returned
74.75 pA through ``vss`` and its well diode 1.11 pA, in every run, but the
current taken from ``vg`` was 74.31, 75.60, 74.76, 74.96 and 74.99 pA at
maximum steps of 1000, 200, 100, 50 and 20 us, and 74.10 pA at the
operating point. Tighter ``reltol``, ``vntol``, ``abstol`` and ``chgtol``, no
device bypass and the other matrix solver did not move the 200 us figure.
The cause is the array's 238 dummy fingers, which have gate, drain, source
and body on ``vg``. The dummies alone, on a source, drew 0.38 pA at the
operating point and 0.44 and 0.26 pA at 200 and 20 us, where they should
draw nothing, and one dummy alone drew a few attoamperes. Without them the
array took 76.29, 76.24 and 76.28 pA from ``vg`` at 200, 20 and 1000 us.
A dummy conducts nothing and its capacitances join ``vg`` to itself, so
``scripts/finger_junctions.tcl`` now leaves the dummies out of the netlist
that the benches simulate (LVS drops them anyway).

The oscillator bench keeps its 200 us maximum step, Gear and ``trtol=0.2``,
and since the buffer's rework it also sets ``chgtol=1e-15`` for the output
edge. On the final circuit (pb cascode and buffer hold in), against the same
deck at 5 us, each reading one period after the second, it agrees within
0.28% at tt (10.691 against 10.721 Hz), 0.19% at ss_cold (17.627 against
17.660 Hz) and 0.17% at ff_hot (7.669 against 7.682 Hz), extracted array and
mirror with the other blocks from their schematics. The figure is not
converged to better than that. At ff_hot a 20 us step reads 7.628 Hz, 0.70%
below the 5 us run, and a mismatch sample at tt rerun with a breakpoint
source added after its measured edges read 10.93 against 11.02 Hz, because
the extra breakpoints changed the steps from the start. The sink runs put
this remainder in the array as well. It is a quarter of the 3% trim row and
half a trim step, and the trim search steps on the transistors at each
corner.

The oscillator deck of ``badgiro_ref`` (``benches/osc_ref.sp``), rerun from
the CI run's own decks with a 5 us maximum step, reads 9.830 against
9.873 Hz at tt (0.44%), 12.399 against 12.370 Hz at ss_cold (0.23%) and
9.756 against 9.783 Hz at ff_hot (0.27%), inside the same band. Its output
edges read 0.016, 0.011 and 0.022 us at 5 us, against 0.015, 0.010 and
0.020 us in CI, so they are resolved and not a multiple of the step.

Two more simulator errors at ``vg`` stay and do not move with the step. The
current that the array takes from ``vg`` is 0.6 to 0.8% above what it
returns through ``vss`` and its well at ff_hot, also without the dummies, and
``gmin=1e-15`` across the fingers' junctions adds 0.9 pA (1.2%) at ff_hot
(0.12% with ``gmin=1e-16``). The trim search steps on the transistors, so
both are trimmed out at 27 C.

Output edge before the ring at power-up
---------------------------------------

At ff_hot with a 100 ms supply ramp, ``out`` rose at 53.45 ms (vdd 1.06 V),
10.6 ms before the ring's first tap edge at 64.1 ms. While ``kick`` held the
tap low, the buffer's first node ``a`` stayed near ground: ``pb`` was only
about 0.2 V below vdd, so MIP1 and MIP2 carried less than the leakage of MINW
and MKNW at 70 C. When ``kick_b`` rose, MHC let go of ``c``, and with ``a``
low the chain took the state of a high tap: ``b`` rose, ``c`` fell and ``out``
went high with the tap still at 0 V. A pfet_01v8 W=0.5 L=3 (MHA), like MHC,
now holds ``a`` high while ``kick_b`` is low, which is the state that matches
the tap held low, so the keeper and the limited stages start from it and the
first output edge follows the first tap edge. After the release ``a`` dips to
0.89 V at a 1.05 V supply before ``pb`` takes over.

The power-up bench (``benches/powerup.sp``) runs 10 us, 1 ms and 100 ms
supply ramps at code 32, each up to just after the first tap edge and the
output edge that follows it, and counts the crossings of half of ``v(vdd)``
by ``out`` before the tap's first upward crossing of the same level. The
count starts at 50 mV of supply, below the lowest supply at which the hd
input has a voltage gain of one (0.06 V at ff_hot, 0.08 V at tt, 0.2 V at
ss_cold, from ``benches/hd_input.sp``), and an ``out`` already above half of
``v(vdd)`` there counts as an edge. A run whose tap never crosses prints 999.
The bench sets ``chgtol=1e-15``: the buffer's nodes and ``out`` hold a few
femtocoulombs, under the default of 10 fC, so a step could cross a whole
pulse (see the next entry). It read one early edge at ff_hot before MHA and
none at tt, ss_cold and ff_hot after it, nor at codes 0 and 63 at ff_hot.
The first tap edges came at 2.31, 3.14 and 106.3 ms at tt, 8.26, 9.12 and
106.1 ms at ss_cold, and 1.01, 1.82 and 64.0 ms at ff_hot, for the 10 us,
1 ms and 100 ms ramps. The bench also prints how high ``out`` came, as a
share of ``v(vdd)``, from 0.25 V of supply to the first tap edge: 7.7% at tt
with the 100 ms ramp.

The same bench caught two later versions of the buffer. Below about 0.4 V
of a slow ramp nothing drives ``c`` high: MHC is in weak inversion and the
limited stages carry nothing, so ``c`` lags the supply and ``out`` follows it
part of the way through MFP. With gate capacitors on ``mu`` to vss (see the
next entry) ``mu`` stayed low during the ramp and pulled ``c`` down through
MMPW, and ``out`` reached 34% of ``v(vdd)`` at ff_hot; with MFP and MFN at
L=0.5 as well it crossed half of ``v(vdd)`` at 0.34 V and fell again at 0.38 V
at tt and ff_hot, two early edges. MIM capacitors tied to the rail each node
rests at let the ramp carry ``mu`` up with vdd, and the bench reads no edge.

At the sf crossing with the 100 ms ramp the bench first read one early edge
that was the real one. ``kick`` let go at 70 ms, ``vg`` then sagged to
1.15 V, and the tap's first edge took 35 ms from 10 to 90% of the supply, so
``out`` rose on it at 0.6 V of tap, before the tap reached half of ``v(vdd)``
(``make crossings``, extracted core). The bench now counts output edges
before the tap leaves its rail (10% of the final supply) and any beyond one
while the tap's first edge rises to 90% of ``v(vdd)``. It reads none at sf,
and a copy with MHA's gate on vdd still reads one at ff_hot, which is the
planted fault ``start_hold_off``.

Output edge over mismatch
-------------------------

Thirty fixed-seed mismatch samples of the osc bench read a 10 to 90% output
edge of up to 1.66 us at ss_cold and 0.70 us at ff_hot, against 0.02 to
0.06 us at nominal, and one ss_cold sample (seed 2) a swing of 102.4%. The
two corners had different causes.

At ff_hot the slow edge was the circuit's, and showed at nominal too: the
fall took 0.196 us (0.187 us with ``chgtol=1e-15``). ``b`` fell only to
0.38 V when it shared its charge with ``sd``, and MSN, at 2.9 nA, discharges
``b`` and ``sd`` (about 20 fF) at about 0.15 V/us. MMNW therefore stayed on
against MMP, drained ``mu`` from 1.98 to 1.13 V, and ``c`` stopped at 0.77 V,
the output inverter's threshold at ff_hot, then crawled through it on the
limited current. An nfet across MSN gated by ``c`` pulled ``b`` down, but
``mu`` had already been drained and ``c`` still landed at 0.77 V (80 ns falls
in a block bench of the buffer); a pfet across MSP as well made both edges
slower (0.38 and 0.76 us). Two MIM capacitors of 5 by 5 um (about 50 fF),
CU from ``mu`` to vdd and CD from ``md`` to vss, now hold enough charge that
``c`` lands past the output inverter's threshold when MMPW or MMNW turns on:
in the block bench ``c`` stands at 1.51 V 1 us after the fall at ff_hot, and
the fall takes 6.7 ns. They are MIM rather than gate capacitors so that each
can be tied to the rail its node rests at (previous entry).

At ss_cold the slow edges were the integrator's. In sample 2 ``out`` went
from 0 to 1.62 V between two time points 2.0 us apart, and ``trig`` and
``targ`` interpolated across that step. Rerun with a breakpoint every 40 ns
over the edge, the same sample rose in 13 ns; with ``chgtol=1e-15`` it rose
in 12.9 ns. The buffer's nodes hold a few femtocoulombs, under ngspice's
default ``chgtol`` of 10 fC, so its step control accepts a step that crosses
the whole snap. With the capacitors the snap is faster still, and the osc
bench reads the step in more samples: at ss_cold 12 of 30 read 1.46 to
1.75 us, and at tt 12 of 30 read 0.19 to 0.29 us. With ``chgtol=1e-15`` in
the osc deck the same 30 samples at tt read 0.011 to 0.015 us, every fall
between 0.6 and 1.5 ns, at about half as long again per run. The osc and
edges decks now set ``chgtol=1e-15``, which took 34.9 s of CPU against 30.0 s
for the osc bench at tt. After the pb cascode of the mirror, 29 of the 30
samples at tt read 0.0126 to 0.0155 us and sample 2 read a fall of 0.134 us
(``signoff sim signoff/badgiro.toml osc --corner tt --samples 30``, extracted
core). Rerun with extra breakpoints, sample 2 fell in 1.4 ns, so a step can
still cross a snap now and then, and the row's 0.18 us holds such a reading
too.

The overshoot is real. With the capacitors and MFP and MFN at L=1, resolved
runs put ``out`` up to 100 mV above the rail at ss_cold when it falls (a
swing of 106.2% over 30 samples with ``chgtol=1e-15``), because ``c`` jumps
within about a nanosecond and couples onto ``out`` through the gate of MFP,
which is on, before MFN discharges it. MFP and MFN at L=0.5 halve that gate
charge: in the block bench the kick at ss_cold fell from 97 to 40 mV and at
tt from 26 to 9 mV, and the edges got faster. Their own crowbar is brief now
that ``c`` crosses in nanoseconds.

The edge limit comes from the hd input's crossing charge
(``benches/hd_input.sp``). Its supply current integrated over its input
voltage is 1.31e-5 A V at ff_hot, 8.9e-7 at tt and 4.1e-8 at ss_cold. A
linear edge whose 10 to 90% time is t moves the input 0.8 vdd in t, so it
draws t times 8.25 pC/us at ff_hot (1.11 at tt, 0.05 at ss_cold). The IP
draws about 63 pC a period (1.13 nW at 1.8 V and 10 Hz). Giving the hd input
5% of that, 3.1 pC a period in two edges, allows 0.19 us at ff_hot and
1.4 us at tt, so the ``output_edge`` rows hold every corner and each of the
30 mismatch samples at tt to 0.18 us, and the ``edge_budget`` row checks
that the hd input's crossing charge still allows that limit.

After the change, at code 32 on the osc bench as it stands, the edge (the
slower of rise and fall) is 0.025 us at tt, 0.098 us at ss_cold (a fall
read across a step; 0.031 us with ``chgtol=1e-15``) and 0.023 us at ff_hot,
against 0.057, 0.012 and 0.194 us before, and power at tt is 1.125 nW
against 1.127 nW. Over the 30 mismatch samples, the edge is 0.020 to
0.025 us at ff_hot with swings of at most 100.01%; at ss_cold the worst
swing is 102.4% (seed 7, whose edges are resolved: 6.6 and 0.43 ns), and at
tt with ``chgtol=1e-15`` 100.96%.

Ring bench short of a time step
-------------------------------

After the buffer got its charge reservoirs, the model bench at ff_hot
stopped on its ring run at 1.62 V, 70 C and code 63's current: ngspice gave
up at 5.4 ms with "timestep too small" (``make sweeps``, extracted core),
and the other ring runs went through. The same run went through with a
50 us maximum step, with ``reltol=1e-4`` and with ``chgtol=1e-15``. The ring
bench now takes the oscillator bench's ``chgtol=1e-15``, and the model bench
then ran at tt, ss_cold and ff_hot with model_agreement at 0.52, 0.69 and
0.63% (``signoff sim signoff/badgiro.toml model``).

Reference topology
------------------

The plan's stack of three native-over-diode cells, sized for voltage at
about 0.48 V a cell, rose with temperature, and a probe outside the project
had found it 57 to 86 mV high at 70 C. In single-cell DC decks outside the
project, one cell's slope fell as its diode widened and crossed zero near
0.36 V for an L=4 diode under a W=1 L=8 native (0.40 V at L=8, 0.43 V at
L=20), so the cell voltage at zero slope rises with the diode's length. Because every cell has the same zero-slope
point, the sum of the slopes is zero only when the stack sits at that
point times the number of cells, so we chose four cells at 0.36 V rather
than three cells at 0.48 V. Each cell's natives are fed from vdd, so the
cell below carries the current of every cell above it, and the diode copies
(8, 6, 4 and 2) keep the current density of the four cells equal.

``make reference-char`` compared the leaf with the plan's three-cell stack
(``reference_three``: one native a cell over W=1 L=20 diodes) and with the
leaf's topology at one native a cell (``reference_single``), at five
process corners, 0 to 70 C and 1.62 to 1.98 V, and over 30 mismatch
samples at tt, with the clamp OTA's input device on vref
(``doc/reference_char.csv``, schematic):

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Stack
     - vref at tt
     - 0 to 70 C, worst of tt, ss, ff
     - Sigma at tt
     - Current at tt, 27 C
     - Current at sf, 70 C
     - Within 1 mV after the ramp at ss, 0 C
   * - three cells
     - 1.4357 V
     - 48.5 mV
     - 4.68 mV
     - 63 pA
     - 1.30 nA
     - 79.7 ms
   * - four, one native a cell
     - 1.4419 V
     - 4.44 mV
     - 5.52 mV
     - 184 pA
     - 3.49 nA
     - 36.5 ms
   * - four, two natives a cell (leaf)
     - 1.4419 V
     - 4.44 mV
     - 4.92 mV
     - 368 pA
     - 7.07 nA
     - 10.3 ms

The three-cell stack misses the temperature budget by ten times and its
settling budget of 50 ms. The two four-cell stacks hold the same voltages,
slopes and line (within 2.1 mV) at every corner. The second native a cell
doubles the power, to 0.66 nW at tt and 27 C and 12.7 nW at sf and 70 C,
and in return settles in 10 ms where one native takes 37 ms against the
50 ms budget, with the clamp OTA's input on vref. Their sigmas differ by
less than 30 samples can resolve, and both lie under the 6 mV budget. We
took two natives a cell for the settling margin at ss and 0 C. The rival
stacks carry no well capacitance, so their settling times are, if
anything, short.

Every sample of every corner lies inside its trim window (reference_window
rows), so the leaf has no coarse trim and no switch. The reference moves
with process against the ring: it is lowest at ss (1.413 V), where the ring
is fastest, and highest at ff (1.477 V).

Whether the kit allows each device in its well was read from the kit's
decks, not from the foundry's rule manual. The nfet_g5v0d10v5 diodes of
cells 2 to 4 sit in isolated p-wells over deep n-well, as the kit's
isolated devices do. For the natives of those cells, Magic's sky130A tech
file extracts the body of nfet_05v0_nvt from the p-well it sits in, and
neither it nor KLayout's sky130A_mr.drc has a rule that names a native
device inside deep n-well; KLayout's LVS deck ties the native's body to
the substrate. The drawn reference must therefore be checked with Magic
and netgen, as the array is, and the placement of a native in an isolated
p-well stays an open question for the drawing. The natives of cell 1 sit in
the substrate, which every deck allows.

Native at W=1 L=25
------------------

The plan's weakest native, nfet_05v0_nvt W=1 L=25, stopped ngspice at tt
with "pdits = -2.4e-10 is negative" in its bin (nhvnative_model.11). The
bin's pdits falls with length and crosses zero at an effective length of
24.9 um, just under 25 um less twice lint. A length of 24.8 um runs and
gives 160 pA at Vgs = 0, Vds = 0.5 V and 27 C, but it is not a size that the
kit lists for the native. The reference uses W=1 L=8, the next listed size
(541 pA alone at Vgs = 0, and about 45 pA inside a cell, where its body sits
a cell below its source).

Well diode of the reference
---------------------------

With the kit's p-well to deep n-well diode (``diode_pw2dn``) on each upper
cell's bottom node, ``.op`` of the reference settled at tt with the cells
below that node reversed: vref at 0.36 V and 16 nA from the supply, or with
every cell voltage wrong, with and without ``.nodeset``. One such diode on
any one of the three nodes was enough. Alone, the diode gives the expected
5 fA at 1 V of reverse bias, and a transient power-up with the three diodes
had not reached 60 ms after several minutes. The sheet carries the wells'
capacitance in their place, as CW2 to CW4 (140, 165 and 190 fF, from the
kit's junction constants at each well's reverse bias and estimated well
areas of 400, 520 and 640 um2). Their leakage is not simulated until the cell is
drawn and extracted. The diode alone, at the largest well's 640 um2 and
1.44 V, gives 8 fA at 27 C and 1.9 pA at 70 C (tt and ff alike), against
about 90 pA a cell at tt and 27 C and several hundred picoamperes at 70 C.
Fed into a cell node, 1.9 pA moves vref by a fraction of a millivolt.

Reference slope at fs
---------------------

Sized for the three CI corners, the reference holds 0 to 70 C within 4.5 mV
at tt, ss and ff but moves by 8.4 mV at fs (+7.8 mV at 0 C and -8.2 mV at
70 C; ``signoff sim benches/crossings_ref.toml reference_temp --corner fs``).
The thick-oxide diode and the native shift differently between the ff and
fs corners, so the width that flattens one tilts the other. Three sizings
were tried in plain DC decks of the same stack, outside the project's
benches:

- W=3.2 L=4.4 diodes, natives W=1 L=8 (the sheet): ff 4.5 mV, fs 8.4 mV.
- W=3.0 L=4.2: ff 6.2 mV, fs 6.4 mV, so ff_hot fails.
- natives W=1 L=4 with W=5 L=6 diodes: ff 8.8 mV, fs 8.3 mV.

The fs slope is negative, about -0.23 mV/K, so it lowers the frequency at
70 C by roughly 8% against the ring's own rise of 11 to 15% there, and
raises it at 0 C where the ring is slow. The case is listed in
``signoff/pending`` with its figure.

Error lines in the command benches
----------------------------------

The command benches (trim, supply, model, dip) fail a run whose log holds an
ngspice error line, but the pattern in ``scripts/oscrun.tcl`` ended in
``\b``, which in a Tcl regular expression is a backspace, not a word
boundary. The check therefore never fired, and only a missing figure could
fail a run. The pattern now ends in ``\M``, and ``tests/runner.tcl`` feeds
the reader a log with an error line, a clean log and a log without its
figure. With the fix, the model, trim, supply and dip benches ran at tt with
no error line (``signoff sim signoff/badgiro.toml BENCH --corner tt``).

Choosing the top level in a bench
---------------------------------

The first way tried to let one oscillator deck serve both top levels was a
``.if`` on a parameter that each configuration's included mode file set,
around the two device lines of the fixture. ngspice then reported 45
undefined parameters of the kit's models (``rrdl``, ``cp1f`` and others)
and stopped, with the same deck running cleanly once the ``.if`` lines were
taken out. It also expands every subcircuit of both branches before it
drops one, so the bench configuration would have needed the reference's
netlist too. The decks were instead split: the oscillator, start-up, step
and noise decks keep their parameters and the device they place, and
include a shared run file (``benches/osc_run.sp`` and the others), and the
badgiro_ref decks place the reference through ``benches/fixture_ref.sp``.
The command benches take the argument ``on_chip`` to run the badgiro_ref
oscillator deck.

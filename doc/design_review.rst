Design review
=============

The plan was reviewed before design work by reviewers who had only the
requirements and the plan. They worked cases by hand from the kit's model
cards and the ngspice BSIM4 source, and ran no simulation. A second reading of
the plan added cases R-1 to R-3. In a second round, one reviewer read the
revised plan, the schematics, the benches and the tool sources, and cases
DR-12, DR-17 and DR-18 come from logs and runs. Each case below names the
test or run that covers it and its result in the last ``signoff run`` of
each configuration (extracted array and mirror, the other blocks from their
schematics), as ``.ci/run`` ran them on a clean clone on 2026-12-25: all
three ended SIGNOFF PASS. The cases that a reading of the built IP found, and two
cases of the review of the internal reference that concern the benches,
follow in their own table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 14 12

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result now
   * - DR-1
     - ngspice adds gmin (1 pS) across each junction, so every unit at
       1.45 V would carry 2.9 pA that silicon lacks, more than its GIDL.
     - high
     - ``gmin=1e-15`` in the configuration's spice options. The unit bench
       also uses ``abstol=1e-16``; the whole circuit uses ``abstol=1e-13``
       (see the design notes).
     - ``make unit`` prints the change when gmin is cut tenfold
     - held: the unit current moves 0.75% at tt when gmin is cut tenfold
   * - DR-2
     - The unit's p+ to n-well junctions rise about 118 times from 27 C to
       70 C, so a poor geometry fails trim_tempco.
     - high
     - Geometry chosen by simulation: four W=0.42 L=0.2 fingers with shared
       diffusions, junction share at 70 C printed.
     - ``make unit``, trim_tempco row
     - junction share at 70 C on the extracted array at code 63 10.9%
       (tt process), 8.3% (ss), 14.4% (ff) (``make unit``); trim_tempco met,
       14.5% worst (ff_hot)
   * - DR-3
     - VG cannot be the dominant pole of the clamp.
     - high
     - The pass gate is the dominant node, VG has no added capacitor.
     - loop bench, clamp_stability row
     - met, 53.9 deg worst (ff_hot)
   * - DR-4
     - At 1.62 V a standard-threshold pass device pushes its gate below the
       OTA tail node.
     - high
     - Pass device and copy in pfet_01v8_lvt, long narrow input pair.
     - loop bench prints ``headroom_mv``, supply and function_corners rows
     - headroom 129.9 mV worst (ff_hot); supply rows met
   * - DR-5
     - A starved stage trips near device turn-on, so a 1 pF load gives
       6.5 Hz at code 32.
     - medium
     - Load sized from T = 9 C (2 VDD - Vtrip,n - Vtrip,p) / I with measured
       trips and current.
     - function_typical row, supply bench
     - met, 10.69 Hz at tt
   * - DR-6
     - An unstarved inverter behind the starved Schmitt trigger conducts for
       microseconds on every edge.
     - medium
     - Middle inverter limited to about 10 nA from ``nb``.
     - osc bench prints ``edge_us`` and ``load_na``, power row
     - middle inverter limited by copies of ``nb`` and ``pb``; power met,
       1.098 nW
   * - DR-7
     - At its operating point the ring can sit balanced and take seconds to
       start.
     - high
     - Startup holds the ring nodes in a fixed pattern until VG is up; runs
       start from the supply ramp and measure after the second period.
     - startup row at codes 0 and 63, mismatch row
     - met, 135.3 ms worst (ff_hot); 30 of 30 samples oscillate
   * - DR-8
     - The first planted faults did not fail any row.
     - medium
     - Faults are a PMOS starve gate tied to vdd and the trim5 group wired to
       the trim4 pin. The model bench reads the array through the top level's
       GIDL source, so the trim5 slip also reaches the model.
     - three ``[[fault]]`` entries of ``signoff/badgiro.toml`` (the trim5
       slip once against function_typical and once against
       model_agreement), the layout fault of DR-13 and the start-up hold
       fault of B-2
     - all five faults caught; with the trim5 slip the model's code-32
       figure moved from 10.73 to 8.89 Hz at tt (17.69 to 14.69 Hz at
       ss_cold, 7.72 to 6.42 Hz at ff_hot) and model_agreement failed at
       67.5 to 69.7%
   * - DR-9
     - OTA offset moves the array current about 1% per mV.
     - medium
     - At least 65 um2 per input and load device.
     - mismatch row, 30 samples at tt
     - met, sigma/mean 0.036
   * - DR-10
     - Process moves the unit current, so code 32 cannot sit exactly on
       10 Hz at tt.
     - high
     - Code 32 aims at about 11 Hz at tt. Simulation shows the kit's GIDL
       rises at ss and falls at ff, the reverse of the hand estimate, and the
       kit draws no mismatch on it (its toxe mismatch term is commented out).
     - trim bench at every process corner, trim_accuracy row
     - met, codes 28 (tt), 12 (ss) and 51 (ff), error 0.77% worst (ss_cold)
   * - DR-11
     - The OTA slews the gate capacitor slowly, so a start-up that slams the
       gate to ground takes hundreds of milliseconds to recover.
     - medium
     - Startup pulls the gate through a weak device.
     - startup row
     - met, 135.3 ms worst
   * - R-1
     - The array's n-well to substrate leakage flows from VG through the
       pass device and is absent from every netlist.
     - medium
     - The kit's n-well diode, with the drawn well's area and perimeter, is
       in ``spice/gidl_well.spice`` (DR-16).
     - ``make unit``, trim_tempco row
     - diode in; 1.11 pA at 70 C, 2.2% of code 0 at tt (``make unit``)
   * - R-2
     - A fast supply step strands a gate capacitor returned to vss and stops
       the timer for seconds.
     - high
     - The gate capacitor returns to vdd.
     - step bench, supply_step row
     - met, 6.4 ms worst
   * - R-3
     - A restart after a brief supply dip can leave three edges in the ring.
     - high
     - While VG is low, startup forces all nine ring nodes into one
       alternating pattern.
     - dip bench, restart_low and restart_high rows
     - met, ratios 0.9997 to 1.0002
   * - DR-12
     - The output edge lasts about 20 ns, but the osc bench printed an edge
       of 160 us, one 200 us step, so the buffer's crowbar charge, the hd
       load's share of power and any short pulse were not resolved; with
       the default integrator a false double edge on ``out`` was read as half
       a period.
     - medium
     - Gear integration with ``trtol=0.2`` in every whole-circuit bench,
       chosen against a reference run with steps of at most 0.5 us around
       three edges (design notes, "Output edges in the simulator"); the
       edges bench counts output edges against ring tap edges.
     - edges bench, output_edges row; osc bench ``edge_us``
     - false edges 0 at every corner (16 crossings over eight periods);
       ``edge_us`` 0.015 (tt), 0.031 (ss_cold), 0.026 (ff_hot) with
       ``chgtol=1e-15`` since (B-3); the reference run agreed on power
       within 0.13%
   * - DR-13
     - A dummy cut from ``vg`` cannot fail LVS, because signoff drops every
       MOS whose drain, gate and source share one net.
     - high
     - The layout fault straps one fixed unit to the trim0 line.
     - ``fixed_unit_on_trim0`` fault in ``signoff/badgiro_core.toml``
     - caught: the fault fails lvs
   * - DR-14
     - Magic lumps the junction area and perimeter of a node whose fingers
       have source and drain tied onto one finger and counts every gate
       edge as sidewall, tripling the 70 C junction current.
     - high
     - One row was extracted first and showed the lump. The drawn array
       signs off on ``build/layout/gidl_source.spice``, written by
       ``scripts/finger_junctions.tcl`` with each finger's own junction and
       Magic's capacitance.
     - ``tests/junctions.tcl`` (sidewall per ``sd`` node against 0.56 um a
       finger); array_current row; trim_tempco row
     - the five cases of ``tests/junctions.tcl`` pass (the simulated array
       holds the drawn sidewall on every ``sd`` net, Magic's own netlist is
       refused, and a missing, garbled or foreign netlist fails); extracted
       current per unit within
       0.031% (tt), 0.014% (ss_cold) and 1.84% (ff_hot) of the schematic's;
       trim_tempco met, 14.5% worst (ff_hot)
   * - DR-15
     - A model 4.5% low inside model_agreement picks a code at ff whose
       neighbours all miss 3%.
     - medium
     - The transistors step on from the model's code until the error
       changes sign and take the nearer code of the pair.
     - trim search cases at 1.045 and 0.955 times the model sweep
       (``tests/all.tcl``); trim bench at every corner
     - held: both cases return the true nearest code (43 and 50, where the
       model alone picks 46). The model picked codes 28, 12 and 51 and the
       transistors kept them (tt, ss, ff) in two runs each; trim_accuracy
       met, 0.77% worst (ss); model_agreement met, 0.69% worst (ss_cold)
   * - DR-16
     - With the n-well diode out of the drawn array, the clamp benches saw
       no well diode while the top level did, and the well capacitance
       would be counted twice.
     - medium
     - ``spice/gidl_well.spice`` holds the diode with the well area and
       perimeter that the layout script reports, and the top level, the
       loop bench and the step bench include it. The well's capacitance to
       substrate is counted once, by the diode; the finger netlist takes
       Magic's copy (108.2 fF) off ``vg``.
     - loop bench at ff_hot on the extracted array, clamp_stability row
     - met, 53.9 deg at code 63 and 56.5 deg at code 0 (ff_hot,
       extracted array and mirror); headroom 129.9 mV
   * - DR-17
     - At ss_cold ``out`` gave one high pulse before the ring moved, and
       the startup bench read its end as the first edge.
     - medium
     - A pfet_01v8 W=0.5 L=3 (MHC) holds the buffer's middle node high, so
       ``out`` low, while ``kick_b`` is low; the startup bench takes the
       first output edge after a ring tap edge.
     - startup bench at every corner, startup row
     - ``out`` stays low until the ring runs; startup met, 135.3 ms worst
       (ff_hot), 103.2 ms at tt (code 0 first edge at 104.2 ms, code 63 at
       4.8 ms); the power-up case at slow ramps is B-2
   * - DR-18
     - ngspice in batch mode ran each deck's ``.tran`` again after its
       ``.control`` block, so every osc and startup run simulated twice.
     - medium
     - Every control block ends with ``quit``.
     - one "Initial Transient Solution" pass in each log; CI wall time
     - one pass in each osc log (two in each startup log, one for each
       code); ``.ci/run`` on a clean clone 27 min before, 15.4 min after,
       20.8 min once the model bench and its fault were added, 19.5 min
       with one job runner for every bench, and 19.1 min (111.6 core-minutes)
       with the power-up bench and its fault

Third reading: the built IP
---------------------------

Runs outside the project and a reading of the built IP found the cases
B-1 to B-9. DR-21 and DR-31 come from the third and fourth rounds of the
review of the plan for the internal reference, and are closed here because
the benches that they concern serve both top levels.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 14 12

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result now
   * - B-1
     - The frequency at code 32 and ff_hot moved by 2.3% between maximum
       steps of 200, 20 and 5 us, more than one trim step.
     - high
     - The array's 238 shorted dummies drew a spurious current from ``vg``
       that changed with the step; they are left out of the simulated
       netlist (design notes, "Frequency against the time step").
     - the osc deck against a 5 us copy at each corner (outside CI)
     - dummies out; the osc deck agrees with a 5 us copy within 0.28% (tt),
       0.19% (ss_cold) and 0.17% (ff_hot), and moves by up to 0.7% at
       steps in between (listed in the datasheet's unsimulated effects)
   * - B-2
     - With a 100 ms supply ramp at ff_hot, ``out`` rose 10.6 ms before the
       ring's first tap edge, because the buffer's first node stayed low
       while ``pb`` was off.
     - high
     - A pfet W=0.5 L=3 (MHA) holds the buffer's first node high while
       ``kick_b`` is low, the state that matches the held tap.
     - powerup bench, powerup_edges row at every corner for 10 us, 1 ms
       and 100 ms ramps
     - met, no output edge before the ring's first tap edge, with vref
       ramping with the supply, at any corner or crossing; the planted fault
       ``start_hold_off`` caught (one early edge at ff_hot); edges below
       1.62 V are B-9
   * - B-9
     - A 100 ms ramp at ff, 70 C starts the ring below 1.62 V and ``out``
       toggles. ``vref`` 50 ms after a 1 ms ramp delays the first tick and
       toggles ``out``.
     - medium
     - Datasheet, Power-up
     - none in CI
     - stated
   * - B-3
     - Over mismatch the output edge at the hd input reached 1.66 us at
       ss_cold and 0.70 us at ff_hot, against 0.06 us typical.
     - medium
     - Two 50 fF MIM capacitors on the middle inverter's limited nodes
       carry ``c`` past the output inverter's threshold in nanoseconds;
       MFP and MFN at L=0.5 halve the kick onto ``out``; the osc and edges
       decks set ``chgtol=1e-15`` so that a step cannot cross the snap.
     - output_edge row at every corner, output_edge_mismatch row over the
       30 samples at tt
     - met, 0.031 us worst at the corners (ss_cold); 0.013 to 0.016 us in 29
       of 30 samples and 0.134 us in sample 2 against 0.18 us
   * - B-4
     - The leakage bench left out the released kick device on each ring
       node.
     - medium
     - The held stages carry the kick devices of the ring nodes that they
       stand for.
     - leak bench, leakage_ratio row
     - met, 46.3 worst (ff_hot), from 73 without the kick devices
   * - B-5
     - The loop, step and noise benches retyped the bias block and missed
       the buffer's limiters on ``nb`` and ``pb``; five decks typed their own
       trim pins.
     - medium
     - The benches place the top level's own subcircuits, and one include
       drives the trim pins from ``vdd`` through 10k.
     - loop, step and noise benches; ``scripts/netlist_diff.tcl`` on the
       top level before and after the split (same 639 devices)
     - clamp_stability met, 53.9 deg worst (ff_hot); supply_step met,
       6.4 ms worst
   * - B-6
     - The mirror bench held ``pb`` at ``vdd``, so the pb copy was never
       checked; checked, it was 6.4 to 13.3% high.
     - high
     - A cascode (MNCC over MNC, biased by MNBC on MNB) gives MNC the nb
       diode's drain voltage.
     - mirror_ratio row on the extracted mirror, both copies
     - met on both copies, 0.64% worst (ss_cold); 0.990% at the ff_hot_low
       crossing
   * - B-7
     - A user's deck of the model with ngspice's default options wandered
       from 10.0 to 11.2 Hz, did not start from a DC supply, drew current
       at 0 V, counted a trim pin at 0.9 V as half a bit, and its text and
       defaults did not match the runs.
     - medium
     - The model bounds its own step at the folds and the output edge, is
       held low for 1 us from t = 0, scales its supply current with the
       release, takes the transistors' trim thresholds, states its range
       of 1.62 to 1.98 V, and takes its defaults from the tt fit.
     - eight user decks in ``tests/model.tcl``; model bench at every corner
     - 21 model tests pass; model_agreement met, 0.69% worst (ss_cold)
   * - B-8
     - Text differed from the runs: the junction test count, the clamp's
       margin, the step recovery, the copy error per unit, and trip points
       and buffer currents that no bench prints; ``make osc`` ran tt
       whatever corner it was given.
     - low
     - Each figure is brought to a named run or left out, and ``make osc``
       takes ``CORNER``.
     - ``make osc CORNER=ss_cold``; the runs named beside each figure
     - done
   * - DR-21
     - ``startup.sp`` counted the clamp as settled at fixed 1.445 and
       1.455 V crossings, both allowed to fail, so a ``vg`` outside that band
       passed on the first output edge alone.
     - medium
     - The band is 5 mV either side of the run's own final ``vg``, and a run
       without the lower crossing prints no time.
     - startup bench, startup row at every corner
     - met, 135.3 ms worst (ff_hot); ``vg`` settled within 0.5 mV of
       1.45 V in every run
   * - DR-31
     - ``step.sp`` judged recovery in a 40 ms window against a 100 ms limit
       and against ``vg`` before the step.
     - medium
     - 150 ms windows, the band centred on ``vg``'s mean over the last 10 ms
       of each window, and a run outside the band at that point prints the
       whole window.
     - step bench, supply_step row at every corner
     - met, 6.4 ms worst (ff_hot); each step's ``vg`` settled within 0.5 mV
       of 1.45 V

The on-chip reference
---------------------

The third and fourth rounds of the review read the plan for the on-chip
reference, and a probe of the planned stack ran outside the project. The
cases below are closed by the reference leaf and by the second top level,
``badgiro_ref``, in their configuration ``signoff/badgiro_ref.toml``, whose
last ``signoff run`` is cited in the README. DR-22 and DR-23 guide the
drawing of the ring, and no drawn ring exists yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 14 12

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result now
   * - DR-19
     - Neither native device is a picoampere source with its gate on its
       source, and three separate cells of the weakest native were
       estimated at 1.5 nW.
     - medium
     - nfet_03v3_nvt is not used. The cell current was measured before
       sizing (``make reference-char``), and the reference is budgeted at
       1 nW at tt.
     - reference bench at every corner, reference_power row at tt;
       characterisation at five corners and 70 C
     - met, 0.663 nW at tt; about 46 pA a native at tt and 27 C;
       at 70 C 2.52 nA at tt, 4.31 nA at ff and 7.07 nA at sf, the
       highest (1.8 V, characterisation)
   * - DR-21
     - The reference's settling budget (1 mV, 50 ms after the ramp) was
       judged nowhere.
     - medium
     - A reference row holds vref within 1 mV of its DC value from 50 to
       150 ms after a 1 ms ramp, with the clamp OTA's input on vref.
     - reference_settle bench, reference_settling and reference_startup
       rows at every corner
     - met, 0.005 mV worst; within 1 mV 10.25 ms after the ramp at
       ss_cold, 1.6 ms at tt
   * - DR-24
     - Sized for voltage, the probe's stack rose 57 to 86 mV from 0 to
       70 C.
     - high
     - Each cell was sized for its slope first: the diode width (W=3.2)
       sets the slope near zero at about 0.36 V a cell, four cells make
       the voltage, and the diode length (4.4 um) trims it to 1.44 V.
     - reference_temp bench, reference_temperature row at every corner
     - met, largest change from 27 C 4.49 mV worst (ff_hot); 8.38 mV at
       the fs crossing, listed in ``signoff/pending``
   * - DR-25
     - The probe's stack had a sigma of 22 to 25 mV over 30 samples.
     - high
     - Two natives a cell and diode copies that follow the cell's current,
       so every device of the stack draws its own mismatch.
     - reference_window rows, every one of 30 samples at each corner;
       sigma from ``make reference-char``
     - met, every sample inside its window at each corner;
       sigma 4.92 mV at tt (4.68 and 5.52 mV for the two rival stacks)
   * - DR-26
     - The native's current is highest at sf, which CI does not run, and no
       kit rule covers a native device in deep n-well.
     - medium
     - The characterisation reports sf and fs beside CI's corners, and the
       crossings run the reference's rows there. The kit's rules were read
       for the native in an isolated p-well (design notes, "Reference
       topology").
     - ``make reference-char``; reference benches at the crossings
     - sf 1.4948 V and 12.7 nW at 70 C; fs 1.4121 V and
       8.38 mV largest change from 27 C (listed); no rule of Magic's or KLayout's
       decks names a native in deep n-well
   * - DR-29
     - A coarse trim puts an off switch on a cell node or in series with a
       cell device.
     - high
     - Every mismatch sample of every corner lies inside its window, so the
       reference has no coarse trim and no switch.
     - reference_window rows
     - no switch to check
   * - DR-30
     - With a few picoamperes a native and about 350 fF a node, the
       reference would take about 120 ms to come within 1 mV after a 1 ms
       ramp.
     - high
     - Two natives a cell carry about 45 pA each at tt and 27 C, and the
       slowest case, ss at 0 C and 1.62 V with the OTA's input on vref,
       comes within 1 mV 10.25 ms after the ramp.
     - reference_settle bench at every corner; characterisation ramp at ss
       and 0 C for each candidate
     - met, 10.25 ms against 50 ms
   * - DR-20
     - Three decks build their own vref, so on the reference the model would
       be fitted at 1.45 V while the transistors run at the reference, and
       the transistor step would walk through many serial runs;
       ref_supply_step would run with no reference at all.
     - high
     - On ``badgiro_ref`` the trim bench first runs ``benches/reference.sp``
       at its corner and holds its fit decks' ``vg`` at that output; the
       oscillator, start-up and step decks place the top level's own
       reference (``benches/fixture_ref.sp``, ``benches/step_ref.sp``).
     - trim bench (``tclsh benches/trim.tcl on_chip``) at every corner;
       ref_supply_step row
     - met, two transistor runs at each corner (codes 33, 32 and 33 for
       tt, ss and ff, 0.69% worst); ref_supply_step 16.1 ms worst
       (ss_cold)
   * - DR-22
     - Once the ring is drawn and listed as one leaf, the leak bench's four
       ring_stage instances have no subcircuit.
     - high
     - ring_stage stays the listed leaf that the drawing must follow; the
       ring stays a level of nine stages included by the decks.
     - leak bench, leakage_ratio row (``signoff/badgiro.toml``)
     - no drawn ring exists yet; leakage_ratio met, 46.3 worst (ff_hot)
       on the stage's schematic
   * - DR-23
     - A slip planted only in ``xschem/ring.sch`` would not reach a drawn
       and listed ring.
     - high
     - A slip inside a drawn leaf is made in its layout script as well,
       and a slip between blocks stays in the level that wires them.
     - every ``[[fault]]`` once the blocks are drawn
     - no drawn ring exists yet; starve_gate_vdd caught on the schematic
       (startup)
   * - DR-27
     - function_corners binds the reference harder than the trim window:
       code 32 at ss_cold reaches 20 Hz at 1.460 V.
     - high
     - The nominal is held at most 1.452 V at ss and at least 1.436 V at
       ff (reference_nominal rows); the reference comes out lower at ss
       and higher at ff than at tt, so no deck has to pick a tap.
     - reference_nominal rows; ref_function_corners at every corner
     - met, 1.4126 V at ss and 1.4768 V at ff; ref_function_corners 9.78
       to 12.37 Hz
   * - DR-28
     - A coarse tap chosen for code 32 nearest 10 Hz can leave 10 Hz out of
       the code's reach.
     - high
     - The reference has no coarse trim, so there is no tap to choose; the
       trim search is the one of ``badgiro``.
     - ref_trim_accuracy at every corner
     - met, 0.69% worst (ff_hot)
   * - DR-31 (reference)
     - On the reference, ``vg`` settles away from its value before a step
       by the reference's line error, and the band must follow it.
     - medium
     - The step bench's band is centred on ``vg``'s settled value in each
       window, as for ``badgiro``, with the reference on the stepped
       supply.
     - step bench on ``badgiro_ref``, ref_supply_step row at every corner
     - met, 16.1 ms worst (ss_cold), against 6.4 ms on the bench reference

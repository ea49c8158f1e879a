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
schematics), as ``.ci/run`` ran them on a clean clone on 2026-12-25: both
ended SIGNOFF PASS.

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
       15.4% worst (ff_hot)
   * - DR-3
     - VG cannot be the dominant pole of the clamp.
     - high
     - The pass gate is the dominant node, VG has no added capacitor.
     - loop bench, clamp_stability row
     - met, 52.07 deg worst (ff_hot)
   * - DR-4
     - At 1.62 V a standard-threshold pass device pushes its gate below the
       OTA tail node.
     - high
     - Pass device and copy in pfet_01v8_lvt, long narrow input pair.
     - loop bench prints ``headroom_mv``, supply and function_corners rows
     - headroom 129.5 mV worst (ff_hot); supply rows met
   * - DR-5
     - A starved stage trips near device turn-on, so a 1 pF load gives
       6.5 Hz at code 32.
     - medium
     - Load sized from T = 9 C (2 VDD - Vtrip,n - Vtrip,p) / I with measured
       trips and current.
     - function_typical row, supply bench
     - met, 11.19 Hz at tt
   * - DR-6
     - An unstarved inverter behind the starved Schmitt trigger conducts for
       microseconds on every edge.
     - medium
     - Middle inverter limited to about 10 nA from ``nb``.
     - osc bench prints ``edge_us`` and ``load_na``, power row
     - middle inverter limited by copies of ``nb`` and ``pb``; power met,
       1.127 nW
   * - DR-7
     - At its operating point the ring can sit balanced and take seconds to
       start.
     - high
     - Startup holds the ring nodes in a fixed pattern until VG is up; runs
       start from the supply ramp and measure after the second period.
     - startup row at codes 0 and 63, mismatch row
     - met, 125.1 ms worst (ff_hot); 30 of 30 samples oscillate
   * - DR-8
     - The first planted faults did not fail any row.
     - medium
     - Faults are a PMOS starve gate tied to vdd and the trim5 group wired to
       the trim4 pin. The model bench reads the array through the top level's
       GIDL source, so the trim5 slip also reaches the model.
     - the three ``[[fault]]`` entries of ``signoff/badgiro.toml`` (the trim5
       slip once against function_typical and once against
       model_agreement) and the layout fault of DR-13
     - all four faults caught; with the trim5 slip the model's code-32
       figure moved from 11.25 to 9.36 Hz at tt (18.08 to 15.01 Hz at
       ss_cold, 8.22 to 6.87 Hz at ff_hot) and model_agreement failed at
       65.6 to 69.2%
   * - DR-9
     - OTA offset moves the array current about 1% per mV.
     - medium
     - At least 65 um2 per input and load device.
     - mismatch row, 30 samples at tt
     - met, sigma/mean 0.045
   * - DR-10
     - Process moves the unit current, so code 32 cannot sit exactly on
       10 Hz at tt.
     - high
     - Code 32 aims at about 11 Hz at tt. Simulation shows the kit's GIDL
       rises at ss and falls at ff, the reverse of the hand estimate, and the
       kit draws no mismatch on it (its toxe mismatch term is commented out).
     - trim bench at every process corner, trim_accuracy row
     - met, codes 25 (tt), 11 (ss) and 47 (ff), error 0.98% worst (ss_cold)
   * - DR-11
     - The OTA slews the gate capacitor slowly, so a start-up that slams the
       gate to ground takes hundreds of milliseconds to recover.
     - medium
     - Startup pulls the gate through a weak device.
     - startup row
     - met, 125.1 ms worst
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
     - met, 6.9 ms worst
   * - R-3
     - A restart after a brief supply dip can leave three edges in the ring.
     - high
     - While VG is low, startup forces all nine ring nodes into one
       alternating pattern.
     - dip bench, restart_low and restart_high rows
     - met, ratios 0.9999 to 1.022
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
       ``edge_us`` 0.057 (tt), 0.012 (ss_cold), 0.19 (ff_hot); the
       reference run agreed on power within 0.13%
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
       trim_tempco met, 15.4% worst (ff_hot)
   * - DR-15
     - A model 4.5% low inside model_agreement picks a code at ff whose
       neighbours all miss 3%.
     - medium
     - The transistors step on from the model's code until the error
       changes sign and take the nearer code of the pair.
     - trim search cases at 1.045 and 0.955 times the model sweep
       (``tests/all.tcl``); trim bench at every corner
     - held: both cases return the true nearest code (43 and 50, where the
       model alone picks 46). The model picked codes 25, 10 and 47 and the
       transistors chose 25, 11 and 47 (tt, ss, ff) in two runs each;
       trim_accuracy met, 0.98% worst (ss); model_agreement met, 0.85%
       worst (tt)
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
     - met, 52.07 deg at code 63 and 54.59 deg at code 0 (ff_hot,
       extracted array and mirror); headroom 129.5 mV
   * - DR-17
     - At ss_cold ``out`` gave one high pulse before the ring moved, and
       the startup bench read its end as the first edge.
     - medium
     - A pfet_01v8 W=0.5 L=3 (MHC) holds the buffer's middle node high, so
       ``out`` low, while ``kick_b`` is low; the startup bench takes the
       first output edge after a ring tap edge.
     - startup bench at every corner, startup row
     - ``out`` stays low until the ring runs; startup met, 125.1 ms worst
       (ff_hot), 97.7 ms at tt (code 0 first edge at 98.7 ms, code 63 at
       34.6 ms)
   * - DR-18
     - ngspice in batch mode ran each deck's ``.tran`` again after its
       ``.control`` block, so every osc and startup run simulated twice.
     - medium
     - Every control block ends with ``quit``.
     - one "Initial Transient Solution" pass in each log; CI wall time
     - one pass in each osc log (two in each startup log, one for each
       code); ``.ci/run`` on a clean clone 27 min before, 15.4 min after,
       20.8 min once the model bench and its fault were added, and 19.5 min
       with one job runner for every bench

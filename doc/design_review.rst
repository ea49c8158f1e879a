Design review
=============

The plan was reviewed before design work by reviewers who had only the
requirements and the plan. They worked cases by hand from the kit's model
cards and the ngspice BSIM4 source, and ran no simulation. A second reading of
the plan added cases R-1 to R-3. Each case below names the test or run that
covers it and its result in the last ``signoff run``.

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
     - junction share 9.7% at tt, 12.9% at ff (over target); trim_tempco met, 13.1%
   * - DR-3
     - VG cannot be the dominant pole of the clamp.
     - high
     - The pass gate is the dominant node, VG has no added capacitor.
     - loop bench, clamp_stability row
     - met, 56.8 deg worst (ff_hot)
   * - DR-4
     - At 1.62 V a standard-threshold pass device pushes its gate below the
       OTA tail node.
     - high
     - Pass device and copy in pfet_01v8_lvt, long narrow input pair.
     - loop bench prints ``headroom_mv``, supply and function_corners rows
     - headroom 128 mV worst (ff_hot); supply rows met
   * - DR-5
     - A starved stage trips near device turn-on, so a 1 pF load gives
       6.5 Hz at code 32.
     - medium
     - Load sized from T = 9 C (2 VDD - Vtrip,n - Vtrip,p) / I with measured
       trips and current.
     - function_typical row, supply bench
     - met, 11.21 Hz at tt; trips 0.31 V and vdd - 0.61 V
   * - DR-6
     - An unstarved inverter behind the starved Schmitt trigger conducts for
       microseconds on every edge.
     - medium
     - Middle inverter limited to about 10 nA from ``nb``.
     - osc bench prints ``edge_us`` and ``load_na``, power row
     - middle inverter limited to 5 to 7 nA; power met, 1.13 nW
   * - DR-7
     - At its operating point the ring can sit balanced and take seconds to
       start.
     - high
     - Startup holds the ring nodes in a fixed pattern until VG is up; runs
       start from the supply ramp and measure after the second period.
     - startup row at codes 0 and 63, mismatch row
     - met, 131 ms worst; 30 of 30 samples oscillate
   * - DR-8
     - The first planted faults did not fail any row.
     - medium
     - Faults are a PMOS starve gate tied to vdd and the trim5 group wired to
       the trim4 pin.
     - the two ``[[fault]]`` entries
     - both faults caught in the last run
   * - DR-9
     - OTA offset moves the array current about 1% per mV.
     - medium
     - At least 65 um2 per input and load device.
     - mismatch row, 30 samples at tt
     - met, sigma/mean 0.044
   * - DR-10
     - Process moves the unit current, so code 32 cannot sit exactly on
       10 Hz at tt.
     - high
     - Code 32 aims at about 11 Hz at tt. Simulation shows the kit's GIDL
       rises at ss and falls at ff, the reverse of the hand estimate, and the
       kit draws no mismatch on it (its toxe mismatch term is commented out).
     - trim bench at every process corner, trim_accuracy row
     - met, codes 25 (tt), 10 (ss) and 47 (ff), error 0.46% worst
   * - DR-11
     - The OTA slews the gate capacitor slowly, so a start-up that slams the
       gate to ground takes hundreds of milliseconds to recover.
     - medium
     - Startup pulls the gate through a weak device.
     - startup row
     - met, 131 ms worst
   * - R-1
     - The array's n-well to substrate leakage flows from VG through the
       pass device and is absent from every netlist.
     - medium
     - The kit's n-well diode, with the array's well area and perimeter, is
       in the gidl_source schematic.
     - trim_tempco row
     - diode in; 0.57 pA at 70 C, 1.2% of code 0 at tt
   * - R-2
     - A fast supply step strands a gate capacitor returned to vss and stops
       the timer for seconds.
     - high
     - The gate capacitor returns to vdd.
     - step bench, supply_step row
     - met, 6.3 ms worst
   * - R-3
     - A restart after a brief supply dip can leave three edges in the ring.
     - high
     - While VG is low, startup forces all nine ring nodes into one
       alternating pattern.
     - dip bench, restart_low and restart_high rows
     - met, ratios 1.000 to 1.003

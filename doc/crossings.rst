Crossings
=========

CI signs off at three corners: tt (27 C, 1.8 V), ss_cold (ss, 0 C, 1.62 V)
and ff_hot (ff, 70 C, 1.98 V). The crossings below run each block's shortest
bench once where the specification's ranges cross in other ways. They are
not part of CI.

Run
---

``make crossings CROSSING_JOBS=3`` on 2026-12-25, from the tree that holds
this file after the pb cascode of the mirror and the buffer's start-up hold.
The power-up bench was run again at every crossing once it counted against
the tap leaving its rail (design notes, "Output edge before the ring at
power-up"), and its figures below are from that second run. It runs every bench
with ``signoff sim ... --corner CORNER --samples 0 -j 1``: the whole-circuit
benches from ``benches/crossings.toml`` (which includes
``signoff/badgiro.toml``) and the two block benches from
``benches/crossings_core.toml`` (which includes ``signoff/badgiro_core.toml``).
Logs are in ``build/crossings/BENCH-CORNER.log``.

Every run simulates the drawn array and mirror from their extracted netlists
and the other blocks from their schematics. signoff labels such a figure
"on the schematic", because the other blocks are not drawn.

.. list-table:: Corners
   :header-rows: 1
   :widths: 16 12 10 10 14 38

   * - Corner
     - Process
     - Temp
     - Supply
     - Resistors, capacitors
     - Crossing
   * - ss_cold
     - ss
     - 0 C
     - 1.62 V
     - typical
     - slow and cold (also a CI corner; the block benches run here too)
   * - ff_hot_low
     - ff
     - 70 C
     - 1.62 V
     - low
     - fast and hot at low supply
   * - sf
     - sf
     - 27 C
     - 1.8 V
     - typical
     - slow NMOS, fast PMOS
   * - fs
     - fs
     - 27 C
     - 1.8 V
     - typical
     - fast NMOS, slow PMOS
   * - ff_cap_high
     - ff
     - 70 C
     - 1.98 V
     - high
     - MIM capacitors at their high value with fast transistors
   * - ss_cap_low
     - ss
     - 0 C
     - 1.62 V
     - low
     - MIM capacitors at their low value with slow transistors

The MIM capacitors are the clamp's gate capacitor (``clamp_ota``) and the
startup capacitor (``startup``). The ring's loads are MOS capacitors, whose
value follows the transistor corner, so the capacitor corner reaches the
clamp loop, the supply step and start-up, and hardly the frequency
(7.6696 Hz at ff_hot, 7.6699 Hz at ff_cap_high).

Table
-----

The function_typical row holds at typical process only; ``signoff sim``
judges it at every corner it is given, so its misses at ss and at ff with
1.98 V are not failures and are left out below.

.. list-table:: Figures at the crossings
   :header-rows: 1
   :widths: 14 14 18 40 14

   * - Run
     - Block
     - Condition
     - Figures
     - Verdict
   * - osc
     - whole circuit, code 32
     - ss_cold
     - 17.63 Hz, duty 50.6%, swing 100.0%, 1.287 nW, edge 0.031 us
     - function_corners, output_swing, output_duty, power, output_edge met
   * - osc
     - whole circuit, code 32
     - ff_hot_low
     - 10.25 Hz, duty 50.4%, swing 100.1%, 0.890 nW, edge 0.017 us
     - met
   * - osc
     - whole circuit, code 32
     - sf
     - 10.65 Hz, duty 50.7%, swing 100.0%, 1.097 nW, edge 0.017 us
     - met
   * - osc
     - whole circuit, code 32
     - fs
     - 10.72 Hz, duty 50.0%, swing 100.3%, 1.097 nW, edge 0.013 us
     - met
   * - osc
     - whole circuit, code 32
     - ff_cap_high
     - 7.670 Hz, duty 50.2%, swing 100.0%, 1.120 nW, edge 0.024 us
     - met
   * - osc
     - whole circuit, code 32
     - ss_cap_low
     - 17.63 Hz, duty 50.6%, swing 102.3%, 1.287 nW, edge 0.007 us
     - met
   * - edges
     - whole circuit, code 32
     - each of the six
     - 16 output crossings over eight ring periods, 0 false edges, at each
     - output_edges met at each
   * - powerup
     - whole circuit, code 32, 10 us, 1 ms and 100 ms ramps
     - each of the six
     - no output edge before the ring's first tap edge, with vref ramping
       with the supply, at each; the tap's first edge after the 100 ms
       ramp ends at 110.4 / 97.2 / 149.1 / 142.4 / 100.5 / 112.9 ms
       (ss_cold / ff_hot_low / sf / fs / ff_cap_high / ss_cap_low); edges
       after it while vdd is below 1.62 V are not counted (datasheet,
       Power-up)
     - powerup_edges met at each
   * - loop
     - clamp with the extracted array and mirror
     - ss_cold / ff_hot_low / sf / fs / ff_cap_high / ss_cap_low
     - phase margin 58.56 / 54.40 / 58.41 / 58.73 / 59.02 / 53.40 deg;
       OTA headroom at 1.62 V 143.9 / 129.9 / 91.9 / 173.3 / 129.9 /
       143.9 mV
     - clamp_stability met at each; lowest margin with the low MIM
       capacitor, lowest headroom at sf
   * - startup
     - whole circuit, codes 0 and 63
     - ss_cold / ff_hot_low / sf / fs / ff_cap_high / ss_cap_low
     - 16.4 / 103.5 / 107.0 / 101.7 / 133.0 / 18.0 ms
     - startup met at each
   * - leak
     - ring stage at code 0, 70 C
     - ss_cold / ff_hot_low / sf / fs / ff_cap_high / ss_cap_low
     - starve over leakage 90.1 / 46.6 / 32.3 / 115.7 / 46.3 / 90.1
     - leakage_ratio met at each; lowest at sf, where the NMOS off
       leakage is largest against a slow starve device
   * - step
     - clamp with the extracted array and mirror
     - ss_cold / ff_hot_low / sf / fs / ff_cap_high / ss_cap_low
     - vg back within 3 mV after 4.23 / 6.33 / 4.87 / 4.77 / 6.84 / 3.80 ms
     - supply_step met at each
   * - array_current
     - extracted array at codes 0, 32 and 63
     - ss_cold / ff_hot_low / sf / fs / ff_cap_high / ss_cap_low
     - worst error per unit against the schematic 0.014 / 1.839 / 0.036 /
       0.031 / 1.839 / 0.014%
     - array_current met at each
   * - mirror_ratio
     - extracted mirror, nb and pb copies
     - ss_cold / ff_hot_low / sf / fs / ff_cap_high / ss_cap_low
     - worst copy error 0.637 / 0.990 / 0.192 / 0.173 / 0.290 / 0.637%
     - mirror_ratio met at each, with little margin at ff_hot_low

The closest case
----------------

At ff, 70 C and 1.62 V the mirror's copies are 0.990% above the pass
current at the largest of the four bench currents (177 pA), against the
project's own 1% limit of the ``mirror_ratio`` row. The pass stack's drain
sits at ``vg``, so its drain-source voltage is vdd - vref, 0.17 V at 1.62 V,
and the pass stack is close to the edge of saturation there. Before the pb
cascode the copy stack's drain sat at ``nb`` and the error was 1.003%; it now
sits at the MNBC diode, 0.34 to 0.78 V, which brings it under the limit. The
whole circuit holds every row at that crossing (10.25 Hz at code 32).

Reference
---------

The reference's three benches ran at the same six crossings on 2026-12-25,
each by the command that ``make crossings`` now gives them,
``signoff sim benches/crossings_ref.toml BENCH --corner CORNER --samples 0
-j 1`` (``benches/crossings_ref.toml`` includes ``signoff/badgiro_ref.toml``),
three at a time, with logs in ``build/crossings_ref/``. The other blocks'
crossings were not run again, because nothing they simulate has changed.
They ran on the reference's schematic with the clamp OTA's input device on
``vref``.
The window and nominal rows hold at one process corner each, and the power
row at tt only, so their misses at other corners are left out below.

.. list-table:: Reference at the crossings
   :header-rows: 1
   :widths: 18 16 16 16 16 18

   * - Corner
     - vref
     - Largest change from 27 C over 0 to 70 C
     - 1.62 to 1.98 V
     - Power
     - Within 1 mV after a 1 ms ramp
   * - ss_cold
     - 1.4156 V
     - 4.41 mV
     - 1.19 mV
     - 0.062 nW
     - 10.25 ms
   * - ff_hot_low
     - 1.4770 V
     - 4.34 mV
     - 1.87 mV
     - 6.96 nW
     - 0.13 ms
   * - sf
     - 1.4948 V
     - 4.64 mV
     - 1.88 mV
     - 2.31 nW
     - 0.52 ms
   * - fs
     - 1.4121 V
     - 8.38 mV, missed
     - 1.20 mV
     - 0.179 nW
     - 3.53 ms
   * - ff_cap_high
     - 1.4788 V
     - 4.49 mV
     - 1.87 mV
     - 8.56 nW
     - 0.16 ms
   * - ss_cap_low
     - 1.4156 V
     - 4.41 mV
     - 1.19 mV
     - 0.062 nW
     - 10.25 ms

Every run settled within 0.005 mV of its DC value from 50 ms after the ramp.
At fs the reference falls by 8.2 mV from 27 to 70 C and rises by 7.8 mV from
27 to 0 C, against the 5 mV of reference_temperature. It is listed in
``signoff/pending`` as ``reference_temperature_fs`` (design notes,
"Reference slope at fs").

Whole circuit on the reference
------------------------------

The oscillator bench of ``badgiro_ref`` (``benches/osc_ref.sp``, code 32)
ran at the same six crossings on 2026-12-25 with ``signoff sim
benches/crossings_ref.toml osc --corner CORNER --samples 0 -j 1``, three at
a time, logs in ``build/crossings_ref_osc-CORNER.log``. Its only misses are
of ref_function_typical, a row of the typical corner alone.

.. list-table:: badgiro_ref at the crossings, code 32
   :header-rows: 1
   :widths: 18 16 14 14 16 22

   * - Corner
     - f
     - Duty
     - Swing
     - Power
     - Verdict
   * - ss_cold
     - 12.37 Hz
     - 50.6%
     - 101.7%
     - 0.978 nW
     - met
   * - ff_hot_low
     - 12.99 Hz
     - 50.4%
     - 100.2%
     - 8.07 nW
     - met
   * - sf
     - 16.44 Hz
     - 50.7%
     - 100.7%
     - 3.98 nW
     - met
   * - fs
     - 7.32 Hz
     - 50.0%
     - 100.1%
     - 0.939 nW
     - met, nearest the 6.7 Hz of ref_function_corners
   * - ff_cap_high
     - 9.78 Hz
     - 50.2%
     - 100.0%
     - 9.97 nW
     - met
   * - ss_cap_low
     - 12.37 Hz
     - 50.6%
     - 101.7%
     - 0.978 nW
     - met

At sf and fs the reference does not track the ring as it does at ss and ff:
it is highest at sf (1.495 V), where the ring is already at 10.65 Hz on
1.45 V, and lowest at fs (1.412 V). By the array's unit count (32 to 95
units against 64 at code 32), codes 0 and 63 give about 0.5 and 1.5 times
f(32), so 10 Hz stays within reach at both; the trim bench was not run
there.

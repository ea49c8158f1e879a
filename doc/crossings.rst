Crossings
=========

CI signs off at three corners: tt (27 C, 1.8 V), ss_cold (ss, 0 C, 1.62 V)
and ff_hot (ff, 70 C, 1.98 V). The crossings below run each block's shortest
bench once where the specification's ranges cross in other ways. They are
not part of CI.

Run
---

``make crossings CROSSING_JOBS=2`` on 2026-12-25, from the tree that holds
this file, took 831 s of wall time beside other runs. It runs every bench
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
(8.2103 Hz at ff_hot, 8.2130 Hz at ff_cap_high).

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
     - 18.11 Hz, duty 50.8%, swing 100.1%, 1.306 nW, edge 0.012 us
     - function_corners, output_swing, output_duty, power met
   * - osc
     - whole circuit, code 32
     - ff_hot_low
     - 10.74 Hz, duty 50.7%, swing 100.0%, 0.916 nW, edge 0.031 us
     - met
   * - osc
     - whole circuit, code 32
     - sf
     - 11.16 Hz, duty 51.0%, swing 100.0%, 1.127 nW, edge 0.074 us
     - met
   * - osc
     - whole circuit, code 32
     - fs
     - 11.19 Hz, duty 50.4%, swing 100.0%, 1.120 nW, edge 0.073 us
     - met
   * - osc
     - whole circuit, code 32
     - ff_cap_high
     - 8.213 Hz, duty 50.7%, swing 100.0%, 1.223 nW, edge 0.197 us
     - met
   * - osc
     - whole circuit, code 32
     - ss_cap_low
     - 18.12 Hz, duty 50.8%, swing 100.1%, 1.306 nW, edge 0.035 us
     - met
   * - edges
     - whole circuit, code 32
     - each of the six
     - 16 output crossings over eight ring periods, 0 false edges, at each
     - output_edges met at each
   * - loop
     - clamp with the extracted array and mirror
     - ss_cold / ff_hot_low / sf / fs / ff_cap_high / ss_cap_low
     - phase margin 57.30 / 52.60 / 56.93 / 57.18 / 57.52 / 51.78 deg;
       OTA headroom at 1.62 V 144.0 / 129.5 / 92.0 / 173.8 / 129.5 /
       144.0 mV
     - clamp_stability met at each; lowest margin with the low MIM
       capacitor, lowest headroom at sf
   * - startup
     - whole circuit, codes 0 and 63
     - ss_cold / ff_hot_low / sf / fs / ff_cap_high / ss_cap_low
     - 13.9 / 97.6 / 98.9 / 97.2 / 122.0 / 15.5 ms
     - startup met at each
   * - leak
     - ring stage at code 0, 70 C
     - ss_cold / ff_hot_low / sf / fs / ff_cap_high / ss_cap_low
     - starve over leakage 155.8 / 74.1 / 51.4 / 204.3 / 73.4 / 155.8
     - leakage_ratio met at each; lowest at sf, where the NMOS off
       leakage is largest against a slow starve device
   * - step
     - clamp with the extracted array and mirror
     - ss_cold / ff_hot_low / sf / fs / ff_cap_high / ss_cap_low
     - vg back within 3 mV after 4.03 / 6.40 / 4.87 / 4.54 / 7.42 / 3.70 ms
     - supply_step met at each
   * - array_current
     - extracted array at codes 0, 32 and 63
     - ss_cold / ff_hot_low / sf / fs / ff_cap_high / ss_cap_low
     - worst error per unit against the schematic 0.014 / 1.839 / 0.036 /
       0.031 / 1.839 / 0.014%
     - array_current met at each
   * - mirror_ratio
     - extracted mirror
     - ss_cold / sf / fs / ff_cap_high / ss_cap_low
     - worst copy error 0.644 / 0.186 / 0.179 / 0.235 / 0.644%
     - mirror_ratio met
   * - mirror_ratio
     - extracted mirror
     - ff_hot_low
     - copy ratio 1.0079 to 1.0100, worst error 1.003%
     - missed (limit 1%); listed in ``signoff/pending`` as
       ``crossings_mirror_ratio_ff_hot_low``

The one miss
------------

At ff, 70 C and 1.62 V the mirror's copy current is 1.003% above the pass
current at the largest of the four bench currents (177 pA), against the
project's own 1% limit of the ``mirror_ratio`` row; the specification has no
row on the mirror alone. The pass stack's drain sits at ``vg``, so its
drain-source voltage is vdd - vref, 0.17 V at 1.62 V, while the copy stack's
drain sits at ``nb``, 0.15 to 0.21 V over the four currents (the bench's deck
at this corner with ``v(nb)`` printed), so the copy has about 1.4 V. The
pass stack is then close to the edge of saturation, and the fast
low-threshold devices at 70 C turn the difference into the 1% error; at
1.98 V (ff_hot) the same mirror copies within 0.235%. The whole circuit
holds every row there (10.74 Hz at code 32), and the supply_low and
supply_high rows already judge the frequency's supply dependence, which this
error is part of. A mend (a cascode on the copy that copies the pass stack's drain voltage)
would change the drawn mirror and was not made; the case stays in
``signoff/pending`` with its figure.

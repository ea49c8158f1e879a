GIDL unit and array
===================

The unit is four pfet_01v8 fingers, W=0.42 um and L=0.2 um, with gate and
n-well on the clamped node ``vg`` and source and drain on ``sd``. With ``vg`` at
1.45 V and ``sd`` at ground, band-to-band tunnelling at the gate-drain overlap
of each diffusion draws 1.39 pA per unit at tt and 27 C. ``gidl_source`` holds
32 fixed units with ``sd`` on ``vss`` and six trim groups of 1, 2, 4, 8, 16 and
32 units, each switched to ``vss`` by its trim pin, so the array carries 32 to
95 units.

.. list-table:: Ports
   :header-rows: 1
   :widths: 16 12 72

   * - Block
     - Port
     - Function
   * - gidl_unit
     - vg
     - gate and n-well, the clamped node
   * - gidl_unit
     - sd
     - source and drain, grounded directly or through a trim switch
   * - gidl_source
     - vg
     - gates and n-well of every unit and dummy
   * - gidl_source
     - trim0..trim5
     - static trim bits, high switches a group in, trim5 the 32-unit group
   * - gidl_source
     - vss
     - ground of the fixed units and the switches, anode of the n-well diode

Every figure below comes from ngspice simulation of the schematics by
``benches/unit/unit.tcl``, run as ``make unit`` from the repository root
(about 80 s on two cores), except the figures of the drawn array, which name
their run. The script netlists both schematics with xschem, writes its
decks, logs and results under ``build/unit/`` and prints each figure as
``name = value``. The candidate table is ``build/unit/candidates.txt``, the
full sweeps over VG, geometry and temperature are ``build/unit/sweeps.txt``,
and the chosen unit and the array are in ``build/unit/results.txt``. Every
deck uses ``gmin=1e-15`` and ``abstol=1e-16``.

Choosing the unit
-----------------

We simulated single fingers of pfet_01v8, pfet_01v8_hvt and pfet_01v8_lvt with
gate and n-well on VG and source and drain at ground, and the specified
nfet_01v8 unit with gate and body at ground and source and drain on VG. Widths
ran from 0.42 to 8 um and lengths from 0.15 to 1.5 um across the model bins,
VG from 1.2 to 1.8 V, at 0, 27 and 70 C. Every finger has both diffusions
shared at 0.28 um (ad=as=0.14 W, pd=ps=W+0.28). GIDL is read as igidl plus
igisl of the BSIM4 instance, junction leakage as ibd plus ibs with the gmin
that ngspice adds across each junction taken out.

.. list-table:: Candidates at VG = 1.45 V, tt, one finger (make unit, schematic)
   :header-rows: 1
   :widths: 22 10 10 18 20 20

   * - Device
     - W (um)
     - L (um)
     - GIDL, 27 C (fA)
     - Junction, 70 C (fA)
     - Junction share, 70 C
   * - pfet_01v8
     - 0.42
     - 0.18 to 0.25
     - 343
     - 36.9
     - 9.7%
   * - pfet_01v8
     - 0.42
     - 0.15
     - 139
     - 36.9
     - 20.9%
   * - pfet_01v8
     - 0.42
     - 0.3
     - 249
     - 36.9
     - 12.9%
   * - pfet_01v8
     - 0.5
     - 0.2
     - 222
     - 36.9
     - 14.2%
   * - pfet_01v8
     - 1
     - 0.15
     - 163
     - 37.1
     - 18.6%
   * - pfet_01v8
     - 1
     - 0.2
     - 7.0
     - 37.1
     - 84%
   * - pfet_01v8
     - 8
     - 0.18
     - 160
     - 40.6
     - 20.2%
   * - pfet_01v8_hvt
     - 0.42
     - 0.15
     - 272
     - 40.0
     - 12.8%
   * - pfet_01v8_hvt
     - 0.42
     - 0.2
     - 218
     - 40.0
     - 15.5%
   * - pfet_01v8_lvt
     - 0.42 to 8
     - 0.35 to 1.5
     - 0
     - 6.8 to 10.5
     - 100%
   * - nfet_01v8
     - 0.42
     - 0.15 to 1.5
     - 0
     - 50.2
     - 100%

We chose pfet_01v8 W=0.42 L=0.2 for these reasons:

- The W 0.42 to 0.55 um, L 0.18 to 0.25 um bin gives the most GIDL per finger
  of every candidate, and the lowest junction share at 70 C (9.7%).
- GIDL is flat from L=0.18 to 0.25 um because the bin has no length term, so
  L=0.2 sits 20 nm and 50 nm from the bin edges. The neighbouring bins give
  139 fA (L=0.15) and 249 fA (L=0.3), and at W=1 um the current falls from
  163 fA to 1.3 fA between L=0.15 and L=0.25.
- With shared diffusions the junction is almost all sidewall and the kit puts
  no junction current on the gate edge, so it is about 37 fA per finger at
  70 C whatever the width. GIDL per finger does depend on the bin, and
  wider fingers only lose.
- pfet_01v8_hvt comes second at L=0.15, which is both the minimum length and
  the edge of its bin. pfet_01v8_lvt has no GIDL parameters at all.

The specified nfet_01v8 unit shows only junction leakage, because the kit sets
agidl to zero in every nfet_01v8 bin. Its current is 0.46 fA per finger at
27 C and rises 110 times to 50 fA at 70 C, so it can set no bias current. The
isolated p-well over deep n-well of the specified unit would change only these
junction terms, so the kit's nfet_01v8 with its body at ground shows the same
result. This is why the unit is the PMOS dual.

The chosen unit
---------------

.. list-table:: gidl_unit at VG = 1.45 V (make unit, schematic)
   :header-rows: 1
   :widths: 14 10 18 18 20 20

   * - Corner
     - Temp
     - Unit current
     - GIDL
     - Junction share
     - Change at gmin/10
   * - tt
     - 0 C
     - 1.385 pA
     - 1.373 pA
     - 0.0%
     - 0.75%
   * - tt
     - 27 C
     - 1.386 pA
     - 1.373 pA
     - 0.1%
     - 0.75%
   * - tt
     - 70 C
     - 1.532 pA
     - 1.373 pA
     - 9.7%
     - 0.68%
   * - ss
     - 0 C
     - 1.859 pA
     - 1.847 pA
     - 0.0%
     - 0.56%
   * - ss
     - 27 C
     - 1.860 pA
     - 1.847 pA
     - 0.1%
     - 0.56%
   * - ss
     - 70 C
     - 2.006 pA
     - 1.847 pA
     - 7.4%
     - 0.52%
   * - ff
     - 0 C
     - 1.005 pA
     - 0.993 pA
     - 0.0%
     - 1.04%
   * - ff
     - 27 C
     - 1.006 pA
     - 0.993 pA
     - 0.1%
     - 1.04%
   * - ff
     - 70 C
     - 1.152 pA
     - 0.993 pA
     - 12.9%
     - 0.91%

.. figure:: unit_current.png

   Current of one gidl_unit against VG at tt (make unit, schematic). The 0 C
   and 27 C curves lie on each other.

Notes on these figures:

- GIDL has no temperature term in BSIM4 4.5, so the unit is flat from 0 to
  27 C and rises 10.6% at 70 C at tt, all of it from the p+ to n-well
  junctions, which grow 118 times from 27 to 70 C.
- The unit current is 1.34 times typical at ss and 0.73 times at ff (27 C).
  In this bin the oxide thickness is fixed and the corners move the active
  width instead (22.5 nm per edge), which the strong width term of the bin's
  agidl turns into this spread. The GIDL ratio is the same at every
  temperature, while the junction share is not. At ff and 70 C the junction
  share is 12.9%, over the 10% target, because the GIDL is lower there.
- Under tt_mm mismatch, with the deck's seed fixed at 1, the threshold of the
  fingers spreads by 22.7 mV sigma while their GIDL does not move at all
  (32 fingers, ``mismatch_gidl_sigma`` is 0.000%). The kit draws no mismatch on GIDL, so unit mismatch in
  simulation comes only from the rest of the circuit.
- Cutting gmin tenfold changes the unit current by less than 1% at each
  product corner (tt 27 C, ss 0 C, ff 70 C). At ff and 0 or 27 C, which is
  no product corner, the change is 1.04%. The remaining gmin of 1e-15 adds
  about 0.8% to every simulated unit current.

The array
---------

``xschem/gidl_source.sch`` is generated by ``scripts/gidl_source.tcl``, which
prints the schematic on its standard output. Every unit is its own instance of
``gidl_unit``. Each trim group goes to ``vss`` through two nfet_g5v0d10v5 in
series, W=0.42 um and L=8 um, with both gates on the trim pin. The edge
dummies have every terminal on ``vg`` and draw no current. They are two dummy
rows of twelve units, one filler unit and a dummy finger at each end of the
ten rows.

We measured the array with ``vg`` held at 1.45 V by a bench source and the trim
pins driven through 10 kohm from 0 V or the corner supply. The current is read
at ``vss`` and compared with the same number of reference units in the same
deck.

.. list-table:: Array current (make unit, schematic)
   :header-rows: 1
   :widths: 12 10 26 26 26

   * - Corner
     - Temp
     - Code 0 (32 units)
     - Code 32 (64 units)
     - Code 63 (95 units)
   * - tt
     - 27 C
     - 44.36 pA (1.000)
     - 88.70 pA (1.000)
     - 131.64 pA (1.000)
   * - tt
     - 70 C
     - 49.72 pA (1.014)
     - 98.71 pA (1.007)
     - 146.10 pA (1.004)
   * - ss
     - 27 C
     - 59.54 pA (1.000)
     - 119.05 pA (1.000)
     - 176.71 pA (1.000)
   * - ss
     - 70 C
     - 64.90 pA (1.011)
     - 129.06 pA (1.005)
     - 191.16 pA (1.003)
   * - ff
     - 27 C
     - 32.21 pA (1.000)
     - 64.40 pA (1.000)
     - 95.58 pA (1.000)
   * - ff
     - 70 C
     - 37.58 pA (1.019)
     - 74.43 pA (1.009)
     - 110.04 pA (1.005)

The ratio in brackets is the array current over the current of 32, 64 or 95
reference units. The excess at 70 C is the n-well diode and the leakage of
the off switches, and trim removes neither.

The switch is a thick-oxide device because the off group must not draw from
``vg``. When a group is off its ``sd`` floats up toward ``vg`` (1.29 V to 1.45 V),
where the GIDL of its own units balances the leakage of the switch. What the
group then draws from ``vg`` is that leakage:

- 0.1 to 0.2 fA per group at 27 C and 18 to 21 fA per group at 70 C (ss, tt
  and ff), most of it the drain junction of the upper switch device
- two nfet_01v8 L=8 um in series would draw 0.15 to 0.27 pA per group at
  70 C with 1.45 V across them, up to 1.6 pA for six off groups at code 0
- a group that is on drops at most 39 uV across its switch (32 units, ss,
  70 C), worth about 0.04% of its current

Floorplan and n-well diode
--------------------------

The array's n-well sits on ``vg``, 1.45 V above the substrate, so its reverse
leakage flows from ``vg`` to ``vss`` with the units' current, is copied to the
ring, and cannot be trimmed. It is the kit's
sky130_fd_pr__model__parasitic__diode_pd2nw in ``spice/gidl_well.spice``,
which the top level and the loop and step benches place beside the array. Its
area and perimeter (901.53 um2, 135.06 um) are the well that
``layout/gidl_source.tcl`` prints, and the Makefile refuses an extracted array
whose well differs. The diode's junction capacitance is the only copy of the
well capacitance that is simulated.

The drawn array (``doc/gidl_source_layout.png``) has five unit rows between two
dummy rows. Rows -2 and -1 are rows 2 and 1 reversed, so every group has its
centroid at the centre.

.. list-table:: Unit rows of the drawn array, units per segment from left to right
   :header-rows: 1
   :widths: 15 85

   * - Row
     - Segments
   * - 2
     - trim5 16, fixed 4
   * - 1
     - fixed 12, trim4 8
   * - 0
     - trim3 4, trim2 2, trim1 1, trim0 1, trim1 1, trim2 2, trim3 4

- A segment is one pfet_01v8 device with four fingers a unit at 0.49 um pitch,
  which leaves 0.29 um of shared diffusion between gates against the
  schematic's 0.28 um.
- Every segment end is an outer diffusion that the schematic's units do not
  have, so each group keeps to the fewest segments that hold its centroid
  (15 in all). Every row ends in a dummy strip on ``vg``, and the strips even
  out the row lengths.
- The switches sit below the well, each pair in its own p-tap ring.

.. list-table:: n-well diode current at 1.45 V (make unit, spice/gidl_well.spice with the drawn well of 901.5 um2 and 135.1 um, gmin's share taken off)
   :header-rows: 1
   :widths: 20 20 60

   * - Temp
     - Current
     - Share of the schematic array at code 0, tt
   * - 0 C
     - 0.027 fA
     - below 0.01%
   * - 27 C
     - 2.8 fA
     - below 0.01%
   * - 70 C
     - 1106 fA
     - 2.2% (2.9% at ff)

The diode model has no process corner, so the figures hold at tt, ss and ff.

Limits of these figures
-----------------------

- The schematic gives every finger a shared diffusion on both sides. The drawn
  array adds 30 outer diffusions at the segment ends and 0.29 um rather than
  0.28 um between gates. With ``signoff sim signoff/badgiro_core.toml
  array_current``, the extracted array draws 1.84%, 1.36% and 1.73% more
  per unit than the schematic unit at codes 0, 32 and 63 at ff_hot (70 C),
  and 0.03% more at tt (27 C). ``make unit`` also runs the extracted array
  at code 63 and 70 C, and its junction share (the kit's ibd and ibs against
  igidl and igisl, summed over the 380 unit fingers) is 10.9% at tt, 8.3% at
  ss and 14.4% at ff, against 9.7%, 7.4% and 12.9% for the schematic unit.
- Magic gives the whole diffusion of a node whose fingers have source and
  drain tied to one finger and counts every gate edge as sidewall. For the
  fixed group that is 173.6 um of sidewall against 79.9 um drawn, and the
  array drew 31% more per unit than the schematic unit at ff_hot. The array
  therefore signs off on ``build/layout/gidl_source.spice``, which
  ``scripts/finger_junctions.tcl`` writes from Magic's netlist with each
  finger's own drawn junction, and ``tests/junctions.tcl`` checks its sidewall
  on every ``sd`` net.
- In a deck with the whole array on one node, the branch current of the source
  on ``vg`` is wrong by up to 1.2 pA (``vg_branch_error``, 0.9% at code 63,
  tt, 27 C), while the current at ``vss`` agrees with the unit count to
  0.04%. The error is roundoff from the 50 ohm body resistors that every
  finger on ``vg`` adds, and it changes when KLU replaces Sparse 1.3. The
  array current must be read at ``vss``, never from a source on ``vg``, and
  a closed-loop deck may carry an error of the same size in the copied
  current.
- xschem finds ``gidl_unit.sym`` only through the project's
  ``xschem/xschemrc``, which also sets ``top_is_subckt``. Netlisting
  ``gidl_source`` with the kit's own rc writes no ``.subckt`` line and leaves
  every unit missing.

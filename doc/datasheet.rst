Badgiro datasheet
=================

Badgiro is an always-on 10 Hz wake timer for SKY130. It draws about 1.1 nW
from the core supply and gives a full-rail tick to one sky130_fd_sc_hd input,
so the wake-up logic of a duty-cycled radio can run from it while the rest of
the chip sleeps. Six static trim pins set the frequency to 10 Hz within 1% at
every process corner.

The frequency comes from a gate-induced drain leakage (GIDL) current. An array
of thin-oxide pfet units has its gates and n-well on a node ``vg`` that a clamp
holds at ``vref`` (1.45 V), and band-to-band tunnelling at the gate-drain
overlap of each unit draws about 1.4 pA from ``vg``. The trim pins select 32 to
95 units. A long-channel mirror copies the array current onto the bias lines
``nb`` and ``pb``, which starve a nine-stage ring oscillator, and a starved
Schmitt trigger turns the slow ring node into a clean output edge. The period
is the ring's switched charge over the array current, so the frequency is
close to proportional to the number of units.

Block diagram
-------------

::

   vref ──► clamp_ota ──► gate ──► mirror (pass ══ copy) ──► nb, pb ──► ring (9 stages) ──► schmitt_buffer ──► out
                ▲  5 pF MIM to vdd   │ drain = vg                          ▲ kick, kick_b         ▲ nb, pb
                └──── vg ◄───────────┴──► gidl_source (32 + 1+2+4+8+16+32 units) ◄── trim0..trim5
   startup: pulls the gate down weakly, holds the ring nodes in one pattern and the output low until vg is up

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Pin
     - Type
     - Function
   * - vdd
     - supply
     - 1.62 to 1.98 V
   * - vss
     - supply
     - ground
   * - vref
     - analog input
     - clamp reference, 1.45 V, a gate input with no DC current (``badgiro``
       only; ``badgiro_ref`` has the on-chip reference on this node and no pin).
       It must be at 1.45 V by the end of the supply ramp (Power-up).
   * - trim0..trim5
     - digital input
     - static trim code, trim5 the most significant bit, high switches a group
       of units in; low at most 0.1 V and high at least 0.9 V (trim pin
       thresholds under Behavioural model), for example from logic on vdd
   * - out
     - digital output
     - wake tick, full rail, for one sky130_fd_sc_hd input

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Supply, vdd
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Temperature
     - 0
     - 27
     - 70
     - C
   * - Reference, vref
     -
     - 1.45
     -
     - V
   * - Load on out
     -
     - one sky130_fd_sc_hd__inv_1 input
     -
     -

Electrical characteristics
--------------------------

Each figure comes from one of these sources:

- extracted core: the whole circuit in ngspice, with the array and the mirror
  from their extracted layout and the clamp OTA, startup, ring and buffer
  from their schematics with estimated wire loads;
- schematic: the block's schematic alone;
- model: the Verilog-A model fitted at that corner;
- estimate: a hand calculation on simulated figures.

"Min" and "max" are over the three sign-off corners tt (27 C, 1.8 V), ss_cold
(ss, 0 C, 1.62 V) and ff_hot (ff, 70 C, 1.98 V), with the corner in
parentheses, and "typ" is tt. Rows marked CI come from ``signoff run
signoff/badgiro.toml`` as ``.ci/run`` ran it on a clean clone on 2026-12-25
(SIGNOFF PASS). Rows marked DS come from ``make datasheet-runs`` at each
corner on 2026-12-25.

.. list-table::
   :header-rows: 1
   :widths: 30 22 9 9 9 7 14

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Source, run
   * - Frequency, untrimmed
     - code 32
     - 7.67 (ff_hot)
     - 10.69
     - 17.63 (ss_cold)
     - Hz
     - extracted core, CI
   * - Trimmed frequency
     - 27 C, 1.8 V, code from the trim search
     - 9.92 (ss)
     - 10.01
     - 10.01 (tt)
     - Hz
     - extracted core, CI
   * - Trim error
     - as above, against 10 Hz
     - 0.07 (tt)
     - 0.07
     - 0.77 (ss)
     - %
     - extracted core, CI
   * - Trim code
     - as above
     - 12 (ss)
     - 28
     - 51 (ff)
     -
     - extracted core, CI
   * - Drift over 0 to 70 C
     - trimmed code, 1.8 V, largest change from 27 C
     - 6.5 (ss)
     - 10.2
     - 14.5 (ff)
     - %
     - extracted core, CI
   * - f(vdd) / f(1.8 V), lowest
     - code 32, vdd 1.62 to 1.98 V
     - 0.868 (ss_cold)
     - 0.872
     - 0.876 (ff_hot)
     -
     - extracted core, CI
   * - f(vdd) / f(1.8 V), highest
     - as above
     - 1.171 (ff_hot)
     - 1.178
     - 1.183 (ss_cold)
     -
     - extracted core, CI
   * - Duty cycle
     - code 32
     - 50.21 (ff_hot)
     - 50.36
     - 50.62 (ss_cold)
     - %
     - extracted core, CI
   * - Output swing
     - code 32, share of vdd
     - 100.0
     - 100.3
     - 100.3 (tt)
     - %
     - extracted core, CI
   * - Output edge, 10 to 90%
     - at the hd input, slower of rise and fall
     - 0.015 (tt)
     - 0.015
     - 0.031 (ss_cold)
     - us
     - extracted core, CI
   * - Supply power
     - code 32, with the hd load
     - 1.098 (tt)
     - 1.098
     - 1.287 (ss_cold)
     - nW
     - extracted core, CI
   * - Start-up time
     - after a 1 ms supply ramp with vref ramping with the supply, codes 0
       and 63, to the first full-rail edge
     - 16.4 (ss_cold)
     - 103.2
     - 135.3 (ff_hot)
     - ms
     - extracted core, CI
   * - Recovery of vg
     - to 3 mV after a 10 us supply step across 1.62 to 1.98 V
     - 4.2 (ss_cold)
     - 4.7
     - 6.4 (ff_hot)
     - ms
     - extracted core, CI
   * - Frequency after a 5 ms supply dip to 0.5 V
     - over the undisturbed frequency
     - 0.9997 (ss_cold)
     -
     - 1.0002 (tt)
     -
     - extracted core, CI
   * - Clamp phase margin
     - worse of codes 0 and 63
     - 53.9 (ff_hot)
     - 58.5
     - 58.6 (ss_cold)
     - deg
     - extracted array and mirror, CI
   * - Starve current over idle leakage
     - one ring stage with its released kick device, code 0, 70 C
     - 46 (ff)
     - 67
     - 90 (ss)
     -
     - schematic, CI
   * - Frequency sigma over mean
     - code 32, 30 mismatch samples, tt only
     -
     - 0.036
     -
     -
     - extracted core, CI
   * - Frequency against vref
     - code 32, about 1.45 V
     - 0.85 (ff_hot)
     - 0.99
     - 1.02 (ss_cold)
     - %/mV
     - extracted core, DS
   * - Cycle-to-cycle jitter, rms
     - code 32
     - 30.8 (ss_cold)
     - 47.1
     - 61.0 (ff_hot)
     - us
     - estimate from .noise, DS
   * - Model against transistors
     - codes 0, 32 and 63, largest error
     - 0.52 (tt)
     - 0.52
     - 0.69 (ss_cold)
     - %
     - model and extracted core, CI

The power row of the specification is stated at tt only. The supply ratio at
tt (17.8% at 1.98 V) misses the specification's 10% stretch goal, because the
ring's trip points sit at fixed offsets from the rails.

Plots
-----

The three plots below come from ``make sweeps`` (``scripts/sweeps.tcl`` and
``scripts/sweeps.gp``) on 2026-12-25. Each corner's model was fitted by the
model bench at that corner, and then swept, so the curves are the model's.
Their tables are in ``doc/sweeps/``.

.. figure:: frequency_code.png

   Frequency against trim code at 27 C and 1.8 V (model). Each code adds one
   unit, so a step is 1/(32 + code) of the frequency, 3.1% at code 0 and
   1.05% at code 63.

.. figure:: frequency_temperature.png

   Frequency against temperature at the code that the model picks at 27 C
   and 1.8 V (model). The rise above 45 C is the p+ to n-well junctions of
   the array, which grow 118 times from 27 to 70 C (``doc/unit.rst``) while
   the GIDL stays flat.

.. figure:: frequency_supply.png

   Frequency against supply at the same code and 27 C (model).

The model follows the transistors over temperature. At the codes that the
trim search chose, the model's sweep (make sweeps) and the trim bench's
transistor runs (CI) compare as follows, model against transistors:

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Corner, code
     - 0 C
     - 27 C
     - 45 C
     - 70 C
   * - tt, 28
     - 10.293 against 10.210 Hz (+0.81%)
     - 10.045 against 10.007 Hz (+0.38%)
     - 10.009 against 9.961 Hz (+0.48%)
     - 11.025 against 11.024 Hz (+0.01%)
   * - ss, 12
     - 10.193 against 10.157 Hz (+0.36%)
     - 9.906 against 9.923 Hz (-0.18%)
     - 9.823 against 9.851 Hz (-0.28%)
     - 10.560 against 10.570 Hz (-0.10%)
   * - ff, 51
     - 10.198 against 10.161 Hz (+0.37%)
     - 10.004 against 9.973 Hz (+0.32%)
     - 10.034 against 9.989 Hz (+0.45%)
     - 11.451 against 11.422 Hz (+0.25%)

Layout
------

Only the array and the mirror are drawn. Both are clean in Magic DRC and
netgen LVS (``signoff run signoff/badgiro_core.toml``, CI).

.. figure:: gidl_source_layout.png

   ``gidl_source``: 95 units and a ring of dummies in one n-well on ``vg``,
   each trim group spread about the centre, the thick-oxide switches outside
   the well.

.. figure:: mirror_layout.png

   ``mirror``: six pass and six copy devices interdigitated in one row with
   end dummies, each W=4 L=12 diode beside its copy, and the cascode pair
   MNBC and MNCC of the pb copy in a second row above MNB and MNC.

How to trim
-----------

The code is set once, at 27 C and 1.8 V, and held static on the trim pins.
The frequency is close to proportional to 32 + code, so one measurement at
code 32 gives a first code, about 64 x 10 Hz / f32 - 32. From there the code
is stepped by one towards 10 Hz until the error changes sign, and the nearer
code of the last two is kept. The trim bench does the same in simulation,
with the fitted model's sweep in place of the first measurement. It chose
codes 28 (tt), 12 (ss) and 51 (ff) in two transistor runs each, the codes
that the model picked (CI). A step is at most 3.1%, so the code
nearest 10 Hz is always within 1.6%.

Porting note
------------

The technique comes from "Ultrasmall Area and Ultralow Frequency
Ring-oscillator Using GIDL Current for IoT Edge Applications" (Du et al.,
section 2), where NMOS units with a negative gate bias from off chip starve a
nine-stage current-starved ring in 0.18 um CMOS. These changes were made for
this kit:

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Change
     - Reason
   * - The specified nfet_01v8 unit (gate at ground, source and drain on the
       clamped node, body in an isolated p-well over deep n-well) is replaced
       by its PMOS dual: four pfet_01v8 fingers, W=0.42 L=0.2, with gate and
       n-well on ``vg`` and source and drain at ground.
     - Every nfet_01v8 bin of the kit sets agidl = 0, so in ngspice the
       specified unit conducts only junction leakage (0.46 fA a finger at
       27 C, rising 110 times at 70 C) and cannot set a bias current. The
       pfet_01v8 W=0.42 L=0.2 bin carries fitted GIDL parameters and gives
       343 fA a finger at 1.45 V with 9.7% junction share at 70 C
       (``doc/unit.rst``). The n-well is the pfet's own isolated body, so no
       deep n-well is needed.
   * - A clamp holds the units' gate-to-diffusion voltage at vref = 1.45 V,
       in place of the negative gate bias from off chip.
     - The chip has no negative rail, and the thin oxide allows no more than
       about the supply from gate to drain. GIDL is exponential in that
       voltage, about 1% of frequency per mV, so the node is held by a clamp
       rather than left on the supply.
   * - Six binary trim pins select 32 to 95 units, in place of the control
       voltage.
     - In this kit the unit current moves with the active-width shift of its
       bin, to 1.34 times typical at ss and 0.73 times at ff. Code 32 runs
       near 10.7 Hz at tt, so the range reaches 10 Hz at both ends.
   * - The clamp uses a subthreshold five-transistor OTA with a long NMOS
       pair and a pfet_01v8_lvt pass stack, with the pass gate as the
       dominant pole.
     - A standard pfet pass device needs too much gate-source voltage at
       1.62 V and sub-nanoampere current, and ``vg`` cannot carry the
       dominant pole (design review DR-3 and DR-4).
   * - A startup block holds the ring in one pattern and the output low until
       ``vg`` is up.
     - At its operating point a starved ring can sit with every node at one
       voltage and never start at code 0, and an unheld output gave a false
       tick at power-up (DR-7 and DR-17).
   * - The output stage is a starved Schmitt trigger, a middle inverter
       limited by copies of ``nb`` and ``pb`` and a full-rail inverter.
     - The starved ring node slews at about 0.05 V/us, and an unstarved
       inverter would conduct for microseconds on each edge (DR-6).
   * - The trim switches are thick-oxide nfet_g5v0d10v5 devices, two in
       series.
     - Thin-oxide switches leaked up to 1.6 pA at code 0 and 70 C, a drift
       that trim cannot remove.

Frequency against vref
----------------------

The clamp copies ``vref`` onto the units, so the reference sets the
frequency. These runs are the whole circuit at code 32 (``make
datasheet-runs``, extracted core, 2026-12-25):

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 24

   * - Corner
     - 1.40 V
     - 1.425 V
     - 1.45 V
     - 1.475 V
     - 1.50 V
     - Sensitivity at 1.45 V
   * - tt
     - 6.41 Hz
     - 8.34 Hz
     - 10.69 Hz
     - 13.65 Hz
     - 17.33 Hz
     - 0.99 %/mV
   * - ss_cold
     - 10.51 Hz
     - 13.65 Hz
     - 17.63 Hz
     - 22.64 Hz
     - 29.10 Hz
     - 1.02 %/mV
   * - ff_hot
     - 5.07 Hz
     - 6.22 Hz
     - 7.67 Hz
     - 9.47 Hz
     - 11.67 Hz
     - 0.85 %/mV

About 1% per mV asks this of a reference for the clamp. A fixed error of the
reference is trimmed out with the rest at 27 C, but each mV of it uses about
1% of the trim range. What trim cannot remove, its drift over 0 to 70 C, its
supply dependence and its ageing, must stay inside the share of the 3% trim
window that is given to it. A third of the window leaves about 1 mV, which is
14 uV/K or about 10 ppm/K over 70 C. Each uV/sqrt(Hz) of white reference
noise adds about 2.9 us rms to the cycle-to-cycle jitter, so a reference
with less than about 5 uV/sqrt(Hz) from 1 to 100 Hz adds under 5% to it.

On-chip reference
-----------------

The leaf ``reference`` is the on-chip source for ``vref``. Four cells are
stacked, each made of two native nfet_05v0_nvt (W=1 L=8) with their gates
on their sources over diode-connected nfet_g5v0d10v5 (W=3.2 L=4.4). Every
cell's natives are fed from vdd, so a cell's diodes carry the current of
that cell and of every cell above it, and the diode copies (8, 6, 4 and 2
from the bottom) keep one current density in all four. Each cell sits at
about 0.36 V, where the fall of the diode's threshold with temperature
cancels the rise of the natives' current. The upper three cells are in
isolated p-wells on their own bottom nodes.

These figures are from the reference's schematic alone, loaded with the
clamp OTA's input device, in ``signoff run signoff/badgiro_ref.toml``
(tt, ss_cold, ff_hot) and in ``make crossings`` (sf, fs), 2026-12-25:

.. list-table::
   :header-rows: 1
   :widths: 14 16 16 14 12 14 14

   * - Corner
     - vref at the corner
     - vref at 27 C, 1.8 V
     - Largest change from 27 C over 0 to 70 C
     - 1.62 to 1.98 V
     - Power
     - Within 1 mV after a 1 ms ramp
   * - tt
     - 1.4419 V
     - 1.4419 V
     - 1.14 mV
     - 1.43 mV
     - 0.663 nW
     - 1.6 ms
   * - ss_cold
     - 1.4156 V
     - 1.4126 V
     - 4.41 mV
     - 1.19 mV
     - 0.062 nW
     - 10.3 ms
   * - ff_hot
     - 1.4789 V
     - 1.4768 V
     - 4.49 mV
     - 1.87 mV
     - 8.56 nW
     - 0.2 ms
   * - sf (27 C, 1.8 V)
     - 1.4948 V
     - 1.4948 V
     - 4.64 mV
     - 1.88 mV
     - 2.31 nW
     - 0.5 ms
   * - fs (27 C, 1.8 V)
     - 1.4121 V
     - 1.4121 V
     - 8.38 mV
     - 1.20 mV
     - 0.179 nW
     - 3.5 ms

Over 30 mismatch samples at 27 C and 1.8 V, vref spans 1.4325 to 1.4516 V
at tt, 1.4035 to 1.4218 V at ss and 1.4671 to 1.4868 V at ff, inside the
trim window of each corner. The reference moves with process in the
direction that offsets the ring (lower at ss, where the ring is fast, and
higher at ff), so no coarse trim is needed. At fs the temperature slope is
negative, about -0.23 mV/K, which cuts the ring's own rise with
temperature, but its 8.4 mV change from 27 C is outside the 5 mV budget
(design notes, "Reference slope at fs").

On the on-chip reference
------------------------

``badgiro_ref`` is ``badgiro`` with the reference leaf on the clamp's input.
These figures are its whole circuit at code 32 and the trim bench's chosen
codes, from ``signoff run signoff/badgiro_ref.toml`` (extracted array and
mirror, the other blocks and the reference from their schematics,
2026-12-25):

.. list-table::
   :header-rows: 1
   :widths: 22 16 16 16 30

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Note
   * - f at code 32
     - 9.87 Hz
     - 12.37 Hz
     - 9.78 Hz
     - 10.69, 17.63 and 7.67 Hz on a 1.45 V bench reference
   * - Trim code, error at 27 C and 1.8 V
     - 33, 0.33%
     - 32, 0.65%
     - 33, 0.69%
     - two transistor runs each
   * - Drift of the trimmed code, 0 to 70 C
     - 10.2%
     - 6.3%
     - 12.2%
     - 14.5% worst on the bench reference
   * - f(VDD)/f(1.8 V), 1.62 to 1.98 V
     - 0.878 to 1.166
     - 0.874 to 1.171
     - 0.881 to 1.169
     - the reference moves by at most 1.9 mV over the range
   * - Power with the hd load
     - 1.679 nW
     -
     -
     - the reference takes 0.663 nW of it
   * - Start-up after a 1 ms ramp
     - 111.3 ms
     - 17.3 ms
     - 107.2 ms
     - codes 0 and 63, the worse
   * - vg back within 3 mV after a supply step
     - 2.8 ms
     - 16.1 ms
     - 5.1 ms
     - 6.4 ms worst on the bench reference

The reference falls at ss, where the ring is fast, and rises at ff, so the
spread of f at code 32 over the three corners shrinks from 7.67 to 17.63 Hz
to 9.78 to 12.37 Hz, and every corner trims within one code of mid-scale.
Over 30 mismatch samples at tt the frequency at code 32 has a sigma of 5.7%
of its mean, against 3.6% on the bench reference. The difference, 4.4% in
quadrature, is close to what the reference's own sigma of 4.9 mV gives at
about 1% per mV.

Power-up
--------

The timer starts by itself from the supply ramp. While ``vg`` is low the
startup block pulls the pass gate down through a weak device, holds the ring
nodes in one alternating pattern with the tap low, and holds the buffer in
the matching state, so ``out`` stays low. Once ``vg`` reaches its band the
hold is released and the ring starts. With ``vref`` ramping with the
supply, ``out`` gives no edge before the ring's first tap edge, for supply
ramps of 10 us, 1 ms and 100 ms at every corner (powerup_edges, extracted
core, CI), and the first full-rail edge comes 16.4 ms (ss_cold) to 135.3 ms
(ff_hot) after the end of a 1 ms ramp (extracted core, CI). After a 5 ms dip
of the supply to 0.5 V the timer restarts at its frequency within 0.03%, and
after a 10 us supply step across the range ``vg`` returns within 3 mV in
6.4 ms or less.

The powerup_edges count stops at the tap's first edge. With a slow ramp the
hold can let go while ``vdd`` is still below 1.62 V, where the clamp cannot
yet hold ``vg`` and the copy stack does not yet carry the array current. The
ring then starts and runs fast, as the transistors do below the range in the
table under Behavioural model, and ``out`` toggles until ``vdd`` is in
range. Simulations of both top levels, ``badgiro`` and ``badgiro_ref``, show
this with a 100 ms ramp at ff and 70 C, outside the project's benches. The
logic driven by ``out`` must be held in reset until ``vdd`` is within 1.62
to 1.98 V.

``vref`` must be at 1.45 V by the end of the supply ramp, and every bench of
the project ramps it with the supply. A reference that settles later delays
the first tick, and ``out`` can toggle fast while ``vref`` is absent or
rising, with ``vdd`` already in range. Simulations of ``badgiro`` outside
the project's benches show both with ``vref`` arriving 50 ms after a 1 ms
ramp, at tt and at ff, 70 C. ``badgiro_ref`` feeds its reference from
``vdd``, and its start-up is part of the ref_startup row.

The model holds ``out`` low while the supply is below about 0.9 V and gives
its first rising edge about a quarter period after the supply passes it, so
its first edge comes earlier than the transistors' (22.5 ms after the start
of a 1 ms ramp at code 32 and tt, ``tests/cases/model_ramp.sp``, model). A
supply that is up from t = 0 starts it in the same way, from t = 0 (22.2 ms,
``tests/cases/model_dc.sp``, model).

Jitter
------

ngspice has no periodic noise analysis, and its devices are silent in a
transient, so this is an estimate. ``benches/noise.sp`` holds the bias chain
at its operating point at code 32 and runs ``.noise`` on the drain current of
one n and one p starve device from 0.01 Hz to 100 kHz. ``scripts/jitter.tcl``
then integrates the spectra: each device's own noise over its charging
interval, one eighteenth of the period, and the noise shared by every stage
through the bias lines as frequency noise, both weighted for the difference
of two successive periods. The array's shot noise (2qI) is added by hand,
because the kit's BSIM4 gives GIDL no noise.

.. list-table::
   :header-rows: 1
   :widths: 16 16 18 18 16 16

   * - Corner
     - Period
     - Own devices
     - Shared bias noise
     - Cycle to cycle, rms
     - Of the period
   * - tt
     - 93.56 ms
     - 20.7 us
     - 42.2 us
     - 47.1 us
     - 504 ppm
   * - ss_cold
     - 56.72 ms
     - 13.4 us
     - 27.7 us
     - 30.8 us
     - 544 ppm
   * - ff_hot
     - 130.4 ms
     - 27.3 us
     - 54.4 us
     - 61.0 us
     - 468 ppm

The total also holds a bound of 2.1 to 4.0 us for the thermal noise left on
each ring node as its interval starts. The shared noise of the bias chain
dominates, and at 1 Hz the nb diode of
the mirror and the starve device itself give most of the n current's noise.
Left out are the GIDL's own flicker or telegraph noise, the noise of vref,
of the supply and of the Schmitt buffer (1 mV of trip-point noise is about
5.5 us at the ring tap's slew), and mismatch.

On ``badgiro_ref`` the same estimate takes in the reference's own noise
(``make datasheet-ref-runs``, ``benches/noise_ref.sp``, with the period from
the oscillator bench on the reference, 2026-12-25). At 1 Hz the reference gives
26% of the noise power of the n starve current and 21% of the p at tt (23
and 19% at ss_cold, 21 and 16% at ff_hot), most of it from the natives of
the top cell, and under 0.5% at 1 kHz.

.. list-table::
   :header-rows: 1
   :widths: 16 16 18 18 16 16

   * - Corner
     - Period
     - Own devices
     - Shared bias noise
     - Cycle to cycle, rms
     - Of the period
   * - tt
     - 101.3 ms
     - 22.4 us
     - 52.5 us
     - 57.2 us
     - 564 ppm
   * - ss_cold
     - 80.84 ms
     - 19.2 us
     - 44.4 us
     - 48.4 us
     - 599 ppm
   * - ff_hot
     - 102.2 ms
     - 21.4 us
     - 45.7 us
     - 50.6 us
     - 495 ppm

Behavioural model
-----------------

``model/badgiro.va`` is a Verilog-A model with the IP's pins, compiled by
OpenVAF at build time into ``build/model/badgiro.osdi``. It computes the array
current from the code, the temperature and vref, the frequency as that
current over a charge per period that depends on supply and temperature, and
the edges from a continuous integrator and a hysteretic comparator made of
smooth currents. The output swings rail to rail through 3.8 Mohm, and the
supply draws 6.8 times the array current at tt. Its defaults are the fit at tt. The
model bench writes each corner's fit as a ``.model`` line
(``badgiro.model`` in its run folder), and a deck uses it as follows:

::

   .model badgiro_fit badgiro i_gidl=1.39162e-12 ...
   N1 vdd vss vref trim0 trim1 trim2 trim3 trim4 trim5 out badgiro_fit
   .control
   pre_osdi build/model/badgiro.osdi
   ...

The model needs no simulator option. It bounds its own time step as the
comparator nears a fold and while the output switches, so a plain ``tran``
with ngspice's defaults (trapezoidal rule, default trtol and maximum step)
runs at the frequency of its equation, from a DC supply or a ramp, with the
hd inverter or a capacitor as load. Four such decks
(``tests/cases/model_*.sp``) hold every period within 0.01% of the equation,
the duty at 50.00% and the output within 0.6 mV of the rails
(``tests/model.tcl``, model).

The model is fitted from 1.62 to 1.98 V and is valid only there. Below
1.62 V it extrapolates its fitted supply law down to 1.0 V. It releases the
oscillator around ``v_start`` (0.9 V), and below 0.85 V it holds ``out`` low
and its supply current falls to zero. The transistors leave the supply law
below 1.55 V and run far faster (up to 204 Hz at 1.4 V), so the model must
not be used there:

.. list-table:: Code 32 at tt below the fitted supply range
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - vdd
     - Transistors
     - Model
     - Transistors' power
     - Model's power
   * - 1.55 V
     - 14.03 Hz
     - 13.57 Hz
     - 0.97 nW
     - 0.94 nW
   * - 1.5 V
     - 19.31 Hz
     - 14.35 Hz
     - 1.16 nW
     - 0.91 nW
   * - 1.4 V
     - 204.4 Hz
     - 16.22 Hz
     - 8.04 nW
     - 0.85 nW
   * - 1.2 V
     - 153.8 Hz
     - 22.12 Hz
     - 3.94 nW
     - 0.73 nW
   * - 1.0 V
     - 86.46 Hz
     - 35.29 Hz
     - 1.43 nW
     - 0.61 nW

The transistors' figures are from the oscillator bench
(``signoff sim signoff/badgiro.toml osc --corner tt --samples 0 -j 1 --at
vdd=1.0,1.2,1.4,1.5,1.55``, extracted array and mirror, other blocks
schematic), and the model's from its own decks (``scripts/model.tcl``) with
the tt defaults, which follow its equation within 0.01% at 1.2 V
(``tests/cases/model_low_supply.sp``).

A trim pin is read against vss, as the gates of its group's switch read it.
A larger group needs more switch current, so its threshold rises by about
30 mV for each bit. A DC sweep of one pin at a time, with the others at 0 V
and ``vg`` at 1.45 V, gave the following pin voltages (extracted array):

.. list-table:: Trim pin thresholds
   :header-rows: 1
   :widths: 28 24 24 24

   * - Group on
     - ss_cold
     - tt
     - ff_hot
   * - half, trim0 to trim5
     - 0.433 to 0.593 V
     - 0.330 to 0.483 V
     - 0.198 to 0.349 V
   * - 99%, trim5
     - 0.827 V
     - 0.732 V
     - 0.607 V

A pin therefore counts as on from 0.9 V at every corner, and the model takes
the tt thresholds. Its last three parameters below are from this sweep and
are not refitted at other corners.

.. list-table:: Model parameters
   :header-rows: 1
   :widths: 22 14 64

   * - Parameter
     - tt fit
     - Meaning
   * - i_gidl, tc_gidl
     - 1.392 pA, 1.5e-4 /K
     - GIDL current of one unit at 27 C and its temperature slope
   * - i_junction, ea
     - 3.19 fA, 0.8 eV
     - junction current of one unit at 27 C and its activation energy
   * - i_leak, tc_leak, i_leak_junction
     - -0.164 pA, 0.167 /K, 57 fA
     - current that does not depend on the code
   * - vref0, v_gidl
     - 1.45 V, 0.103 V
     - reference of the fit and the e-folding voltage of the array current
   * - q0, qv1, qv2
     - 8.31 pC, 0.822 /V, -0.059 /V^2
     - charge per period at 27 C and 1.8 V, and its supply terms
   * - qt1, qt2
     - 8.2e-4 /K, 4.7e-8 /K^2
     - temperature terms of the charge
   * - beta, i_ref
     - 1.027, 90 pA
     - exponent of the frequency in the array current, about i_ref
   * - i_supply_ratio
     - 6.8
     - supply current over array current
   * - v_trim, v_trim_step, v_trim_width
     - 0.33 V, 31 mV, 70 mV
     - pin voltage at which trim0's group is half on, the rise per bit, and
       the width of the turn-on

The fitted values and the defaults come from the model bench at tt as
``make sweeps`` ran it (``signoff sim signoff/badgiro.toml model --corner tt
--samples 0 -j 1``), whose ``badgiro.model`` was written into the module
with ``tclsh scripts/model.tcl defaults FILE``. The model bench fits these at each corner
from block runs: the array current with the clamp at codes 0, 32 and 63 at
0, 27 and 70 C, and the ring and buffer's frequency against the current drawn
from ``vg``, at 1.62, 1.8 and 1.98 V at the corner's temperature and at 0, 27
and 70 C at its supply. It then runs the model and the whole circuit at
codes 0, 32 and 63.

What was not simulated
----------------------

- The kit draws no mismatch on GIDL, and BSIM4 4.5 has no temperature term
  for it. The spread of the unit current between parts and any drift of the
  GIDL itself are in no figure here, so the mismatch figure covers the
  mirror, the clamp and the ring only, and the drift figure the junctions and
  the ring only.
- The clamp OTA, startup, ring and buffer are not drawn. They are simulated
  from their schematics with estimated wire loads.
- vref is an ideal source behind 10 kohm. An on-chip reference is later work.
- The crossings beyond the three corners (sf, fs, ff at low supply, and the
  MIM capacitors against the transistors) were run once outside CI
  (``doc/crossings.rst``).
- Noise is estimated as above, and ageing, substrate coupling and supply
  noise were not simulated.
- The whole-circuit frequency agrees with runs at a 40 times shorter step
  within 0.3%, but moves by up to 0.7% with the step in between, and
  ngspice's gmin and an error in the current that the array takes from
  ``vg`` move the array current by about 1% at ff_hot (design notes,
  "Frequency against the time step"). The trim search steps on the
  transistors, so these reach the trimmed figures only as part of the trim
  error.

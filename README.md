# Badgiro

Badgiro is an always-on 10 Hz wake timer for SKY130. It draws a few nanowatts
from the core supply and gives a full-rail tick to one sky130_fd_sc_hd input,
so the wake-up logic of a duty-cycled radio can run from it while everything
else sleeps.

The frequency is set by a gate-induced drain leakage (GIDL) current. An array
of thin-oxide pfet units has its gates and n-well on a clamped node `vg` and
its sources and drains at ground, so band-to-band tunnelling at the gate-drain
overlap draws a picoampere current from `vg`. A subthreshold OTA holds `vg` at
the reference `vref` (1.45 V) through a low-threshold pass device, and a
matched copy of that device mirrors the array current into the NMOS and PMOS
bias lines `nb` and `pb` (the copy into `pb` is cascoded, so that it sees the
drain voltage of the `nb` diode). These starve a nine-stage ring oscillator,
whose period is nine times the load charge over the starve current. A
current-starved Schmitt trigger and a limited middle inverter turn the slow
ring node into a clean edge without crowbar current.

Tunnelling current hardly depends on temperature, which is why it replaces the
usual subthreshold bias here. It does depend strongly on the oxide thickness,
so the frequency moves with process, and six static trim pins switch 32 to 95
units into the array to bring each part to 10 Hz.

```
 vref ─► clamp_ota ─► gate ─► mirror (pass ═ copy) ─► nb, pb ─► ring (9 stages) ─► schmitt_buffer ─► out
             ▲                  │ drain = vg                      ▲ kick, kick_b        ▲ nb, pb
             └──── vg ◄─────────┴──► gidl_source (32 + 1+2+4+8+16+32 units) ◄── trim0..trim5
 startup: pulls gate down weakly, holds the ring in a fixed pattern and the buffer in the matching state until vg is up
```

## Top levels and pins

Two hand-written top levels share every block. `badgiro`
(`spice/badgiro.spice`) takes the clamp's reference on its `vref` pin.
`badgiro_ref` (`spice/badgiro_ref.spice`) puts the on-chip reference leaf
on the clamp's input instead, and has no `vref` pin, because a pin or probe
on that node would leak picoamperes at 70 C.

| pin | direction | badgiro | badgiro_ref | function |
| --- | --- | --- | --- | --- |
| vdd | supply | yes | yes | 1.62 to 1.98 V |
| vss | supply | yes | yes | ground |
| vref | input | yes | no | clamp reference, 1.45 V from a bench source |
| trim0..trim5 | input | yes | yes | static trim code, trim5 the most significant bit; high (at least 0.9 V) switches a group of units in, low must be at most 0.1 V |
| out | output | yes | yes | wake tick, full rail, for one sky130_fd_sc_hd input |

Use `badgiro` where the chip already has an always-on reference that holds
1.45 V within a millivolt or two with little noise, since each millivolt of
`vref` is about 1% of frequency. Use `badgiro_ref` otherwise. It adds the
reference's 0.66 nW at tt (1.68 nW in all), and the trim code is chosen with
the reference in place, so its process offset is trimmed out with the rest.

Each top level has one mode. The timer starts by itself from the supply ramp
and runs for as long as the supply is up.

## On-chip reference

Frequency moves about 1% per mV of `vref`, so a bench reference must hold
1.45 V within a millivolt or two. The leaf `reference` (`xschem/reference.sch`)
is the on-chip replacement. It is a stack of four two-transistor cells after
Seok et al., "A Portable 2-Transistor Picowatt Temperature-Compensated Voltage
Reference Operating at 0.5 V" (IEEE JSSC, 2012). In each cell two native
nfet_05v0_nvt devices with their gates on their sources feed a
diode-connected nfet_g5v0d10v5 from vdd, and the cell settles where the
diode carries the natives' zero-bias current, about 0.36 V. The threshold of
the diode falls with temperature while the natives' current rises, and the
diode's width sets the balance between the two, so each cell is sized for its
slope first and the diode's length then sets the voltage. The cells' bodies
sit on their own bottom nodes in isolated p-wells, so every native sees the
same body bias.

The stack gives 1.442 V at tt, 27 C and 1.8 V for 0.66 nW, and it has no
state in which it stays at zero because the natives conduct at zero bias.
It holds every sample of 30 inside the window from which the trim reaches
10 Hz at each corner, so it has no coarse trim and no pin other than vdd,
vss and vref. `signoff/badgiro_ref.toml` signs it off alone and as part of
`badgiro_ref`.

`model/badgiro.va` is a behavioural model of the timer with the same pins,
for system simulation in ngspice. Its frequency is the array current over a
charge per period, and its parameters are fitted at each corner from block
runs of the transistors. The datasheet, `doc/datasheet.rst`, has the
electrical characteristics, the plots, how to trim, the porting note and the
model's use.

## Results

The figures below come from `signoff run signoff/badgiro.toml`,
`signoff run signoff/badgiro_core.toml` and
`signoff run signoff/badgiro_ref.toml` as `bash .ci/run` ran them in a fresh
clone of main with an empty HOME and the locked limits beside it on
2026-12-25, on one 8-core machine. All three ended SIGNOFF PASS, and the lock
comparison passed. "Worst" is the worst corner of tt (27 C, 1.8 V),
ss_cold (0 C, 1.62 V) and ff_hot (70 C, 1.98 V). The datasheet,
`doc/datasheet.rst`, gives the minimum, typical and maximum of each figure.

Every bench of the whole circuit simulates the drawn array and mirror from
their extracted netlists (the array with each finger's own junction and
without its shorted dummies, see `doc/unit.rst` and the design notes) and
the other blocks (clamp OTA, startup, ring, Schmitt buffer and the hd load)
from their schematics, which are not drawn yet. signoff labels these rows
"met on the schematic", and notes each block that it simulated with no
layout; the source column says which drawn cells a figure includes.

| row | limit | worst | corner | source |
| --- | --- | --- | --- | --- |
| function_typical, f at code 32 | 8.5 to 11.5 Hz | 10.69 Hz | tt | extracted array and mirror, other blocks schematic |
| function_corners, f at code 32 | 6.7 to 20 Hz | 7.67 Hz (17.63 Hz at ss_cold) | ff_hot | extracted array and mirror, other blocks schematic |
| trim_accuracy, error at the chosen code | at most 3% | 0.77% (codes 28, 12, 51) | ss_cold | extracted array and mirror, other blocks schematic; code picked by the model, then stepped on the transistors |
| trim_tempco, drift over 0 to 70 C | at most 25% | 14.5% | ff_hot | extracted array and mirror, other blocks schematic |
| supply_low, lowest f(VDD)/f(1.8 V) | at least 0.5 | 0.868 | ss_cold | extracted array and mirror, other blocks schematic |
| supply_high, highest f(VDD)/f(1.8 V) | at most 2 | 1.183 | ss_cold | extracted array and mirror, other blocks schematic |
| supply_stretch (stretch) | at most 10% | 17.8%, missed | tt | extracted array and mirror, other blocks schematic |
| output_swing | at least 98% | 100.0% | ff_hot | extracted array and mirror, other blocks schematic |
| output_duty | 40 to 60% | 50.6% | ss_cold | extracted array and mirror, other blocks schematic |
| power, code 32 with the hd load | at most 20 nW | 1.098 nW | tt | extracted array and mirror, other blocks schematic |
| mismatch, sigma/mean of 30 samples | at most 0.10 | 0.036 | tt | extracted array and mirror (no mismatch drawn on the kit's GIDL), other blocks schematic |
| model_agreement, codes 0, 32 and 63 | at most 5% | 0.69% (0.52% tt, 0.63% ff_hot) | ss_cold | Verilog-A model fitted at the corner, against the extracted array and mirror with the other blocks schematic |
| clamp_stability, phase margin | at least 45 deg | 53.9 deg | ff_hot | extracted array and mirror, clamp OTA and startup schematic |
| startup, codes 0 and 63 | at most 300 ms | 135.3 ms | ff_hot | extracted array and mirror, other blocks schematic |
| leakage_ratio at 70 C, with the released kick devices | at least 10 | 46.3 | ff_hot | ring stage schematic |
| restart_low and restart_high (own rows), f after a supply dip | 0.8 to 1.25 | 0.9997 and 1.0002 | ss_cold, tt | extracted array and mirror, other blocks schematic |
| supply_step (own row), vg recovery | at most 100 ms | 6.41 ms | ff_hot | extracted array and mirror, other blocks schematic |
| output_edges (own row), false output edges over eight periods | at most 0 | 0 | every corner | extracted array and mirror, other blocks schematic |
| powerup_edges (own row), output edges before the ring's first tap edge, with vref ramping with the supply, for 10 us, 1 ms and 100 ms ramps (a slow ramp can still toggle out below 1.62 V, see the datasheet's Power-up section) | at most 0 | 0 | every corner | extracted array and mirror, other blocks schematic |
| powerup_level (own row), lowest supply at which the hd input has a gain of one | at least 0.05 V | 0.06 V | ff_hot | hd inverter of the kit |
| output_edge (own row), 10 to 90% at the hd input | at most 0.18 us | 0.031 us | ss_cold | extracted array and mirror, other blocks schematic |
| output_edge_mismatch (own row), 30 samples | at most 0.18 us | 0.134 us (sample 2; the others 0.013 to 0.016 us) | tt | extracted array and mirror, other blocks schematic |
| edge_budget (own row), edge that spends 5% of the IP's charge in the hd input | at least 0.18 us | 0.191 us | ff_hot | hd inverter of the kit |
| array_current (own row, core), current per unit at codes 0, 32 and 63 against the schematic's | at most 2% | 1.84% | ff_hot | extracted array |
| mirror_ratio (own row, core), both copies against the array current | at most 1% | 0.64% | ss_cold | extracted mirror |

The reference's own rows come from `signoff run signoff/badgiro_ref.toml`
in the same run, on the reference's schematic alone with the clamp OTA's
input device on `vref`. The window and nominal rows are taken at 27 C and
1.8 V with each corner's process, the others at the corner itself.

| row | limit | worst | corner | source |
| --- | --- | --- | --- | --- |
| reference_window_tt, 30 samples | 1.402 to 1.505 V | 1.4325 to 1.4516 V | tt | reference schematic |
| reference_window_ss, 30 samples | 1.370 to 1.474 V | 1.4035 to 1.4218 V | ss_cold (ss) | reference schematic |
| reference_window_ff, 30 samples | 1.436 to 1.539 V | 1.4671 to 1.4868 V | ff_hot (ff) | reference schematic |
| reference_nominal_tt | 1.422 to 1.453 V | 1.4419 V | tt | reference schematic |
| reference_nominal_ss | at most 1.452 V | 1.4126 V | ss_cold (ss) | reference schematic |
| reference_nominal_ff | at least 1.436 V | 1.4768 V | ff_hot (ff) | reference schematic |
| reference_line, 1.62 to 1.98 V | at most 3 mV | 1.87 mV | ff_hot | reference schematic |
| reference_temperature, largest change from 27 C over 0 to 70 C | at most 5 mV | 4.49 mV | ff_hot | reference schematic |
| reference_power | at most 1 nW | 0.663 nW | tt | reference schematic |
| reference_startup, after a 1 ms ramp | at most 50 ms | 10.25 ms | ss_cold | reference schematic |
| reference_settling, 50 to 150 ms after the ramp | at most 1 mV | 0.005 mV | ss_cold | reference schematic |

The same configuration signs off `badgiro_ref`, the whole circuit on the
reference, against the specification's limits (the rows' names carry a
`ref_` prefix). Its benches are those of `badgiro` with the `badgiro_ref`
fixture. clamp_stability, leakage_ratio, model_agreement, the restart rows
and the edge rows stay with `badgiro` only, and the configuration gives the
reason for each.

| row | limit | worst | corner | source |
| --- | --- | --- | --- | --- |
| ref_function_typical, f at code 32 | 8.5 to 11.5 Hz | 9.87 Hz | tt | extracted array and mirror, other blocks and the reference schematic |
| ref_function_corners, f at code 32 | 6.7 to 20 Hz | 9.78 Hz (12.37 Hz at ss_cold) | ff_hot | as above |
| ref_trim_accuracy, error at the chosen code | at most 3% | 0.69% (codes 33, 32, 33) | ff_hot | as above; the trim holds its fit decks at the reference's output |
| ref_trim_tempco, drift over 0 to 70 C | at most 25% | 12.2% | ff_hot | as above |
| ref_supply_low, lowest f(VDD)/f(1.8 V) | at least 0.5 | 0.874 | ss_cold | as above |
| ref_supply_high, highest f(VDD)/f(1.8 V) | at most 2 | 1.171 | ss_cold | as above |
| ref_supply_stretch (stretch) | at most 10% | 16.6%, missed | tt | as above |
| ref_output_swing | at least 98% | 100.0% | ff_hot | as above |
| ref_output_duty | 40 to 60% | 50.6% | ss_cold | as above |
| ref_power, code 32 with the hd load, reference included | at most 20 nW | 1.679 nW | tt | as above |
| ref_mismatch, sigma/mean of 30 samples | at most 0.10 | 0.057 | tt | as above, with the reference's mismatch |
| ref_startup, codes 0 and 63 | at most 300 ms | 111.3 ms | tt | as above |
| ref_supply_step, vg recovery with the reference on the stepped supply | at most 100 ms | 16.1 ms | ss_cold | as above |

DRC and LVS of the drawn array and mirror are clean, and all six planted
faults were caught: the trim5 group on the trim4 pin, once against
function_typical (5.25 Hz at tt) and once against model_agreement (the
model's code-32 figure fell from 10.73 to 8.89 Hz at tt), a PMOS starve
gate on vdd (startup, 349 ms), the buffer's start-up hold stuck off
(powerup_edges, one early edge at ff_hot), one fixed unit strapped to
the trim0 line (lvs) and a native of the reference with its gate on vdd
(reference_nominal_tt, 1.7998 V at tt). The osc bench at tt printed 10.69 Hz, 50.4% duty,
1.098 nW and an edge of 0.015 us (10 to 90% at the hd input, the slower of
rise and fall), with 1.0 pA of average current in the hd load.

The trim search sweeps the fitted model over all 64 codes, and the
transistors then step from the model's code. The model picked codes 28, 12
and 51, and the transistors kept them (tt, ss, ff), each in two
whole-circuit runs. `.ci/run` took 1319 s (22.0 minutes) of wall time and
133.5 core-minutes of CPU (7,902 s user and 110 s system, from
`/usr/bin/time -v`), from the package install to the printed pending list.
Run alone, `signoff run signoff/badgiro_ref.toml` took 4.8 minutes and 34.9
core-minutes of that kind, most of it the 30 mismatch samples of
ref_mismatch.

The drawn cells and their pictures: `doc/gidl_source_layout.png`,
`doc/mirror_layout.png`. The crossings of the specification's ranges beyond
CI's three corners are in `doc/crossings.rst`, and the model's sweeps over
code, temperature and supply in `doc/sweeps/` and the datasheet.

## Tools and set-up

The project needs `signoff`, the sign-off command installed on the project's
machines, and the tools that it drives: xschem, ngspice 45, tclsh, Magic 8.3,
netgen (LVS of the drawn cells), OpenVAF (which compiles the Verilog-A model at
build time) and the sky130A kit under `$PDK_ROOT`. The layout pictures in
`doc/` are drawn by KLayout's Python module, which the Makefile runs as
`$PYTHON_EXE`, and `make sweeps` and `make unit` plot with gnuplot (Debian's
`gnuplot-nox`). `signoff run` judges every row of
`signoff/badgiro.limits.toml`. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed, with its reason, in `signoff/pending`, which the tests print.

Two commands on a fresh machine:

```
make osc        # netlists and layouts, then one osc run at code 32 (CORNER=tt by default, or ss_cold, ff_hot): frequency, duty, power, edge time
bash .ci/run    # as root: installs Debian packages with apt-get, then `make test`
```

`.ci/run` calls `apt-get`, so it must run as root (or under sudo). `make test`
runs the Tcl tests, then `signoff run` on each configuration in `signoff/`,
and prints `signoff/pending` whatever the verdict. `make osc` leaves out the
30 mismatch samples of the mismatch row, which only `signoff run` simulates.
The trim bench prints each code's frequency as its run ends.

`make test` is the test command. It runs the Tcl tests (trim search, array
junctions, edge count, power-up edge count, hd input measures, model, model
fit, the datasheet scripts, the job runner and the reference measures) before
`signoff run`. Six more targets run outside CI:

| target | what it runs |
| --- | --- |
| `make unit` | the unit characterisation (`doc/unit.rst`) |
| `make crossings` | the shortest bench of each block at the corners beyond CI's three (`doc/crossings.rst`), four at a time (`CROSSING_JOBS=N`) |
| `make sweeps` | the model bench at each corner, then the fitted model over every code, 0 to 70 C and 1.62 to 1.98 V, into `doc/sweeps/` and the plots of the datasheet |
| `make datasheet-runs` | frequency against vref, the starve current noise and the jitter estimate, at `DATASHEET_CORNER` (tt by default) |
| `make datasheet-ref-runs` | the same starve current noise and jitter estimate for `badgiro_ref`, with the reference's own noise, at `DATASHEET_CORNER` |
| `make reference-char` | the reference leaf against its two rival stacks at five corners, 0 to 70 C, 1.62 to 1.98 V and 30 mismatch samples at tt, into `doc/reference_char.csv` |

## Layout of the repository

| folder | contents |
| --- | --- |
| xschem/ | leaf schematics and symbols, drawn and edited as sheets; the regular `gidl_source` and `ring` sheets are typed out by `scripts/gidl_source.tcl` and `scripts/ring.tcl`, with the helpers of `scripts/sheet.tcl` |
| layout/ | Magic Tcl scripts that draw the cells from the kit's devices (`make layout`) |
| spice/ | hand-written top levels, `badgiro` and `badgiro_ref` |
| model/ | Verilog-A model, compiled by OpenVAF into `build/model/` |
| benches/ | ngspice testbenches and the Tcl command benches (trim, supply, dip) |
| scripts/ | trim search, job runner, bench and model decks, model fit, sweeps, jitter estimate, the generators of the schematics |
| signoff/ | configurations (`badgiro`, `badgiro_core`, `badgiro_ref`), the locked limits, the pending list |
| tests/ | Tcl tests, their cases, planted faults |
| doc/ | datasheet, unit characterisation, crossings, design review, design notes, model sweeps, plots and layout pictures |

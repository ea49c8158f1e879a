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
bias lines `nb` and `pb`. These starve a nine-stage ring oscillator, whose
period is nine times the load charge over the starve current. A current-starved
Schmitt trigger and a limited middle inverter turn the slow ring node into a
clean edge without crowbar current.

Tunnelling current hardly depends on temperature, which is why it replaces the
usual subthreshold bias here. It does depend strongly on the oxide thickness,
so the frequency moves with process, and six static trim pins switch 32 to 95
units into the array to bring each part to 10 Hz.

```
 vref ─► clamp_ota ─► gate ─► mirror (pass ═ copy) ─► nb, pb ─► ring (9 stages) ─► schmitt_buffer ─► out
             ▲                  │ drain = vg                      ▲ kick, kick_b        ▲ nb, pb
             └──── vg ◄─────────┴──► gidl_source (32 + 1+2+4+8+16+32 units) ◄── trim0..trim5
 startup: pulls gate down weakly and holds the ring in a fixed pattern until vg is up
```

## Pins

| pin | direction | function |
| --- | --- | --- |
| vdd | supply | 1.62 to 1.98 V |
| vss | supply | ground |
| vref | input | clamp reference, 1.45 V from a bench source (an on-chip reference is later work) |
| trim0..trim5 | input | static trim code, trim5 the most significant bit; high switches a group of units in |
| out | output | wake tick, full rail, for one sky130_fd_sc_hd input |

There is one mode. The timer starts by itself from the supply ramp and runs
for as long as the supply is up.

## Results

All figures come from ngspice on the schematics (no layout is drawn yet),
in the `signoff run signoff/badgiro.toml` made by `bash .ci/run` in a clean clone on 2026-12-25,
whose verdict was SIGNOFF OPEN with only model_agreement open. "Worst" is the
worst corner of tt (27 C, 1.8 V), ss_cold (0 C, 1.62 V) and ff_hot (70 C,
1.98 V). Three rows of the specification ask for the extracted core, and they
are met here on the schematic only.

| row | limit | worst | corner | source |
| --- | --- | --- | --- | --- |
| function_typical, f at code 32 | 8.5 to 11.5 Hz | 11.21 Hz | tt | schematic |
| function_corners, f at code 32 | 6.7 to 20 Hz | 8.07 Hz (18.23 Hz at ss_cold) | ff_hot | schematic |
| trim_accuracy, error at the chosen code | at most 3% | 0.46% (codes 25, 10, 47) | ff_hot | schematic, extracted asked |
| trim_tempco, drift over 0 to 70 C | at most 25% | 13.1% | ff_hot | schematic, extracted asked |
| supply_low, lowest f(VDD)/f(1.8 V) | at least 0.5 | 0.880 | ss_cold | schematic |
| supply_high, highest f(VDD)/f(1.8 V) | at most 2 | 1.169 | ss_cold | schematic |
| supply_stretch (stretch) | at most 10% | 16.4%, missed | tt | schematic |
| output_swing | at least 98% | 100% | tt | schematic |
| output_duty | 40 to 60% | 50.9% | tt | schematic |
| power, code 32 with the hd load | at most 20 nW | 1.13 nW | tt | schematic, extracted asked |
| mismatch, sigma/mean of 30 samples | at most 0.10 | 0.044 | tt | schematic |
| model_agreement | at most 5% | not built | | open in `signoff/pending` |
| clamp_stability, phase margin | at least 45 deg | 56.8 deg | ff_hot | schematic |
| startup, codes 0 and 63 | at most 300 ms | 131 ms | ff_hot | schematic |
| leakage_ratio at 70 C | at least 10 | 73 | ff_hot | schematic |
| restart_low and restart_high (own rows), f after a supply dip | 0.8 to 1.25 | 1.000 and 1.003 | tt, ff_hot | schematic |
| supply_step (own row), vg recovery | at most 100 ms | 6.3 ms | ff_hot | schematic |

Both planted faults were caught. The osc bench at tt also printed an edge of
160 us at the hd input and 0.9 pA of average current in the hd load; the edge
figure is limited by the simulator's time step and is not a row.

One whole-circuit run costs about 170 s of CPU for each second of simulated
time (the osc bench at tt stopped at its fourth rising edge, 0.28 s, after 48 s).
The whole `signoff run` took about 14 minutes on 8 cores, and `.ci/run` about 16.

## Tools and set-up

The project needs `signoff`, the sign-off command installed on the project's
machines, and the tools that it drives: xschem, ngspice 45, tclsh, Magic 8.3 and the
sky130A kit under `$PDK_ROOT`. `signoff run` judges every row of
`signoff/badgiro.limits.toml`. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed, with its reason, in `signoff/pending`, which the tests print.

Two commands on a fresh machine:

```
make osc        # netlists and layouts, then one osc run at typical: frequency, duty, power and edge time at code 32
bash .ci/run    # as root: installs Debian packages with apt-get, then `make test`
```

`.ci/run` calls `apt-get`, so it must run as root (or under sudo). `make test`
runs the Tcl tests, then `signoff run` on each configuration in `signoff/`,
and prints `signoff/pending` whatever the verdict. `make osc` leaves out the
30 mismatch samples of the mismatch row, which only `signoff run` simulates.
The trim bench prints each code's frequency as its run ends.

`make test` is the test command. `make unit` runs the unit characterisation
(`doc/unit.rst`), and `make crossings` runs the shortest bench of each block
at the corners beyond CI's three (`doc/crossings.rst`).

## Layout of the repository

| folder | contents |
| --- | --- |
| xschem/ | leaf schematics and symbols, drawn and edited as sheets; the regular `gidl_source` and `ring` sheets are typed out by `scripts/gidl_source.tcl` and `scripts/ring.tcl` |
| layout/ | Magic Tcl scripts that draw the cells from the kit's devices (`make layout`) |
| spice/ | hand-written top level |
| benches/ | ngspice testbenches and the Tcl command benches (trim, supply, dip) |
| scripts/ | trim search, oscillator runner, the generators of the schematics |
| signoff/ | configuration, the locked limits, the pending list |
| tests/ | trim search tests, their cases, planted faults |
| doc/ | unit characterisation, design review, design notes |

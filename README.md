# chiral-phase

A 6-bit passive phase shifter for 28 GHz, a hard macro on IHP SG13G2 for the receive channel of a
Ka-band imaging radar. Six switched stages give 64 states in steps of 5.625 deg. The 180-degree
stage carries a continuous trim: the junctions of its off arm are reverse-biased from a 5-bit
resistor string, which tunes their capacitance on a resonated common node and moves the phase of
every state by a fraction of a degree a code. The trim codes are picked per state at 27 C and
1.2 V and kept in a table off chip.

```
rf_in ─ L5.6 ─ L11.2 ─ F22.5 ─ F45 ─ F90 ─┬─ balun ═ SPDT ─┬─ rf_out
         │      │       │       │     │   rhigh          │   coil to vss
 state0..4 (one switch driver per stage)     trim_bias ──┘
                                             trim0..4, state5
```

The switched-line bits are a series coil with an sg13_lv bypass switch. The switched-filter bits
are a pi low-pass (coil and two cap_cmim capacitors with shunt switches) with a bypass switch
across it. The 180-degree bit is a lumped Marchand balun followed by an SPDT whose arms sit on DC
islands between cap_cmim blocks. Coils and the balun are lumped models with a Q of 15 at 28 GHz.
Each block is one SPICE subcircuit under `design/`.

## Pins

| Pin | Direction | Function |
|---|---|---|
| rf_in, rf_out | RF | 50-ohm ports, held at 0 V inside the macro, so neighbours couple through capacitors |
| state0 .. state5 | input | phase state k = sum of state_i 2^i, relative phase -k x 5.625 deg |
| trim0 .. trim4 | input | trim code of the 180-degree stage, from the off-chip table |
| vdd, vss | supply | 1.08 to 1.32 V |

## Results

All figures come from the schematic (every block as transistors, with estimated wire loads), in
the sign-off run `signoff run signoff/phase_shifter.toml` at five corners. Each die is trimmed at
27 C and 1.2 V and its codes are held at the corner.

| Corner | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| typical | tt | 1.2 V | 27 C | typical |
| slow | ss | 1.08 V | -40 C | worst case |
| fast | ff | 1.32 V | 85 C | best case |
| cold_high_supply | ss | 1.32 V | -40 C | worst case |
| hot_low_supply | ff | 1.08 V | 85 C | best case |

| Figure | Limit | typical | slow | fast | cold_high_supply | hot_low_supply |
|---|---|---|---|---|---|---|
| RMS phase error after trim | 3.0 deg typical, 5.0 deg every corner | 0.09 deg | 1.52 deg | 0.77 deg | 2.31 deg | 2.17 deg |
| Trim range, lesser of the two 180-degree states | 4 deg min | 8.87 deg | 7.28 deg | 10.30 deg | 8.54 deg | 8.64 deg |
| Worst-state insertion loss | 25 dB max | 12.4 dB | 13.9 dB | 12.0 dB | 12.7 dB | 12.5 dB |
| RMS amplitude error | 3.0 dB max | 0.99 dB | 1.17 dB | 0.90 dB | 0.99 dB | 0.91 dB |
| S11, worst state (stretch) | -6 dB max | -6.26 dB | -6.07 dB | -6.06 dB | -6.43 dB | -6.08 dB |
| Largest trim step (project goal) | 0.5 deg max | 0.34 deg | 0.28 deg | 0.41 deg | 0.33 deg | 0.34 deg |
| Drift from the trim point (design target) | 2.0 deg max | 0 | 0.66 deg | 0.58 deg | 1.56 deg | 1.89 deg |
| States at a rail code at the trim point (design target) | none | 1 | 17 | 25 | 17 | 25 |

| Figure | Limit | Result | Corner |
|---|---|---|---|
| Mismatch samples at or below 5.0 deg (40 samples) | 38 of 40 | 40 of 40 (1.47 to 1.60 deg) | slow |
| Static supply current | 60 uA max | 43.8 uA | typical |
| Input P1dB (stretch) | +3 dBm min | +15.2 dBm | typical |
| Untrimmed error, every state at code 16 (design target) | 1.5 deg RMS, 3 deg peak | 2.23 deg RMS, 5.37 deg peak | typical |
| Model against transistors | 0.5 deg max | not built yet | |

The rows are met on the schematic only. The core is not drawn yet, the Verilog-A model is not
built, and every part still missing is listed in `signoff/pending`, which CI prints, with the
two design targets above that are missed (the untrimmed error and the rail codes). The whole
sign-off run took 12 minutes on 8 cores.

`make drift` tabulates the drift of each bit with one of supply and temperature changed at a
time, and `make crossings` runs the trim and trim_range benches with the process against the
passives. Both run outside CI, and their last results are in `doc/design_notes.md`.

## Getting started

The project needs ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT` (its OSDI models), Tcl 8.6
with tcllib, GNU make, and `signoff`, the sign-off command of this machine. `signoff` judges every
figure against the locked limits in `signoff/phase_shifter.limits.toml`. Only a run whose last
line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list.

Two commands do all the work on a fresh machine:

```
make trim    # trims the typical die and prints its 64-state table of code, phase error and loss
make test    # runs the tcltest suite, then signoff run on every configuration in signoff/
```

`make trim` leaves the code table in `build/trim/codes.csv` and the table with phase error and
loss in `build/trim/trim_table.csv`. CI runs `.ci/run`, which installs the Debian packages it
uses, calls `make test`, prints `signoff/pending` and ends with the tcltest totals.

## Trim procedure

The procedure is the Tcl package `phasetrim` in `trim/`. The `trim` bench (`benches/trim.tcl`)
simulates each stage's two-port alone at 27 C and 1.2 V (the 180-degree stage at each of the 32
codes in both states), writes them as Touchstone 2.0 files and reads them back, cascades them as
T-parameters for the 64 states, and picks the codes. For every candidate code of state 0 it takes
the nearest code for every other state and keeps the set with the least RMS error. The whole
chain is then simulated at the corner with those codes. The stage decks and the chain deck hold
the same instances in the same order, so a seeded sample is the same die in both. The bench
checks this on the tap voltage at code 16 (within 1 uV) and checks the cascade against the chain
(within 0.1 deg and 0.05 dB), and fails otherwise.

Beside the rows' figures the bench prints what the corners are designed against: the cascade
after trim at the trim point (`trim_point_rms_deg`), the states other than 0 at code 0 or 31
(`rail_codes`), the untrimmed cascade with every state at code 16 (`untrimmed_code16_rms_deg`,
`untrimmed_code16_peak_deg`), and the drift of the chain at the corner from the cascade at the
trim point, state by state (`drift_rms_deg`). It also simulates the stages at the corner's own
supply and temperature and prints the change of each state's phase and each bit's step, alone and
in the cascade, which `make drift` collects into a table.

## Layout of the project

| Folder | Contents |
|---|---|
| design/ | one subcircuit a block: line_stage, filter_stage, coil, marchand_balun, spdt, trim_bias, switch_driver, rf_core, phase_shifter |
| benches/ | trim (Tcl command bench), trim_range, idd and p1db (ngspice decks), the drift table script and the crossing corners |
| trim/ | the trim procedure (`package require phasetrim`) |
| tests/ | tcltest suite (`tclsh tests/all.tcl`), its cases and the planted fault |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design notes and the design review table |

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

## Layout

![rf_core as drawn](doc/rf_core.png)

The core of the 180-degree bit (rf_core: the SPDT, the trim bias and the state5 driver) is drawn
in Magic from the kit's device generators, 254 x 373 um. The SPDT lies on top, its common node
`out` on the axis and the two arms mirrored about it, each with its shunt switch at the balun
port, a DC block, the series switch on its islands and a second DC block. The driver sits under
the SPDT's gate pads and the trim bias below, with the rppd string as one column and the tap
tree beside it. in_plus, in_minus and out are on TopMetal2, where the lumped balun and the
common-node coil meet them. The coils and the balun stay lumped models outside the core.

| Target | Does |
|---|---|
| `make layout` | draws the core into `build/layout/rf_core.gds` (`layout/rf_core.tcl`) |
| `make extract` | extracts it flat with Magic, capacitance only, and merges each device's fingers into `build/layout/rf_core.spice` |
| `make drc-magic` | Magic's full DRC rules on the drawn core, fails on any error |
| `make picture` | draws `doc/rf_core.png`, the picture above, from the GDS (`layout/picture.py`) |

Every row simulates the core from `build/layout/rf_core.spice`. KLayout's DRC deck and netgen's
LVS run through `signoff run signoff/rf_core.toml`.

## Results

The core is extracted and the other blocks are schematic (transistors, with the coils and the
balun as lumped models), in the sign-off run `signoff run signoff/phase_shifter.toml` at five
corners. Each die is trimmed at 27 C and 1.2 V and its codes are held at the corner.

| Corner | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| typical | tt | 1.2 V | 27 C | typical |
| slow | ss | 1.08 V | -40 C | worst case |
| fast | ff | 1.32 V | 85 C | best case |
| cold_high_supply | ss | 1.32 V | -40 C | worst case |
| hot_low_supply | ff | 1.08 V | 85 C | best case |

| Figure (extracted core) | Limit | typical | slow | fast | cold_high_supply | hot_low_supply |
|---|---|---|---|---|---|---|
| RMS phase error after trim | 3.0 deg typical, 5.0 deg every corner | 0.18 deg | 2.08 deg | 1.86 deg | 2.31 deg | 2.89 deg |
| Trim range, lesser of the two 180-degree states | 4 deg min | 6.21 deg | 5.39 deg | 6.96 deg | 6.36 deg | 5.74 deg |
| Worst-state insertion loss | 25 dB max | 14.6 dB | 16.1 dB | 13.9 dB | 14.8 dB | 14.9 dB |
| RMS amplitude error | 3.0 dB max | 0.90 dB | 1.13 dB | 0.72 dB | 1.00 dB | 0.73 dB |
| S11, worst state (stretch) | -6 dB max | -5.26 dB | -5.07 dB | -5.24 dB | -5.47 dB | -5.12 dB |
| Largest trim step (project goal) | 0.5 deg max | 0.24 deg | 0.21 deg | 0.28 deg | 0.25 deg | 0.23 deg |
| RMS phase error after trim (design target) | 2.5 deg max | 0.18 deg | 2.08 deg | 1.86 deg | 2.31 deg | 2.89 deg |
| Drift from the trim point (design target) | 2.0 deg max | 0 | 0.76 deg | 0.52 deg | 1.21 deg | 1.26 deg |
| States at a rail code at the trim point (design target) | none | 6 | 35 | 42 | 35 | 42 |

| Figure (extracted core) | Limit | Result | Corner |
|---|---|---|---|
| Mismatch samples at or below 5.0 deg (40 samples) | 38 of 40 | 40 of 40 (1.90 to 2.32 deg) | slow |
| Static supply current | 60 uA max | 48.2 uA | typical |
| Input P1dB (stretch) | +3 dBm min | +16.3 dBm | typical |
| Untrimmed error, every state at code 16 (design target) | 1.5 deg RMS, 3 deg peak | 2.01 deg RMS, 4.46 deg peak | typical |
| Model against transistors | 0.5 deg max | not built yet | |

| Figure of `signoff run signoff/rf_core.toml` (extracted core) | Limit | Result |
|---|---|---|
| Trim range of the 180-degree stage alone, balun and coil lumped | 4 deg min | 6.98 deg typical, 6.17 deg at worst (hot_low_supply) |
| KLayout DRC | no violation | no violation |
| LVS | match | 194 devices and 11 ports match |
| Planted DC block at half its area | fails LVS | fails LVS |

Every binding row is met at all five corners on the extracted core. The Verilog-A model is not
built, and every part still missing is listed in `signoff/pending`, which CI prints, with the
design targets above that are missed (the untrimmed error, the rail codes, the error target at
hot_low_supply and S11). Against the schematic, the drawn core costs about 2 dB of stage loss and
a third of the trim range, mostly through 171 fF of coupling across each off series switch
(`doc/design_notes.md`, Drawn core). Both sign-off runs together took 14 minutes on 8 cores.

`make drift` tabulates the drift of each bit with one of supply and temperature changed at a
time, and `make crossings` runs the trim and trim_range benches with the process against the
passives. Both run outside CI, and their last results are in `doc/design_notes.md`.

## Getting started

The project needs ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT` (its OSDI models and Magic
set-up), Magic 8.3, KLayout, Tcl 8.6 with tcllib, GNU make, and `signoff`, the sign-off command of
this machine. `signoff` judges every figure of the chain against the locked limits in
`signoff/phase_shifter.limits.toml`, and the drawn core in `signoff/rf_core.toml`. Only a run
whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on the pending list.

Two commands do all the work on a fresh machine:

```
make trim    # draws and extracts the core, trims the typical die and prints its 64-state table
make test    # runs the tcltest suite, draws the core and checks it with Magic's DRC, extracts it and runs signoff on every configuration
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

The extracted core is one flat subcircuit whose inner nets carry their schematic path joined by
underscores (`xbias_tap` for `xbias.tap`). The trim and trim_range benches read the names of the
tap and the islands from the netlist they simulate (`phasetrim::inner_net`), so they run alike
with and without `--schematic`.

## Layout of the project

| Folder | Contents |
|---|---|
| design/ | one subcircuit a block: line_stage, filter_stage, coil, marchand_balun, spdt, trim_bias, switch_driver, rf_core, phase_shifter |
| layout/ | the drawn core (rf_core.tcl and one file a block), the extraction and finger merge, Magic's DRC, the resistor marks and the picture |
| benches/ | trim and trim_range (Tcl command benches, trim_range running `trim_range.sp`), idd and p1db (ngspice decks), the core's own trim range, the drift table script and the crossing corners |
| trim/ | the trim procedure (`package require phasetrim`) |
| tests/ | tcltest suite (`tclsh tests/all.tcl`), its cases and the planted faults |
| signoff/ | the two sign-off configurations, the locked limits and the pending list |
| doc/ | design notes, the design review table and the picture of the core |

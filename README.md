# chiral-phase

A 6-bit passive phase shifter for 28 GHz, a hard macro on IHP SG13G2 for the receive channel of a
Ka-band imaging radar. Six switched stages give 64 states in steps of 5.625 deg. The 180-degree
stage carries a continuous trim: the junctions of its off arm are reverse-biased from a 5-bit
resistor string, which tunes their capacitance on a resonated common node and moves the phase of
every state by a fraction of a degree a code. A range bank on a sixth trim pin lags the whole
window by 5 to 8 deg, so the trim reaches about 12 deg in two overlapping windows. The trim codes
are picked per state at 27 C and 1.2 V and kept in a table off chip, one for 28 GHz and, beyond
the specification, one for every channel from 26 to 30 GHz in steps of 0.5 GHz.

```
rf_in ─ L5.6 ─ L11.2 ─ F22.5 ─ F45 ─ F90 ─┬─ balun ═ SPDT ─┬─ rf_out
         │      │       │       │     │   rhigh          │   coil to vss
 state0..4 (one switch driver per stage)     trim_bias ──┘
                                             trim0..5, state5

each bit:  ──┬── strap ── drawn cell ── strap ──┬──     filter bit's arms:
             └──────────── coil ────────────────┘      gnd_in, gnd_out ── straps ── vss
```

The switched-line bits are a series coil with an sg13_lv bypass switch. The switched-filter bits
are a pi low-pass (coil and two cap_cmim capacitors with shunt switches) with a bypass switch
across it. The 180-degree bit is a lumped Marchand balun followed by an SPDT whose arms sit on DC
islands between cap_cmim blocks, with a switched 50 fF cap_cmim (the range bank) on its common
node. Coils and the balun are lumped models with a Q of 15 at 28 GHz. Each bit is a drawn cell
of its switches, MIMs, rhigh feeds and driver, with its coil beside it, and the inductance of its
drawn straps, which the extraction leaves out, is carried beside it in the chain.
Each block is one SPICE subcircuit under `design/`; a drawn cell also has a view for simulation
from its schematic with the wire loads of its drawing, `design/wired/CELL.spice` (`make wires`).

## Pins

| Pin | Direction | Function |
|---|---|---|
| rf_in, rf_out | RF | 50-ohm ports, held at 0 V inside the macro, so neighbours couple through capacitors |
| state0 .. state5 | input | phase state k = sum of state_i 2^i, relative phase -k x 5.625 deg |
| trim0 .. trim4 | input | string code of the 180-degree stage's trim, from the off-chip table |
| trim5 | input | range bank, high switches it in and lags the trim window by 5 to 8 deg |
| vdd, vss | supply | 1.08 to 1.32 V |

## Layout

![rf_core as drawn](doc/rf_core.png)

The core of the 180-degree bit (rf_core: the SPDT with its range bank, the trim bias and the
state5 driver) is drawn in Magic from the kit's device generators, 254 x 396.5 um. The SPDT lies
on top, its common node `out` on the axis and the two arms mirrored about it, each with its
shunt switch at the balun port, a DC block, the series switch on its islands and a second DC
block. The range bank sits above the SPDT on the axis, with trim5 on the top edge. Each source
and drain strip of the switches is tapped by one via at its end, which halves the coupling
across an off series switch against the generator's stacked strips. Each shunt switch and the
bank's switch end on a short bus to a ground pin of their own (gnd_plus, gnd_minus, gnd_bank),
so that the strap to the macro's ground is carried beside the core. The driver sits under
the SPDT's gate pads and the trim bias below, with the rppd string as one column and the tap
tree beside it. in_plus, in_minus and out are on TopMetal2, where the lumped balun and the
common-node coil meet them. The coils and the balun stay lumped models outside the core.

![the five bits as drawn](doc/bits.png)

The five bits (above, in chain order) are drawn as cells of their own, each from the sizes in
its thin subcircuit (`design/bit5p6.spice` to `design/bit90.spice`), by one script a kind of
stage: `layout/line_bit.tcl` draws a bypass switch between two RF collectors on TopMetal2, and
`layout/filter_bit.tcl` a pi's two shunt arms with the bypass between them. A filter bit's MIM
stands under its port's TopMetal2 with its shunt rows behind it, and each arm ends on a ground
pin of its own (gnd_in, gnd_out). The 45-degree bit's arms are four MIM units each, each unit
beside its own three rows of switch. Every cell holds its bit's switch driver and rhigh feeds,
and its coil stays a lumped model beside it in the chain.

Magic extracts capacitance only, so every RF strap of the cells (port bars, feeds, drain and
ground buses) is estimated from its drawn geometry by a partial self-inductance formula and
carried in the chain as a `strap` instance beside its cell, with its metal, width and length
in the line's comment (`layout/straps.tcl`). A strap that moves no figure, such as the leg to a
one-finger bypass, stands there as a comment with its reason.

| Target | Does |
|---|---|
| `make layout` | draws the core and the five bits into `build/layout/*.gds` (`layout/rf_core.tcl`, `layout/bit.tcl`) |
| `make extract` | extracts each flat with Magic, capacitance only, and merges each device's fingers into `build/layout/*.spice` |
| `make drc-magic` | Magic's full DRC rules on every drawn cell, fails on any error |
| `make straps` | writes each strap's inductance and resistance, from the geometry that `make layout` wrote to `build/layout/*.straps`, into the chain and the core's bench |
| `make straps-check` | fails where a committed strap value differs from the drawn geometry's (part of `make test`) |
| `make wires` | writes each drawn cell's schematic view for simulation, `design/wired/CELL.spice`: its schematic as LVS compares it, with the wire loads of its extraction lumped by pair of schematic nets (`layout/wire_loads.tcl`) |
| `make wires-check` | fails where a committed view in `design/wired/` differs from what its schematic and extraction give (part of `make test`) |
| `make picture` | draws `doc/rf_core.png` and `doc/bits.png` from the GDS (`layout/picture.py`, `layout/bits_picture.py`) |

Every row of `signoff/phase_shifter.toml` simulates the core and the bits from their
extractions, with the straps beside them. KLayout's DRC deck and netgen's LVS run through
`signoff run signoff/rf_core.toml` and `signoff run signoff/bits.toml`, against the schematics in
`design/`, which hold devices only: the sign-off command's LVS refuses a wire load in a schematic
as an element that can't be drawn. The specification judges its mismatch row on the schematic
too, so `signoff/phase_shifter_schematic.toml` simulates every block from its schematic, each
drawn cell from its view in `design/wired/` (the same subcircuit with its drawn wire loads as the
kit's `cparasitic`) and the balun from its own schematic, which carries its estimates. A
simulation of the extraction never reads a wired view, so no load is counted twice.

## Results

The core and the five bits are extracted, with their straps beside them, and the coils and the
balun are lumped models, in the sign-off run `signoff run signoff/phase_shifter.toml` at five
corners. Each die is trimmed at 27 C and 1.2 V and its codes are held at the corner. The figures
below come from that configuration's benches run with `signoff sim` on the final design: the trim
bench from `make datasheet-runs` (`build/datasheet/trim`), trim_range and model at the five
corners (`build/final_rows`), idd and p1db at typical, and the settling bench at slow and
hot_low_supply (`build/datasheet/settling`).

| Corner | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| typical | tt | 1.2 V | 27 C | typical |
| slow | ss | 1.08 V | -40 C | worst case |
| fast | ff | 1.32 V | 85 C | best case |
| cold_high_supply | ss | 1.32 V | -40 C | worst case |
| hot_low_supply | ff | 1.08 V | 85 C | best case |

| Figure (extracted core and bits) | Limit | typical | slow | fast | cold_high_supply | hot_low_supply |
|---|---|---|---|---|---|---|
| RMS phase error after trim | 3.0 deg typical, 5.0 deg every corner | 0.16 deg | 1.24 deg | 1.77 deg | 2.00 deg | 3.11 deg |
| Trim range, lesser of the two 180-degree states and the two windows | 4 deg min | 6.39 deg | 5.38 deg | 7.59 deg | 6.18 deg | 6.37 deg |
| Worst-state insertion loss | 25 dB max | 16.5 dB | 18.4 dB | 15.8 dB | 17.0 dB | 16.7 dB |
| RMS amplitude error | 3.0 dB max | 1.67 dB | 1.89 dB | 1.47 dB | 1.69 dB | 1.51 dB |
| S11, worst state (stretch) | -6 dB max | -5.44 dB | -5.23 dB | -5.40 dB | -5.68 dB | -5.23 dB |
| Largest trim step (project goal) | 0.5 deg max | 0.26 deg | 0.23 deg | 0.31 deg | 0.26 deg | 0.26 deg |
| RMS phase error after trim (design target) | 2.5 deg max | 0.16 deg | 1.24 deg | 1.77 deg | 2.00 deg | 3.11 deg (missed) |
| Drift from the trim point (design target) | 2.0 deg max | 0 | 1.26 deg | 0.44 deg | 1.99 deg | 1.99 deg |
| States at a rail code at the trim point (design target) | none | 7 | 2 | 23 | 2 | 23 |
| Reach margin at the trim point (project row) | 1.0 deg min | -3.11 deg | -2.10 deg | -10.91 deg | -2.10 deg | -10.91 deg |
| 45-degree bit's move from the typical trim point (project row) | 2.0 deg max | 0 | 5.32 deg | 6.19 deg | 5.32 deg | 6.19 deg |
| RMS phase error after trim, Verilog-A model chain (project row) | 5.0 deg max | 0.16 deg | 1.27 deg | 1.77 deg | 2.00 deg | 3.11 deg |
| Model against transistors, RMS phase error after trim | 0.5 deg max | 0.0008 deg | 0.0301 deg | 0.0019 deg | 0.0022 deg | 0.0010 deg |

The model rows come from the `model` bench: cards fitted in the run to the transistor stages
(extracted core and bits), codes picked on the model at 27 C and 1.2 V and judged on the model
chain at the corner, compared with the transistor stage cascade picked and judged the same way.
The reach margin is the least in-chain trim range over the 64 states at the corner's trim point,
both windows, less the spread of their untrimmed error at code 48.

Drawing the bits cost the corners part of their margin. Before, with schematic bits, the worst
corner was 1.58 deg after trim (hot_low_supply) and the worst loss 15.0 dB. The extraction moved
the filter bits' steps by up to 15 deg and their straps brought the 45-degree bit's MIM closer to
resonance, so the chain was re-centred on the extraction in three recorded runs of the sizing
script (`doc/design_notes.md`, Drawn bits). Every binding row holds at every corner, and of the
design targets that were met before only the 2.5 deg target at hot_low_supply is lost (3.11 deg),
where 23 states sit outside the trim's reach at the ff trim point.

The chain is trimmed at 28 GHz. The same die can also keep a code table for every channel from
26 to 30 GHz in steps of 0.5 GHz, picked from the same sweep. The RMS phase error away from
28 GHz is as follows, with the 28 GHz codes and with each channel's own (`trim` bench, extracted
core and bits, printed; the 27 and 29 GHz channel rows are project rows at 2.0 deg, typical).

| RMS phase error after trim | typical | slow | fast | cold_high_supply | hot_low_supply |
|---|---|---|---|---|---|
| 26 GHz, 28 GHz codes | 12.17 deg | 15.38 deg | 10.59 deg | 14.31 deg | 12.54 deg |
| 26 GHz, channel codes | 5.43 deg | 3.11 deg | 8.88 deg | 1.93 deg | 11.00 deg |
| 27 GHz, 28 GHz codes | 6.89 deg | 9.03 deg | 5.85 deg | 7.75 deg | 7.71 deg |
| 27 GHz, channel codes | 0.73 deg | 0.98 deg | 4.25 deg | 1.86 deg | 6.22 deg |
| 28 GHz | 0.16 deg | 1.24 deg | 1.77 deg | 2.00 deg | 3.11 deg |
| 29 GHz, 28 GHz codes | 7.48 deg | 6.91 deg | 6.79 deg | 10.81 deg | 5.45 deg |
| 29 GHz, channel codes | 1.25 deg | 3.60 deg | 2.46 deg | 6.04 deg | 3.47 deg |
| 30 GHz, 28 GHz codes | 14.51 deg | 14.11 deg | 12.55 deg | 19.50 deg | 10.47 deg |
| 30 GHz, channel codes | 5.94 deg | 10.18 deg | 3.78 deg | 14.59 deg | 4.67 deg |

With one table, ideal bits of this topology give 4.27 and 4.26 deg at 27 and 29 GHz (8.35 and
8.73 deg at 26 and 30 GHz), which is the floor of the 28 GHz codes (design review, finding 31).

| Figure (extracted core and bits) | Limit | Result | Corner |
|---|---|---|---|
| Mismatch samples at or below 5.0 deg (40 samples), extracted core and bits | 38 of 40 | 40 of 40 (0.77 to 1.38 deg) | slow |
| Static supply current | 60 uA max | 48.7 uA, worst window after a change of state and code, with its settling and one pin edge (30.1 uA at rest) | typical |
| Input P1dB (stretch) | +3 dBm min | met by the bench's reading, which is not a compression point (below) | typical |
| Untrimmed error, every state at code 48 (design target) | 1.5 deg RMS, 3 deg peak | 4.28 deg RMS, 10.14 deg peak | typical |
| Settling to 0.5 deg after a state5 change (stretch) | 1000 ns max | 1427 ns (missed) | slow |
| Settling to 0.5 deg after a state5 change (stretch) | 1000 ns max | 231 ns | hot_low_supply |

The idd bench takes the worst of eight 20 ns windows, one at the end of each 200 ns step of state
and code. Its 48.7 uA is the window that ends 10 ps into the pins' next edge at 400 ns, so it
holds the settling after a change of state and code and one pin edge; the first window, with the
supply at rest, reads 30.1 uA, nearly all of it the trim string. The p1db bench reads the gain
1.07 to 1.43 ns into the tone, before the input's DC level settles behind its 2 pF coupling
capacitor. Its reading of +17.6 dBm is not the compression point: once the input settles, the gain
at +17.6 dBm is compressed by more than 1 dB. The RF input power is bounded at +3 dBm, the
specification's P1dB row; above it the voltages across the switches' terminals were not checked
against the sg13_lv limits, and at +17.6 dBm they exceed them.

| Figure of `signoff run signoff/phase_shifter_schematic.toml` (every block from its schematic, the drawn cells with their wire loads) | Limit | Result | Corner |
|---|---|---|---|
| Mismatch samples at or below 5.0 deg (40 samples) | 38 of 40 | 40 of 40 (1.22 to 1.37 deg) | slow |
| Planted fault: the wire-load script writes aF where it means fF | fails the row | 0 of 40 (11.41 to 11.56 deg) | slow |

| Figure of `signoff run signoff/rf_core.toml` (extracted core) | Limit | Result |
|---|---|---|
| Trim range of the 180-degree stage alone, balun, coil and straps lumped, both windows | 4 deg min | 7.79 deg typical, 6.71 deg at worst (slow) |
| KLayout DRC | no violation | no violation |
| LVS | match | 198 devices and 15 ports match |
| Planted DC block at half its area | fails LVS | fails LVS |

| Figure of `signoff run signoff/bits.toml` (extracted bits) | Limit | typical | slow | fast |
|---|---|---|---|---|
| Step of bit5p6 alone, coil and straps beside it | 5.0 to 9.6 deg | 7.54 deg | 7.01 deg | 7.52 deg |
| Step of bit11p2 alone | 5.3 to 9.7 deg | 7.65 deg | 7.33 deg | 7.64 deg |
| Step of bit22p5 alone | 16.0 to 22.9 deg | 19.82 deg | 20.89 deg | 18.04 deg |
| Step of bit45 alone | 21.7 to 46.1 deg | 32.87 deg | 44.06 deg | 23.70 deg |
| Step of bit90 alone | 44.2 to 50.2 deg | 47.32 deg | 48.11 deg | 46.28 deg |
| KLayout DRC, LVS | no violation, match | no violation, all five match (6 or 14 devices each) | | |
| Planted MIM unit of bit45 drawn 1 um small | fails LVS | fails LVS | | |

A bit alone steps less or more than its share of the chain, because the bits are centred in the
cascade, where each bit's reflections meet its neighbours'. Each window spans the drawn bit's
step at the three corners as the chain is centred on it, widened by 2 deg each side, which is
the chain's whole drift budget moved onto half of the states.

The planted faults of `signoff/phase_shifter.toml`: the common-node coil at ten times its value
fails `trim_range` at every corner (0.93 to 1.29 deg), and the 45-degree stage's coil at the
90-degree stage's value moves the model's own error to 5.92 to 11.28 deg at the five corners.
The third, the 90-degree cell with the 45-degree stage's capacitor, is not caught: the cell is
drawn, so the sign-off command finds its extraction no longer the patched cell's and gives the
row no value, and it stands in `signoff/pending` as a listed case.

Every binding row and the model's agreement with the transistors are met at all five corners on
the extracted core and bits. `signoff run signoff/phase_shifter.toml` ends SIGNOFF OPEN, because
the one item that fails, the capacitor slip above, is on the pending list, and `signoff run
signoff/rf_core.toml`, `signoff run signoff/bits.toml` and `signoff run
signoff/phase_shifter_schematic.toml` end SIGNOFF PASS. The schematic configuration's planted
fault, the wire-load script writing its loads in aF where it means fF, fails its mismatch row.
`signoff/pending`, which CI prints, also lists the design targets and project rows that are missed
(the error target at hot_low_supply, the untrimmed error, the rail codes, the reach margin, the
45-degree bit's move, S11 and the settling at slow) and the start-up trim, which is not built yet.
The whole CI run (`.ci/run` on a clean clone with an empty HOME: the tcltest suite, layout, Magic
DRC, the strap and wire-load checks, extraction and the four sign-off runs) took 1092 s, about 18
minutes, on 8 cores, as `.ci/run` prints it; the schematic configuration's 40 samples and its
planted fault took 424 s of it.

The integrator's document is [`doc/datasheet.md`](doc/datasheet.md): pins, ranges, every row at
the five corners, settling, the band, the production trim and the states out of reach.

These targets run outside CI, and their last results are in `doc/design_notes.md`:

| Target | Does |
|---|---|
| `make trim-map` | every state at every code at each corner's trim point and at the corner, from the transistor stage two-ports, with the model's map beside it, and its misses (states out of reach, model points more than 0.5 deg off) in `build/trim_map/summary.md` |
| `make datasheet-runs` | the trim bench at the five corners and the settling bench at slow and hot_low_supply, into `build/datasheet/` |
| `make plots` | the datasheet's curves (`doc/datasheet_*.png`) from those runs and the trim map, with gnuplot (Debian's `gnuplot-nox`) |
| `make sizing` | the joint least-squares sizing of the five bits on the stage cascade at five corners, with the reach margin, the 45-degree bit's move and the drift in its objective (`benches/size_bits.tcl`), on the extracted bits; `SIZING_ARGS="-sizes coils"` moves the coils alone, `-weight TERM=WEIGHT` changes a term's weight, and `tclsh benches/apply_sizes.tcl SIZE_FILE` writes a result into the chain and the cells |
| `make size-bit45` | candidate sizes of the 45-degree bit with its step on the coil, judged on the trim bench's stage files at the three trim points, all on the schematic bits (`benches/size_bit45.tcl`) |
| `make settling-tone` | the settling bench's check with a 28 GHz tone at slow |
| `make drift` | the drift of each bit with one of supply and temperature changed at a time |
| `make crossings` | the trim and trim_range benches with the process against the passives, at slow and fast with every coil 3 % above and below its value, and at slow and fast with every strap estimate at half and twice its value |

## Getting started

The project needs ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT` (its OSDI models and Magic
set-up), Magic 8.3, KLayout, OpenVAF, Tcl 8.6 with tcllib, GNU make, and `signoff`, the sign-off
command of this machine. `signoff` judges every figure of the chain against the locked limits in
`signoff/phase_shifter.limits.toml`, the schematic chain against
`signoff/phase_shifter_schematic.limits.toml`, the drawn core in `signoff/rf_core.toml` and the
drawn bits in `signoff/bits.toml`. Only a run
whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on the pending list.

Two commands do all the work on a fresh machine:

```
make trim    # draws and extracts the core and the bits, trims the typical die and prints its 64-state table
make test    # runs the tcltest suite, draws every cell and checks it with Magic's DRC, checks the strap values, extracts the cells, checks the wired views and runs signoff on every configuration
```

`make trim` leaves the code table in `build/trim/codes.csv`, the tables of the channels from 26 to
30 GHz in `build/trim/codes_channels.csv`, and the table with phase error and loss in
`build/trim/trim_table.csv`. CI runs `.ci/run`, which installs the Debian packages it
uses, calls `make test`, prints `signoff/pending` and ends with the tcltest totals.

## Verilog-A model

Each stage has a model in `model/`, one module a kind of stage, compiled by OpenVAF and pin for
pin the same as the transistor block, so that `model/phase_shifter_model.spice` drops into a deck
in place of the chain.

| Module | Stands for | Pins |
|---|---|---|
| line_stage_model | xs1, xs2 (line_stage) | rf_in rf_out bit vdd vss |
| filter_stage_model | xs3 to xs5 (filter_stage) | rf_in rf_out bit vdd vss |
| stage180_model | balun, rf_core and common coil, n5 to rf_out | rf_in rf_out state5 trim0..trim5 vdd vss |

The state and trim inputs are DC levels against vdd/2. Each state is an ideal transformer of
ratio +1 or -1 followed by a pi of three branches (a resistor in series with a coil, and a
capacitor across both), fitted exactly to the stage's two-port at 28 GHz with every element zero
or positive. The inversion is used only where the plain pi would need a negative element, which
is the 180-degree stage's select 1 state. The drawn 90-degree bit's reference state fits neither
way, because one shunt branch comes out 1 % below zero conductance. A branch up to 3 % below zero
is taken at zero conductance, and its susceptance is moved until the pi's S21 has the stage's
phase again, so that state is exact in phase and not in loss. In the 180-degree model each element is a cubic in the
string code on each of the three segments of the graded string (string codes 0 to 7, 8 to 22 and
23 to 31), with its own set for each window of the range bank (parameters
`{r,l,c}_{in,thru,out}_s{0,1}_w{0,1}_g{1,2,3}_p{0..3}`, window w0 with the bank in). The model is exact at 28 GHz only. At 26 and 30 GHz the 180-degree stage is about 31 deg
off, which is the balun's group delay, so band figures must come from the transistor stages.

The cards are fitted in the sign-off run from the transistor stages at the same corner, one set
at 27 C and 1.2 V with which the codes are picked and one at the corner with which they are
judged (`benches/model.tcl`). `make model` runs the model bench at the five corners and writes
the seven card sets an integrator needs to `build/model/` (trim points `trim_point_tt`,
`trim_point_ss` and `trim_point_ff`, and `corner_slow`, `corner_fast`,
`corner_cold_high_supply` and `corner_hot_low_supply`), with the compiled modules and the model
chain. A card file ends with the line `* end of model cards`, and `phasemodel::read_cards`
refuses a file without it or a card whose parameter count differs from its module's, because
ngspice runs a missing parameter on its default without a message. It also refuses what the
fitter never writes: a resistance, inductance or capacitance below zero at any code, a
transformer ratio other than +1 or -1, and knots that are not whole string codes from 1 to 30
in increasing order.

## Trim procedure

The procedure is the Tcl package `phasetrim` in `trim/`. A trim code runs from 0 to 63. Its low
five bits drive trim0 to trim4 (the string code), and trim5 is high for codes 0 to 31, so the
bank is in for the lower half. The phase then rises with the code over both windows, except for
a step back of 1.4 to 2.6 deg between codes 31 and 32, where the windows overlap. Code 48 (string
code 16, bank out) is the middle code of the untrimmed figures.

The `trim` bench (`benches/trim.tcl`) simulates each stage's two-port alone at 27 C and 1.2 V
from 26 to 30 GHz in steps of 0.5 GHz (the 180-degree stage at each of the 64 codes in both
states), writes them as Touchstone 2.0 files and reads them back, cascades them as T-parameters
for the 64 states, and picks the codes. For every candidate code of state 0 it takes the
nearest code for every other state and keeps the set with the least RMS error, so each state
gets a window and a string code. The 28 GHz table is the product's (`codes.csv`), and the same
pick at every point of the sweep gives a table a channel (`codes_channels.csv`, a column a
channel in GHz). The whole chain is then simulated at the corner with the 28 GHz codes from 26
to 30 GHz in steps of 1 GHz, and once more at 26, 27, 29 and 30 GHz with each channel's own
codes. A mismatch sample (a header that loads the MOS library's mismatch section) runs the 28 GHz
pick and chain alone, because the band, the channel tables and the per-bit figures come from the
nominal runs. The stage decks, the reading of their results and the headers at other conditions
are in the simulation package (`sim/stages.tcl`, `sim/ngspice.tcl`), shared with the model bench. The stage decks
and the chain deck hold the same instances in the same order, so a seeded sample is the same die
in both. The bench checks this on the tap voltage at the middle code (within 1 uV) and checks
the cascade against the chain (within 0.1 deg and 0.05 dB), and fails otherwise.

A real die is trimmed from its measured files with the same pick:
`tclsh trim/trim_die.tcl chain FOLDER codes.csv` reads the chain in every state at every code
(`chain_state<k>_code<c>.s2p`), and `stages` in place of `chain` reads stage files named as the
trim bench writes them. It prints the die's RMS phase error, loss, amplitude error, S11 and rail
count, and writes its code table (`doc/datasheet.md`, Production trim). With `channels` after
the file name it writes the table of every channel from 26 to 30 GHz instead.

Beside the rows' figures the bench prints what the corners are designed against: the cascade
after trim at the trim point (`trim_point_rms_deg`), the states other than 0 at code 0 or 63
(`rail_codes`), the untrimmed cascade with every state at code 48 (`untrimmed_code16_rms_deg`,
`untrimmed_code16_peak_deg`, named for the string code), and the drift of the chain at the
corner from the cascade at the trim point, state by state (`drift_rms_deg`). The reach of the
trim at the corner's trim point is the least range over the 64 states across both windows
(`least_trim_range_deg`) less the spread of the untrimmed error at code 48 with state 0 at zero
(`untrimmed_code16_spread_deg`), printed as `reach_margin_deg`. The bench also simulates the
stages at the typical trim point and prints each bit's change of step in the cascade from there
(`bit_step_move_bit<n>_deg`, the 45-degree bit's magnitude as `bit45_step_move_deg`). It also
simulates the stages at the corner's own supply and temperature and prints the change of each
state's phase and each bit's step, alone and in the cascade, which `make drift` collects into a
table.

The extracted core is one flat subcircuit whose inner nets carry their schematic path joined by
underscores (`xbias_tap` for `xbias.tap`). The trim and trim_range benches read the names of the
tap and the islands from the netlist they simulate (`phasesim::inner_net`), so they run alike
with and without `--schematic`.

## Layout of the project

| Folder | Contents |
|---|---|
| design/ | one subcircuit a block: line_stage, filter_stage, the five drawn bits (bit5p6 to bit90), coil, strap, marchand_balun, spdt, trim_bias, switch_driver, rf_core, phase_shifter; `wired/`, each drawn cell's schematic with its wire loads for simulation, generated by `make wires` |
| layout/ | the drawn core (rf_core.tcl and one file a block), the bits (bit.tcl, line_bit.tcl, filter_bit.tcl), the strap estimates (straps.tcl), the wire loads of the schematic views (wire_loads.tcl), the extraction and finger merge, Magic's DRC, the resistor marks and the pictures |
| benches/ | trim, model, trim_range and settling (Tcl command benches, trim_range running `trim_range.sp`), idd and p1db (ngspice decks), the core's own trim range, the bits alone (`bit_steps.tcl`), and the configurations and scripts of the targets outside CI (trim map, sizing and its size writer, settling tone, drift table, crossing corners) |
| trim/ | the trim procedure that runs on measured files (`package require phasetrim`): Touchstone, network and cascade, the pick, the code and channel tables, the production trim and `trim_die.tcl` |
| sim/ | the benches' simulation machinery (`package require phasesim`): stage decks, ngspice runs, net names, bench helpers, step moves, settling, the trim map, sizing and the 45-degree bit's search |
| model/ | the Verilog-A stage models and the model chain, with the fitter, the card files and the model network (`package require phasemodel`) |
| tests/ | tcltest suite (`tclsh tests/all.tcl`), its cases and the planted faults |
| signoff/ | the four sign-off configurations, the locked limits and the pending list |
| doc/ | the datasheet with its curves and their script (`plots.gp`, `plot_data.tcl`), design notes, the design review table and the pictures of the core and the bits |

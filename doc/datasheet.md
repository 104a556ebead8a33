# chiral-phase: 6-bit 28 GHz phase shifter with continuous trim

The macro is a passive 6-bit phase shifter for 28 GHz on IHP SG13G2, made for the receive
channel of a Ka-band imaging radar. Six switched stages give 64 states 5.625 deg apart. The
180-degree stage ends the chain, and its SPDT carries a continuous trim: a 5-bit string code
sets a reverse bias on the junctions of the arm that is off, which moves the phase of every
state by about 0.2 deg a code, and a range bank on a sixth trim pin lags the whole window by 5
to 8 deg. Each die is trimmed once at 27 C and 1.2 V, and its 64 codes are kept in a table off
chip and applied with the state. A table for every channel from 26 to 30 GHz can be kept beside
the 28 GHz one.

Every figure below names the run that made it and says whether it comes from the extracted
layout, the schematic or the model. "Extracted" means the 180-degree core (SPDT, trim bias and
state5 driver) and the five bits simulated from their Magic extractions, with the inductance of
their drawn straps estimated and carried beside them, and the coils and balun as lumped Q-15
models.

## Block diagram

```
rf_in ─ L5.6 ─ L11.2 ─ F22.5 ─ F45 ─ F90 ─┬─ balun ═ SPDT ─┬─ rf_out
         │      │       │       │     │   rhigh          │   coil to vss
 state0..4 (one switch driver per stage)     trim_bias ──┘
                                             trim0..5, state5
```

L5.6 and L11.2 are switched-line stages (a series coil with a bypass switch). F22.5, F45 and
F90 are switched-filter stages (a pi low-pass with bypass and shunt switches). The 180-degree
stage is a lumped Marchand balun and an SPDT whose arms sit on DC islands between MIM blocks,
with a 50 fF MIM switched from its common node to ground by trim5 (the range bank). The trim
bias is an rppd string of 32 taps with a transmission-gate tree, which feeds the off arm's
islands and holds the on arm at 0 V. Each bit is a drawn cell of its switches, MIMs, rhigh
feeds and driver, with its coil beside it. The shunt arms of the filter bits and of the SPDT end
on ground pins of their own, which the macro's ground must meet with short, wide straps: the
figures hold for the strap inductances carried in `design/phase_shifter.spice`, and the chain
misses its rows with every strap at twice its estimate (`make crossings`).

## Pins

| Pin | Direction | Function |
|---|---|---|
| rf_in | RF | 50-ohm input, 0 V DC inside the macro |
| rf_out | RF | 50-ohm output, 0 V DC inside the macro (through the common-node coil) |
| state0 .. state5 | input, CMOS | phase state k = sum of state_i 2^i, relative phase -k x 5.625 deg |
| trim0 .. trim4 | input, CMOS | string code 0 to 31 of the 180-degree stage, the low five bits of the trim code |
| trim5 | input, CMOS | range bank, high for trim codes 0 to 31 |
| vdd | supply | 1.08 to 1.32 V |
| vss | ground | RF and DC ground |

State 0 has every bit in its reference state. State k lags state 0 by k x 5.625 deg at 28 GHz
once trimmed. state5 selects the 180-degree arm, and the trim code acts on whichever arm is off.

## Operating range

| Parameter | Range |
|---|---|
| Supply vdd | 1.08 to 1.32 V |
| Temperature | -40 to 85 C |
| Frequency | 28 GHz, with the band figures below for 26 to 30 GHz |
| Trim condition | 27 C, 1.2 V |
| RF input power | up to +3 dBm, the specification's P1dB row |

Absolute maximum ratings are those of the kit's sg13_lv devices and MIM capacitors. The macro
adds none of its own, and supply and temperature outside their ranges were not simulated. Above
+3 dBm of RF input the voltages across the switches' terminals were not checked against the
sg13_lv limits, and at +17.6 dBm they exceed them.

## Electrical characteristics

All rows at 28 GHz, from the benches of `signoff/phase_shifter.toml` at the five corners below
(`make datasheet-runs`, run folder `build/datasheet/trim`; trim_range and model in
`build/final_rows`), extracted core and bits. The codes are picked at 27 C and 1.2 V on each corner's own process and
passives, then held at the corner's supply and temperature.

| Corner | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| typical | tt | 1.2 V | 27 C | typical |
| slow | ss | 1.08 V | -40 C | worst case |
| fast | ff | 1.32 V | 85 C | best case |
| cold_high_supply | ss | 1.32 V | -40 C | worst case |
| hot_low_supply | ff | 1.08 V | 85 C | best case |

| Parameter | Limit | typical | slow | fast | cold_high_supply | hot_low_supply | Least margin |
|---|---|---|---|---|---|---|---|
| RMS phase error after trim | 3.0 deg typical, 5.0 deg | 0.16 deg | 1.24 deg | 1.77 deg | 2.00 deg | 3.11 deg | 1.89 deg |
| Trim range, lesser of the two 180-degree states and the two windows | 4 deg min | 6.39 deg | 5.38 deg | 7.59 deg | 6.18 deg | 6.37 deg | 1.38 deg |
| Worst-state insertion loss | 25 dB max | 16.5 dB | 18.4 dB | 15.8 dB | 17.0 dB | 16.7 dB | 6.6 dB |
| RMS amplitude error | 3.0 dB max | 1.67 dB | 1.89 dB | 1.47 dB | 1.69 dB | 1.51 dB | 1.11 dB |
| S11, worst state (stretch) | -6 dB max | -5.44 dB | -5.23 dB | -5.40 dB | -5.68 dB | -5.23 dB | missed by 0.77 dB |
| Largest trim step | 0.5 deg max (project goal) | 0.26 deg | 0.23 deg | 0.31 deg | 0.26 deg | 0.26 deg | 0.19 deg |
| Model against transistors, RMS phase error after trim | 0.5 deg max | 0.0008 deg | 0.0301 deg | 0.0019 deg | 0.0022 deg | 0.0010 deg | 0.47 deg |

| Parameter | Limit | Result | Corner | Run |
|---|---|---|---|---|
| Mismatch, samples at or below 5.0 deg RMS after trim | 38 of 40 | 40 of 40 (0.77 to 1.38 deg) | slow | `signoff run signoff/phase_shifter.toml`, 40 fixed seeds, extracted core and bits |
| Mismatch, samples at or below 5.0 deg RMS after trim, on the schematic | 38 of 40 | 40 of 40 (1.22 to 1.37 deg) | slow | `signoff run signoff/phase_shifter_schematic.toml`, 40 fixed seeds, every block from its schematic, the drawn cells with their wire loads (`design/wired/`) |
| Static supply current | 60 uA max | 48.7 uA, worst window after a change of state and code, with its settling and one pin edge; 30.1 uA at rest | typical | `signoff sim`, idd bench, extracted core and bits |
| Input P1dB (stretch) | +3 dBm min | met by the bench's reading, which is not a compression point (below) | typical | `signoff sim`, p1db bench, extracted core and bits |
| Settling after a state5 change, to 0.5 deg (stretch) | 1000 ns max | 1427 ns (missed) | slow | `make datasheet-runs`, settling bench, extracted core and bits |
| Settling after a state5 change, to 0.5 deg (stretch) | 1000 ns max | 231 ns | hot_low_supply | `make datasheet-runs`, settling bench, extracted core and bits |

The trim string is designed for about 30 uA of the supply current at 1.2 V. The idd bench takes
the worst of eight 20 ns windows, one at the end of each 200 ns step of state and code; its 48.7
uA is the window that ends 10 ps into the pins' next edge at 400 ns, so it holds the settling
after a change of state and code and one pin edge. At rest the supply draws 30.1 uA (the bench's
first window).

The p1db bench reads the gain 1.07 to 1.43 ns into the tone, before the input's DC level settles
behind its 2 pF coupling capacitor, and reads +17.6 dBm there. That is not the compression
point: once the input settles, the gain at +17.6 dBm is compressed by more than 1 dB.

The RMS phase error is the root mean square, over states 1 to 63, of each state's phase less
that of state 0, against -k x 5.625 deg. The RMS amplitude error is the standard deviation of
|S21| in dB over the 64 states.

The curves below are generated by `make plots` (`doc/plots.gp`, from the tables that
`doc/plot_data.tcl` reads out of the named runs) and committed as PNG files.

### Phase error and loss per state

![Phase error per state after trim](datasheet_state_error.png)

![Insertion loss per state after trim](datasheet_state_loss.png)

Both from `make datasheet-runs` (the trim bench through `signoff sim` at the five corners, run
folder `build/datasheet/trim`), extracted core and bits.

### Trim

![Phase of the 180-degree stage against its code](datasheet_trim_phase.png)

The 180-degree stage alone between 50-ohm ports, each state's phase from its value at code 0,
at each corner's own supply and temperature (`make trim-map`, run folder
`build/trim_map/runs`, extracted core and bits). Codes 0 to 31 have the range bank in and 32 to 63 have
it out, so the phase steps back between codes 31 and 32 where the two windows overlap. The
string is graded in segments of 2, 3 and 4 units, smallest at the low end where the junction is
steepest, which gives the kinks at string codes 8 and 23 in each window. The trim range row
takes the lesser range of the two states and the two windows, and the windows overlap by 0.59
to 2.51 deg in the chain at the five corners (`trim_range` bench, `build/final_rows`).

### Band

![RMS phase error from 26 to 30 GHz, 28 GHz codes and channel codes](datasheet_band.png)

| RMS phase error after trim | typical | slow | fast | cold_high_supply | hot_low_supply |
|---|---|---|---|---|---|
| 26 GHz, 28 GHz codes | 12.17 deg | 15.38 deg | 10.59 deg | 14.31 deg | 12.54 deg |
| 26 GHz, channel codes | 5.43 deg | 3.11 deg | 8.88 deg | 1.93 deg | 11.00 deg |
| 27 GHz, 28 GHz codes | 6.89 deg | 9.03 deg | 5.85 deg | 7.75 deg | 7.71 deg |
| 27 GHz, channel codes (project row 2.0 deg, typical) | 0.73 deg | 0.98 deg | 4.25 deg | 1.86 deg | 6.22 deg |
| 28 GHz | 0.16 deg | 1.24 deg | 1.77 deg | 2.00 deg | 3.11 deg |
| 29 GHz, 28 GHz codes | 7.48 deg | 6.91 deg | 6.79 deg | 10.81 deg | 5.45 deg |
| 29 GHz, channel codes (project row 2.0 deg, typical) | 1.25 deg | 3.60 deg | 2.46 deg | 6.04 deg | 3.47 deg |
| 30 GHz, 28 GHz codes | 14.51 deg | 14.11 deg | 12.55 deg | 19.50 deg | 10.47 deg |
| 30 GHz, channel codes | 5.94 deg | 10.18 deg | 3.78 deg | 14.59 deg | 4.67 deg |

With one code table the chain holds its phase accuracy over a narrow band only. Lumped
low-pass bits lag faster than frequency, so even ideal bits of this topology give 4.27 and
4.26 deg at 27 and 29 GHz (8.35 and 8.73 deg at 26 and 30 GHz) with the 28 GHz codes, which is
the floor of one table. A table picked for each channel from the same measurement (the code
table below) brings 27 and 29 GHz to 0.73 and 1.25 deg at typical. The channel tables are
picked at the trim point like the 28 GHz one, and their drift to the corners differs from
channel to channel, as the table shows. All from the trim bench at the five corners
(`make datasheet-runs`, run folder `build/datasheet/trim`), extracted core and bits.

### Settling

![Phase error after a state5 change](datasheet_settling.png)

A change of state5 swaps the biased arm. The new off island charges to the tap through the
transmission-gate tree and its 30 kohm feeds, and the newly on island discharges through its
own feed. The settling time runs from the state5 edge to the last moment at which the
180-degree stage's phase is more than 0.5 deg from its final value. It is the worse of the two
directions and of string codes 23 and 31 with the range bank out, the slowest codes found at
slow and at hot_low_supply.

| Corner | Settling to 0.5 deg | Slowest string code |
|---|---|---|
| slow | 1427 ns | 23 |
| hot_low_supply | 231 ns | 31 |

The figures are quasi-static: a transient of the stage's bias network alone, then the stage's
S-parameters at 28 GHz at 35 instants with its islands and switch gates held at their voltages
of that instant (settling bench, `make datasheet-runs`, run folder `build/datasheet/settling`,
extracted core and bits). One run with a 28 GHz tone through the stage at slow, 110 ns after the edge,
read the phase within 0.08 deg of the quasi-static value (`make settling-tone`). In the first
125 ns the phase swings through up to 21 deg, off the top of the picture. At slow the last
0.8 deg settles slowly, because at code 23 the tap (about 0.6 V) leaves both devices of each
tree gate close to off, so the 1 us target of the design is missed there. Allow 1.5 us after a
state change at low supply and low temperature. The tone check was run on the core before the
range bank, where the slow figure was 1292 ns.

## Application

### Connection

Both RF ports sit at 0 V DC inside the macro: rf_in through an rhigh of about 3 kohm at the
balun input and rf_out through the common-node coil. The neighbouring blocks must couple
through capacitors, because a DC level on either port would bias the switches. The idd bench
holds the ports within 10 mV of 0 V with 10 pF coupling into 50 ohms.

The state and trim pins are CMOS levels of vdd. A state change moves the 180-degree stage's
bias islands, so the phase is valid only after the settling time above. The settling of a
code change at a fixed state was not measured.

### Code table

The 64 codes of a die are kept off chip, one a state, as a CSV of `state,code` lines
(`phasetrim::write_codes` and `read_codes`). A code runs from 0 to 63. Its low five bits go to
trim0 .. trim4, and trim5 is high for codes 0 to 31 and low for 32 to 63, so the bank is in for
the lower half. The phase then rises with the code, except for a step back of about 0.6 to 2.5 deg
between codes 31 and 32, where the two windows overlap. The code is applied together with the
state. A per-state code is needed because the 180-degree trim acts on the whole chain, so it
corrects the error of each state as a whole.

For a radar that steps its carrier, a table can be picked for every channel from 26 to 30 GHz
in steps of 0.5 GHz, from the same measurement, and kept as one CSV with a column a channel
(`state,26.0,26.5,...,30.0`, `phasetrim::write_channel_codes` and `read_channel_codes`). The
table of the channel in use is then applied in place of the 28 GHz one.

### Production trim

Each die is trimmed at 27 C and 1.2 V with the Tcl package `phasetrim` (`trim/`):

1. Calibrate the network analyser to the macro's RF ports, de-embedding the package and board
   or the probe pads.
2. Measure the two-ports at 28 GHz (a band sweep is fine, and the reader takes 28 GHz out of
   it), as Touchstone 2.0 files with `[Number of Frequencies]` and `[End]`. Either measure the
   chain in all 64 states at all 64 codes (`chain_state<k>_code<c>.s2p`, 4096 files), or, on a
   die with stage test structures, each stage alone in its two states and the 180-degree stage
   at all 64 codes in both states (`stage<n>_bit<b>.s2p` and `stage6_select<s>_code<c>.s2p`, the
   names the trim bench writes). For the channel tables, sweep 26 to 30 GHz with a point every
   0.5 GHz.
3. Run `tclsh trim/trim_die.tcl chain FOLDER codes.csv` (or `stages`). It unwraps each state's
   phase over the codes, tries every code of state 0 as the reference, takes for every other
   state the code nearest its ideal phase, and keeps the set with the least RMS error. It
   prints the RMS phase error, worst loss, amplitude error, worst S11 and the count of states at
   code 0 or 63, and writes the code table. With `channels` after the file name it writes the
   table of every channel instead, and prints each channel's RMS phase error.
4. The reader refuses a file cut at any byte, a missing `[End]`, a count that disagrees with
   `[Number of Frequencies]`, a missing 28 GHz point, non-increasing frequencies and any |S|
   above 1. A refused file stops the trim, and the die must be measured again.

On the trim bench's stage files at typical (`build/datasheet/trim`, extracted core and bits) the
script gives the bench's own 64 codes and its trim-point figure, 0.1641 deg RMS.

### States out of reach of the trim

The trim can only correct a state whose untrimmed error lies within its reach, the 64 codes of
both windows. At the slow and fast trim points the process moves the 45-degree bit, which
switches its step on a MIM, by several degrees, and the untrimmed error of the 64 states
spreads wider than the trim range there, so a few states rest at code 0 or 63 and keep an error
the trim cannot remove. The corner rows above already include it.

| Trim point | Untrimmed spread at code 48 | Least in-chain trim range | Reach margin | States out of reach | Farthest out |
|---|---|---|---|---|---|
| typical (tt) | 14.46 deg | 11.35 deg | -3.11 deg | 7 (states 12, 14, 18, 44, 46, 50, 51) | 0.79 deg |
| ss, worst-case passives (slow, cold_high_supply) | 12.71 deg | 10.61 deg | -2.10 deg | 1 (state 12) | 0.10 deg |
| ff, best-case passives (fast, hot_low_supply) | 22.78 deg | 11.87 deg | -10.91 deg | 23 | 6.23 deg (state 14) |

From `make trim-map` (run folder `build/trim_map/runs`, extracted core and bits), which writes the phase
error and loss of every state at every code at each trim point and at each corner, with the
model's map beside it. The reach margin is the least range less the spread, and the design aims
at 1 deg. A state can sit inside its own reach with a negative margin, because the least range
and the extremes of the spread belong to different states. The model stays within 0.031 deg of
the transistors at every point of both maps. With the coils 3 % off their value (`make
crossings`), the states at a rail code at the trim point are 0 to 21 at ss and 18 to 30 at ff,
with 1.2 to 2.1 deg RMS after trim. With every strap estimate at twice its value the slow
corner leaves 11.3 deg (doc/design_notes.md, Drawn bits).

## Views

| View | Where | Made by |
|---|---|---|
| SPICE schematic, one subcircuit a block | `design/` | hand-written |
| Schematic of each drawn cell with its wire loads, for simulation | `design/wired/*.spice` | `make wires` (`layout/wire_loads.tcl`), from the schematic and the cell's extraction |
| Layout of the 180-degree core | `build/layout/rf_core.gds` | `make layout` (`layout/rf_core.tcl`) |
| Layout of the five bits | `build/layout/bit*.gds` | `make layout` (`layout/bit.tcl`) |
| Extracted core and bits, fingers merged | `build/layout/rf_core.spice`, `build/layout/bit*.spice` | `make extract` |
| Strap estimates beside the cells | `design/phase_shifter.spice`, lines `xp_*` | `make straps` (`layout/straps.tcl`) |
| Verilog-A model, one module a kind of stage | `model/*.va`, `model/phase_shifter_model.spice` | hand-written, compiled by OpenVAF |
| Model cards, three trim points and four corners | `build/model/` | `make model` |
| Touchstone stage files, 26 to 30 GHz in steps of 0.5 GHz | run folder of the trim bench | `make trim` (typical) or `make datasheet-runs` (five corners) |
| Code table of the typical die | `build/trim/codes.csv` | `make trim` |
| Code tables of the typical die, a column a channel | `build/trim/codes_channels.csv` | `make trim` |
| Trim map at five corners | `build/trim_map/` | `make trim-map` |

The model is exact at 28 GHz only. At 26 and 30 GHz its 180-degree stage is about 31 deg off,
which is the balun's group delay, so band figures must come from the transistor stage files.

![rf_core as drawn](rf_core.png)

The drawn core, 254 x 396.5 um, with the range bank at the top (`make picture`).

![the five bits as drawn](bits.png)

The five bits in chain order, from 18.9 x 26.7 um (5.625 deg) to 90.9 x 128.3 um (45 deg)
(`make picture`).

# Design notes

Each design failure met on the way, with its cause and fix. Up to "Corners by design" every
figure comes from the schematic, run through `signoff sim` at the corner named, unless it says
otherwise. From "Drawn core" on, the core is simulated from its extraction (`make extract`) and
the other blocks from the schematic, and each table says which. The sizing runs of the resizes
came from a design script kept outside the project, which simulated each stage's two-port in
ngspice at every corner and cascaded them as the trim bench does. For the landed sizes its
figures equal those of the sign-off run. The project's own sizing script, which does not
reproduce those sizes, is described under "Sizing script".

## 180-degree bit

**Common-node coil too large.** The first 300 pH coil left rf_out unresonated, and the stage
gave S21 of -11 dB with 2.2 deg of trim range (typical). Both arms put about 0.56 pF on rf_out,
so the coil was swept and set to 58 pH, which resonates it.

**Balun fitted to the wrong load.** Fitted between two 50-ohm loads, the balun gave a stage S11
of -7 dB and 5.2 dB of loss, because in use one output is shorted by the shunt switch of the off
arm. Refitted against the simulated three-port of the SPDT, the stage reaches S11 near -10 dB and
4.6 dB of loss, and the balun alone keeps its balance (180.8 deg and 0.07 dB between outputs).

**Singular operating points in the string.** With 106 unit rppd devices in series, operating
points after an `alter` hit "singular matrix" and needed gmin or source stepping. The nodes
between two rppd devices have no conductance of their own in the kit's model. Each tap segment
is now one rppd whose length gives the units' resistance, and the warnings are gone.

**Tap tree too weak at slow.** Minimum-size transmission gates measured 0.7 to 5 Mohm for taps
near 0.6 V at slow, where both devices are nearly off at 1.08 V and -40 C. With the island
capacitance that gives a settling time constant near 28 us. Gates of 3 um (nmos) and 6 um (pmos)
bring the resistance to 170 kohm or less. Slow operating points still start with gmin stepping,
and every one converges.

**Too little range in the chain at 400 um.** The chain gave 5.87 deg at slow against 7.36 deg for
the stage alone, because the chain's n5 is not a clean 50-ohm source. The series switch went to
500 um, with the balun refitted and the 58 pH coil, for 7.21 deg.

**First trim step.** With equal taps the first step was 1.47 times the mean step (0.391 against
0.267 deg at typical, 400 um switch), which is less than the 1.9 expected from the junction
alone. The string is graded (segments of 2, 3 and 4 units, short ones at the low end), which
brings the first step to about 1.2 times the mean.

**Island settling.** Each island node sees about 2.9 pF through its 30 kohm feed, so the time
constant alone is near 90 ns. After a state change the islands settle to 10 mV in 1.7 us at
slow, 0.7 us at typical and 0.45 us at fast (code 21). The 40 ns expected in the plan is not
reachable with these feeds. The datasheet will state the settling time.

### Series switch width at slow (finding 1)

The 180-degree stage alone (n5 to rf_out), plus state, with the coil that suits each width and
the balun fitted for 500 um. The minus state is within 0.05 dB. Schematic, slow corner.

| Series switch | Coil | Range plus / minus | S21 code 0 / 31 | S11 code 0 / 31 |
|---|---|---|---|---|
| 200 um | 95 pH | 4.12 / 4.14 deg | -3.92 / -3.88 dB | -12.6 / -13.7 dB |
| 400 um | 66 pH | 7.22 / 7.25 deg | -4.57 / -4.43 dB | -10.0 / -11.3 dB |
| 500 um (chosen) | 58 pH | 8.47 / 8.50 deg | -4.97 / -4.75 dB | -8.9 / -10.3 dB |
| 800 um | 40 pH | 11.38 / 11.44 deg | -6.08 / -6.05 dB | -7.9 / -8.9 dB |

The range in the whole chain is lower than the stage alone because the earlier stages load n5.
500 um was chosen because 400 um gave only 5.87 deg in the chain at slow, below the 6 deg target,
and 800 um costs about 1 dB more loss with S11 near -8 dB.

## Phase bits

**Stages sized one at a time made a broken cascade.** The first sizing (bypass switches of 100
to 200 um) met every target with each stage alone, but the five stages in cascade gave 16.5 deg
RMS error, 27 deg peak to peak and 9.2 dB of loss in the all-reference state. Each reference
state is capacitive (about 0.27 fF/um on each switch terminal plus the off shunt arms), so five
of them in series form an RC ladder with about 0.4 pF of shunt capacitance and almost no series
inductance. The five stages were then sized together against the cascade, first with a two-port
model checked against simulation and then with the simulated S-parameters. The bypass Ron then
sat at 0.4 to 0.6 of its coil's reactance, so the coil carried part of the reference current and
its inductance offset the switch capacitance. Holding Ron near 0.3 of the reactance made the
cascade worse (2.7 deg RMS, 10.6 deg peak to peak in the model). The price was a loss a little
over budget in every stage (1.61 dB against 1.1 dB in the 45-degree bit).

**Wire load left off the shunt nodes.** The first filter netlist carried only the bottom-plate
load on its shunt nodes. Adding the 3 fF routing estimate moved the 22.5-degree bit by 0.9 deg,
and the coils were tuned again.

**Drift with supply and temperature.** The first sizing drifted 4.7 deg RMS from the slow
trim point to the slow corner, and a sweep of switch widths in the two-port model (4.4 to 4.9
deg) suggested that sizing could not help. That sweep held every bypass near half its coil's
reactance, where the reference phase follows Ron most steeply. Inside the specified range the
chain then failed the 5.0 deg row (10.07 deg at ss, -40 C, 1.32 V and 8.42 deg at ff, 85 C,
1.08 V). The bits were resized to take the filter bits away from that point, as described in
the next section.

## Corners by design

Each die is trimmed at 27 C and 1.2 V on its own process and its codes are held, so the error at
a corner is the residual at that corner's trim point plus the drift from there to the corner. We
design for the two apart. The locked corners now include cold_high_supply (ss, 1.32 V, -40 C)
and hot_low_supply (ff, 1.08 V, 85 C), where supply and temperature move the switch Ron the same
way instead of cancelling.

### Where the drift came from

`make drift` runs the trim bench with one factor changed at a time and prints, for each stage,
the phase change of its two states alone between 50 ohms, then each bit's step change alone and
in the chain (every other bit in its reference state, the 180-degree stage at code 16). The
process column names the corner whose process and passives were used, at 27 C and 1.2 V except
for the factor shown. This is the run on the previous sizes (xs1 73.8p/86u, xs2 139.4p/49u, xs3
168.6p/3.85u/54u/17u, xs4 259.3p/6.3u/28u/25u, xs5 299p/10.5u/32u/150u), schematic.

Phase change of each stage alone, reference state / delay state (deg)

| Process | Change | 5.625 deg | 11.25 deg | 22.5 deg | 45 deg | 90 deg | 180 deg |
|---|---|---|---|---|---|---|---|
| typical | 1.08 V | -0.50 / -0.00 | -0.80 / -0.00 | -0.76 / +0.16 | -1.33 / +0.92 | -1.54 / +1.26 | -0.82 / -0.84 |
| typical | 1.32 V | +0.34 / +0.00 | +0.53 / +0.00 | +0.49 / -0.09 | +0.88 / -0.56 | +1.01 / -0.78 | +0.70 / +0.72 |
| typical | -40 C | +0.61 / +0.36 | +0.62 / +0.22 | +0.63 / +0.15 | +0.85 / -0.32 | +1.07 / -0.50 | +2.11 / +2.13 |
| typical | 85 C | -0.77 / -0.45 | -0.80 / -0.28 | -0.82 / -0.18 | -1.12 / +0.46 | -1.43 / +0.69 | -2.68 / -2.71 |
| slow | 1.08 V | -0.61 / -0.00 | -0.98 / -0.00 | -0.96 / +0.25 | -1.64 / +1.43 | -1.92 / +2.06 | -0.78 / -0.81 |
| slow | 1.32 V | +0.40 / +0.00 | +0.64 / +0.00 | +0.60 / -0.14 | +1.06 / -0.85 | +1.24 / -1.25 | +0.68 / +0.69 |
| slow | -40 C | +0.66 / +0.40 | +0.67 / +0.25 | +0.69 / +0.15 | +0.92 / -0.46 | +1.18 / -0.74 | +2.29 / +2.30 |
| slow | 85 C | -0.82 / -0.48 | -0.85 / -0.30 | -0.89 / -0.16 | -1.20 / +0.64 | -1.55 / +1.01 | -2.79 / -2.81 |
| fast | 1.08 V | -0.39 / -0.00 | -0.63 / -0.00 | -0.59 / +0.09 | -1.04 / +0.55 | -1.18 / +0.71 | -0.85 / -0.87 |
| fast | 1.32 V | +0.27 / +0.00 | +0.42 / +0.00 | +0.39 / -0.06 | +0.70 / -0.35 | +0.79 / -0.45 | +0.72 / +0.74 |
| fast | -40 C | +0.60 / +0.34 | +0.64 / +0.20 | +0.63 / +0.15 | +0.89 / -0.26 | +1.09 / -0.39 | +1.93 / +1.95 |
| fast | 85 C | -0.74 / -0.42 | -0.79 / -0.26 | -0.80 / -0.19 | -1.10 / +0.34 | -1.37 / +0.48 | -2.47 / -2.50 |

Step change of each bit, alone / in the chain (deg)

| Process | Change | 5.625 deg | 11.25 deg | 22.5 deg | 45 deg | 90 deg | 180 deg | Chain drift RMS |
|---|---|---|---|---|---|---|---|---|
| typical | 1.08 V | +0.50 / +0.80 | +0.80 / +1.43 | +0.92 / +1.53 | +2.25 / +4.51 | +2.79 / +4.56 | -0.02 / -0.03 | 5.73 |
| typical | 1.32 V | -0.34 / -0.58 | -0.53 / -1.06 | -0.58 / -1.14 | -1.43 / -3.30 | -1.79 / -3.06 | +0.02 / +0.02 | 3.85 |
| typical | -40 C | -0.24 / -0.40 | -0.40 / -0.74 | -0.47 / -0.74 | -1.17 / -2.09 | -1.58 / -2.30 | +0.02 / +0.02 | 3.18 |
| typical | 85 C | +0.32 / +0.50 | +0.52 / +0.90 | +0.65 / +0.90 | +1.57 / +2.57 | +2.11 / +3.00 | -0.02 / -0.02 | 4.13 |
| slow | 1.08 V | +0.61 / +0.95 | +0.98 / +1.71 | +1.21 / +1.90 | +3.07 / +5.79 | +3.99 / +5.84 | -0.02 / -0.04 | 7.41 |
| slow | 1.32 V | -0.40 / -0.69 | -0.64 / -1.28 | -0.74 / -1.39 | -1.91 / -4.20 | -2.49 / -3.81 | +0.02 / +0.02 | 4.87 |
| slow | -40 C | -0.26 / -0.42 | -0.42 / -0.77 | -0.54 / -0.75 | -1.38 / -2.22 | -1.92 / -2.48 | +0.01 / +0.01 | 3.47 |
| slow | 85 C | +0.34 / +0.52 | +0.56 / +0.94 | +0.73 / +0.94 | +1.84 / +2.80 | +2.57 / +3.30 | -0.01 / -0.02 | 4.57 |
| fast | 1.08 V | +0.39 / +0.63 | +0.63 / +1.13 | +0.68 / +1.20 | +1.59 / +3.38 | +1.89 / +3.61 | -0.02 / -0.03 | 4.71 |
| fast | 1.32 V | -0.27 / -0.47 | -0.42 / -0.85 | -0.44 / -0.90 | -1.05 / -2.51 | -1.24 / -2.52 | +0.02 / +0.02 | 3.35 |
| fast | -40 C | -0.26 / -0.45 | -0.43 / -0.84 | -0.48 / -0.87 | -1.15 / -2.34 | -1.47 / -2.70 | +0.02 / +0.02 | 3.23 |
| fast | 85 C | +0.32 / +0.50 | +0.53 / +0.92 | +0.61 / +0.94 | +1.44 / +2.57 | +1.85 / +3.17 | -0.03 / -0.03 | 3.75 |

Supply moves only the reference state of the line bits (their delay state reads 0.00), so the
bypass Ron carries it there. In the filter bits the bypass (reference state) and the shunt
switches (delay state) move the phase by similar amounts in opposite directions, which adds up
in the step. The 45 and 90 degree bits carried most of it, 3.1 and 4.0 deg at 1.08 V on the
slow process. Temperature also moves the off capacitances, and it moves the 180-degree stage by
up to 2.8 deg in both states alike, which every state shares and the trim never sees. In the
chain each step drifts about twice as much as alone, because the neighbours' Ron changes what
each stage reflects.

### The resize

| Bit | Sizes | What keeps it off Ron |
|---|---|---|
| 5.625 deg | coil 70.4 pH, bypass 91 um | nothing: Ron 7 ohm against 12 ohm of coil, see below |
| 11.25 deg | coil 93.6 pH, bypass 102 um | nothing: Ron 6 ohm against 16 ohm of coil |
| 22.5 deg | coil 153.9 pH, MIM 8.6 um square, bypass 1 um, shunts 148 um | the stage switches its shunt capacitance, with shunt Ron 4.4 ohm in series with 51 ohm of MIM |
| 45 deg | coil 118.6 pH, MIM 15.94 um square, bypass 2 um, shunts 644 um | as the 22.5 degree bit, 1.0 ohm against 15 ohm |
| 90 deg | coil 244.5 pH, MIM 6.46 um square, bypass 196 um, shunts 69 um | bypass Ron 3.3 ohm against 43 ohm of coil, and its junctions carry much of the delay-state shunt capacitance |

In the 22.5 and 45 degree bits the bypass is left at one finger, about 650 and 330 ohm, so it
carries almost none of the reference current. The reference state is the coil with the MIM in
series with the off capacitance of the shunt switch, and the delay state shorts that
capacitance. Ron then enters the phase only through the loss of the shunt arm. A wide bypass
for the 45-degree bit was tried as well. Alone it drifts 0.3 to 1.1 deg and moves far less with
the MIM, but its junction capacitance (about 17 fF a port at 62 um) reflects against the line
bits, and in the chain the drift came back at 2.1 deg with S11 at -4.3 dB.

The line bits keep a bypass Ron near half the coil's reactance, because taking it far below
needs a wide switch whose port capacitance the chain cannot take. Each bit alone in 50 ohms, coil
resized for its step, worst corner:

| 5.625 deg bypass | Ron / coil | Port C | Step drift | 11.25 deg bypass | Port C | Step drift |
|---|---|---|---|---|---|---|
| 86 um | 7.7 / 13.0 ohm | 27 fF | 0.72 deg | 49 um | 17 fF | 1.17 deg |
| 150 um | 4.4 / 11.0 ohm | 44 fF | 0.47 deg | 80 um | 25 fF | 0.76 deg |
| 250 um | 2.6 / 9.6 ohm | 70 fF | 0.31 deg | 150 um | 44 fF | 0.41 deg |
| 600 um | 1.1 / 7.5 ohm | 163 fF | 0.20 deg | 300 um | 83 fF | 0.22 deg |

In the chain, 200 and 160 um already took S11 to -2.2 dB and the untrimmed error to 11 deg RMS.

The five bits were sized together on the cascade of their stage two-ports, the same cascade the
trim bench builds (equal to the chain within 0.0001 deg). A least-squares search over the coils,
MIM sizes and switch widths held the untrimmed error at typical, the spread of the untrimmed
error at the slow and fast trim points, the drift at code 16 from each trim point to its corners,
and S11 above -6.4 dB at every corner. The bits are therefore not exact alone: the 90-degree bit
gives -65 deg between 50-ohm ports and -87 deg in the chain.

### Attempts

Every row is the cascade of stage two-ports at the five corners, schematic. RMS error is after
trim at the worst corner, drift is the worst corner's RMS, and rails count the states other than
0 at code 0 or 31 at the slow and fast trim points.

| # | Sizing | Untrimmed RMS / peak | RMS error | Drift | Rails | Worst S11 |
|---|---|---|---|---|---|---|
| 0 | previous sizes | 5.11 / 10.5 deg | 10.07 deg | 8.54 deg | 28 / 13 | -5.71 dB |
| 1 | each bit group against the others' latest sizes | 5.20 / 12.0 deg | 6.63 deg | 2.29 deg | 36 / 9 | -4.78 dB |
| 2 | joint least squares from 1, S11 weighted at typical only | 2.10 / 4.90 deg | 2.19 deg | 1.90 deg | 18 / 18 | -5.03 dB |
| 3 | as 2 with the untrimmed spread weighted 4 times, 45-degree bit with a wide bypass | 2.19 / 5.53 deg | not run | 2.73 deg at code 16 | spread 10.5 deg peak to peak | -3.76 dB |
| 4 | as 2 with S11 held at every corner (landed) | 2.23 / 5.37 deg | 2.31 deg | 1.89 deg | 17 / 25 | -6.06 dB |
| 5 | as 4 with less weight on the spread | 2.15 / 4.58 deg | not run | 1.70 deg at code 16 | spread 19 deg peak to peak | -6.06 dB |

Attempt 1 failed because each group sized its bits against neighbours that kept changing, and
because the 45-degree bit as a switched capacitance moves with the MIM by its full step. Attempt
2 met the drift and the error but lost the S11 row. Attempt 3 halved the spread but gave up S11
and drift, and was dropped. Attempt 4 is the landed design. Attempt 5 shows that the untrimmed
error does not fall below about 2.1 deg RMS with these topologies, because the stages are not
matched in their reference states and interact.

### What stays open

These are the figures of the schematic landing. The bits were resized again on the extracted
core (Drawn core), where the same two targets stay open.

The untrimmed error at typical is 2.23 deg RMS and 5.37 deg at its peak (targets 1.5 and 3),
and 17 and 25 states sit at a rail code at the slow and fast trim points (target none). The MIM
corner (plus or minus 10 %) moves the 45-degree bit by -5.4 and +6.4 deg in the chain at those
trim points and the 22.5-degree bit by -2.0 and +2.5 deg, so the untrimmed error there spans 18
and 16 deg against a trim range of 8.1 and 9.2 deg. The pick still finds the least RMS, and the
residual at those trim points is 1.38 and 0.83 deg. The levers left are a wider trim range (an
800 um series switch gave 11.4 deg at slow) or a 45-degree bit whose step leans less on the MIM,
both outside a resize of the bits. Both targets stand in `signoff/pending`.

### Drift after the resize

`make drift` on the landed sizes, schematic:

Phase change of each stage alone, reference state / delay state (deg)

| Process | Change | 5.625 deg | 11.25 deg | 22.5 deg | 45 deg | 90 deg | 180 deg |
|---|---|---|---|---|---|---|---|
| typical | 1.08 V | -0.48 / -0.00 | -0.44 / -0.00 | -0.01 / +0.31 | +0.11 / +0.19 | -0.26 / +0.32 | -0.82 / -0.84 |
| typical | 1.32 V | +0.32 / +0.00 | +0.28 / +0.00 | +0.01 / -0.19 | -0.09 / -0.09 | +0.16 / -0.19 | +0.70 / +0.72 |
| typical | -40 C | +0.61 / +0.38 | +0.62 / +0.43 | +0.16 / -0.14 | +0.17 / -0.05 | +0.74 / +0.44 | +2.11 / +2.13 |
| typical | 85 C | -0.78 / -0.47 | -0.80 / -0.53 | -0.22 / +0.19 | -0.26 / +0.10 | -0.94 / -0.64 | -2.68 / -2.71 |
| slow | 1.08 V | -0.58 / -0.00 | -0.56 / -0.00 | -0.01 / +0.47 | +0.13 / +0.46 | -0.33 / +0.53 | -0.78 / -0.81 |
| slow | 1.32 V | +0.39 / +0.00 | +0.35 / +0.00 | +0.01 / -0.27 | -0.11 / -0.22 | +0.21 / -0.30 | +0.68 / +0.69 |
| slow | -40 C | +0.67 / +0.42 | +0.68 / +0.47 | +0.19 / -0.18 | +0.22 / -0.13 | +0.81 / +0.46 | +2.29 / +2.30 |
| slow | 85 C | -0.83 / -0.51 | -0.86 / -0.57 | -0.25 / +0.25 | -0.30 / +0.22 | -1.00 / -0.63 | -2.79 / -2.81 |
| fast | 1.08 V | -0.38 / -0.00 | -0.34 / -0.00 | -0.01 / +0.20 | +0.08 / +0.10 | -0.19 / +0.19 | -0.85 / -0.87 |
| fast | 1.32 V | +0.26 / +0.00 | +0.22 / +0.00 | +0.01 / -0.13 | -0.07 / -0.05 | +0.13 / -0.12 | +0.72 / +0.74 |
| fast | -40 C | +0.61 / +0.35 | +0.61 / +0.40 | +0.13 / -0.12 | +0.13 / -0.04 | +0.70 / +0.40 | +1.93 / +1.95 |
| fast | 85 C | -0.75 / -0.44 | -0.77 / -0.49 | -0.19 / +0.16 | -0.22 / +0.07 | -0.89 / -0.62 | -2.47 / -2.50 |

Step change of each bit, alone / in the chain (deg)

| Process | Change | 5.625 deg | 11.25 deg | 22.5 deg | 45 deg | 90 deg | 180 deg | Chain drift RMS |
|---|---|---|---|---|---|---|---|---|
| typical | 1.08 V | +0.48 / +0.42 | +0.44 / +0.33 | +0.32 / -0.02 | +0.08 / +0.36 | +0.58 / +0.22 | -0.02 / -0.03 | 1.05 |
| typical | 1.32 V | -0.32 / -0.30 | -0.28 / -0.21 | -0.20 / +0.07 | +0.00 / -0.22 | -0.36 / -0.18 | +0.02 / +0.02 | 0.71 |
| typical | -40 C | -0.23 / -0.29 | -0.20 / -0.21 | -0.29 / -0.14 | -0.22 / -0.63 | -0.30 / -0.09 | +0.02 / +0.02 | 0.66 |
| typical | 85 C | +0.31 / +0.38 | +0.27 / +0.31 | +0.41 / +0.27 | +0.36 / +0.89 | +0.30 / -0.00 | -0.02 / -0.02 | 0.90 |
| slow | 1.08 V | +0.58 / +0.51 | +0.56 / +0.42 | +0.48 / +0.04 | +0.33 / +0.63 | +0.86 / +0.49 | -0.02 / -0.03 | 1.11 |
| slow | 1.32 V | -0.39 / -0.37 | -0.35 / -0.27 | -0.28 / +0.04 | -0.11 / -0.38 | -0.51 / -0.37 | +0.02 / +0.02 | 0.60 |
| slow | -40 C | -0.24 / -0.32 | -0.21 / -0.30 | -0.36 / -0.34 | -0.34 / -1.00 | -0.35 / -0.00 | +0.01 / +0.01 | 1.06 |
| slow | 85 C | +0.32 / +0.39 | +0.30 / +0.41 | +0.50 / +0.53 | +0.53 / +1.34 | +0.37 / -0.05 | -0.01 / -0.02 | 1.46 |
| fast | 1.08 V | +0.38 / +0.31 | +0.34 / +0.22 | +0.21 / -0.01 | +0.02 / +0.22 | +0.38 / +0.20 | -0.02 / -0.03 | 1.25 |
| fast | 1.32 V | -0.26 / -0.22 | -0.22 / -0.14 | -0.14 / +0.03 | +0.01 / -0.14 | -0.24 / -0.18 | +0.02 / +0.02 | 0.99 |
| fast | -40 C | -0.25 / -0.27 | -0.21 / -0.14 | -0.25 / -0.08 | -0.17 / -0.41 | -0.30 / -0.44 | +0.02 / +0.02 | 0.61 |
| fast | 85 C | +0.31 / +0.34 | +0.27 / +0.21 | +0.35 / +0.17 | +0.29 / +0.59 | +0.28 / +0.36 | -0.03 / -0.03 | 0.67 |

No bit's step now moves by more than 0.86 deg alone (the 90-degree bit at 1.08 V on the slow
process) or 1.34 deg in the chain (the 45-degree bit at 85 C on the slow process). The chain's drift is also set by the trim itself: the tap voltages
follow vdd, so at 1.08 V every state's trim moves by an amount that depends on its code. On the
fast process, where the trim point puts state 0 at code 31 and the rest spread over the string,
1.08 V alone drifts the chain 1.25 deg RMS although no bit moves by more than 0.4 deg.

### Crossings

`make crossings` runs the trim and trim_range benches with the process against the passives:
ss with best-case passives and ff with worst-case passives, each at both ends of the supply at
its own temperature. Extracted core and the landed sizes of Drawn core:

| Corner | RMS error | Drift | Rails | Trim range | Loss | Amplitude error | S11 |
|---|---|---|---|---|---|---|---|
| ss, bcs, 1.08 V, -40 C | 3.34 deg | 0.92 deg | 38 | 5.51 deg | 14.8 dB | 0.75 dB | -5.40 dB |
| ss, bcs, 1.32 V, -40 C | 2.23 deg | 1.22 deg | 38 | 6.85 deg | 13.3 dB | 0.69 dB | -5.69 dB |
| ff, wcs, 1.08 V, 85 C | 2.16 deg | 1.29 deg | 43 | 5.75 deg | 16.3 dB | 1.20 dB | -4.85 dB |
| ff, wcs, 1.32 V, 85 C | 2.06 deg | 1.21 deg | 43 | 6.75 deg | 15.5 dB | 1.12 dB | -5.05 dB |

Every binding row holds there. The error target of 2.5 deg is missed at ss with best-case
passives, 1.08 V and -40 C (3.34 deg), where the MIM and the MOS pull the bits apart and 38
states sit at a rail code, and S11 misses the -6 dB stretch row as it does at the named corners.
Both are recorded here and not mended, because the stretch rows gate nothing and the rails are
the open item above. On the schematic landing, before the layout, the same run gave 2.25 deg at
worst and S11 of -5.9986 dB at worst.

## Drawn core

rf_core (the SPDT, the trim bias and the state5 driver) is drawn by `layout/rf_core.tcl` from the
kit's Magic generators, one file a block (`layout/spdt.tcl`, `layout/switch_driver.tcl`,
`layout/trim_bias.tcl`). The SPDT lies on top with the common node on its axis and the minus arm
drawn as the plus arm mirrored, the driver sits under the SPDT's gate pads and the trim bias
below it, 254 x 373 um in all. The series switch is five generator devices of 50 fingers
(2 um each) a arm, every DC block two 28.81 um cap_cmim units (2.499 pF against 2.500 pF for the
single 40.77 um block it replaces, by the kit's model), and the rppd string one column of 7.2 um
slots with a dummy at each end.

`make layout` writes the GDS and adds the implant marks that Magic leaves off the poly
resistors, `make extract` extracts it and merges the fingers, `make drc-magic` runs Magic's full
rules. KLayout's deck and netgen's LVS run through `signoff run signoff/rf_core.toml`, which
passed: no DRC violation, 194 devices and 11 ports matched, and the DC block drawn at half its
area fails LVS.

**Capacitance with negative values.** Extracted with hierarchy, Magic corrects each cell's
substrate capacitance for the shapes drawn over it in the parent with negative capacitors, and
on this layout they came out too large: -41 fF in all from out to ground, 16 to 22 fF on the
islands against 35 fF flat. The layout is now flattened before it is extracted, which gives
6.1 fF on out and 35.5 fF on each island and keeps each finger's own share of the diffusion.

**Resistor bodies without a DC path.** Magic gives each poly resistor's body a node of its own
that only capacitors touch, and the first extracted chain stopped on "singular matrix" at
those 42 nodes. The merge reads each body from Magic's .ext file and shares its capacitors half
to each end of its resistor.

**Junction areas (finding 15).** Magic's flat netlist of the hierarchical extraction carried
650 of the core's 746 fingers at as = 0. For the series array alone (five devices of w 2 nf 50)
199 of 250 fingers were at 0, and the kit's wrapper then simulated 227.5 and 224.1 um2 of
junction on the two terminals against 98.0 and 95.0 um2 drawn. The flattened extraction gives
every finger its own share, and the merged netlist carries w = 500 um, ng = 250, as = 95 um2 and
ad = 98 um2 on each series switch, the drawn diffusion exactly.

**Probe names (finding 14).** Each bench that probes the core now takes the names of the tap
and the islands from the netlist it simulates, and `trim_range` became a command bench that runs
`benches/trim_range.sp` with those names put in. Before the layout key was committed, both ran at
typical with and without `--schematic`, on the first extraction and the sizes of the schematic
landing: `trim` gave 0.30 deg (schematic) and 2.00 deg (extracted), `trim_range` 8.16 and
5.94 deg, with the tap and island voltages printed on both netlists.

**Probed nets came back as ports.** The tap and the four islands are labelled in the top cell,
and Magic's GDS reader made those labels ports of the extracted subcircuit. The merge keeps the
schematic's ports, in its order, and leaves the others as named inner nets.

**Magic's DRC on the GDS.** Read back from GDS, every cap_cmim unit showed MIM.e on all four
edges against its own top plate (32 errors), which the kit's KLayout deck does not flag.
`make drc-magic` checks the database that `make layout` saved, with drc(full), and finds none.

**Coupling across the series switch.** Each island pair of the off arm carries 171 fF to the
other island, 158 fF of it between the generator's source and drain strips (0.63 fF a 2 um
finger) and the rest between the buses. It adds to the switch's off capacitance, which detunes
the common node and takes trim range: at typical with the 45 pH coil the stage alone gives
6.98 deg and 6.74 dB of loss, and 8.38 deg and 5.87 dB with that coupling removed from the
netlist. The coupling scales with the total width of the switch, not with its finger count, so
it was kept and the chain was retuned around it.

**Common-node coil.** The 58 pH coil was set for the schematic's capacitance on out. On the
extracted core the range of the stage alone peaks near 45 pH:

| Coil | typical range | typical loss | slow range | slow loss |
|---|---|---|---|---|
| 36 pH | 4.74 deg | 8.46 dB | 4.48 deg | 8.49 dB |
| 41 pH | 6.44 deg | 7.07 dB | 5.90 deg | 7.26 dB |
| 44 pH | 6.92 deg | 6.76 dB | 6.19 deg | 7.07 dB |
| 46 pH | 6.97 deg | 6.74 dB | 6.14 deg | 7.12 dB |
| 48 pH | 6.84 deg | 6.84 dB | 5.95 deg | 7.27 dB |
| 53 pH | 6.06 deg | 7.38 dB | 5.15 deg | 7.89 dB |
| 58 pH | 5.13 deg | 8.07 dB | 4.32 deg | 8.61 dB |

The lesser range of the two states and the loss of state 0 at code 0, from the `core_trim_range`
deck of `signoff/rf_core.toml` with the coil changed in its run folder, extracted core. The coil
is now 45 pH. The schematic core, which has less on out, is off resonance with it (4.19 deg at
typical and 3.67 deg at hot_low_supply for the stage alone), so from here on the schematic no
longer stands for the design.

**Bits recentred on the extracted core.** Put back in the chain, the first extraction (with
hierarchy, 58 pH) moved every bit's step: untrimmed error at typical 5.65 deg RMS (12.1 deg peak), 40 states at a rail code,
and 5.89 and 7.41 deg after trim at slow and cold_high_supply, over the 5 deg limit. The five
bits were resized with the same design script and least-squares fit as before, on the
extracted core. Three runs were made. The first two fitted against the extraction with
hierarchy (58 pH, then 53 pH) and gave 3.58 and 3.03 deg at worst, but that extraction's
capacitance was wrong, as above. The third, on the flat extraction with 45 pH, landed (sizes in
`design/phase_shifter.spice`): untrimmed 2.01 deg RMS and 4.46 deg peak at typical, and 2.89 deg
at worst after trim (hot_low_supply), which the sign-off run confirms to the second decimal.

### Drift on the extracted core

`make drift` on the landed sizes, extracted core:

Step change of each bit, alone / in the chain (deg)
| Process | Change | 5.625 deg | 11.25 deg | 22.5 deg | 45 deg | 90 deg | 180 deg | Chain drift RMS |
|---|---|---|---|---|---|---|---|---|
| typical | 1.08 V | +0.50 / +0.43 | +0.31 / +0.18 | +0.22 / +0.06 | -0.12 / +0.18 | +0.27 / -0.09 | -0.04 / -0.05 | 0.60 |
| typical | 1.32 V | -0.33 / -0.31 | -0.19 / -0.12 | -0.13 / -0.02 | +0.15 / -0.09 | -0.17 / +0.05 | +0.03 / +0.03 | 0.40 |
| typical | -40 C | -0.24 / -0.31 | -0.11 / -0.16 | -0.26 / -0.37 | -0.06 / -0.73 | -0.04 / +0.17 | +0.02 / +0.03 | 0.61 |
| typical | 85 C | +0.32 / +0.40 | +0.17 / +0.25 | +0.37 / +0.57 | +0.16 / +1.03 | +0.02 / -0.29 | -0.03 / -0.04 | 0.86 |
| slow | 1.08 V | +0.61 / +0.55 | +0.39 / +0.24 | +0.31 / +0.13 | +0.14 / +0.47 | +0.37 / +0.17 | -0.04 / -0.06 | 0.64 |
| slow | 1.32 V | -0.40 / -0.39 | -0.24 / -0.16 | -0.18 / -0.07 | +0.03 / -0.28 | -0.22 / -0.13 | +0.03 / +0.04 | 0.36 |
| slow | -40 C | -0.25 / -0.32 | -0.13 / -0.24 | -0.32 / -0.64 | -0.19 / -1.15 | -0.04 / +0.34 | +0.02 / +0.02 | 1.02 |
| slow | 85 C | +0.34 / +0.40 | +0.19 / +0.33 | +0.44 / +0.88 | +0.34 / +1.49 | +0.02 / -0.47 | -0.03 / -0.03 | 1.39 |
| fast | 1.08 V | +0.39 / +0.31 | +0.23 / +0.13 | +0.15 / +0.04 | -0.12 / +0.05 | +0.19 / -0.15 | -0.04 / -0.04 | 0.79 |
| fast | 1.32 V | -0.26 / -0.22 | -0.15 / -0.08 | -0.09 / -0.01 | +0.11 / -0.00 | -0.13 / +0.09 | +0.03 / +0.03 | 0.62 |
| fast | -40 C | -0.26 / -0.32 | -0.12 / -0.09 | -0.23 / -0.16 | -0.02 / -0.36 | -0.07 / -0.07 | +0.03 / +0.03 | 0.41 |
| fast | 85 C | +0.32 / +0.40 | +0.17 / +0.17 | +0.32 / +0.30 | +0.12 / +0.58 | +0.03 / -0.02 | -0.04 / -0.04 | 0.54 |

No bit's step moves by more than 0.61 deg alone (the 5.625-degree bit at 1.08 V on the slow
process) or 1.49 deg in the chain (the 45-degree bit at 85 C on the slow process), close to the
schematic landing's 0.86 and 1.34 deg.

### Schematic against extracted

Schematic: the last landing before the layout (58 pH, earlier bit sizes, estimated wire loads of
3 fF on out and 53 fF on each island), rerun with `signoff sim signoff/phase_shifter.toml trim
trim_range --samples 0` on that commit at five corners. Extracted: this landing, from the
sign-off run.

| Figure | Netlist | typical | slow | fast | cold_high_supply | hot_low_supply |
|---|---|---|---|---|---|---|
| Trim range, plus / minus state | schematic | 8.87 / 8.90 | 7.28 / 7.29 | 10.30 / 10.35 | 8.54 / 8.55 | 8.64 / 8.69 |
| | extracted | 6.21 / 6.23 | 5.39 / 5.40 | 6.96 / 6.98 | 6.36 / 6.38 | 5.74 / 5.76 |
| Worst-state loss (dB) | schematic | 12.4 | 13.9 | 12.0 | 12.7 | 12.5 |
| | extracted | 14.6 | 16.1 | 13.9 | 14.8 | 14.9 |
| Untrimmed error at the trim point, code 16 (deg RMS) | schematic | 2.23 | 6.42 | 7.11 | 6.42 | 7.11 |
| | extracted | 2.01 | 6.14 | 6.46 | 6.14 | 6.46 |
| States at a rail code at the trim point | schematic | 1 | 17 | 25 | 17 | 25 |
| | extracted | 6 | 35 | 42 | 35 | 42 |
| RMS phase error after trim (deg) | schematic | 0.09 | 1.52 | 0.77 | 2.31 | 2.17 |
| | extracted | 0.18 | 2.08 | 1.86 | 2.31 | 2.89 |
| S11, worst state (dB) | schematic | -6.26 | -6.07 | -6.06 | -6.43 | -6.08 |
| | extracted | -5.26 | -5.07 | -5.24 | -5.47 | -5.12 |

The untrimmed error and the rail codes at cold_high_supply and hot_low_supply are those of the
slow and fast trim points, where their codes are picked.

Capacitance to ground and to other nets, from the merged extraction (`make extract`), both arms
alike to 0.2 fF:

| Net | Schematic estimate | Extracted, to ground | Extracted, to other nets |
|---|---|---|---|
| out (common node) | 3 fF | 6.1 fF | 15.6 fF |
| each island | 53 fF | 35.5 fF | 203 fF, of which 171 fF to the other island |
| in_plus, in_minus | none | 51.0 fF | 12.9 fF |
| tap | none | 0.5 fF | 8.6 fF |

## Sizing script

The five bits are sized by `make sizing` (`benches/size_bits.tcl`, outside CI), a damped least
squares on the cascade of the stage two-ports at 28 GHz with every state at code 16, over the
five corners and the three trim points. Each evaluation runs the `sizing` bench of
`benches/sizing.toml` at the five corners (about 20 s of wall time on three cores), which
simulates every stage at the corner and at its trim point with each size moved by 2 % in turn.
The driver cascades them, and each step is solved with tcllib's `math::linearalgebra` on the
damped normal equations, on the logarithm of each size.

The objective counts one per degree in every state: the untrimmed error at the typical trim
point, its spread about the mean at the slow and fast trim points, and the drift of each state
from its trim point to every corner. S11 is held at -6.4 dB, the worst loss at 14 dB (typical)
and 18 dB (other corners), and the RMS amplitude error at 1.0 dB, each one-sided at ten per dB
a state. The weights were written from the figures before the first run and were not changed
after it.

**The script does not give the landed sizes.** The sizes in `design/phase_shifter.spice` were
fitted on the extracted core by an earlier design script outside the project, whose weights
were not kept. From those sizes the project's script reproduces the trim bench's figures
(2.01 deg RMS and 4.46 deg peak untrimmed at typical, 6.14 and 6.46 deg RMS at the slow and
fast trim points, extracted core), but the landed point is not a minimum of its objective. S11
there sits 0.9 to 1.3 dB above its line at every corner and makes 42 % of the objective, so the
search trades phase for match. Run `build/sizing` (12 evaluations, stopped on its limit, 249 s
wall and 430 s CPU):

| Figure, stage cascade at code 16 | Landed sizes | After 12 steps |
|---|---|---|
| Untrimmed error at typical, RMS / peak | 2.01 / 4.46 deg | 2.16 / 4.53 deg |
| Untrimmed spread at the slow / fast trim points | 15.84 / 16.46 deg | 15.15 / 15.65 deg |
| Drift RMS, worst corner (cold_high_supply) | 1.37 deg | 1.58 deg |
| S11, worst state, worst corner (slow) | -5.07 dB | -5.58 dB |
| Loss, worst state (slow) | 16.17 dB | 16.05 dB |
| RMS amplitude error (slow) | 1.17 dB | 1.14 dB |

The largest moves were xs5.cw +39 %, xs3.wsh -20 % and xs5.wbyp -17 %. Twelve more steps from
there (`build/sizing/continued`) levelled off with S11 at -5.7 to -6.0 dB, the untrimmed error
at typical at 2.29 deg and the drift at cold_high_supply at 1.64 deg. Started from the
schematic landing's sizes ("The resize" above, `build/sizing/from_schematic`), it ended at
other sizes with a similar objective (3529 against 3549), so the objective has several shallow
minima. None of these was simulated as a chain with the trim, and the landed sizes stay. Note
that the drift terms here are taken at code 16 and the trim bench's `drift_rms_deg` at the
picked codes, so the two differ (1.37 and 1.21 deg at cold_high_supply).

Since then the objective also holds the reach margin at the three trim points, the 45-degree
bit's move and every corner's drift RMS, each one-sided, the search also moves xs4's bypass, and
`SIZING_ARGS` can set the evaluation count and the largest step. Its runs on the range bank's
core are under "Trim reach".

## Model

Each stage has a Verilog-A model (`model/`), one module a kind of stage, compiled by OpenVAF and
pin for pin the same as the transistor block. A state is an ideal transformer of ratio +1 or -1
followed by a pi of three branches, each branch a resistor in series with a coil and a capacitor
across both. The values are fitted exactly to the stage's two-port at 28 GHz
(`model/fit.tcl`), and the 180-degree model carries each element as a cubic in the trim code
on each segment of the string. The `model` bench simulates the transistor stages at 27 C and
1.2 V and at the corner, fits both card sets in its run, picks the codes on the model's own
stages with the trim-point cards and judges them on the model chain with the corner cards.

**Inversion where the plan put it.** The plan wrote the balun's inversion wherever a state lags
by more than 90 deg. The 45-degree bit in its delay state lags by 118.8 deg (typical), and behind
an inversion its series branch needs a negative conductance (-4.5 mS), while the plain pi fits
with every element positive. The fitter now tries the plain pi first and takes the inversion only
where a branch would otherwise be negative. In all seven card sets of `make model` only the
180-degree stage's select 1 state (S21 near -172 deg) takes it.

**Quadratic segments too close to the limit.** A quadratic per segment of the trim code left a
worst residual of 0.011 deg at typical, half the 0.02 deg allowed, and a straight line per
segment 0.13 deg (typical stage files, checked in a throwaway script before the fitter was
written). A cubic per segment gives 0.0008 to 0.0023 deg at the five corners (`make model`).

**One-point sweeps in ngspice.** With the stage decks printing indexed points for the band
sweep, a one-point `sp` failed with "indexing a scalar", because ngspice keeps a one-point
analysis as scalars. Points are printed by index only where a sweep has more than one. A
`sp lin 2` gave one point in the module tests, which sweep three.

**OpenVAF targets the host.** OpenVAF compiles for the processor it runs on unless told
otherwise, the same hazard as `-march=native`, so `phasemodel::compile` passes
`--target_cpu generic`.

**The model fault is weaker than planned.** The 90-degree stage instanced with the 45-degree
stage's capacitor was planned as a 35 deg bit error. On the resized bits the 90-degree stage
switches through its bypass with small shunt arms, so the slip moves its step by 3.4 deg in the
chain at code 16 and the trim takes most of it. The model's error after trim with the slip is
0.93, 3.17, 3.26, 3.62 and 6.07 deg at typical, slow, fast, cold_high_supply and
hot_low_supply, so the fault fails its 5.0 deg row at hot_low_supply alone, by about 1 deg. We
keep it as the slip it is and do not weaken the design to make it louder.

**A shunt branch below zero conductance.** With the bits drawn, the model bench stopped on the
90-degree bit's reference state: the out arm of its pi came out at -1.8e-4 S against 0.0167 S
of susceptance, and the inverted pi fits no better. The extraction's coupling and the bypass
straps in series at its ports make a network whose pi equivalent is not passive branch by
branch. A branch up to 3 % below zero is now fitted at zero conductance, and its susceptance is
moved by a secant search until the pi's S21 has the stage's phase again (`phasemodel::slack_pi`,
`tests/model_fit.test` model_fit-3.7). The fit residual stays under the bench's 0.02 deg guard
(0.0013 deg at typical), the model agrees with the transistors within 0.030 deg at the five
corners, and the state's |S21| is off by the clipped conductance, 0.036 to 0.038 dB on the trim
point's stage files of the five corners (`build/datasheet/trim`).

### Model against transistors

`make model`, five corners, extracted core and schematic stages, transistor stages fitted in
the run. The transistor figure picks the codes on the trim-point cascade of the transistor stages
and judges them on the corner cascade.

| Figure | typical | slow | fast | cold_high_supply | hot_low_supply |
|---|---|---|---|---|---|
| Model RMS phase error after trim (deg) | 0.1785 | 2.0790 | 1.8579 | 2.3143 | 2.8892 |
| Transistor cascade, same method (deg) | 0.1785 | 2.0790 | 1.8579 | 2.3143 | 2.8891 |
| Difference (deg, limit 0.5) | 0.0000 | 0.0000 | 0.0001 | 0.0000 | 0.0001 |
| Worst fit residual at 28 GHz (deg) | 0.0012 | 0.0008 | 0.0023 | 0.0008 | 0.0017 |
| Worst stage error at 26 GHz (deg) | 31.8 | 32.4 | 30.1 | 32.4 | 30.1 |
| Worst stage error at 30 GHz (deg) | 29.9 | 29.0 | 30.2 | 29.0 | 30.2 |

The model picks the same 64 codes as the transistors at every corner. Away from 28 GHz the
model is not exact: the 180-degree stage's error at 26 and 30 GHz is the balun's group delay,
about 31 deg in both of its states, while the other stages stay within 1.9 deg. Because that
delay is common to both states it barely moves the relative phase, but the model must not be
used for band figures, which come from the transistor stage files.

### Band

The trim bench sweeps the trim-point stages and the corner chain from 26 to 30 GHz and keeps
the 28 GHz codes. At typical (extracted core) the RMS phase error after trim is 9.44, 5.41,
6.27 and 12.44 deg at 26, 27, 29 and 30 GHz, against 0.18 deg at 28 GHz, so the chain as sized
holds its phase accuracy over a narrow band only. The sweep adds 5.7 s of CPU to a trim run at
typical (47.3 s to 53.0 s), and the 28 GHz figures, tables and stage files are the same to the
byte as before.

## Trim map

`make trim-map` runs the `trim_map` bench (`benches/trim_map.toml`, outside CI) at the five
corners. It writes the phase error and loss of every state at every code at the corner's trim
point, and at the corner with the trim-point codes held, both from the cascade of the
transistor stage two-ports at 28 GHz. Beside them it writes the map of the model cards fitted in
the same run. The phase error of state k at code c is taken against state 0 at its own picked
code. A state is out of reach when its error over the 32 codes does not cross zero, and the map
lists it with the error left at the nearer end.

Run `build/trim_map/runs` (extracted core, 50 s wall and 131 s CPU on three cores):

| Figure | typical | slow | fast | cold_high_supply | hot_low_supply |
|---|---|---|---|---|---|
| Code of state 0 | 14 | 0 | 31 | 0 | 31 |
| RMS phase error after trim at the trim point (deg) | 0.18 | 1.65 | 1.98 | 1.65 | 1.98 |
| RMS phase error, codes held at the corner (deg) | 0.18 | 2.08 | 1.86 | 2.31 | 2.89 |
| Untrimmed spread at code 16, lowest to highest (deg) | 8.20 | 15.84 | 16.46 | 15.84 | 16.46 |
| Least in-chain trim range (deg) | 6.04 | 5.90 | 6.02 | 5.90 | 6.02 |
| States at a rail code | 6 | 35 | 42 | 35 | 42 |
| States out of reach | 4 | 35 | 41 | 35 | 41 |
| Farthest out of reach (deg) | 0.98 | 5.46 | 5.14 | 5.46 | 5.14 |
| Model against transistors, worst point (deg) | 0.0017 | 0.0009 | 0.0026 | 0.0009 | 0.0020 |

At typical the states out of reach are 4, 14, 36 and 46, by 0.37 to 0.98 deg. No point of
either map at any corner has the model more than 0.5 deg from the transistors, and the model
picks the same codes. Corners that share a process share a trim point, so their trim-point
columns agree. The model's map is computed from the cards' own networks, not from ngspice runs
of the modules. Their agreement within 0.01 deg is shown by `tests/model_modules.test` and by
the model bench's identity figure (0.0000 deg at typical, slow and fast), which covers the
trim-point cards only.

**With the range bank.** The map is now 64 states by 64 codes, both windows of the bank, and a
state is out of reach when its error over the 64 codes does not cross zero. Run
`build/trim_map/runs` after the bank went in (landed bits, extracted core, about 130 s wall on
three cores):

| Figure | typical | slow | fast | cold_high_supply | hot_low_supply |
|---|---|---|---|---|---|
| Code of state 0 | 32 | 17 | 59 | 17 | 59 |
| RMS phase error after trim at the trim point (deg) | 0.06 | 0.07 | 0.22 | 0.07 | 0.22 |
| RMS phase error, codes held at the corner (deg) | 0.06 | 0.84 | 0.47 | 1.08 | 1.58 |
| States trimmed with the bank in | 48 | 25 | 36 | 25 | 36 |
| Untrimmed spread at code 48 (deg) | 11.61 | 15.38 | 17.50 | 15.38 | 17.50 |
| Least in-chain trim range, both windows (deg) | 12.18 | 11.38 | 12.56 | 11.38 | 12.56 |
| States at a rail code | 0 | 1 | 6 | 1 | 6 |
| States out of reach | 0 | 1 | 6 | 1 | 6 |
| Farthest out of reach (deg) | 0 | 0.13 | 1.28 | 0.13 | 1.28 |
| Model against transistors, worst point (deg) | 0.0015 | 0.0012 | 0.0032 | 0.0012 | 0.0021 |

The cascade and pick of the model bench moved into the package (`trim/cascade.tcl`), shared by
the model bench and the map. The model bench printed the same figures, codes and cards before
and after the move (typical, `build/trim_map/model_before` and `model_after`).

## Settling

The `settling` bench measures the time from a state5 edge (100 ps) until the 180-degree stage's
phase stays within 0.5 deg of its final value. A 28 GHz tone cannot serve in CI, so the bench is
quasi-static. A transient of the stage's bias network (the chain's xrin, xbal, xcore and xlcom
ended in 50 ohms, no tone, 1 ns steps over 4 us) is followed by an .sp of the stage at each of
35 instants, with the four island terminals and the four switch gates held at their voltages
of that instant through bench bias tees (a source behind a large coil). The instants are the
edge, every 25 ns to 500 ns, eight more to 4 us, and six inside the bracket of the last
crossing, and the figure is interpolated between the last instant out and the next. The first
and last instants must equal the old and new state's phase from a plain .sp within 0.02 deg,
or the bench fails (measured: 0.0004 deg and 0.0028 deg at worst).

| Corner | settling_ns | Slowest code | Code 31 | Code 23 |
|---|---|---|---|---|
| slow | 1292 ns | 23 | 261 ns | 1292 ns |
| hot_low_supply | 232 ns | 31 | 232 ns | 64 ns |

From `signoff sim` of the settling bench at the two corners (`build/datasheet/settling`,
extracted core). On the schematic the slow figure is 933 ns at code 23. The bench takes about
40 s a corner.

**With the range bank.** On the redrawn core with the bank (end-tapped strips, 48 pH coil, bank
out) the figures are 1425 ns at slow and 233 ns at hot_low_supply, string codes 23 and 31
(`make datasheet-runs`, `build/datasheet/settling`). The tone check was not rerun on it.

**Missed at slow.** At slow the target is 1 us and the extracted core took 1292 ns before the
bank. At code 23
the new off island charges to about 0.6 V, where both devices of each transmission gate of the
tap tree are close to off at ss, -40 C and 1.08 V. At 1 us the drop from the string to the tap
is still 0.08 V, four times the drop across the 30 kohm feeds or the steering gate. At code 31
the figure is about 260 ns, set by the newly on island discharging through its 30 kohm feed
(about 180 ns), while its bias node is pulled below 0.15 V within 10 ns. A stronger tree near
mid-rail or lower-resistance feeds would cut it. No design change has been tried yet, and the
row stands in `signoff/pending`.

**Instants too sparse.** With coarser instants, code 31 at slow read 203 ns instead of
261 ns, because the phase came within 0.5 deg and then swung out to 0.66 deg for about 60 ns.
The dense early instants and the refinement inside the last crossing fixed it.

**One code is not enough.** The slowest code differs by corner (23 at slow, 31 at
hot_low_supply), found by a scan of codes 8 to 31 at slow and 16 to 31 at hot_low_supply, so
the bench runs both.

**Tone check.** `make settling-tone` runs the stage at slow with code 23 from the 110 ns instant
of the rise, with the held nodes started from the bias transient (`.ic`) and a 28 GHz tone
from a 50-ohm source at 0.01 V, and reads the phase by correlation over the last 28 periods
(`build/settling_tone`, extracted core). The tone gave -175.87 deg against -175.79 deg
quasi-static, 4.97 deg from the final phase, a difference of 0.078 deg. A second tone run at a
settled instant read 0.090 deg off its own .sp, which is the lag of the transient's integration
at 128 steps a period, so the method itself differs by about 0.01 deg. At 32 steps a period the
transient lagged by 1.36 deg, and a 0.1 V tone moved the phase by a further 0.34 deg because
the switch is near threshold at that instant, so the check runs at 128 steps and 0.01 V.

## Production trim

`trim/trim_die.tcl` trims a die from its measured Touchstone files with the package's own pick,
from the chain in every state at every code or from stage files named as the trim bench writes
them. On the trim bench's stage files at typical (`build/datasheet/trim`, extracted core) it
gave the bench's 64 codes and its trim-point figure, 0.1785 deg RMS. `tests/production.test`
holds it to a synthetic die whose codes are known, read from both kinds of file and out of a
band sweep. With the range bank it reads 64 codes a state, and with `channels` it picks a table
for every channel from 26 to 30 GHz. On the typical trim bench's files with the bank
(`build/lead/trim_typ64`, extracted core) it gave the bench's codes.csv and codes_channels.csv
exactly, 0.0648 deg RMS at 28 GHz, and it reads each stage file once, so a 64 by 64 trim takes
about 1 s.

## Trim reach

The trim picks each state's code at its die's trim point, so it only works where every state's
untrimmed error lies inside the reach of the 180-degree stage. The trim bench prints the budget
at every corner's trim point: the spread of the untrimmed error of the 64 states at the middle
code (state 0 at zero), the least trim range over the 64 states in the cascade, and their
difference, `reach_margin_deg`, which the stretch row `reach_margin` holds at 1 deg. Before this
step the landed chain gave a spread of 8.20, 15.84 and 16.46 deg at the typical, ss and ff trim
points against a least range of 6.04, 5.90 and 6.02 deg (margins -2.15, -9.95 and -10.44 deg,
extracted core), with 6, 35 and 42 states at a rail code. Two terms make the spread: the
centring at typical, and the process, where the 45-degree bit's step moved by -5.53 and
+6.67 deg in the cascade between the typical trim point and the ss and ff ones
(`bit_step_move_bit3_deg`, trim bench at slow and fast). The other bits moved 0.05 to 1.28 deg.

### 45-degree bit off the MIM

The 45-degree bit switched only its shunt capacitance (bypass one finger, 580 fF of MIM through
1133 um of shunt switch), so the MIM corner and the ss/ff junctions carried its step. We tried
to move the step onto its coil, with the bypass on in the reference state and a small MIM
switched in for the delay state, as the 90-degree bit does. The switch figures of the kit at
28 GHz per 100 um are Ron 6.6 ohm (ss +4.7 %), 18.4 fF drain to source when off, 26.8 fF of
junction a side (ss +6 %, ff -6 %), and 45 fF seen into an off shunt switch (plus or minus 2 %).
An ideal-element pi with these numbers reproduces the landed bit alone (35 deg step, 9.8 deg move
at ss against 9.75 deg on the transistors) and predicts about 1 deg of move for a wide bypass and
a small MIM. `make size-bit45` (`benches/size_bit45.tcl`) sizes the coil of each candidate shape
for a 45 deg step in the cascade and judges it on the trim bench's stage files at the three trim
points.

Trim bench, extracted core, five corners, the other bits as landed (runs `build/bit45/attempt<n>`):

| Attempt | xs4 lval / cw / wbyp / wsh | Move ss / ff | RMS after trim, worst | Untrimmed RMS, typical | S11, worst | Loss, worst |
|---|---|---|---|---|---|---|
| landed | 83.21p / 19.69u / 2u / 1133u | -5.53 / +6.67 deg | 2.89 deg | 2.01 deg | -5.07 dB | 16.1 dB |
| 1, paper design | 134.1p / 5u / 80u / 20u | -2.36 / +3.27 deg | 19.80 deg | 20.60 deg | -3.50 dB | 14.7 dB |
| 2, own move against the neighbours' | 165.5p / 7u / 40u / 8u | -0.40 / +1.76 deg | 24.54 deg | 24.02 deg | -3.18 dB | 16.3 dB |
| 3, keeps the reflection | 80p / 14u / 80u / 400u | -4.24 / +5.22 deg | 5.01 deg | 3.89 deg | -5.27 dB | 15.0 dB |

**The other bits were centred on a reflective 45-degree bit.** Alone, the landed bit reflects at
-2.0 dB in its reference state and loses 5.2 dB. A matched 45-degree bit (-11 to -16 dB alone,
about 1 dB of loss) moved the 90-degree bit's step in the cascade from about -87 to -58 to
-79 deg and the 22.5-degree bit's to -16.5 deg, so the untrimmed states spread over about 50 deg.
Attempt 1 takes the bit itself off the MIM (its own move -0.10 and +0.57 deg at the ss and ff
trim points), and what is left in the cascade (-2.31 and +2.68 deg) comes from the 22.5-degree
and 90-degree bits moving around it. Attempt 2 reaches 2 deg by setting its own move against
theirs, but its 40 um bypass sits at 16.5 ohm against 29 ohm of coil and drifts 5 deg alone at
cold_high_supply and hot_low_supply. The fix is to take the bit off the MIM together with a
re-centring of the whole cascade, below.

### Reach of the 180-degree stage

Trim bench at the typical, ss and ff trim points (typical, slow, fast), extracted core. The
range bank's two windows were measured in two runs with trim5 tied each way, before the
procedure picked a window per state.

| Figure | Landed (45 pH) | 1: 800 um, 34 pH | 2: end-tapped strips, 48 pH | 3: range bank, union of windows |
|---|---|---|---|---|
| Least trim range in the cascade | 6.04 / 5.90 / 6.02 deg | 9.15 / 9.00 / 8.73 deg | 7.21 / 6.91 / 7.24 deg | 12.18 / 11.38 / 12.56 deg |
| Untrimmed spread | 8.20 / 15.84 / 16.46 deg | 8.36 / 16.57 / 17.68 deg | 12.29 / 15.88 / 17.72 deg | 11.61 / 15.38 / 17.50 deg |
| Reach margin | -2.15 / -9.95 / -10.44 deg | 0.79 / -7.57 / -8.95 deg | -5.08 / -8.97 / -10.48 deg | 0.57 / -4.01 / -4.94 deg |
| S11, worst state | -5.26 / -5.07 / -5.24 dB | -5.07 / -4.92 / -5.00 dB | -5.35 / -5.24 / -5.24 dB | -5.38 / -5.23 / -5.29 dB (bank out) |
| Loss, worst state | 14.55 / 16.10 / 13.90 dB | 15.68 / 17.08 / 15.18 dB | 13.69 / 15.04 / 13.04 dB | 13.60 / 14.99 / 12.93 dB (bank out) |
| Drift RMS | 0 / 0.76 / 0.52 deg | 0 / 0.84 / 0.46 deg | 0 / 0.89 / 0.67 deg | 0 / 0.86 / 0.69 deg (bank out) |
| trim_range row, worst corner | 5.39 deg | 8.16 deg | 6.37 deg | 6.24 deg bank out, 5.67 deg bank in |

**Series switch at 800 um, drawn.** Eight rows of 100 um with the end-tapped strips carried
132 fF across the off switch, and the coil was best at 34 pH. The least range in the cascade
rose to about 9 deg, short of the 11 deg needed at the ss and ff trim points, for 1.1 dB more
loss and a chain S11 of -4.92 dB at slow. The width stays at 500 um.

**Coupling across the series switch, redrawn.** The generator stacked Via1 and Metal2 along every
source and drain strip, so neighbouring strips faced each other on two levels 0.31 um apart. The
devices are now drawn with `viasrc 0 viadrn 0`, and each strip is tapped with one Via1 at its
end, where the comb's Metal2 strap starts. The shunt switches share the comb. The coupling
between the islands of an off arm fell from 171 to 82.5 fF, and in_plus to ground from 51.0 to
33.2 fF. The extraction is capacitance only, so the Metal1 resistance of a strip fed from one end
(well under 1 ohm against about 250 ohm for a 2 um finger) is not simulated. The stage alone then
peaked near 48 pH with 8.27, 7.39 and 8.86 deg at typical, slow and fast (`core_trim_range`
deck), against 6.98, 6.19 and 7.48 deg at 45 pH before.

**Range bank.** A 50 fF MIM from `out` to ground through a 20 um nmos, drawn above the SPDT on
its axis with its own 30 kohm gate feed from trim5 and a 30 kohm feed holding the bottom plate at
0 V. With the bank in, every state's window lags by 5.0 to 7.8 deg in the cascade, the windows
overlap by at least 1.37 deg, and together they reach 12.18, 11.38 and 12.56 deg at the three
trim points. A 41 fF bank (5.0 um MIM) reached only 10.70 deg at ss. The bank adds 0.4 to 0.6 dB
of loss when in, and no supply current (idd 48.2 uA at typical). The core is now 254 x 396.5 um
with trim5 on its top edge. The bank alone does not reach the margin at ss and ff, because the
spread there is 15 to 17.5 deg. It goes in, together with the re-centring below.

**Code with the range bank.** A trim code runs from 0 to 63, the string code in its low five
bits and trim5 high for codes 0 to 31, so the phase rises with the code over both windows except
for the step back of 1.4 to 2.6 deg at code 32. The procedure's pick is unchanged: it takes the
nearest of the 64 codes for each state, which is a window and a string code. The rail codes are
0 and 63. The trim_range row takes the lesser range over both states and both windows, and the
bench prints the least overlap of the windows (`window_overlap_deg`, 1.45 deg at typical).

**Model fit with the range bank.** The first fit of the two-window model was refused: "stage 6,
select 0: l_out_s0_w0 is -2.445e-13 at code 0, below zero". With the bank in, the susceptance of
the out branch changes sign inside the window (+0.06 mS at code 0 and -5.9 mS at code 31 at
typical, select 0), so the branch switched from a capacitor to a coil and the cubic overshot
below zero at that kink. Such a branch now keeps a fixed capacitor of twice its largest
susceptance over the window, and a resistor and coil take the rest. The fit stays exact at
28 GHz and passive, with a residual of 0.0012 deg at typical.

### Centring with the sizing script

The sizing script now holds the reach margin at the three trim points (least range between codes
0 and 63, less the spread at the middle code, at 1 deg), and, from the third run on, the
45-degree bit's move at 1.8 deg and every corner's drift RMS at 1.8 deg, besides the untrimmed
error, the spread, the drift of each state, S11, loss and amplitude error as before. Each
evaluation is one `sizing` bench run at the five corners. The moves per step were capped at 0.3
in the logarithm of a size (`-max_step`), because with the 0.1 cap the search took every step at
the cap. Stage cascade at the middle code, extracted core, typical / ss / ff trim points, and the
worst drift of the five corners:

| Run | Start | Untrimmed RMS, typical | Reach margin | S11, worst | Loss, worst | Drift RMS, worst |
|---|---|---|---|---|---|---|
| C1, old core | landed with xs4 of attempt 1 | 2.48 deg | -3.30 / -2.55 / -8.37 deg | -5.89 dB | 15.89 dB | 3.62 deg |
| C2, bank core | C1, evaluation 14 | 2.25 deg | 2.33 / 0.85 / 0.06 deg | -5.87 dB | 14.90 dB | 2.49 deg |
| C3, drift and move held | C2 | 2.60 deg | 0.30 / 0.83 / -1.49 deg | -5.52 dB | 14.45 dB | 2.28 deg |

C1 (`build/centring/bit45_b`, 15 evaluations, stopped by hand once the bank was taken) showed that
the cascade can be centred around a 45-degree bit with its step on the coil: from 20.6 deg
untrimmed at the start to 2.48 deg. C2 (`build/centring/bank`, 30 evaluations) reached the
margin at the typical and ss trim points and S11 near -6 dB at every corner, with 1.3 dB less loss
than the landed chain. Its price is drift. The trim bench on C2's sizes at evaluation 20 gave
2.51 deg RMS after trim at slow (against 0.84 deg for the landed sizes on the same core), a drift
of 2.51 deg and a 45-degree bit move of 2.79 deg. With the drift and the move held in the
objective, C3 (`build/centring/drift`, levelled after 11 evaluations) gave up the margin and
still left 2.28 deg of drift. The search moves the bits towards wide bypasses whose Ron sits
near half their coil's reactance (xs1 at 5.5 ohm against 8.8 ohm), where the phase follows Ron
and with it supply and temperature. No run kept the drift of the landed chain and reached the
margin, so the landed bit sizes stay, and with them the 45-degree bit on its MIM.

A fourth run started from the landed sizes on the bank's core with the whole objective (C4,
`build/centring/landed` and `landed_b`, 27 evaluations, levelling off):

| Run | Start | Untrimmed RMS, typical | Reach margin | S11, worst | Loss, worst | Drift RMS, worst |
|---|---|---|---|---|---|---|
| landed, bank core | | 3.38 deg | 0.57 / -4.01 / -4.94 deg | -5.24 dB | 15.06 dB | 1.35 deg |
| C4 | landed | 3.23 deg | 0.65 / -3.45 / -1.29 deg | -5.87 dB | 15.65 dB | 1.98 deg |

C4 halved the 45-degree bit's process spread at ff and gained 0.3 dB of S11, but it left the
bit on its MIM (xs4.wsh +16 %, cw -3 %), so the move stays near 4 deg, and it brought the drift
at cold_high_supply to the 2 deg line. It was not simulated with the trim. The landed sizes stay.

### What the chain does now

The landed bits with the redrawn core, the 48 pH coil and the range bank, trim bench at the five
corners (`make datasheet-runs`, run folder `build/datasheet/trim`, extracted core):

| Figure | typical | slow | fast | cold_high_supply | hot_low_supply |
|---|---|---|---|---|---|
| RMS phase error after trim | 0.06 deg | 0.84 deg | 0.47 deg | 1.08 deg | 1.58 deg |
| Drift RMS | 0 | 0.83 deg | 0.47 deg | 1.07 deg | 1.52 deg |
| Rail codes at the trim point | 0 | 1 | 6 | 1 | 6 |
| Reach margin at the trim point | 0.57 deg | -4.01 deg | -4.94 deg | -4.01 deg | -4.94 deg |
| 45-degree bit's move | 0 | -5.68 deg | +6.75 deg | -5.68 deg | +6.75 deg |
| S11, worst state | -5.37 dB | -5.18 dB | -5.30 dB | -5.55 dB | -5.21 dB |
| Loss, worst state | 13.9 dB | 15.0 dB | 13.2 dB | 13.9 dB | 14.1 dB |

Against the chain before this step (0.18, 2.08, 1.86, 2.31 and 2.89 deg after trim), the states
now stay inside their reach at the trim points but for 1 at ss and 6 at ff, so the error after
trim is mostly drift, and the 2.5 deg design target is met at every corner. The reach margin is
still negative at the ss and ff trim points, because the spread there (15.4 and 17.5 deg) is
wider than the union of the windows (11.4 and 12.6 deg). Most of it is the 45-degree bit on its
MIM. The untrimmed error at typical rose from 2.01 to 3.38 deg RMS, as the bank's core moved the
bits' interaction, and the trim takes it.

### Coil tolerance

The coils and the balun are lumped, so the kit's corners leave them at their drawn value, and a
bit whose step rests on its coil would look robust by construction. `make crossings` therefore
also runs the slow and fast corners with every inductor of the netlist scaled by 1.03 and 0.97
(corner parameter `coil_scale`, which the trim and trim_range benches apply to their copy of the
netlist, `phasesim::scale_inductors`). Run `build/crossings`, extracted core, landed bits with
the range bank, figures at each corner's trim point beside the MIM corner alone:

| Trim point | Coils | Rail codes | Reach margin | Least range | Window overlap | RMS after trim |
|---|---|---|---|---|---|---|
| ss, worst-case passives | as drawn (slow) | 1 | -4.01 deg | 11.38 deg | 0.74 deg | 0.84 deg |
| ss, worst-case passives | +3 % | 10 | -6.78 deg | 10.64 deg | 0.95 deg | 1.05 deg |
| ss, worst-case passives | -3 % | 2 | -4.13 deg | 12.04 deg | 0.50 deg | 0.76 deg |
| ff, best-case passives | as drawn (fast) | 6 | -4.94 deg | 12.56 deg | 2.61 deg | 0.47 deg |
| ff, best-case passives | +3 % | 1 | -2.25 deg | 12.32 deg | 2.74 deg | 0.51 deg |
| ff, best-case passives | -3 % | 19 | -7.98 deg | 12.63 deg | 2.43 deg | 0.77 deg |

The window overlap is the `trim_range` bench's, the 180-degree stage in the chain with the other
bits in their reference states, at the corner's own supply and temperature. Three percent of coil
moves the spread by 1 to 3 deg, about as much as the MIM corner moves a bit that rests on its
capacitance, and it acts in both directions at both process corners. The crossings of process
against passives (same run) give 12 rail codes each and 0.73 to 1.48 deg RMS after trim, with
reach margins of -5.04 deg (ss with best-case passives) and -7.99 deg (ff with worst-case
passives).

Since the bits were drawn, the coils come into the decks through the chain's own
`.include coil.spice`, not through the netlist, so scaling the netlist alone would scale only the
balun. A corner with `coil_scale` or `strap_scale` now has the bench write the netlist with its
inductors scaled and a scaled copy of `coil.spice` and `strap.spice` (`cells_scaled.spice`).
Decks include the netlist before the chain, and ngspice keeps the first definition of a
subcircuit, so the scaled copy takes effect (`tests/coil_scale.test`). The table above was run
before that change, when the coils were in the netlist.

### Code table per channel

The band is a matter of code tables, not of the bits. The trim bench picks a table at every
point of its band sweep (26 to 30 GHz in steps of 0.5 GHz, `phasetrim::channel_pick`) and
writes them as one CSV with a column a channel. It then simulates the whole chain at 26, 27, 29
and 30 GHz with each channel's own codes. At typical (trim bench, `build/datasheet/trim`,
extracted core):

| Channel | 28 GHz codes | Channel codes | Topology floor, 28 GHz codes |
|---|---|---|---|
| 26 GHz | 9.49 deg | 2.76 deg | 8.35 deg |
| 27 GHz | 5.46 deg | 0.29 deg | 4.27 deg |
| 29 GHz | 6.10 deg | 0.08 deg | 4.26 deg |
| 30 GHz | 11.95 deg | 3.49 deg | 8.73 deg |

The floor is that of ideal matched pi bits and series-coil bits with a flat 180-degree stage
(design review, finding 31), which no sizing of the bits can pass with one table. With a table
a channel, 27 and 29 GHz are trimmed about as well as 28 GHz, because the range bank gives each
channel's states room to reach. At 26 and 30 GHz some states fall out of reach. Before the bank,
the same pick gave 1.67 and 1.82 deg at 27 and 29 GHz. The channel tables hold less well at the
corners, because the drift of each channel differs (trim bench at the five corners,
`build/datasheet/trim`): 27 GHz gives 0.78 to 3.99 deg and 29 GHz 0.68 to 3.78 deg.

The extra channels cost CPU. The stage sweep went from 5 to 9 frequencies and the
180-degree stage from 32 to 64 codes, and the channel chains add four decks of 64 points. On
this machine a trim bench run at typical took 43 s of CPU before (5 frequencies, 32 codes), 95 s
with the channel tables, and 128 s with the range bank as well (46, 101 and 136 s of wall time,
one thread, other runs going at the same time). Most of the added time was the stage sweep of
stages 4 to 6 (79 s against 13 s before), then the four channel decks (29 s) and the cascades of
the nine channel tables (10 s), from the file times of one run (`build/lead/trim_typ64`). Two
changes then brought the run to 86 s of CPU (`build/lead/trim_fast`, every figure and table the
same as before them). The 180-degree stage got a stage deck of its own, with two ports a run
instead of six, which sweeps its 128 runs in 45 s. The cascade table keeps the product of the
first five stages for each combination of their bits, which cascades the nine channel tables in
2 s instead of 13 s and gives the same figures to the last bit.

### Card reader

The model's card reader refused only what it could not parse. A card with a negative element, a
transformer ratio of 2 or knots out of order would have run in the model. Every complete card is
now checked against what the fitter can write: two-state elements at zero or above, ratios of +1
or -1, knots that are whole string codes from 1 to 30 in increasing order, and for the
180-degree stage each element's cubics evaluated at every code of their segment with the card's
own knots. L and C may dip below zero by at most twice 1e-6 of their largest value, which covers
the fitter's rounding where the exact value is zero. All 20 fitted card files of the earlier
runs read with the new reader.

## Drawn bits

The five bits are drawn as cells of their own, each from its thin subcircuit's sizes
(`design/bit5p6.spice` to `design/bit90.spice`, one instance of `line_stage` or `filter_stage`),
by one Magic script a kind of stage (`layout/line_bit.tcl`, `layout/filter_bit.tcl`, driven by
`layout/bit.tcl`). The coils stay lumped beside the cells in the chain. Each cell passes the
kit's KLayout DRC and netgen's LVS (`signoff run signoff/bits.toml`) and Magic's full DRC
(`make drc-magic`), and is extracted flat with its fingers merged like the core.

| Cell | Size | Contents |
|---|---|---|
| bit5p6 | 18.9 x 26.7 um | bypass in two rows of 22 fingers, driver below, rhigh feed beside the gate line |
| bit11p2 | 17.9 x 40.3 um | bypass in four rows of 20 fingers |
| bit22p5 | 85.3 x 60.3 um | one 9.17 um MIM and two shunt rows an arm, a one-finger bypass between |
| bit45 | 90.9 x 128.3 um | four 9.42 um MIM units an arm, each beside three shunt rows with its own ground bus |
| bit90 | 76.0 x 73.9 um | one 3.84 um MIM and one shunt row of 30 fingers an arm, the bypass (83 fingers) in rows between |

A line bit is its bypass switch between two RF collectors, Metal5 stacked to TopMetal2 with
via fields, which are the cell's left and right edges and carry rf_in and rf_out on the
switch's axis. Each source and drain strip is tapped once at its end into Metal2 to Metal5
buses between the rows, as in the core. A filter bit has each arm's MIM units in a column under
its port's TopMetal2, the shunt rows behind them, and the bypass in the middle. Even buses
reach the MIMs' bottom plates on Metal5 and odd buses a ground spine, and each arm's spine is
its own ground pin (gnd_in, gnd_out). The driver, the rhigh feeds and the bit, vdd and vss pins
lie along the bottom edge. A large arm is split into one unit for about 140 switch fingers, and
the schematic draws the same units (`m` copies of a square MIM that keep the arm's area and
perimeter), so LVS compares like with like. The picture is `doc/bits.png` (`make picture`).

**Generator guard rings next to the gates.** With the generator's guard rings on the line bit's
switch, a grounded contact row ran 0.22 um from each gate row, which gave the gate 14.3 fF to
ground in bit5p6 and lagged its reference state by 6.1 deg against 4.4 deg. Contacts on one
column only passed KLayout but failed Magic's LU.d, because tie diffusion ran more than 6 um from
a contact. The line bits now draw the switch with `guard 0` and one contacted tie column at its
edge, which halves that capacitance and passes both decks. The filter bits keep the rings.

**A proc that hid Magic's own command.** A proc named `port` in the line bit's namespace took
the place of Magic's `port`, so `port make` ran the script's proc. It is now called `pin`.

**Integer division.** The first bit45 came out with 1 um fingers, because 1133/567 divides as
integers in Tcl. The script converts to floating point before it divides.

**Wire loads.** LVS refused the first cells because the schematics still held the 3 fF wire
loads and the MIMs' bottom-plate estimates, which cannot be drawn. They were taken out of
`line_stage` and `filter_stage`, which left the schematics with no wire loads at all; the
schematic view that simulations read now carries the drawn cells' loads apart from the one LVS
reads (Wire loads on the schematic, below).

### What the extraction adds

Each bit alone between 50-ohm ports with its coil and straps (bench `bit_steps`, typical), at the
sizes of the last re-centring, schematic against extracted:

| Bit | Step, schematic | Step, extracted | S11 reference, schematic / extracted |
|---|---|---|---|
| bit5p6 | 7.49 deg | 7.54 deg | -14.9 / -11.4 dB |
| bit11p2 | 7.40 deg | 7.65 deg | -9.7 / -6.8 dB |
| bit22p5 | 28.45 deg | 19.82 deg | -16.1 / -10.0 dB |
| bit45 | 35.31 deg | 32.87 deg | -1.85 / -1.53 dB |
| bit90 | 32.25 deg | 47.32 deg | -7.7 / -4.5 dB |

The line bits barely move: both states lag by a few degrees together from about 10 fF on each
port and 16 to 28 fF across the switch. The filter bits move by up to 15 deg. Most of it is the
generator's Metal1 finger strips, which couple drain to source by about 0.28 fF a finger: 45 fF
from the shunt node to ground in bit22p5 (at the landed sizes), 191 fF in bit45, and 26 fF from
rf_in to rf_out across bit90's bypass, which alone moves bit90's step by 13 deg. The gate rows
next to the guard ring's contacts add some 28 fF from bit90's bypass gate to vss. None of this
is a fault of the drawing, so the chain is re-centred on it.

### Straps

Magic extracts no inductance, so every RF strap is estimated from its drawn geometry by
`layout/straps.tcl` (`make straps`) and carried beside its cell as a `strap` instance named
`xp_CELL_NAME`, with its metal, width and length in the line's comment. Each layout script
writes its cell's straps to `build/layout/CELL.straps`, and `make straps-check`, in `make test`,
fails where a committed value differs from the drawn geometry's. The estimate is Grover's
partial self-inductance of a straight bar of rectangular section ("Inductance Calculations",
straight conductors), in free space, because no plane is drawn under the straps and it gives
the larger value, with the DC sheet resistance of the kit's ITF file. Straps in parallel divide
it, their mutual inductance left out. `tests/straps.test` holds it to hand-worked answers
within 0.2 % (20 x 20 um of TopMetal2 is 5.75 pH).

A line bit's straps are its two port bars, under 1.5 pH each. A filter bit's port bar ends at
its MIM column. Each shunt arm's feed, drain buses and ground buses lie in series with that arm,
so they are carried in series from the arm's own ground pin to vss: 9.0 pH an arm in bit45
(6.5 pH of it the TopMetal2 feed to the outer MIM units), 8.0 pH in bit22p5 and 8.0 pH in bit90.
The feed is an upper bound, because the units take their current along it and the inner ones
draw theirs over a third of its length; the energy of that current is about a third of the
full-length figure. bit90's bypass legs (10.8 pH each) carry the through current and go in series
with its ports. bit22p5's and bit45's bypass legs feed a one-finger switch and would sit in
series with a 128 or 538 fF arm at a port, so they stand in the chain as comments, "not
carried", which the strap tool accepts only with a reason.

On the core the port routes to the balun (11.0 pH each) are carried. Drawing the estimates
found each shunt switch of the SPDT grounded through its guard ring, a Metal3 riser and a
1 um x 111 um Metal2 line, about 143 pH and 10.5 ohm in all, which series-resonated the off arm
near 28 GHz and left 0.66 deg of trim against 7.79 deg without it. Each shunt now ends on a
short bus to a ground pin of its own (gnd_plus, gnd_minus, 7.8 pH carried outside), and the
range bank's switch likewise (gnd_bank, 4.2 pH, in place of an 87 um Metal4 spine of about
85 pH that moved the window overlap by -0.23 deg). The common node's TopMetal2 (0.84 pH an arm,
+0.15 deg of overlap) and the bank's feed (18.3 pH, -0.18 deg) move no figure by 0.2 deg and stay
inside. Together the carried core straps move the core's lesser trim range from 7.76 to
7.79 deg at typical. The macro's top level, which would join the cells and carry the route from
the common node to its coil, is not drawn, so its straps are not in any figure.

### Re-centring on the extraction

The drawn chain at the landed sizes, the five bits extracted with their straps, missed binding
rows at typical: 6.45 deg RMS after trim, 3.04 dB of amplitude error, 21.9 dB of worst loss,
S11 -3.78 dB, 39.5 deg of untrimmed spread and 35 states at a rail code (trim bench, typical).
Alone, bit45 lagged 66.6 deg against 35.1 deg on its schematic and bit90 63.6 against 43.4.

The sizing script now runs on the extracted nodes. For a search of every size, its bench
simulates each bit as drawn and as its schematic at the sizes in its cell's file, and adds the
difference to every two-port of that bit, so the schematic's derivatives move sizes whose base
point is the extraction. At the drawn sizes that gives the drawn chain's figures to the last
digit (untrimmed 14.27 deg RMS, spread 39.46 deg, reach margin -27.96 deg at typical). A search
of the coils alone (`-sizes coils`) runs on the extracted cells directly. `benches/apply_sizes.tcl`
writes a size file into the chain and the cells, which are then drawn and extracted again.

| Attempt | What moved | Search |
|---|---|---|
| 1 | coils alone | `make sizing SIZING_ARGS="-sizes coils -evaluations 10"`, objective 539000 to 40600 |
| 2 | every size, from attempt 1's coils | 12 evaluations, 40600 to 35400, drawn and extracted again |
| 3 | every size, the 45-degree bit's move weighted 5 per deg in place of 20 | 12 evaluations from attempt 2's extraction, 25300 to 16600, drawn and extracted again |

The move weight came down because the 45-degree bit's move rides on its MIM and no size
removes it, so at 20 per deg its terms held the search still. Trim bench at the five corners after
each attempt (`build/attempt<n>`, extracted bits and core with the straps), beside the last
landing before the bits were drawn (schematic bits, extracted core):

| Figure | Before drawing | Attempt 1 | Attempt 2 | Attempt 3 (taken) |
|---|---|---|---|---|
| RMS phase error after trim, worst corner | 1.58 deg (hot_low_supply) | 4.30 deg | 3.76 deg | 3.11 deg |
| RMS phase error after trim, typical | 0.06 deg | 0.21 deg | 0.28 deg | 0.16 deg |
| Drift RMS, worst corner | 1.52 deg | 2.03 deg | 1.98 deg | 1.99 deg |
| Reach margin, typical / ss / ff trim point | 0.57 / -4.01 / -4.94 deg | -5.10 / -7.63 / -13.07 deg | -3.10 / -4.95 / -11.31 deg | -3.11 / -2.10 / -10.91 deg |
| Rail codes, typical / ss / ff | 0 / 1 / 6 | 9 / 12 / 28 | 8 / 7 / 28 | 7 / 2 / 23 |
| 45-degree bit's move, ss / ff | 5.68 / 6.75 deg | 5.43 / 6.46 deg | 5.19 / 6.11 deg | 5.32 / 6.19 deg |
| S11, worst | -5.18 dB | -5.48 dB | -5.46 dB | -5.23 dB |
| Loss, worst | 15.0 dB | 17.9 dB | 18.3 dB | 18.4 dB |
| RMS amplitude error, worst | 0.93 dB | 1.83 dB | 1.86 dB | 1.89 dB |
| 27 / 29 GHz with channel codes, typical | 0.29 / 0.08 deg | 3.11 / 0.74 deg | 2.23 / 1.06 deg | 0.73 / 1.25 deg |

Attempt 3 meets every binding row at the five corners and every design target that the last
landing met but one: the 2.5 deg target after trim at hot_low_supply (3.11 deg). There the ff
trim point's untrimmed spread (22.8 deg) is nearly twice the least trim range (11.9 deg), so 23
states sit at a rail code and the trim point alone leaves 1.67 deg, and the drift from it to
85 C and 1.08 V (1.99 deg) comes on top. The spread at ff is the 45-degree bit's move
(+6.2 deg), which the strap in series with its arm makes larger by bringing its 538 fF closer
to resonance. A fourth search from attempt 3's extraction (`build/sizing_a4`, 12 evaluations,
29600 to 22300) predicted 20.2 deg of spread at ff but 2.36 deg of drift at cold_high_supply,
so it would trade the drift target for part of the error target, and it was not drawn.

### Crossings with the straps at half and twice

`make crossings` ran once on the re-centred chain (`build/crossings`, extracted core and bits).
Its corners at slow and fast take every strap's inductance at half and twice its estimate
(corner parameter `strap_scale`), beside the coils at 3 % off and the process against the
passives:

| Corner | RMS after trim | At the trim point | Drift | Rail codes | Reach margin | Lesser trim range | Worst loss | S11 |
|---|---|---|---|---|---|---|---|---|
| slow, straps at half | 1.46 deg | 1.00 deg | 1.15 deg | 12 | -8.58 deg | 5.45 deg | 17.3 dB | -5.43 dB |
| slow, straps at twice | 11.26 deg | 13.74 deg | 2.61 deg | 46 | -33.61 deg | 5.30 deg | 29.1 dB | -4.89 dB |
| fast, straps at half | 4.81 deg | 5.00 deg | 0.59 deg | 42 | -18.48 deg | 7.74 deg | 14.7 dB | -5.60 dB |
| fast, straps at twice | 4.77 deg | 5.24 deg | 0.91 deg | 49 | -22.56 deg | 7.32 deg | 21.2 dB | -5.05 dB |
| slow, coils 3 % high | 1.24 deg | 0.91 deg | 1.09 deg | 21 | -7.64 deg | 5.19 deg | 19.1 dB | -4.94 dB |
| slow, coils 3 % low | 1.37 deg | 0.07 deg | 1.37 deg | 0 | -1.70 deg | 5.52 deg | 17.9 dB | -5.52 dB |
| fast, coils 3 % high | 2.12 deg | 1.94 deg | 0.50 deg | 18 | -13.40 deg | 7.42 deg | 16.3 dB | -5.18 dB |
| fast, coils 3 % low | 2.05 deg | 2.19 deg | 0.60 deg | 30 | -10.93 deg | 7.65 deg | 15.4 dB | -5.61 dB |
| ss with best-case passives, cold | 3.35 deg | 2.85 deg | 1.28 deg | 24 | -16.22 deg | 5.97 deg | 16.5 dB | -5.44 dB |
| ss with best-case passives, high supply | 2.53 deg | 2.85 deg | 1.93 deg | 24 | -16.22 deg | 7.19 deg | 15.2 dB | -5.74 dB |
| ff with worst-case passives, hot | 2.11 deg | 0.11 deg | 2.12 deg | 4 | -5.18 deg | 5.86 deg | 18.6 dB | -5.04 dB |
| ff with worst-case passives, high supply | 0.63 deg | 0.11 deg | 0.65 deg | 4 | -5.18 deg | 6.78 deg | 17.7 dB | -5.27 dB |

The trim range holds 4 deg at every crossing, and the coils and the process against the
passives stay inside every binding row. The straps do not. With every strap at twice its
estimate the slow corner leaves 11.3 deg after trim and 29.1 dB of worst loss, over the 5.0 deg
and 25 dB rows, because the 45-degree bit's arms (18 pH each at twice) resonate near 50 GHz and
its step grows past what the trim reaches. At half, the fast corner leaves 4.8 deg, just inside
5.0. So the chain is centred on its strap estimates within about a factor of 1.5 either way, and
the figures are only as good as those estimates. The crossings are on the pending list
(`strap_crossings`). A field solver would settle the straps, and shorter feeds to the 45-degree
bit's units (a 2 x 2 block of units about its port instead of a column) would make the chain
less sensitive to them. Neither was done here.

## Wire loads on the schematic

**The schematic chain missed the mismatch row.** The specification's mismatch row is judged on
the schematic too (`signoff/phase_shifter_schematic.limits.toml`, locked). A configuration that
simulates every block from its schematic, `signoff/phase_shifter_schematic.toml`, ran the trim
bench's 40 mismatch samples at slow on the bare schematics of `design/` (commit f509315): 0 of 40
samples within 5.0 deg, 11.43 to 11.57 deg RMS after trim. The chain had been re-centred on the
extraction, and the wire loads had then been taken out of the stages so that LVS matched, so the
schematics carried none of the capacitance that the chain is centred on: the Metal1 finger strips
across the switches, the shunt-node and bypass coupling, and the core's islands and common node.
Every configuration before simulated the extractions in place of the drawn cells, so nothing ran
the schematic chain.

**Why two views.** The kit's own form for a schematic wire load is `cparasitic`, which the kit's
netgen set-up ignores. The sign-off command's LVS refuses it: with one `cparasitic` of 3 fF in
`line_stage`, `signoff run signoff/bits.toml --only lvs` failed bit5p6 and bit11p2 with "the
schematic holds ideal elements, which can't be drawn: xstage/xwin". So `design/CELL.spice`
stays the schematic that LVS compares, and `design/wired/CELL.spice` is the same subcircuit, its
lines copied unchanged, with the drawn cell's wire loads added as `cparasitic` elements. The
schematic configuration reads the wired views of the six drawn cells and the balun's own
schematic. A simulation of the drawn cell reads its extraction in place of either file, so no
load is counted twice.

**The loads.** `layout/wire_loads.tcl` (`make wires`) reads each cell's extraction (Magic,
capacitance only, fingers merged) and pairs its devices with the schematic's: ports and nets
that the extraction names after the schematic start the net map, and a device that only one
device of the other side agrees with, in one way only, joins its nets to it. Parallel units (a
MIM drawn as m units) pair as one, and a dummy with all its terminals on one net is left out.
All 14, 6 and 198 devices pair in every cell, and every extracted capacitor lands on a pair of
schematic nets. The capacitors are summed by pair of nets; loads under 0.05 fF are left out
(0.03 to 0.91 fF in all, a cell). An inner net is written through its instances (`xstage.shunt_in`), as
ngspice names it, which `tests/wire_loads.test` checks on ngspice itself. The loads scale with
the kit's `cap_cpara` (0.9 to 1.1 at the passives' corners), while the extraction does not, so at
slow the schematic carries 10 % more wiring than the extracted chain. `make wires-check`, in
`make test`, fails where a committed view is not what the schematic and the extraction give.

**Loads of equal value in another order.** The first CI run on a clean clone stopped at
`make wires-check`: four views were stale, though every value was the same. Magic lists its
capacitors in another order from one extraction to the next, and loads of equal value (the two
arms of a filter bit, the two sides of the SPDT) were written in the order met. The loads are
now sorted by their value as written and then by their nets, and a view made from the clean
clone's extraction equals the one made here (`tests/wire_loads.test`, capacitors reversed).

| Cell | Loads | In all | Largest |
|---|---|---|---|
| bit5p6 | 20 | 56.6 fF | 15.8 fF across the bypass |
| bit11p2 | 19 | 90.2 fF | 28.0 fF across the bypass |
| bit22p5 | 36 | 225 fF | 26.7 fF shunt node to its ground pin, each arm |
| bit45 | 36 | 1101 fF | 172 fF shunt node to its ground pin, each arm |
| bit90 | 36 | 225 fF | 29.5 fF bypass gate to vss, 28.0 fF across the bypass |
| rf_core | 528 | 1467 fF | 85 fF vdd to vss, 83 fF across each series switch |

**Runs.** `signoff sim signoff/phase_shifter_schematic.toml trim --corner slow --samples 0`:
1.27 deg RMS after trim on the wired schematics, against 1.24 deg on the extraction; 19.2 dB of
worst loss, 1.97 dB of amplitude error and -5.08 dB of S11, against 18.4 dB, 1.89 dB and
-5.23 dB extracted. One cell's loads left out at a time does not bring the fault back: without
bit90's the same run gives 3.45 deg, without the core's 2.37 deg. `signoff run
signoff/phase_shifter_schematic.toml`: 40 of 40 samples within 5.0 deg, 1.22 to 1.37 deg, in
202 s of the spec check, and SIGNOFF PASS. Its planted fault (`tests/faults/wire_loads_unit.patch`, the generator
writing each load in aF where it means fF) brings the row back to 0 of 40 samples
(11.41 to 11.56 deg), in 204 s.

## Benches

**ngspice .sp with many ports.** The first trim bench measured all six stages in one .sp
analysis with twelve ports. Its time per point grew steeply with the port count (0.4 s with six
ports, 4.4 s with nine, 35 s with ten, over 100 s with eleven), so the run never finished. The
stages are now measured three at a time, six ports a deck, with the other stages ended in
50 ohms so that every deck still holds every instance in the chain's order.

**ngspice notes inside printed values.** ngspice writes "Note: Starting dynamic gmin stepping"
to stderr, and with both streams in one log it landed in the middle of a printed S-parameter.
The bench now keeps stderr in its own file and scans both for faults.

**Chain not settled in the idd bench.** With a 30 kohm rhigh at the balun input and 10 pF
coupling into 50 ohms, the idd bench read 20 mV on rf_in and every interstage node, far from the
10 mV that the DC path must hold. The chain is one DC node, and through the 30 kohm and the
coupling capacitor it settles with a 300 ns time constant, longer than a 200 ns window of the
bench. The rhigh is now about 3 kohm (w = 1 um, l = 2 um), which loads the 50-ohm node by under
0.1 dB, and the levels read 0.25 mV.

**Gain expansion before compression.** The first P1dB sweep stopped at +16 dBm without 1 dB of
compression. Extended to +28 dBm, the gain first rises by about 2 dB (near +20 dBm) and only then
falls, reaching 1 dB of compression near +27 dBm. The bench now takes the first 1 dB change of
gain either way, which gave +17.2 dBm at typical. These readings are taken 1.07 to 1.43 ns into
the tone, before the input's DC level settles behind its coupling capacitor, so they are not
compression points (README, Results).

**Tap identity at the edge of the solver tolerance.** Over the 40 mismatch samples the tap
voltage at code 16 moved by 3.7 mV between samples, while the stage deck and the chain deck
agreed within 0.06 uV on every sample but one, which read 0.53 uV apart. Both operating points
had stopped at the default tolerance. The tap operating point is now solved with reltol 1e-6
and vntol 1e-10, which brings that sample to 1e-5 uV.

**Three packages.** The trim package had grown to hold the benches' simulation machinery and
the model's fitter beside what runs on a die's measured files. It is now three packages. trim/
(phasetrim) keeps Touchstone, the network and cascade, the pick, the code and channel tables and
the production trim. sim/ (phasesim) holds the stage decks, ngspice runs, net names, bench
helpers, step moves, settling, the trim map, sizing and the 45-degree bit's search, and model/
(phasemodel) holds the fitter, the card files and the model network beside the modules. No file
of trim/ loads the other two (tests/split.test). The trim bench at typical printed the same 64
figures, to the last digit, before and after the move, and wrote the same code table.

## Run time

One chain point (an operating point and one .sp point with `alter` on the pins) takes 0.27 s at
typical and 0.67 s at slow on the extracted core, against 0.24 and 0.73 s on the schematic of the
last landing (corner deck of the trim bench, 64 points, one thread, both timed in the same way,
two decks at a time). The merged netlist holds 150 transistors and 1109 capacitors. Magic's
extraction as it comes, one device a finger, puts 746 transistors in the core. For the first
series array extracted alone and put into the schematic core, a `trim_range` point took 1.13 s
with one device a finger, 0.27 s merged and 0.32 s on the schematic (typical, finding 16).
`make signoff` (layout, extraction and both configurations) took
14 minutes on 8 cores, of which the spec check of signoff/phase_shifter.toml took 12 minutes and
its planted fault 67 s.

With the band sweep and the model bench, `.ci/run` on a clean clone with an empty HOME took
1063 s on 8 cores, of which the spec check of signoff/phase_shifter.toml took 839 s and its two
planted faults 144 s. The model bench takes 25 s at typical, where the corner is its own trim
point, and 30 to 60 s at the other corners (two transistor stage sets of 66 runs at three
frequencies, 15 s of CPU for the deck of stages 4 to 6, and under 2 s for the model decks).
`make model` (five corners in parallel) took 2 minutes.

With the settling bench added at slow and hot_low_supply, `.ci/run` on a clean clone with an
empty HOME took 581 s on 8 cores (50 minutes of CPU). The spec check of
signoff/phase_shifter.toml took 441 s of it and its two planted faults 58 s. A second run, after
a refactor of the stage decks that left every deck the same, took 629 s. Every figure of both
sign-off runs equals the previous landing's, as the README gives them. The settling bench takes
about 40 s a corner with two ngspice runs at a time. Outside CI, `make trim-map` took 50 s on
three cores, an evaluation of `make sizing` about 20 s, and `make datasheet-runs` about 2.5
minutes.

With the range bank, the channel tables and the 64-code trim, `.ci/run` on a clean clone with an
empty HOME took 1631 s on 8 cores (commit b157fcd), and 1855 s on the next commit, which changed
only text, so the run time varies by about 15 % from run to run on this machine. After the split
stage deck and the faster cascade table it took 1619 s and then 1616 s (commit aaab4d4). In the
last run the spec check of signoff/phase_shifter.toml took 1239 s, its three planted faults
292 s, and the rf_core configuration under a minute. The trim bench takes about 86 s of CPU at
typical against 43 s before the channel tables and the bank, and it runs 45 times in the spec
check (five corners and 40 mismatch samples), which is most of the growth. The model bench takes 55 s at typical and up to 145 s at the other
corners (two stage sets of 130 runs), `make trim-map` about 130 s on three cores, and an
evaluation of `make sizing` 60 to 80 s on three cores.

With the five bits drawn, `.ci/run` on a clean clone with an empty HOME took 971 s on 8 cores
(commit 7cedd66), against 1616 s before. A mismatch sample of the trim bench now runs the
28 GHz pick and chain alone, 50 s against 156 s at slow with the same figures, and the 40 samples
were most of the time before. The spec check of signoff/phase_shifter.toml took 593 s and its
three planted faults 224 s, the bits' configuration under a minute and the core's under a minute.
`make crossings` (twelve corners, four at a time, beside other runs) took 10 minutes, `make
trim-map` 2 minutes on four cores, and an evaluation of `make sizing` over every size 60 to 80 s on three
cores.

With the schematic configuration added, `.ci/run` on a clean clone with an empty HOME took
1092 s on 8 cores (commit 8cd24e6). The schematic configuration's spec check (40 samples at
slow) took 207 s and its planted fault 217 s; the spec check of signoff/phase_shifter.toml took
418 s and its three planted faults 144 s.

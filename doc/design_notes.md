# Design notes

Each design failure met on the way, with its cause and fix. Every figure here comes from the
schematic, run through `signoff sim` at the corner named.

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
model checked against simulation and then with the simulated S-parameters. The bypass Ron now
sits at 0.4 to 0.6 of its coil's reactance, so the coil carries part of the reference current and
its inductance offsets the switch capacitance. Holding Ron near 0.3 of the reactance made the
cascade worse (2.7 deg RMS, 10.6 deg peak to peak in the model). The price is a loss a little
over budget in every stage (1.61 dB against 1.1 dB in the 45-degree bit).

**Wire load left off the shunt nodes.** The first filter netlist carried only the bottom-plate
load on its shunt nodes. Adding the 3 fF routing estimate moved the 22.5-degree bit by 0.9 deg,
and the coils were tuned again.

**Drift at slow, not fixed.** From the trim point (ss, 27 C, 1.2 V) to the slow corner (-40 C,
1.08 V) the cascade of the five bits drifts by 4.7 deg RMS, up to 7.6 deg in one state, all one
sign. The trim cannot remove it, because the codes are held. The cause is the switch Ron, which
rises by 10 to 15 % at 1.08 V because the gates are driven from vdd, and which sets the phase of
each reference state. Switch sizing does not help (4.4 to 4.9 deg RMS in the model for a 15 %
Ron rise, small or large switches). The whole chain still meets the row at slow (3.58 deg in the
sign-off run, 3.42 to 3.71 deg over the 40 mismatch samples), but the 3.0 deg design target is
missed there. A gate drive that does not track vdd would remove most of it.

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
gain either way, which gives +17.2 dBm at typical.

**Tap identity at the edge of the solver tolerance.** Over the 40 mismatch samples the tap
voltage at code 16 moved by 3.7 mV between samples, while the stage deck and the chain deck
agreed within 0.06 uV on every sample but one, which read 0.53 uV apart. Both operating points
had stopped at the default tolerance. The tap operating point is now solved with reltol 1e-6
and vntol 1e-10, which brings that sample to 1e-5 uV.

## Run time

One chain point (an operating point and one .sp point with `alter` on the pins) takes 0.23 s at
typical and 0.48 s at slow, where most operating points start with gmin stepping (corner deck of
the trim bench, 64 points, one thread). A stage point with six ports takes 0.32 s. One trim run
holds 132 points and takes 42 s at typical and about 60 s at slow. The whole `signoff run` of
signoff/phase_shifter.toml took 12 minutes of wall time on 8 cores (53 minutes of CPU), of which
the spec check took 11 minutes and the planted fault 55 s.

Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who worked from the
specification and the plan alone. They reported eleven faults, each with a failing case, and
the plan was fixed for all of them. A second review read the landed schematic and the plan for
the layout and the model (findings 12 to 18, with one case on the model, M1). A third review
read the drawn and extracted core and the plan for the model, the trim map, the settling and
the datasheet (findings 19 to 27). A fourth review read the plan for the trim's reach over the
process against the stage files of a clean run, and found five faults in its first draft
(findings 28 to 32). A fifth review read the plans for the drawn bits and the start-up trim
(findings 33 to 37). The rows of the drawn bits (35 and 37) are below. Findings 33, 34 and 36
belong to the start-up trim, which is not built yet, and stand in ``signoff/pending`` until it
is. Rows 38 and 39 are faults found later in the landed design. The table keeps each finding
with the test or run that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 28 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Without resonance the junction change moves the phase by at most half of dC/C, so the
       trim range stays under 2.7 deg at typical and 3.5 deg at slow for any switch width.
     - serious
     - Q-15 shunt coil from the common node to vss resonates the fixed capacitance of both
       arms. Series switch and DC blocks sized by a width sweep.
     - ``trim_range`` bench at every corner (row ``trim_range``), the width sweep at slow in
       ``doc/design_notes.md``, and the planted fault that writes the coil at ten times its
       value.
   * - 2
     - With the series switch off, one rhigh feed leaves the far terminal at a level set by
       leakage, which gives no range and moves with temperature.
     - serious
     - Each terminal of each series switch has its own rhigh feed.
     - ``trim_range`` prints both terminal voltages of the off series switch and the tap at
       codes 0, 16 and 31 in both states.
   * - 3
     - A fault planted in the schematic of rf_core never reaches the netlist that is simulated
       once the core is drawn.
     - serious
     - Circuit faults are planted in what stays schematic (the chain and its coils). The
       layout fault patches the drawing.
     - The faults check of both configurations: the coil written at ten times its value in
       ``design/phase_shifter.spice`` fails ``trim_range`` on the extracted core, and a DC
       block drawn at half its area by ``layout/spdt.tcl`` fails LVS.
   * - 4
     - rf_out and the chain up to the balun float at DC when the neighbours are capacitor
       coupled, and ngspice falls back to a transient operating point.
     - moderate
     - The common-node coil holds rf_out, an rhigh at the balun input holds the chain.
     - ``idd`` bench, source and load capacitor coupled, prints the DC level of rf_in, every
       interstage node, both balun outputs and rf_out.
   * - 5
     - A 90-degree capacitor at half value is mostly absorbed by the trim, so that fault is
       caught at one corner at best.
     - moderate
     - The model fault instances the 90-degree stage with the 45-degree stage's capacitor.
     - The ``[[fault]]`` ``tests/faults/model_capacitor.patch`` on the row
       ``model_rms_phase_error``. On the resized bits it is caught at one corner only: the
       model's error after trim with the slip is 0.93, 3.17, 3.26, 3.62 and 6.07 deg (typical,
       slow, fast, cold_high_supply, hot_low_supply), not the 35 deg that the plan expected,
       because the 90-degree bit now switches through its bypass and the trim takes most of
       the slip (design notes, Model).
   * - 6
     - A one-point Touchstone file cut two bytes short still holds nine numbers and parses.
     - moderate
     - Touchstone 2.0 with ``[Number of Frequencies]`` and ``[End]``. The reader also refuses
       a count that disagrees, an asked frequency that is absent and any \|S\| above 1.
     - ``tests/touchstone.test`` (cuts at every byte of a written file, one point and a sweep,
       \|S21\| above 1) and ``tests/cases.test`` (the same on the committed case files).
   * - 7
     - At ss with worst-case MIM the 90, 45 and 22.5 degree bits lag together, about 15 deg
       peak to peak at slow, more than a typical budget allows for.
     - moderate
     - Budget the untrimmed spread at each corner's trim point.
     - The ``trim`` bench prints ``untrimmed_rms_phase_error_deg`` at every corner, and
       ``make trim-map`` prints the untrimmed RMS and the spread from lowest to highest at
       code 16 at each trim point (8.20, 15.84 and 16.46 deg at tt, ss and ff) beside the
       least in-chain trim range.
   * - 8
     - With 32 equal taps the first step is 1.9 times the mean step.
     - moderate
     - Graded string, short units at the low end. Project goal of 0.5 deg on the largest step.
     - ``trim_range`` prints ``largest_step_deg``, held by the stretch row
       ``largest_trim_step``.
   * - 9
     - Six stages at 1 dB between states give 1.22 dB RMS amplitude error.
     - moderate
     - 0.8 dB or less between the states of a stage.
     - ``rms_amplitude_error_db`` of the ``trim`` bench at every corner.
   * - 10
     - Mismatch moves the phase by less than the 0.1 deg identity check, so that check cannot
       show that both decks drew the same die.
     - moderate
     - Compare the tap voltage at code 16 in the stage deck and the chain deck.
     - The ``trim`` bench exits non-zero when the taps differ by more than 1 uV or the
       cascade and chain differ by more than 0.1 deg or 0.05 dB.
   * - 11
     - An alterparam with reset re-expands the whole model set at every point, which can
       push a trim search past the 30-minute CI aim.
     - moderate
     - State and trim pins are sources changed with ``alter``. One point's time is measured.
     - ``doc/design_notes.md`` records one point's time. ``.ci/run`` prints the time of the
       whole run.
   * - 12
     - The named corners pair supply and temperature so that their drifts cancel. With the
       codes held, 1.08 V alone drifts the chain 7.4 deg RMS at the slow process and -40 C
       3.5 deg the other way, so the chain fails inside the range (10.07 deg at ss, -40 C,
       1.32 V).
     - serious
     - Two more corners, cold_high_supply and hot_low_supply. The bits are resized so that no
       phase rests on a switch Ron near half the reactance it shorts, with a drift budget of
       2.0 deg RMS from the trim point to any corner.
     - Every row of ``signoff/phase_shifter.toml`` at five corners, the stretch rows
       ``drift_rms`` and ``rms_phase_error_design``, and the drift table of ``make drift`` in
       ``doc/design_notes.md``.
   * - 13
     - Each bit is exact alone in 50 ohms but not in the chain (5.1 deg RMS untrimmed at
       typical), and the trim range is spent on it, with 28 states at a rail code at the slow
       corner's trim point.
     - serious
     - The bits are sized together in the chain, and the untrimmed spread at each corner's trim
       point is budgeted against the range there.
     - The ``trim`` bench prints ``untrimmed_code16_rms_deg``, ``untrimmed_code16_peak_deg``,
       ``trim_point_rms_deg``, ``rail_codes`` and ``drift_rms_deg`` at every corner, held by
       the stretch rows ``untrimmed_spread``, ``untrimmed_peak`` and ``rail_codes``. The
       spread and the rail codes are still over their targets (``signoff/pending``).
   * - 14
     - Once the core is extracted its inner nets are flat (``xbias_tap``), and sign-off renames
       probes only in plain decks and only where the path starts at the core's own instance,
       so the probes of ``x1.xcore.xbias.tap`` and of the islands fail every trim row and hide
       the coil fault.
     - serious
     - Every bench that probes the core reads the names from the netlist it simulates
       (``phasesim::inner_net``): a path through instances on the schematic, the path
       joined by underscores on the extraction. ``trim_range`` became a command bench that
       runs ``benches/trim_range.sp`` with the names put in. The tap and the four islands
       are labelled in the layout's top cell.
     - ``tests/netnames.test``, and the ``trim`` and ``trim_range`` benches at typical with and
       without ``--schematic`` (``doc/design_notes.md``, Drawn core).
   * - 15
     - Magic extracts each finger as its own device, gives a net's diffusion to one finger and
       as = 0 to the others, and the kit's wrapper adds default areas wherever as is 0, so the
       500 um switch would be simulated with about 2.3 times its junction.
     - serious
     - Sign off on the project's own netlist (``extracted`` key): Magic's extraction of the
       flattened layout, which gives every finger its own share of the diffusion, with each
       device's parallel fingers merged into one sg13_lv device with its ng and the drawn
       areas, every capacitor kept (``make extract``, ``layout/merge_fingers.tcl``).
     - ``tests/merge.test``: each terminal's area as ngspice hands it to the model lies within
       10 % of the drawn diffusion, and fingers that disagree on length or nets are refused.
       The first extraction of the series array was read for as = 0 (design notes, Drawn
       core).
   * - 16
     - A per-finger extraction carries about 780 transistors a chain point instead of 180 and
       about four times the CPU, past the 30-minute aim.
     - serious
     - The merged netlist of 15 keeps the transistor count (746 fingers become 150
       transistors).
     - Chain point time and whole run time, schematic against extracted, in the design notes
       and the README.
   * - M1
     - A model fitted only at the corner picks its codes at the corner's supply and
       temperature, trims the drift out and agrees with the transistors only by accident.
     - serious
     - Two parameter sets for each corner's process, one at 27 C and 1.2 V to pick the codes,
       one at the corner to judge them.
     - The ``model`` bench fits both sets in its run at every corner and prints the
       transistor figure it compares with, held by the locked row ``model_agreement``.
   * - 17
     - Settling after a state5 change is 1.7 us at slow, not 40 ns, because the newly on
       island discharges slowly and its switch has little gate drive until it does.
     - moderate
     - Settling is measured in phase and stated in the datasheet. The tap tree and pull-downs
       were not resized for it yet.
     - The ``settling`` bench at slow and hot_low_supply, with the stretch row ``settling``
       (1000 ns): 1292 ns at slow (missed, in ``signoff/pending``) and 232 ns at
       hot_low_supply, extracted core. ``doc/datasheet.md`` states both.
   * - 18
     - The trim procedure's reader refuses a Touchstone file with more frequencies than it
       asks for, so a band sweep cannot be trimmed at 28 GHz as it is.
     - moderate
     - The reader takes the asked frequencies out of a longer sweep and still refuses a cut
       file, a missing ``[End]``, a count that disagrees, an absent point, frequencies that do
       not rise, and \|S\| above 1 on any line.
     - ``tests/touchstone.test`` 5.1 to 5.17 on a five-point sweep, among them a cut at every
       byte with only 28 GHz asked. The ``trim`` bench writes each stage from 26 to 30 GHz
       and reads it back at 28 GHz, and prints the RMS phase error at 26, 27, 29 and 30 GHz.
   * - 19
     - An exact pi fit of the 180-degree stage in state 1 (S21 at -171.8 deg) has -24.1 ohm in
       its series branch, and the model then has gain at low frequency.
     - serious
     - Every element zero or positive, the fitter refusing otherwise. The stage model has an
       ideal transformer of ratio +1 or -1 at its input, and the inversion is used where the
       plain pi needs a negative element.
     - ``tests/model_fit.test`` 2.1 to 2.4 (the inversion at -171.8 deg, and not for the
       45-degree bit at -118.8 deg), 3.1 to 3.5 (refusals) and 4.1 to 4.4 (every fitted set
       passive from 0.1 to 60 GHz, largest singular value of S at most 1).
   * - 20
     - Settling measured with a 28 GHz tone costs hours a run.
     - serious
     - Quasi-static settling: a bias-only transient, then .sp at about 20 instants with the
       islands and gates held through bench bias tees.
     - The ``settling`` bench (35 instants, about 40 s a corner), which fails when its first or
       last instant is more than 0.02 deg from the old or new state's plain .sp.
       ``tests/settling.test`` 1.1 to 5.4 hold the measurement to known answers and refusals.
       One tone run at slow (``make settling-tone``) read 0.078 deg from the quasi-static
       phase at a mid-settling instant, of which 0.090 deg is the transient's own lag.
   * - 21
     - OpenVAF refuses ddt() inside a condition on a voltage, so a branch that is a coil in one
       state and a capacitor in the other does not compile.
     - moderate
     - Every branch is written unconditionally (r and l in series, c across them), and the
       state and code choose only its values.
     - ``tests/model_modules.test``: 1.1 to 1.3 compile the three modules, 1.4 shows the
       refusal, 2.1 to 2.6 compare each module's .sp result with its card's own network at
       every state and code within 0.01 deg (1.3e-7 deg measured).
   * - 22
     - One polynomial over the 32 codes misses the 180-degree stage by 0.10 deg, because the
       graded string bends at codes 8 and 23.
     - moderate
     - Each element of the 180-degree model is a cubic in the code on each of the three
       segments of the string.
     - ``tests/model_fit.test`` 5.1 to 5.3 (a synthetic curve with kinks at 8 and 23), and the
       ``model`` bench, which prints ``fit_residual_worst_deg`` and fails above 0.02 deg
       (0.0008 to 0.0023 deg at the five corners).
   * - 23
     - A card that lacks a parameter runs in ngspice on the module's default with no message.
     - moderate
     - The card reader takes the parameter list from the module's source and refuses a file
       without its end line or a card with another count.
     - ``tests/model_cards.test`` 3.2 to 3.18, among them a cut at every line and a parameter
       dropped from each kind of card.
   * - 24
     - A plan that committed the model's cards would let a bench judge stale cards, and no
       circuit fault could move a figure of the model.
     - serious
     - The ``model`` bench simulates the transistor stages through ``$SIGNOFF_HEADER`` and
       ``$SIGNOFF_NETLIST`` and fits both card sets in its run.
     - The ``[[fault]]`` ``tests/faults/model_capacitor.patch`` on the row
       ``model_rms_phase_error`` (see 5).
   * - 25
     - The trim range at the slow and fast trim points is narrower than the bits' process
       spread there, so 35 and 42 states sit at a rail code and the RMS rows hold by
       averaging.
     - moderate
     - The trim map lists, per corner, the states that cannot reach their ideal phase, and
       the datasheet states them.
     - ``make trim-map`` (outside CI) lists the states out of reach at each trim point: 4
       at typical, 35 at ss and 41 at ff, up to 5.46 deg outside (``doc/design_notes.md``,
       Trim map). ``doc/datasheet.md`` states them. ``tests/trim_map.test`` 3.1 to 3.3 hold the
       reach test to known answers. The ``trim`` bench prints ``rail_codes`` at every corner.
   * - 26
     - Magic's own ext2spice merge writes the 500 um switch as w = 2 um with M = 250, and the
       kit's card divides a fringe term by ng, so that form has about 30 % more drain
       capacitance than the schematic's ng form.
     - informational
     - The project's merge, with ng and the drawn areas, stays.
     - ``tests/merge.test``.
   * - 27
     - The stage-deck machinery lives in the trim bench, and the model bench and trim map
       need it too.
     - moderate
     - Headers at other conditions, stage netlists, decks, runs and their reading are in the
       simulation package (``sim/stages.tcl``, ``sim/ngspice.tcl``).
     - The ``trim``, ``model`` and ``trim_map`` benches call ``phasesim::stages::measure``
       and ``chain_deck``. The ``trim`` bench gave the same figures, tables and Touchstone
       files, byte for byte, before and after the move (typical). The cascade and pick of the
       model bench moved into ``trim/cascade.tcl`` for the trim map, and the model bench
       printed the same figures, codes and cards before and after (typical).
   * - 28
     - Matching the low-pass bits moves the process spread to them rather than removing it,
       because the ss corner raises the junction capacitance with the MIM. A matched 90-degree
       pi moves 5.7 deg per 10 % of capacitance against 0.75 deg for the 90-degree bit in the
       chain.
     - serious
     - Only the 45-degree bit, the outlier at +6.7 and -5.5 deg, is asked to come off the MIM,
       to 2 deg.
     - The ``trim`` bench prints each bit's move in the cascade from the typical trim point at
       every corner (``bit_step_move_bit<n>_deg``) and the stretch row ``bit45_step_move`` at
       2 deg. ``make size-bit45`` and the attempts in ``doc/design_notes.md`` (Trim reach).
   * - 29
     - With every bit's move at 2 deg the process alone spreads the states over 5.3 deg at
       slow, and the untrimmed spread at typical is already 8.2 deg against a 6.04 deg range.
       The draft compared with the corner ranges, not the in-chain ranges at the trim points.
     - serious
     - One reach budget at each trim point: the spread at the middle code at least 1 deg inside
       the least in-chain range over the 64 states.
     - The ``trim`` bench's ``reach_margin_deg`` at every corner's trim point and the stretch
       row ``reach_margin`` at 1 deg, with ``rail_codes``. The sizing script holds the same
       margin in its objective (``tests/sizing.test``, sizing-6).
   * - 30
     - A per-stage match of -12 dB meets neither the chain S11 nor the error target, because
       the states rotate the stages' reflections into phase somewhere.
     - serious
     - No per-stage match target. The chain's S11 and the untrimmed error govern, and the sizing
       objective carries the interaction.
     - The ``s11`` row at every corner and the untrimmed rows at typical. ``make sizing`` holds
       the chain's S11 of every state, and its figures table reports it beside the reach.
   * - 31
     - The band target of 4.0 deg at 27 and 29 GHz lies under the topology's floor (4.27 and
       4.26 deg with the 28 GHz codes).
     - moderate
     - The band is improved by a code table per channel, and the floor is stated beside the
       figure.
     - The ``trim`` bench's ``rms_phase_error_<n>ghz_channel_deg`` at 26, 27, 29 and 30 GHz
       and the stretch rows ``rms_phase_error_27ghz_channel`` and
       ``rms_phase_error_29ghz_channel`` at 2 deg (typical). ``tests/channels.test`` (a synthetic
       band whose best code moves with frequency, both orders of the channel list, a sweep
       lacking a channel) and ``tests/production.test`` (production-4).
   * - 32
     - The 180-degree stage cannot take a -12 dB match together with the 4 deg range row.
     - serious
     - The stage has no match target of its own. Every reach lever reports S11, loss and drift
       beside its range, and the range row holds in every window of the range bank.
     - ``trim_range`` (lesser range over both states and both windows, at every corner) and
       rf_core's ``core_trim_range``. The lever table in ``doc/design_notes.md`` (Trim reach).
   * - 35
     - Inductance that Magic does not extract moves a drawn bit by degrees. Each pH in series
       with the 45-degree bit's on shunt arm (580 fF behind 0.6 ohm) is about 1 deg in the
       chain, and a 20 um square TopMetal2 strap is about 5.7 pH. The line bits move 0.4 to
       0.7 deg per 10 pH in their bypass path.
     - serious
     - Every RF strap and port route of the bits and the core is estimated from its drawn
       geometry (Grover's partial self-inductance of a rectangular bar, ``layout/straps.tcl``)
       and carried beside its cell as a ``strap`` instance ``xp_CELL_NAME``. Each filter bit
       returns each shunt arm on its own ground pin, so the arm's feed, drain and ground buses
       are carried in series with that arm alone. Drawing the estimates found the core's shunt
       switches grounded through about 143 pH and 10.5 ohm (0.66 deg of trim left), so the core's
       shunts and range bank now end on their own ground pins. The chain was re-centred with the
       estimates in place (``doc/design_notes.md``, Drawn bits).
     - ``tests/straps.test`` (a hand-worked answer of the formula to 0.2 %, refusals, the deck
       rewrite), ``make straps-check`` in ``make test`` (the committed values equal the drawn
       geometry's), the bits' ``bit_steps`` rows and every row of the chain with the estimates in
       place, and ``make crossings`` with the estimates at half and twice (corners
       ``*_straps_low`` and ``*_straps_high``).
   * - 37
     - CI took 1616 s, and five drawn cells add about 6 minutes against the aim of 30 minutes.
       Most of the trim bench's time in the 40 mismatch samples is the band sweep and the
       channel decks, which a sample does not need.
     - moderate
     - A mismatch sample of the trim bench runs the 28 GHz pick and chain alone (50 s against
       156 s at slow, with the same figures); the band, channel and per-bit figures come from
       the nominal runs.
     - The time that ``.ci/run`` prints for the whole run on a clean clone, and
       ``tests/step_moves.test`` (mismatch-sample) for telling a sample's header from a
       nominal one.
   * - 38
     - Schematic chain: 0 of 40 mismatch samples within 5.0 deg at slow; the schematics lacked
       the drawn cells' capacitance.
     - serious
     - Simulated schematic views carry the extraction's lumped wire loads (``make wires``).
     - ``signoff/phase_shifter_schematic.toml``, fault ``wire_loads_unit``, ``make wires-check``.
   * - 39
     - Datasheet allowed input to +17.6 dBm, an early reading, where switch voltages exceed
       sg13_lv limits; idd's window held a pin edge.
     - moderate
     - Input bounded at +3 dBm, P1dB figure withdrawn, idd at rest (30.1 uA) stated.
     - README and datasheet, Results.

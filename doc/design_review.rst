Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who worked from the
specification and the plan alone. They reported eleven faults, each with a failing case, and
the plan was fixed for all of them. A second review read the landed schematic and the plan for
the layout and the model, and its findings 12 to 16, with one case on the model, are in the
table too. Its findings on the settling and the Touchstone reader come with the parts they
concern. The table keeps each finding with the test or run that covers it now.
Findings 5 and 7 and the model case are covered by parts that are not built yet, and those
parts stand in ``signoff/pending``.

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
     - The model fault instances the 90-degree stage with the 45-degree stage's capacitor,
       a 35 deg error that no trim absorbs.
     - Not covered yet. The model's fault entry comes with the Verilog-A model
       (``verilog_a_model`` and ``model_fault`` in ``signoff/pending``).
   * - 6
     - A one-point Touchstone file cut two bytes short still holds nine numbers and parses.
     - moderate
     - Touchstone 2.0 with ``[Number of Frequencies]`` and ``[End]``. The reader also refuses
       a frequency it did not ask for and any \|S\| above 1.
     - ``tests/touchstone.test`` (cuts at every byte of a written file, \|S21\| above 1) and
       ``tests/cases.test`` (the same on the committed case files).
   * - 7
     - At ss with worst-case MIM the 90, 45 and 22.5 degree bits lag together, about 15 deg
       peak to peak at slow, more than a typical budget allows for.
     - moderate
     - Budget the untrimmed spread at each corner's trim point.
     - Partly: the ``trim`` bench prints ``untrimmed_rms_phase_error_deg`` at every corner.
       The peak-to-peak spread per corner comes with the trim map target (``trim_map`` in
       ``signoff/pending``).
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
       (``phasetrim::inner_net``): a path through instances on the schematic, the path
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
     - Not covered yet. The rule stands in the ``verilog_a_model`` and ``model_agreement``
       entries of ``signoff/pending``.

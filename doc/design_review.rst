Design review
=============

The plan was reviewed before any design work by reading it against the specification and working
concrete cases through it by hand. Each finding below names its failing case, how serious it is,
the fix that went into the architecture, and the row, bench or test that now covers it. Findings
R1 to R17 come from the first review. S1 to S5 come from a second review of the plan; each was
checked with the shortest run that shows it, and the fix and the run or test that covers it are
given as they stand.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With gm3 = 2 gm5 into a diode load, the diode carries both pairs' currents, so gm4 = 3 gm5 and
       each all-pass had a gain of 1/3. The spike-train row read 35 to 98 %.
     - serious
     - The gain of 2 moved into the all-pass core (gm1 = 2 gm2), the output stage uses
       gm3 = gm5 = gm4, and a bleeder removes the surplus diode current.
     - blocks bench (``allpass_gain`` row at every corner), spikes and weights rows
   * - R2
     - A 10 kHz all-pass output pole gave 4.8 % NRMSE on L1 and 9.2 % on L2, because the spike's
       edges carry much of L1 and L2.
     - serious
     - Every wide-band node has its pole at 50 kHz or more with its real load.
     - blocks bench (``wideband_pole`` row), impulse rows
   * - R3
     - A current-source summing load has only its output conductance, a pole near 3 kHz into
       0.5 pF, and weight sets 2 and 3 read 17 to 19 %.
     - serious
     - Diode loads with bleeders, at least 160 nS a side.
     - blocks bench (summing pole), weights row
   * - R4
     - The noise budget left out the core gain of 2, so L2 noise reached 194 to 220 uVrms at the
       fast corner.
     - serious
     - Budget rebuilt with the core gain, 320 nS output stages, 12 pF sections.
     - noise row at every corner
   * - R5
     - A channel that never starts passed the ramp row, because the final value came from the same
       short run.
     - serious
     - 100 ms run, final value from 90 to 100 ms with a flat slope, bias ratio and distance from
       vcm judged in the same run (100 is printed otherwise).
     - ramp row, and the planted fault ``bias_switch_always_on_ramp``, which leaves the start-up's
       injection switch on
   * - R6
     - A start-up that stays on at 35 nA still printed a bias ratio of 1.30 and passed.
     - serious
     - The start-up switches off, and its leak is printed after every ramp and the supply dip.
     - startup bench, ``startup_leak`` row (at most 1 pA), planted fault
       ``bias_switch_always_on_leak``
   * - R7
     - Linear taps gave up to 2.8 % steps and a plain binary search could stop a step off.
     - minor
     - 32 geometric taps (ratio 1.02) and the nearer of the two bracketing codes.
     - pole bench, which prints the code at every point
   * - R8
     - With pair wells at the rail, n moved 2.5 to 4 % over the supply range.
     - minor
     - Wells of the gm pairs tied to their sources.
     - pole row over 2.5 to 3.6 V
   * - R9
     - A degeneration gate biased from vcm changes its conductance 20 times for 100 mV of input
       common mode error.
     - minor
     - The degeneration gates are the pair's own inputs, and benches drive the input at vcm.
     - crossing runs at 200 mV input common-mode offset either side of vcm at three corners
       (doc/notes, crossings)
   * - R10
     - The impulse budget left out the core gm1/gm2 ratio.
     - minor
     - All-pass gain budgeted as a whole at sigma 1 %.
     - impulse rows, 10 mismatch samples a corner
   * - R11
     - A per-cell THD budget cannot hold for a weak-inversion diode load.
     - minor
     - The output stage is budgeted as one stage.
     - thd row
   * - R12
     - Overlapping spikes make the PWL times go backwards.
     - minor
     - At least 2 ms between spikes.
     - ``tests/test_raw_spikes.py`` (200 seeds)
   * - R13
     - The kit's cap_cmim leaves plate parasitics to extraction.
     - minor
     - Schematic cells add them as estimated loads beside every MIM unit.
     - every locked row run on the extracted core, and the ``core_pole`` row of the core's own
       configuration
   * - R14
     - Small thick-oxide devices and 8 pF sections left no noise margin at the fast corner.
     - minor
     - Cd = 12 pF and signal-path devices of 100 um2 or more.
     - noise row at every corner
   * - R15
     - Holding section poles to sigma 1 % would need 330 um2 input devices, while the all-pass
       gain matters more.
     - minor
     - Section poles at sigma 3 %, all-pass gain at sigma 1 %.
     - impulse rows with mismatch
   * - R16
     - The locked rows were estimated at 170 CPU-minutes.
     - minor
     - 100 ms weights train and one channel transient timed first. The extracted core then made
       every run several times slower, which nodesets on every net, merged extracted fingers and a
       40 us step limit on the weights train took back (doc/notes, operating points and the
       solver's pivot order; extracted core, one device a finger).
     - CI time recorded in the README
   * - R17
     - The same error reads 4.9 % against rms and 0.65 % against peak-to-peak.
     - minor
     - NRMSE is the error's rms over the ideal response's rms in a window of 10/p.
     - ``tests/test_laguerre.py``, an ideal chain with a 10 kHz output pole reads 4.9 % at L1

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - At 10 mV peak and 50 Hz the all-pass core, of gain 2, hands its output stage about 16 mV
       rather than the budget's 9 mV. With undegenerated output pairs the harmonics of the two
       sections add to about -37 dBc at L2, and weak inversion fixes 2nUT, so sizing cannot mend
       it.
     - serious
     - The output pairs gm3 and gm5 carry triode degeneration (m near 0.5, 1.5 times the tail,
       bleeder resized so that gm3 = gm5 = gm4). The thd bench still read -38.2 dBc at typical,
       set by the core's gm2 cell at 16 mV, so each side's degeneration is now split between the
       two inputs in the gm cell and in both output pairs (note: THD at L2 from the all-pass core).
     - thd row at every corner
   * - S2
     - The impulse fit gave each output its own gain. A mismatch sample whose bleeders draw 10 %
       too much raises each all-pass gain by about 11 %, and the fitted gains hid it.
     - serious
     - One gain is fitted on L0 and held for L1 and L2, and each output gets only its own pole
       (``LaguerreFit`` in lagwell/measure.py).
     - impulse rows with 10 mismatch samples a corner, pytest cases in tests/test_laguerre.py
   * - S3
     - A wholly inverted channel (outputs of the summing load swapped, or every weight pair
       swapped) read the same NRMSE as a correct one, because least squares returned a negative
       gain.
     - serious
     - Every fitted gain is taken as its magnitude, so an inverted output reads about 200 %.
     - impulse, weights and spikes rows; ``test_inverted_channel_fails`` and the weighted-sum case
       in tests/test_laguerre.py
   * - S4
     - The weight pins had no stated common mode. At vcm, the weight pair would have about 24 mV
       across it and the product would collapse.
     - serious
     - The bias cell gives a wcm output, one weight-pair VSG above vcm, and the weights sit at
       wcm within 100 mV.
     - weights row at wcm, project row ``weights_wcm`` at wcm - 100 mV and wcm + 100 mV
   * - S5
     - A 10/p window holds 16 ms of the 100 ms and 200 ms spike-train records, so an error in a
       later burst went uncounted, and a window in a long gap had a reference near zero.
     - minor
     - The impulse bench keeps the 10/p window. The spikes and weights benches take both rms
       values from the first spike to 10/p after the last.
     - spikes and weights rows

After the first build
---------------------

The first build was run whole and read as netlists: a whole-channel operating point at the three
corners and two crossings, a threshold-sensitivity run of the all-pass section, trials of two
repairs in a copy, and a second measurement of the spike-train figures with an independent script.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - Worst of 10 mismatch samples read L1 13.7 % and L2 33.1 % at tt_27C_3v0, 15.6 and 40.0 %
       at ss_0C_2v5. The diode load, fed by 54 tail units less a 38-unit bleeder, put the bias
       current ratio, the bleeder and the output offset into every section's gain, and the core
       tails were single 10 um2 units.
     - serious
     - gm4 is a self-connected copy of gm3 and gm5, on nMOS sinks under an output CMFB loop. Core
       tails and sinks are 16-finger arrays, and the offsets have a budget.
     - impulse rows at every corner with 10 samples, ``l2_offset`` row, cmfb bench over five
       loops, mismatch budget in the design notes
   * - V2
     - With the core's gates pulled to the rails for 1 ms at a steady supply and released, the
       supply current 37 ms later was 24 pA at tt_27C_3v0. The start-up fired only on a rising
       rail.
     - serious
     - The start-up senses the core's level and the running core cuts it off.
     - startup bench supply dip at a steady rail (``restart`` row), ``startup_leak`` row after
       every event, planted faults ``bias_switch_always_on_leak`` and
       ``bias_switch_always_on_ratio``
   * - V3
     - The multiplier's gain spread from 0.40 (ff) to 0.76 (ss) V/V, because the weight
       degeneration was a triode gated at vss.
     - medium
     - The weight pair's degeneration is gated from wp and wn, split as in the gm cell.
     - ``multiplier_gain`` row at every corner, temperature, supply and wcm offset
   * - V4
     - A 1 s supply ramp stopped with 'timestep too small' near 0.64 V.
     - minor
     - The startup bench ramps the supply over 100 ms.
     - ``slow_ramp`` row
   * - V5
     - Table rows came from 10 um-wide sweeps while the cells repeat 1 um fingers, multi-finger
       devices carried one strip's junctions, and source-tied wells had no capacitance.
     - minor
     - Unit-finger table rows, junction values for the finger count, estimated well capacitance.
     - ``make tables``, tests/test_bias_cells.py for the bias, Gilbert and summing cells, and
       every locked row run on the extracted core

Revised plan
------------

The revised plan was read again by hand calculation from the tables and the first build's figures.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - The L2 budget left out the nominal error and the cold corner. The 4x area trial projects to
       5.1 % at 0 C.
     - serious
     - Nominal at L2 held to 2 %, mismatch budgeted at 0 C, core tails of 16 units or more, gm2
       degeneration halves of 40 um2 or more.
     - impulse rows at ss_0C_2v5 with 10 samples, sensitivity bench and mismatch budget in the
       design notes
   * - A2
     - The core's CMFB cell could not cover a 3 sigma tail-to-sink imbalance at an output node.
     - serious
     - The output loop has its own amplifier and controlled sinks for a 3 sigma imbalance.
     - cmfb row over five loops, ramp row, impulse rows' mismatch samples
   * - A3
     - A Gilbert degeneration gated from a replica at wcm would follow the weights' 100 mV
       common-mode tolerance.
     - serious
     - Triode halves gated from wp and wn themselves.
     - ``weights_wcm`` row, ``multiplier_gain`` row at wcm - 100 mV and wcm + 100 mV
   * - A4
     - The multiplier gain cannot be flat in temperature, because its voltage scale is n UT.
     - medium
     - The row holds the gain times T/300 K within 10 % of typical, and the datasheet gives the
       1/T law.
     - ``multiplier_gain`` row over the pole row's temperatures and supplies
   * - A5
     - gm4's gates load the output node, so 320 nS gave about 44 kHz at the worst corner.
     - medium
     - Each output stage is sized for 60 kHz with every gate on the node counted, and the budget
       is 600 nA.
     - ``wideband_pole`` row at every corner, power row

After the drawn core and the model
----------------------------------

The design at the landing of the model and datasheet was read as netlists, layout and code, with
one start-up run, a dump of the core's routing tracks, the extracted netlist's coupling
capacitances, small test layouts for the rule script, pytest and one mutation of the trim code.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The start-up was a fixed 0.9 nA source fed from pbias and released by nbias, the node it
       feeds, so its start time grew with the gate capacitance on pbias. With 15 pF added on pbias
       at ss_0C_2v5 the bias ratio read 7.1e-6 after the 100 us ramp.
     - serious
     - The start-up injects a switched copy of the keeper from vdd into nbias, senses its release
       on a pMOS copy of the pbias diode's current with hysteresis, and gates the cascode from two
       diodes on a copy of the keeper (notes: bias start-up for heavy lines, operating points with
       the rebuilt start-up).
     - startup bench: ``startup``, ``slow_ramp`` and the ``heavy_lines`` row with four times the
       lines' own capacitance added, at every corner
   * - B2
     - The restart row read a knock-out that kept the start-up injecting 418 nA and left pbias
       near its running level, so a start-up that cannot start from a ramp still read 1.024.
     - medium
     - The restart is a supply dip to 1.0 V for 1 ms with 10 us edges, nothing else forced.
     - ``restart`` row at every corner
   * - B3
     - A stalled start-up injected 0.92 nA, inside the 1 nA row.
     - medium
     - The row is 1 pA, read with the start-up's sense node at its released level in the same
       window, and a sense node not released fails it.
     - ``startup_leak`` row at every corner, tests of lagwell.startup
   * - B4
     - The CMFB bench's phase margin passes an inverted loop, and the measurements in the cmfb,
       blocks, ramp and startup posts have no tests.
     - medium
     - Not yet fixed; the startup measurements moved into lagwell.startup with tests. The rest
       stands in signoff/pending.
     - tests/test_startup.py for the startup measurements; the others open
   * - B5
     - The model row compares two small-signal fits of the same netlist, so Channel.respond never
       meets a transistor waveform.
     - serious
     - Not yet fixed; stands in signoff/pending.
     - open
   * - B6
     - The trim test cannot tell the nearer code from the code above.
     - minor
     - Not yet fixed; stands in signoff/pending.
     - open
   * - B7
     - The track packer put l0p beside the all-pass core's coren for about 720 um (48.4 fF against
       3.3 fF from l0n), the core nodes' totals differed by 3 %, and the Cd arrays covered the
       tail meshes unevenly.
     - medium
     - The core is drawn from a floorplan table, with a vss shield over the whole tails row,
       p,n pairs on adjacent tracks with the same neighbours and vss tracks beside the integrating
       nodes.
     - coupling table in doc/core_layout.md (``make coupling``, lagwell/coupling.py and its tests)
   * - B8
     - Two 1 um Metal2 arms 0.2 um apart joined by a bar passed the wide-line spacing check, and a
       floating p+ island counted as a substrate tie.
     - medium
     - Space is measured on the merged layer, and a tie must be contacted p+ joined to vss.
     - tests/test_kit_rules.py (both shapes and their fixed counterparts)
   * - B9
     - Documents named no run for some figures, and the plots were drawn without matplotlib.
     - minor
     - Not yet fixed in the datasheet generator; stands in signoff/pending.
     - open

The plan for the last row
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A release sensed on the cascode's drain or on an nMOS copy is fooled by the start-up
       itself, which lifts that drain as a follower and holds nbias at its running level.
     - serious
     - Release sensed on a pMOS copy of the pbias diode's current, with hysteresis.
     - ``startup_open`` row (K branch held open, the start-up must keep injecting), heavy-line
       case
   * - C2
     - Tens of nA cannot move about 340 pF of lines in time, and a keeper scaled up for it would
       cost about 0.7 uW.
     - serious
     - The injection is a switched copy of the keeper, at least 100 nA at ss_0C_2v5, off once
       released, with the keeper at a few nA.
     - ``heavy_lines`` and ``startup_open`` rows, power row
   * - C3
     - The L2 budget was set on one section, so 1.6 % of section-gain sigma fails 5 % in about one
       draw set in five.
     - serious
     - The budget is set at 2.5 sigma of L2 (section-gain sigma at most 1.3 % at typical), sized by
       inversion level as well as area. The drawn tails reach 1.59 %, and the recorded attempts
       show that the tails alone cannot reach 1.3 % (note: tail units by inversion level).
     - impulse rows at every corner with 10 samples, the 30-sample record at ss_0C_2v5 in the L2
       note, signoff/pending
   * - C4
     - A transistor THD run in the model bench would push CI past 30 minutes.
     - medium
     - Not yet fixed; stands in signoff/pending.
     - open
   * - C5
     - The second-order products do not fit the Gilbert cell's ports.
     - medium
     - Later work.
     - the architecture's plan for that work

Found in use
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Power was read at code 16; trimmed to code 14, a typical part drew 2.213 uW.
     - minor
     - 40-unit reference devices on a longer string.
     - power row at the trim code

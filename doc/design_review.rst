Design review
=============

The plan was reviewed before any design work, and a second set of cases was read
against it later. Each finding below is a case that fails, with its severity, the fix
taken (or the reason for none) and the test or run that covers it. "Covered" means
that the named bench or test runs in CI today; "waits" names the part that is not
built yet and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - End comparators with one pair on VHP/VHN and the other on the taps see
       375 mV on each pair at threshold, so both pairs are fully steered and the
       decision follows tail mismatch.
     - serious
     - Pair A compares VHP with R[j], pair B VHN with R[32-j]; lvt input devices.
     - Covered: ``slice_decide`` and ``slice_trim`` at j = 1, 16 and 31 at every
       corner. The model's step, sigma and offset by position wait for the model.
   * - 2
     - A resistor-fed tail bias moves the trim step about 1.9 times from ss to ff.
     - serious
     - ``flash_bias`` makes a tail current that rises at the slow, cold, low-supply
       corner (1.75 times from ff to ss). The steps lie within 6.1 to 8.9 mV at the
       three corners, but their largest over smallest ratio is 1.46 against the
       budget of 1.35 (see the note on the trim step over corners).
     - Covered: ``slice_trim`` at every corner; ``bias_startup`` for the
       self-biased core's start-up and settling.
   * - 3
     - Kickback near full scale follows the decisions, not q, and shrinks codes 0
       and 31.
     - serious
     - Both internal nodes of the first latch are pulled to ground once it has
       decided, and quarter-width neutralising devices sit on the opposite node.
     - Covered: the ``ramp`` rows at tt (every corner runs and is printed).
       Agreement waits for the model.
   * - 4
     - A model that samples at the clock edge disagrees with the transistors on
       5 to 20% of codes of a fast sine.
     - serious
     - The model is to carry the clock-to-hold delay, bandwidth, gain and each
       comparator's systematic offset; the record is fixed at 0.127 fs, 0.97 of
       full scale, 0.3 rad.
     - Waits: model and ``agree``.
   * - 5
     - One capacitor a step makes the node capacitance alternate between codes,
       so steps near T = +-8 differ by 1.35 to 1.6 times.
     - serious
     - A half unit on each node, switched on at even codes (``TRIMH``), holds the
       total at nine units.
     - Covered: ``slice_trim`` takes its minimum and maximum over all 16 steps of
       each position.
   * - 6
     - Q launched on a rising edge had half a period to the slice flop.
     - moderate
     - The logic runs on CLKL, the falling edge; Q has a whole period.
     - Waits: the flow rows with Q, TRIM and DOUT constrained against CLKL. The
       ramp runs the path in d_cosim, without gate delays.
   * - 7
     - The unchop latency was stated one sample short.
     - moderate
     - ``CHOP_LATENCY = 3`` in ``rtl/flash_logic_pkg.sv``, shared with the model.
     - Covered: ``tb_unchop`` (planted offset of known sign) and the ``ramp``
       rows. ``logic_bench`` waits.
   * - 8
     - 50 ohm reference sources shrink the span to 0.84.
     - moderate
     - References from at most 0.3% of the ladder; the ladder is 688 ohm and the
       benches use 2 ohm.
     - Covered: ``ramp`` rows and ``ladder_taps``. The model's SNDR waits.
   * - 9
     - Unmatched wiring on one internal node gives 3 mV of systematic offset.
     - moderate
     - Budget of 1 mV at mid-code; ``slice_trim`` prints the mid-code trip points.
     - Covered on the schematic by ``decide_errors``; the extracted slice waits
       for the layout.
   * - 10
     - Overrange walks comparator 31's trim to a rail.
     - moderate
     - R[31] holds while code 31 has lasted more than 64 samples.
     - Covered: ``tb_overrange``. The overrange-then-sine case of
       ``logic_bench`` waits.
   * - 11
     - The 128-cycle ramp at one thread exceeds the default run limit.
     - moderate
     - Benches set minutes; the 8-cycle ramp was timed at tt and ss; the README
       records each bench's time.
     - Covered: the README's table of bench times.
   * - 12
     - An idle input between two thresholds lets a good comparator's trim walk
       by random signs while a neighbour toggles on its chopping.
     - serious
     - R[j] counts only while codes j-1 and j+1 have both occurred in the current
       or previous 256-sample frame (code 30 alone for j = 31).
     - Covered: ``tb_idle``, with one strict check as a listed miss (moves of
       comparator 16 inside the window's memory). The long idle case of
       ``logic_bench`` waits.

Review of the working converter
-------------------------------

The converter, once it converted on transistors at the three locked corners, was read
again against its own figures. The findings keep the numbers of that review.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - With a DC input at comparator 31's threshold the held difference VHP - VHN
       fell by 4.6 to 6.3 mV within 0.3 ns of the strobe: each steered input
       device's drain falls and pulls its gate through Cgd. The same for either
       chopper state, so calibration cannot remove it.
     - serious
     - Neutralisers of 2.5 um (from 1 um) on the opposite internal node turn the
       step into common mode; the track-and-hold's capacitance with the slices'
       own input is 3.3 pF a side. See the note on the held-input kick.
     - Row ``kick`` (``ramp.kick_mv``, five DC levels after the ramp, 1/8 LSB)
       at every corner on the drawn slice: met, 1.20, 1.50 and 0.65 mV at tt, ss
       and ff (run R4 of the README). The kick before PHA's 50% crossing is not in
       that row; the project's row ``held_error`` (the held input less the input
       at the strobe, same levels) takes it with the track-and-hold's pedestal and
       the chopper's swaps: 3.35, 23.8 and 1.24 mV, missed at tt and ss and on
       ``signoff/pending`` (see the note on the held input with the drawn slice).
       The model's kick by input waits for the model.
   * - 13
     - The trim step left its 6 to 9 mV window at a crossing (9.09 mV at ff,
       1.62 V, 85 C); spread 1.49 over the conditions.
     - serious
     - lvt trim units graded by position, half units, wide chopper switches;
       re-centred on the drawn slice. Not closed: on the drawn slice the step runs
       from 6.03 mV (ss_1v62_m40) to 9.22 mV (ff_1v62_85), a ratio of 1.53 against
       the plan's 1.35 (see the notes on the trim step over corners and on the
       drawn slice).
     - Covered: ``slice_trim`` rows at every corner; ``trim_step_max`` at ff,
       1.62 V, 85 C in ``signoff/flash_cross.toml``, which misses and is on
       ``signoff/pending`` with the ratio.
   * - 14
     - th_settle drove the switches from ideal clocks; with flash_clock's own TRK
       and TRKB the pedestal reached -11.3 mV.
     - serious
     - th_settle is driven by flash_clock. The track-and-hold is a CMOS
       transmission gate (native nfet and pfet) with one native dummy; TRKB's
       driver was resized for the hold margin.
     - Covered: ``th_settling``, ``th_tracking``, ``th_pedestal`` and
       ``th_hold_margin`` at every corner, and the crossings' rows in
       ``signoff/flash_cross.toml``.
   * - 15
     - The decision time was read from each stage's strobe, not from the clock
       edge.
     - serious
     - The locked ``decide_time`` measures from the CLK edge at flash_clock's
       input, with the end slices' inputs about their own trip points; flash_clock
       reaches PHA in two stages.
     - Covered: ``decide_time`` and ``decide_errors`` at every corner on the
       drawn slice, and ``decide_errors`` at ff_1v98_85_rchigh in
       ``signoff/flash_cross.toml``, where the bias gives its least tail current
       (see the note on the tail bias at ff with high resistors).
   * - 16
     - CLKL rose 9 to 30 ps before PHB closed the slice flop's master.
     - moderate
     - CLKL is taken from PHA through three stages, after PHB.
     - Covered: ``clock_launch_margin`` (at least 50 ps) at every corner and at
       the crossings in ``signoff/flash_cross.toml``. The flow's hold constraint
       waits for the flow.
   * - 17
     - The ramp's reltol 3e-3 and trtol 7 turned a decision 3.1 mV from a
       threshold.
     - moderate
     - A 32-sample record of the ramp under CI's settings and under reltol 1e-3,
       trtol 1 and a 10 ps largest step, codes compared.
     - ``make solver`` (``signoff/studies/solver.toml``), outside CI; figures in
       the README.
   * - 18
     - flash_logic carries WINDOW_EN and CHOP_LAT for its unit benches.
     - moderate
     - Waits for the logic bench.
     - Waits: ``logic_bench``.
   * - 19
     - The logic is co-simulated in Icarus, not Verilator.
     - moderate
     - Waits for the logic bench.
     - Waits: ``logic_bench``.
   * - 20
     - The idle window's memory still lets a trim walk.
     - moderate
     - Waits for the logic bench.
     - Waits: ``logic_bench``; ``tb_idle``'s strict check is a listed miss.

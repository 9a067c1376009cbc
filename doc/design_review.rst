Design review
=============

The plan was reviewed against the specification before design work began, and again in a second reading of the
plan. Each finding below was shown with a worked case. The table keeps the failing case, its severity, the fix,
and the run in this project that covers it. A run marked "not run yet" belongs to a part that is not built, and
stands on ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - SAMPLE changes at the rising clock edge while phi2 and phic of c0 are still high, so with +0.5 V in, the
       SHA stores the residue and the code lands near 512, not 768.
     - critical
     - Every edge is timed from a clock edge. SAMPLE and LAST pass through 3.3 V latches that are transparent
       only in phi1. H and L are captured at the rising clock edge from the comparators' SR latches.
     - ``convert`` at tt, whose nine inputs include +0.5 V and -0.5 V (row conversion_typical). The transient
       plot of phi2, phic, SAMPLE and the SHA output is not made yet.
   * - At ss_cold the MDAC's amplify window leaves 102 ns after slewing and switch delay. A 27 MHz loop leaves
       about 1 mV of settling error, so the residue misses 0.5 mV.
     - major
     - Loop GBW of at least 35 MHz at the slowest corner, and a settling budget that closes at 145 ns.
     - ``mdac`` at every corner (row mdac_residue_error). It prints the settling error beside the residue error.
   * - With a fixed IBIAS, gm falls with temperature, so ss at 3.0 V and 125 C settles slower than ss_cold. No
       locked corner covered it.
     - major
     - The locked corner ss_hot, where the GBW target is set.
     - Every row at ss_hot, ``mdac`` and ``sha`` among them.
   * - The conversion run had no reset or start-up time, so the ninth code came after the run ended.
     - major
     - RST_N low for 10 us with the clock running, a discarded warm-up conversion, nine measured conversions
       and a spare clock, about 50.5 us.
     - ``convert`` at every corner. Its log prints the nine codes beside their inputs.
   * - The offset budget left out the summing-node capacitance, so 1.5 mV per OTA gives 7.7 LSB at 3 sigma
       before any mean offset.
     - major
     - OTA offset sigma target of 1.1 mV. The offset bench refers each sample's SHA and MDAC errors with
       Vos,in = Vs + (Vm + Vs)(1 - 2^-9).
     - ``offset`` with 30 fixed-seed samples (row offset), and the known-answer test of the formula in
       ``tests/test_measure.py``.
   * - DONE was high "when CODE changes", so two equal codes in a row give no strobe.
     - minor
     - DONE is high during c11 of every conversion, and CODE is held until the next DONE.
     - ``convert`` fails a conversion whose DONE is missing or stays high. The sequencer's self-checking bench
       with two equal codes in a row (row logic_bench) is not run yet.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A conversion lasts exactly four periods of a 1 MHz supply ripple, so every conversion sees the same
       ripple phase and the recorded code spread is 0 LSB whatever the supply rejection.
     - major
     - The ripple run uses 1.0278 MHz, which steps the phase between conversions and covers a full beat in
       nine conversions. It records the spread and the shift from the ripple-free codes.
     - The ripple make target is not built yet.
   * - Layout coupling between the SHA outputs and the OTA inputs lowers the hold gain to about 0.995. The
       SHA row removes a fitted gain, and the model is characterised from the schematic, so INL, DNL and
       missing codes pass while codes go missing at +-Vref/4.
     - major
     - The SHA bench prints the absolute hold gain (``hold_gain``). The model is to take it from the extracted
       SHA at each corner, and judge INL, DNL and missing codes with it.
     - ``sha`` prints hold_gain at every corner. The model and the extracted SHA are not built yet.
   * - VDD and VDDD always move together in the corners, so a level shifter that just flips at ss_cold with
       VDD 3.0 V sticks at VDD 3.6 V with VDDD 1.08 V.
     - major
     - The CLK, SAMPLE and LAST shifter's pull-downs are sized for a 3:1 margin at ss, -40 C, 3.6 V and
       1.08 V. Both shifters are run at all four pairings of the supply limits at every corner.
     - ``levels`` (rows level_up_crossings and level_down_crossings). ``convert`` at ss_cold with VDD 3.6 V and
       VDDD 1.08 V, run once outside CI, gave all nine codes with 0 LSB error. The opposite pairing is not run
       yet.

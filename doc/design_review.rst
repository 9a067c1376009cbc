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
     - ``convert`` at tt, whose nine inputs include +0.5 V and -0.5 V (row conversion_typical), and
       ``doc/sampling.png`` from ``make plots``, which shows phi2, phic, SAMPLE and the SHA output through c0
       and c1 with +0.5 V in.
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
     - ``convert`` fails a conversion whose DONE is missing or stays high, and ``logic`` (row logic_bench)
       counts one DONE for each of two equal codes in a row.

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
     - ``make ripple`` at tt, nine conversions of 0.3017 V with 100 mV of 1.0278 MHz on VDD, gave 666 each time,
       the same as the three ripple-free conversions of ``make ripple``. Spread and shift are 0 LSB.
   * - Layout coupling between the SHA outputs and the OTA inputs lowers the hold gain to about 0.995. The
       SHA row removes a fitted gain, and the model is characterised from the schematic, so INL, DNL and
       missing codes pass while codes go missing at +-Vref/4.
     - major
     - The SHA bench prints the absolute hold gain (``hold_gain``). The model is to take it from the extracted
       SHA at each corner, and judge INL, DNL and missing codes with it.
     - ``sha`` in ``signoff/sha.toml`` prints hold_gain of the extracted SHA at every corner, 0.9984 to 0.9990.
       ``model`` fits the SHA's absolute gain from its own run of the mdac bench on the extracted SHA at each
       corner (0.99847 at ss_hot), and the rows inl, dnl and missing_codes judge the model with it.
   * - VDD and VDDD always move together in the corners, so a level shifter that just flips at ss_cold with
       VDD 3.0 V sticks at VDD 3.6 V with VDDD 1.08 V.
     - major
     - The CLK, SAMPLE and LAST shifter's pull-downs are sized for a 3:1 margin at ss, -40 C, 3.6 V and
       1.08 V. Both shifters are run at all four pairings of the supply limits at every corner.
     - ``levels`` (rows level_up_crossings and level_down_crossings). ``convert`` at ss_cold with VDD 3.6 V and
       VDDD 1.08 V and with VDD 3.0 V and VDDD 1.32 V (``make crossings``, ``doc/crossings.rst``) gave every one of
       the nine inputs within 0.232 LSB of the range of its code.

Review of the first cut
-----------------------

The first cut was read as netlists and benches, its short benches were rerun at single corners, and held-out DC
inputs were converted on copies at tt. Each finding below was shown by a run.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The conversion run stops with "timestep too small" at ss_cold, and at tt with other inputs. The NaN
       starts where the first delay stage of the clock generator drives its tap to -1.19 V and +3.84 V.
     - critical
     - A delay line of rppd into cap_cmim stages squared by inverters, the level shifter's inner nodes held
       within the rails, and reltol 1e-4 in the conversion deck.
     - ``convert`` at all five corners. ``clockgen`` prints max_excursion_mv (own row clock_excursion), and
       ``comparator`` its own (row comparator_excursion). The input sweep with overload (``make sweep``)
       converted without a stop, but the conversion after each overload was wrong (pending row sweep).
   * - The clock-gap figure leaves out phic falling before phi2s and phi2f fall, and ff at 3.6 V and -40 C gives
       the shortest gaps.
     - major
     - The pairs join min_gap_ns, and ff_cold is a locked corner.
     - ``clockgen`` at every corner (own row clock_gaps), with the gate and wire load of each phase.
   * - The SHA OTA's unity-gain loop through the phi2e switches has 52 to 58 deg, and only the hold loop is
       measured.
     - major
     - sha_pm_deg is the lower of the two loops, and the OTA is compensated for both with the drawn output load.
     - ``stability`` at every corner (row sha_stability).
   * - The comparators are triode-input latches with no clocked tail, not StrongARMs, and their offset is not
       measured.
     - major
     - StrongARM comparators with a clocked tail, input pairs in saturation, charge dummies and the SR latch.
     - ``comparator`` at every corner with 30 samples (own rows comparator_offset, comparator_kickback,
       comparator_decisions and comparator_excursion), then ``convert``.
   * - Both OTAs sense the output common mode with 260 kOhm resistors, not switched-capacitor CMFB.
     - major
     - Switched-capacitor CMFB in both OTAs, with 100 fF sense and 300 fF refresh capacitors.
     - ``stability`` (rows sha_cm_stability and mdac_cm_stability) and ``startup`` at every corner.
   * - Input-referred noise is 508 uV at tt against 400 uV.
     - major
     - Nulling resistors near 1/gm2, Miller capacitors sized for the noise bandwidth.
     - ``noise`` at every corner (row noise).
   * - The MDAC bench holds SAMPLE high, so the SHA never loads the MDAC while it settles.
     - minor
     - SAMPLE is high in every other clock, and the MDAC amplifies while the SHA samples its residue.
     - ``mdac`` at every corner (row mdac_residue_error).
   * - The whole CI took 36 minutes against a 30 minute aim, before the fifth corner and the drawn SHA.
     - minor
     - The nine conversions run as three transients of three, side by side, each with a reset 0.4 us longer
       than the slowest start-up and no warm-up conversion. The startup and offset decks take the conversion
       bench's 5 ns step limit.
     - Not met yet (pending row ci-time, three attempts in ``doc/failures.rst``). The README gives the
       ``.ci/run`` time.
   * - With phic the SHA's hold error is 0.120 mV at tt against 0.038 mV with phic tied low, and nothing says
       what the technique buys at this OTA gain.
     - minor
     - The datasheet sets both modes side by side at every corner, with their offsets under the same seeds.
     - ``sha`` prints both hold errors at every corner, and the datasheet sets them side by side.
       ``make sha-modes`` ran both modes' offsets under the same 30 seeds at tt, ss_hot and ff_cold, recorded
       in the README and the datasheet.

Review of the drawn SHA, the model and the sign-off run
-------------------------------------------------------

The landed converter was read as netlists, benches and measurement code, and its sign-off was run on a clean
clone with the solver's statistics read on a copy of the startup deck. Entries 16 to 20, 22, 24 and 25 are
covered here. Of entry 21 the sweep at three corners is built and run, and the stop is traced to the solver at
the start of the lat edge at ff_cold but not mended.
Entry 23 is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - In both OTAs the folding sources gave no more current than the tail. A fully steered pair emptied one
       folding node and only the sink slewed the Miller capacitor, so the SHA row at ss_hot was met by what was
       left of phi1 (0.277 mV at the read, 1.16 mV 17 ns earlier).
     - critical
     - Folding sources of 1.3 times the tail and the common-mode pair's share, sinks to match: 45 uA and 25 uA in
       ota_sha, 60 uA and 35 uA in ota_mdac. The sha and mdac benches print how far the held value and the
       residue move over the last tenth of their phase, as the rows sha_hold_drift and mdac_residue_drift.
       Both drift rows are still missed, the hold's at ss_hot and the residue's at every corner, and stand on
       ``signoff/pending`` with their attempts in ``doc/failures.rst``.
     - ``sha`` and ``mdac`` at every corner with their drift rows, ``noise`` and ``stability`` at every corner,
       and the tests of the drift measurement in ``tests/test_benches.py``.
   * - The sha bench drove the pins over +-0.96 V and the mdac bench held at most +-0.9 V, so neither the rows
       nor the model's fitted SHA gain, capacitor ratio and MDAC gain error saw the ends of the input range.
     - critical
     - Levels of -0.999 V and +0.999 V in the sha bench and held values of -0.999 V and +0.999 V in the mdac
       bench, and the characterisation's end levels moved out to them. The first level of each is read after ten
       clocks, once start-up has ended at every corner.
     - ``sha`` and ``mdac`` at every corner, and the model's characterisation.
   * - The start-up figure could not fail. Each trace settled against its own last sample, so a node stuck at a
       rail settled at once.
     - major
     - Each output common mode must end within 20 mV of VCM and each bias node within 0.76 to 1.16 V below VDD,
       or the bench fails. The window showed the SHA's output common mode 22 mV above VCM at ss_hot, which the
       common-mode sense halves' new length mends (``doc/failures.rst``).
     - ``startup`` at every corner, and the window tests in ``tests/test_benches.py``.
   * - The stability bench's operating point converged only by ngspice's transient fallback, and nothing
       printed the OTAs' output common modes or tail currents there.
     - major
     - Nodesets at each OTA node's tt level let Newton solve the operating point as a DC solution at every
       corner, with gmin stepping finishing ss_cold. The deck prints each OTA's output and input common modes and
       tail current there, and a post fails the bench when a common mode lies over 50 mV from VCM or a tail
       over 10 % from its nominal.
     - ``stability`` at every corner, and the window tests in ``tests/test_benches.py``.
   * - The clockgen bench left out the sixteen CMFB switches of the two OTAs, a fifth of the gate that phi1,
       phi2, phi1_b and phi2_b drive, and timed no gap on a complement phase, so the pmos half of every
       transmission gate went untimed.
     - major
     - Every gate that each phase drives in the converter is on it in the bench, counted from the netlists (phi1
       44 um, phi1_b 88 um, phi2 31 um nmos and 6 um pmos, phi2_b 48 um, lat the 2 um and 4 um of the
       comparators' clock inverters). Each driver makes the bare phase one inverter before its complement, so
       fourteen complement gaps join min_gap_ns, each from a pmos half turning off to the next phase's switches
       turning on. The least gap is now a complement gap, phic rising after phi2e_b, 2.67 ns at ff_cold.
     - ``clockgen`` at every corner (row clock_gaps).
   * - Every deck ramped VDD from 0 V while the references, VCM, IBIAS and the inputs stood at full value, so each
       run began with current flowing back into VDD through the pmos switches' well junctions.
     - major
     - The decks ramp the references, VCM, IBIAS and the inputs with VDD over the first microsecond. The
       datasheet states the power-up order, and ``make power-down`` prints the current into every pin with VDD
       and VDDD at 0 V, 30.4 mA out of the VDD pin at ss_hot.
     - ``startup`` at every corner, the clean-clone ``.ci/run`` of d77789c on the ramped decks with the offset
       bench rerun on its later read (``doc/failures.rst``), and the ``make power-down`` record in the datasheet.
   * - The model drew each comparator's offset with 7 mV sigma from the kit's threshold matching, half of what the
       comparator bench measures.
     - minor
     - The model bench runs the comparator bench's own threshold search under eight fixed mismatch seeds at its
       corner and takes the sigma of the sixteen offsets, 10.6 mV at tt, and prints it beside the other
       parameters.
     - ``model`` at every corner, and the tests of the header swap and the offset reading in
       ``tests/test_model.py``.
   * - One held-out conversion at ff_cold stopped in the solver near zero input, and the project's own nine
       inputs were no proof that the run survives any input.
     - major
     - ``make sweep CORNER=C`` converts eighteen inputs drawn from seed 2026, both overloads each followed by a
       normal input and four inputs within 4 mV of zero among them, and goes on past a stop to list it. At tt,
       ss_cold and ff_cold every code lay within 0.035 LSB with no stop. The stop itself was not reproduced.
       The stops of its kind that rerun fall 4.17 ns after the clock falls at ff_cold, as lat starts to rise,
       under Sparse, KLU and a stronger pivot. The Newton iterates of one show the retry after a step rejected
       for truncation error starting 2.27 V away and diverging in the kit's PSP103 models, and every shorter
       retry starting from the diverged iterate. No setting found so far bounds that start, so the stop is
       not mended (``doc/failures.rst``, ``signoff/pending`` ff-cold-stop).
     - ``convert`` at every corner, ``make sweep`` at three corners (README), and the tests of the sweep's
       inputs and the stop reading in ``tests/test_convert.py``.
   * - ``cyclic/convert.py`` and ``cyclic/model.py`` imported each other.
     - minor
     - The setup check, the failure test of an ngspice log and the block deck writer sit in
       ``cyclic/simulation.py``, which imports nothing of the project, and only the conversion run imports the
       model.
     - ``tests/test_convert.py`` reads the imports of the three modules.
   * - The sign-off took 6330 s in CI against the 7200 s at which a submission is refused and the 30 minute
       aim, and a clean clone 796 core-minutes. Every transient bench simulates the whole core, 77 % of the
       startup deck's time is device evaluation, and 30 % of its time points are rejected. A machine of two
       cores could land no change.
     - critical
     - ``.ci/run`` prints its wall and CPU time, and ``make cost`` tables each bench's ngspice CPU time. Each
       transient bench takes the cheapest solver settings that an accuracy check at tt, ss_hot and ff_cold
       allows, which is KLU at reltol 1e-3 for the comparator and clockgen decks only. The
       model takes a short characterisation run of its own, and the start-up and offset runs end when their
       figures are in.
     - ``doc/accuracy.rst`` (the check of every tolerance change), and the clean-clone ``.ci/run`` time and
       ``make cost`` table in the README.

Changes after the reviews
-------------------------

This change to the plan came from a failing run outside CI, not from a reading of the plan.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - After an input beyond full scale the residue grows to the rails, and the SHA still holds 2.49 V in c0 of
       the next conversion. Its OTA does not leave the rail within the unity-gain phase, so 0.0977 V after
       +1.3 V converted to 692 against 562.
     - major
     - SAMPLE is high in every clock whose residue is not used (c10, c11, c0, idle and reset), so the SHA
       tracks the pins for two clocks before the sample of c0.
     - ``make sweep`` (README), with +1.3 V and -1.3 V each followed by a normal input, and ``convert`` at
       every corner.


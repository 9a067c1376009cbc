Solver settings and their accuracy check
========================================

Each transient bench keeps cheaper solver settings only where every figure moved by less than a tenth of its
row's margin at the checked corner, no conversion code changed, and the bench still ran at the slow and fast
corners. This note gives the runs behind each choice. In the end only the comparator and the clock generator take KLU
at reltol 1e-3. The decks of the whole core keep gear at reltol 1e-4 with Sparse, since KLU and the looser
tolerances stopped them in a NaN at ff_cold, and are only shortened.

Method
------

- Each bench ran once with ``signoff sim CONFIG BENCH --corner tt`` on 97cfa11, the settings of the landed tree.
  The offset and comparator benches ran one mismatch sample as well (seeds 2 and 7), made from the nominal deck
  by switching the kit's sections to their ``_mismatch`` forms and setting the seed.
- Each variant is the deck that signoff wrote, rerun in its own folder by
  ``SPICE_USERINIT_DIR=build/signoff/NAME/spice ngspice -b run.sp`` with only the ``.option`` and ``tran``
  lines changed, and the bench's post script run on its traces.
- CPU time is the user time of the ngspice process, with about eight runs side by side on the 8 cores, so
  figures of a few percent apart are within the noise of the load.
- All variants are schematic runs of the whole core with the extracted SHA, as signoff runs them, at tt.

Results
-------

.. list-table::
   :header-rows: 1
   :widths: 14 30 20 36

   * - Bench
     - Settings
     - CPU s at tt
     - Figures
   * - startup
     - gear, reltol 1e-4, 8 us (before)
     - 549
     - settle_us 1.67866, SHA common mode 1.16666, bias 0.04683 and 0.14175
   * -
     - KLU
     - 245
     - the same to six digits
   * -
     - KLU, reltol 1e-3, and the run cut to 5 us
     - 172 (8 us)
     - settle_us 1.67866, SHA common mode 1.16666, bias 0.04735 and 0.14217
   * - mdac
     - gear, reltol 1e-4, step limit 1 ns from the print step (before)
     - 489
     - residue_error_mv 0.13469, settling 0.19198
   * -
     - step limit 5 ns
     - 338
     - 0.13735, settling 0.18946
   * -
     - step limit 5 ns, KLU
     - 285
     - 0.13734
   * -
     - step limit 5 ns, KLU, reltol 1e-3
     - 200
     - 0.13640, settling 0.19408
   * -
     - step limit 5 ns, KLU, trapezoidal
     - 273
     - 0.13625
   * - sha (extracted)
     - gear, reltol 1e-4, step limit 1 ns (before)
     - 376
     - hold_error_mv 0.24435, with phic tied low 0.11353, gain 0.9988
   * -
     - step limit 5 ns, KLU
     - 314
     - 0.24766, 0.11703
   * -
     - step limit 5 ns, KLU, reltol 1e-3
     - 205
     - 0.25304, 0.11700, gain 0.99878
   * -
     - step limit 5 ns, KLU, trapezoidal
     - 299
     - 0.31114, 0.19998 (rejected, it moved the hold error by 67 uV)
   * - offset, seed 2
     - gear, reltol 1e-4, levels in clocks 9 and 10, 3.8 us (before)
     - 157
     - offset_lsb -0.98561
   * -
     - KLU, reltol 1e-3
     - 77
     - -0.98482
   * -
     - KLU, reltol 1e-3, levels in clocks 7 and 8, 3.1 us (kept with gear at 1e-4)
     - 66
     - -0.97406
   * -
     - KLU, reltol 1e-3, levels in clocks 6 and 7, 2.8 us
     - 60
     - -0.95671 (not taken, for 10 % of the time)
   * -
     - the full supply from an operating point, with no ramp
     - none
     - the operating point failed, as the README says
   * - clockgen
     - gear, reltol 1e-4 (before)
     - 108
     - min_gap_ns 3.41591, max_excursion_mv 117.23
   * -
     - KLU
     - 97
     - the same
   * -
     - KLU, reltol 1e-3 (kept)
     - 85
     - 3.42208, 112.70
   * - comparator
     - gear, reltol 1e-4 (before)
     - 22
     - resolve_ns 1.6264, kickback_mv 8.428, max_excursion_mv 225.51, offset_mv -0.0907
   * -
     - KLU, reltol 1e-3 (kept)
     - 11
     - 1.5692, 8.326, 224.80, -0.0907
   * - comparator, seed 7
     - before, then kept
     - 17, 11
     - offset_mv 16.6929 in both, the low threshold's offset 4.108 and 3.816

Every change above passed at tt, but the SHA's hold is still slewing near its read at ss_hot, so the sha and
mdac benches were run there too, from the decks of ``signoff sim signoff/sha.toml sha --corner ss_hot`` and
``signoff sim signoff/adc.toml mdac --corner ss_hot``.

.. list-table::
   :header-rows: 1
   :widths: 14 30 20 36

   * - Bench at ss_hot
     - Settings
     - CPU s
     - Figures
   * - sha (extracted)
     - gear, reltol 1e-4, step limit 1 ns (before)
     - 441
     - hold_error_mv 0.44867, with phic tied low 0.28252, gain 0.99842
   * -
     - KLU
     - 379
     - 0.44879, 0.28242, 0.99842
   * -
     - KLU, reltol 1e-3
     - 208
     - 0.43233, 0.27435 (not taken, it moved the row by 16 uV against a margin of 51 uV)
   * -
     - step limit 5 ns, KLU
     - 302
     - 0.28146, 0.13737 (not taken)
   * -
     - step limit 5 ns, KLU, reltol 1e-3
     - 215
     - 0.28644, 0.13991 (not taken)
   * - mdac
     - gear, reltol 1e-4, step limit 1 ns (before)
     - 407
     - residue_error_mv 0.14142, settling 0.25210, fitted SHA gain 0.998468
   * -
     - KLU, reltol 1e-3
     - 203
     - 0.14421, settling 0.39451, fitted SHA gain 0.998447
   * -
     - step limit 5 ns, KLU, reltol 1e-3
     - 195
     - 0.14277, settling 0.41279, fitted SHA gain 0.998247 (not taken)

A 5 ns step limit lets the slewing hold be integrated in long steps, which moved the SHA's hold error by 167 uV
and the SHA gain fitted to the mdac bench by 2e-4, so the sha, mdac and characterisation decks keep the 1 ns cap
that their print step gives. KLU alone changed no figure by more than 0.1 uV. The mdac bench's settling figure,
which no row judges, rose from 0.25 to 0.39 mV at reltol 1e-3.

The margins at tt against which the moves are judged are 8.3 us for start-up, 0.365 mV for the MDAC residue,
0.256 mV for the SHA, 1.56 LSB for the offset's three sigma, 1.42 ns and 183 mV for the clock generator, and
4.4 ns, 16.6 mV, 74 mV and 21.8 mV for the comparator.

Conversion bench
----------------

The convert deck is written by ``cyclic/convert.py``. Its third transient, part2 with -0.9985, 0.1237 and
-0.7771 V, was rerun by hand from the folder of ``signoff sim signoff/adc.toml convert --corner tt`` with each
setting. Every run that completed gave the codes 1, 575 and 114, as before.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Settings (abstol 1e-10, vntol 1e-5, xtrtol 7, itl4 100 throughout)
     - CPU s, part2
     - Result
   * - gear, reltol 1e-4 (before)
     - about 780
     - the three transients and the model's MDAC run took 2817 s together
   * - gear, reltol 1e-4, KLU
     - 659
     - same codes
   * - gear, reltol 1e-4, KLU, trtol 20
     - 767
     - same codes and the same time points, so trtol does not bind here
   * - gear, reltol 2e-4, KLU
     - 644
     - same codes
   * - gear, reltol 5e-4, KLU
     - 506
     - same codes
   * - trapezoidal, reltol 1e-4, KLU
     - 497
     - same codes
   * - trapezoidal, reltol 5e-4, KLU
     - 342, and 366 and 361 for part0 and part1
     - same codes in all three transients
   * - gear or trapezoidal, reltol 1e-3, KLU
     - 282 and 222 to the stop
     - both stopped with "Timestep too small" at 14.17 us, in c7 of the third conversion. ``set ngdebug``
       named only vrefp, the first node, as NaN.

With trapezoidal integration at 5e-4 and KLU the whole bench at tt, ``signoff sim signoff/adc.toml convert
--corner tt``, gave code error 0.232 LSB, model difference 0 LSB and 1.4377 mW against 1.4361 mW before, in
1059 s of CPU for its three transients and its characterisation run, against 2817 s before.

Model characterisation
----------------------

The model bench and the convert bench each fitted the model's SHA gain, capacitor ratio and MDAC gain error to
the mdac bench's 8.8 us transient of nine levels, 489 s of CPU at tt. They now run ``tb/characterise.sp``, which
holds fewer levels of the same kind, with the mdac bench's solver settings. The fits below ran with KLU at
reltol 1e-3, which the deck dropped after the stop at ff_cold described at the end.

.. list-table::
   :header-rows: 1
   :widths: 34 22 44

   * - Levels
     - Fit at tt
     - Model at tt
   * - all nine, from -0.9 to 0.9 V (before)
     - ratio 0.99999, gain error 8.33e-5
     - INL 0.59, DNL 0.45 LSB, SNDR 59.19 dB (the README's run)
   * - -0.9, -0.15, 0.15 and 0.9 V, 5.5 us
     - ratio 1.00052, gain error 1.35e-4
     - INL 0.517 LSB, SNDR 59.42 dB (rejected, INL moved by 0.07 LSB)
   * - -0.9, -0.6, 0.35, 0.6 and 0.9 V, 6.2 us, step limit 5 ns
     - ratio 1.00001, gain error 8.44e-5
     - INL 0.578, DNL 0.451 LSB, SNDR 59.14 dB
   * - the same five levels, step limit 1 ns (kept)
     - ratio 1.00000, gain error 7.99e-5
     - INL 0.578, DNL 0.451 LSB, SNDR 59.16 dB

The five levels were picked by fitting every subset of the nine on the mdac bench's own traces, where they came
within 1.5e-5 of the whole fit in both parameters. The model bench at tt took 188 s of CPU with the 5 ns step
limit, 119 s of it in ngspice. Run with ``signoff sim signoff/adc.toml model --corner tt``.

At ss_hot the nine levels of the mdac bench with the old settings fit a SHA gain of 0.998468, a ratio of
0.999834 and a gain error of 2.71e-5. The kept characterisation gave 0.99844, 0.99983 and 2.70e-5, and the model
INL 0.750, DNL 0.551 LSB and SNDR 58.35 dB, against 0.71, 0.55 and 58.38 in the README's run. The worst draw's
INL moved by more than a tenth of its margin there, and the README names it.

Slow and fast corners
---------------------

The kept tt settings were then run at ss_hot and ff_cold, and the conversion transients with the old settings
beside them by hand on the decks that signoff wrote there.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Run
     - Result
   * - convert at ss_hot, gear at 1e-4 with Sparse (before)
     - codes 512 767 256, 640 383 1022, 2 575 115, 820 to 870 s a transient
   * - convert at ss_hot, trapezoidal at 5e-4 with KLU
     - 1 in place of 2 for -0.9985 V, so the code error moved from 1.232 to 0.875 LSB (rejected)
   * - convert at ss_hot, trapezoidal at 5e-4 with Sparse
     - the first conversion gave no DONE (rejected)
   * - convert at ff_cold, gear at 1e-4 with Sparse (before)
     - the tt codes, 970 to 1035 s a transient
   * - convert at ff_cold, trapezoidal at 5e-4 with KLU
     - "Timestep too small" at 1.17 us, just after the supply ramp (rejected)
   * - convert at ff_cold, gear at 1e-4 with KLU
     - "Timestep too small" at 2.84 us in part2 (rejected)
   * - convert at ff_cold, first 2.5 us of part0
     - completed with trapezoidal at 5e-4 with Sparse, at 2e-4 or 1e-4 with KLU, and gear at 5e-4 or 1e-4 with KLU
   * - mdac at ff_cold, KLU at 1e-3 with a 5 ns step limit
     - "Timestep too small" at 6.17 us (rejected)
   * - startup at ff_cold, KLU at 1e-3
     - "Timestep too small" at 1.17 us (rejected)
   * - model at every corner, the characterisation with KLU at 1e-3
     - completed, INL from 0.494 to 0.750 LSB, but under the missing-Cs-unit fault the characterisation stopped
       at 2.50 us at ff_cold in the clean-clone ``.ci/run`` of 780c041, so the fault counted as missed
       (rejected)
   * - comparator and clockgen at every corner, KLU at 1e-3
     - see the README's results, from the clean-clone run

Each stop named vrefp, the first node of the core, as the node in trouble, and ``set ngdebug`` found no device.
We did not find the cause in this work. The decks of the whole core therefore keep the solver that passed
every corner before: gear at reltol 1e-4 with Sparse, and the sha deck's
1 ns step cap. Rerun the stops with ``signoff sim signoff/adc.toml startup --corner ff_cold`` after setting
``.option klu reltol=1e-3`` in ``tb/startup.sp``.

Longer mdac deck at ff_cold
---------------------------

With held values out to +-0.999 V and ten clocks of start-up, the mdac deck runs to 10.8 us. At ff_cold, with
gear at 1e-4, Sparse and the 1 ns print step as its step cap, it stopped with "Timestep too small" at 9.17 us,
4 ns after the clock fell, naming vrefp. We reran the deck that signoff wrote with one change each.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Variant
     - Result
   * - ``.option klu``
     - "Timestep too small" at 9.84 us, naming vcm (rejected)
   * - reltol 5e-5
     - "Timestep too small" at 9.17 us, as before (rejected)
   * - step cap 0.7 ns
     - completed, residue error 0.1167 mV and drift 0.0817 mV, 603 s of CPU
   * - print step and step cap 0.5 ns
     - completed, residue error 0.1160 mV and drift 0.0812 mV, 645 s of CPU

The deck takes the 0.7 ns cap, whose figures lie within 1 uV of the 0.5 ns run. The cause of the stop is not
found, so a change to the deck or the circuit can bring it back elsewhere.

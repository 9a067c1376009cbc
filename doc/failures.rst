Design failures
===============

Each entry is a failure met while building the converter: what failed, the cause, and the fix.

Operating point of the analog core
----------------------------------

- **Failed.** The DC operating point of the MDAC bench did not converge at tt. ngspice fell back to a transient
  operating point, which also failed with "timestep too small".
- **Cause.** In every clock state some capacitor plates (the MDAC summing nodes, the CMFB capacitors) have no DC
  path, so the matrix is singular until gmin stepping happens to find a state.
- **Fix.** Every transient bench and the conversion run start with both supplies ramping up from 0 V over the
  first microsecond, which is also how the macro powers up. ngspice's ``rshunt`` of 1 TOhm gives each floating
  plate a DC path. Its 1.7 pA moves a held 1 pF plate by under 1 uV in a clock.

Residue read after the end of amplify
-------------------------------------

- **Failed.** The MDAC bench gave residue errors of 27 mV that grew with the residue.
- **Cause.** The bench read the residue a fixed 12 ns after the clock rose, and phi2 falls 11.8 ns after it at
  tt. The residue had already begun to collapse.
- **Fix.** The bench finds the falling edge of phic, the SHA's sampling instant, in its own traces and reads the
  residue 0.5 ns before it.

OTA latched low in unity gain
-----------------------------

- **Failed.** With the outputs fed back to the inputs, the operating point sat with both outputs at 0 V.
- **Cause.** The input pair turned off, and its share of the folding current ran into the first-stage output.
- **Fix.** A second pair (m1a, m2a) gated by the nmos cascode bias takes over the tail current when the input
  common mode falls below about 1 V.

Positive common-mode loop
-------------------------

- **Failed.** The measured common-mode loop gain was negative at DC.
- **Cause.** The inputs follow the output common mode through the feedback capacitors, and through the output
  conductance of an uncascoded tail this closed a positive loop with a gain near 160.
- **Fix.** The tail is cascoded (m0c).

Output common mode moved with swing
-----------------------------------

- **Failed.** The output common mode shifted by 170 mV at full swing.
- **Cause.** The DC path of the common-mode sense node was long always-on transistors, which are nonlinear.
- **Fix.** Linear rppd resistors sense the outputs. The reference mirrors were cascoded as well, which removed a
  further -14 mV of common-mode offset from their Vds mismatch.

OTA start-up deadlock
---------------------

- **Failed.** In a supply ramp the MDAC OTA stuck with its output common mode 1.5 V low at tt.
- **Cause.** With vbpc at vdd the reference cascodes stayed off, vbn never rose and the iref pin collapsed to 0 V.
- **Fix.** vbpc takes its current through a separate uncascoded half-unit branch (mpbs, mnbs, mnbp).

Stability bench artefacts
-------------------------

- **Failed.** The first loop-gain runs showed false 0 dB crossings at a few hertz, and DC feedback paths that
  pulled the inputs to 1.33 V.
- **Cause.** A 1 GH break inductor resonated, and a 1 TOhm DC path lost to ngspice's rshunt.
- **Fix.** The bench breaks the loops at a small rppd inside each OTA (xrcm for the common mode) and uses 10 MOhm
  DC paths.

Conversion run stopped on clock edges
-------------------------------------

- **Failed.** With the reference pins decoupled, the conversion run still stopped with "timestep too small,
  cause unrecorded", at 2.17 us with KLU and at 2.50 us without it, each time a few nanoseconds after a clock
  edge.
- **Cause.** At reltol 1e-3 the default abstol of 1 pA and vntol of 1 uV held Newton to tolerances that the large
  switch and OTA devices could not meet within the shortest step. KLU made it fail earlier.
- **Fix.** The run uses the sparse solver, abstol of 0.1 nA, vntol of 10 uV and itl4 of 100. A 4 us trial with
  these settings passed where the others stopped, and the full run at tt converts with no error.

Conversion run stops at ss_cold (open)
--------------------------------------

- **Failed.** In the whole sign-off run, the conversion run converted at tt, ss_hot and ff_hot, but at ss_cold
  it stopped with "timestep too small, cause unrecorded" at 27.2 us, a few ns after lat rose.
- **Cause.** Not found yet. Every such stop came a few ns after lat rose, while both comparators regenerate.
- **Tried.** A step limit of 2 ns or 1 ns, and hysteresis on the bridges that read the comparators, only moved
  the stop at ss_cold (to 37.2, 13.5 and 27.2 us). reltol of 5e-4 let ss_cold convert all nine inputs with
  0.23 LSB of error, but then tt and ff_hot stopped the same way, so the run keeps reltol 1e-3 and the miss
  stands on ``signoff/pending``.

Conversion run stopped on the reference pin
-------------------------------------------

- **Failed.** The conversion run stopped with "timestep too small, trouble with node vrefp" at 16.5 us, during a
  conversion, and so did the MDAC bench at reltol 1e-3.
- **Cause.** The reference pins had only switch junctions on them behind the bench's 10 Ohm source, a time
  constant of tens of femtoseconds that the solver could not follow through the DAC switching.
- **Fix.** The reference block decouples VREFP, VREFN and VCM with 2 pF of cap_cmim each, as the macro needs in
  any case to keep DAC switching charge off the pins.

Clock generator power
---------------------

- **Failed.** The first delay line drew 180 uW at tt against a budget of 150 uW for the whole generator.
- **Cause.** It used seven segments of long-channel inverters 0.5 to 1.2 um wide, and gate charge grows with
  W x L.
- **Fix.** Least-width slow stages with the pmos a third as long as the nmos, one slow stage a tap, and long
  sharpening inverters (2 by 0.7 um) on the slow taps, which cut their shoot-through from 6 uW to 1.6 uW.

Clock generator latches came up in either state
-----------------------------------------------

- **Failed.** At ss_cold and ss_hot the LAST latch came up at 1 with LAST at 0.
- **Cause.** At the DC operating point clk and phi1 are low, so the latches are opaque and keep whatever state
  the solver found.
- **Fix.** A clock-present node, charged by each phic pulse, opens the latches while the clock is stopped. A weak
  feedback nmos and a high-threshold inverter keep that node at a logic level at DC.

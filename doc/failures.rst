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

Input-referred noise above the limit
------------------------------------

- **Failed.** The noise estimate was 508 uV at tt against 400 uV. The output noise of both OTAs stayed flat, at
  about 20 nV/sqrt(Hz) for the SHA in hold and 35 nV/sqrt(Hz) for the MDAC in amplify, up to 200 MHz.
- **Cause.** The nulling resistors were 8.8 and 13 kOhm, five to eight times 1/gm2. Above the zero the
  compensation branch acts as the resistor alone, so the loop gain falls as gm1 Rz gm2 / (s CL) and the closed
  loops reached about 200 MHz, whatever the Miller capacitor.
- **Tried.** Attempts 1 and 2 were hand runs of the noise deck at tt, giving the output noise of the SHA in
  hold and of the MDAC in amplify. Attempts 3 and 4 were also run through ``signoff sim`` one bench at one
  corner at a time: noise, sha, mdac and stability, and for attempt 4 also offset and startup.

  1. Miller capacitors three times larger, Rz kept: 291 and 513 uV at tt against 314 and 560 uV. The
     high-frequency loop gain does not depend on Cc.
  2. Second stages twice as wide: 561 and 901 uV. A larger gm2 raises that loop gain further.
  3. Rz of 3.1 kOhm in both OTAs, with Cc 1.5 times larger in the SHA OTA and twice as large in the MDAC OTA:
     310 uV input-referred at tt. The SHA hold error at ss_cold rose to 0.66 mV against 0.5 mV. The held value
     had settled, so the error comes from the sampling phase, and it grew with the SHA's Cc (1.6 mV at tt with
     Cc doubled). With the SHA's Cc kept and Rz of 4.1 kOhm, the hold error was 0.34 mV, but the SHA's phase
     margin fell to 57 deg at ff_hot.
  4. SHA OTA with Rz of 4.1 kOhm and Cc 1.25 times larger, MDAC OTA with Rz of 3.1 kOhm and Cc three times
     larger: 371 uV at ff_hot, 64 deg of SHA phase margin at ff_hot and 0.46 mV of SHA hold error at ss_cold.
- **Not adopted.** In single bench runs, attempt 4 met the noise, hold error, residue and phase margin rows at
  every corner, the offset row at tt, and start-up at tt, ss_cold and ss_hot. With it, the conversion run at tt
  stopped in the way described below with four of six solver settings. A fifth (chgtol of 1e-15) had not
  finished after 23 min, and the sixth (trtol of 3) converted with 0.125 LSB of error but took 22 min at tt.
  The run may take at most 20 min at ss_hot, which has run about as long as tt; we did not run it at ss_hot.
  The OTAs went back to their sizes before the attempts, and the noise row stays on ``signoff/pending``. Attempt 4 also left the
  SHA within 8 % of three limits at once (noise, its phase margin and its hold error), so a next SHA revision
  has to look at the sampling error first.

Conversion run stopped on clock edges
-------------------------------------

- **Failed.** With the reference pins decoupled, the conversion run still stopped with "timestep too small,
  cause unrecorded", at 2.17 us with KLU and at 2.50 us without it, each time a few nanoseconds after a clock
  edge.
- **Cause.** At reltol 1e-3 the default abstol of 1 pA and vntol of 1 uV held Newton to tolerances that the large
  switch and OTA devices could not meet within the shortest step. KLU made it fail earlier.
- **Fix.** The run uses the sparse solver, abstol of 0.1 nA, vntol of 10 uV and itl4 of 100. A 4 us trial with
  these settings passed where the others stopped, and the full run at tt converts with no error.

Conversion run stops a few ns after a clock edge
------------------------------------------------

- **Failed.** The conversion run stopped with "timestep too small" at some corners and not at others, most often
  4 to 6 ns after a clock edge. In the first cut's sign-off run, ss_cold stopped at 27.2 us. Split into three
  transients of three conversions, the run stopped at tt at 7.84 us, 5.17 us and 7.35 us.
- **Cause.** Three nodes left the rails at clock edges. The first delay stage of the clock generator drove its
  tap to -1.19 V and +3.84 V. The CLK level shifter's cross-coupled node went to -0.46 V at every falling CLK
  edge, through the gate-drain capacitance of its 4 um pull-down into a node of a few fF, and the stop at 5.17 us
  fell 5 ns after such an edge. At the stop, ngspice reported NaN on every node, which no smaller step
  recovers from. We did not show which device produced the first NaN.
- **Fix.** The clock generator's delay line is now rppd into cap_cmim stages squared by inverters. Each side of
  the level shifter carries 13 fF of cap_cmim. With the caps and an earlier draft of the new delay line, one
  transient still stopped at reltol 1e-3, at 19.5 us during a comparator decision. A hand rerun of that deck
  that saved every node from 19.35 to 19.52 us did not stop, and showed no node more than 0.24 V beyond a rail.
  The conversion deck therefore uses reltol 1e-4, as the block benches do. With the committed circuit it
  converted at all five corners. Rerun: ``signoff sim signoff/adc.toml convert --corner tt`` (three transients of
  about 9.5 min of one core each at tt).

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

Conversion run failed at tt in CI
---------------------------------

- **Failed.** In the CI run of a submitted tree, the conversion run at tt failed, where the same run on the tree
  before it had converted with no error.
- **Cause.** Between the two trees the only circuit change was a revised comparator latch, with a pmos header,
  outputs that reset low and neutralising capacitors. It had passed its block bench but had not been through a
  conversion run.
- **Fix.** The comparator went back to the latch that had converted, and the conversion run at tt again gave no
  code error at 1.35 mW. The revised latch is not in the design until it passes a whole conversion.

MDAC bench without its real load
--------------------------------

- **Failed.** The MDAC bench held SAMPLE high, so the SHA sampled the pins in every clock and its hold
  capacitors never loaded the MDAC while it settled.
- **Fix.** SAMPLE is high in every other clock, as the sequencer raises it in c0. In the clock after, the MDAC
  amplifies the held input while the SHA samples its residue through phi2f, and the bench reads one level every
  two clocks. Rerun: ``signoff sim signoff/adc.toml mdac --corner tt`` (0.18 mV at tt).

Comparator offset search too slow for its samples
-------------------------------------------------

- **Failed.** The first offset search in the comparator bench took 80 s of one core a run at tt, so the
  comparator_offset row (30 samples at five corners) would have cost over three hours of CI.
- **Cause.** Each bisection step used ``alterparam`` and ``reset``, and every ``reset`` reads the kit's model
  libraries again, which took 48 s over the 26 steps. The decision transient's 50 ps step limit took most of
  the rest.
- **Fix.** The search alters the input and clock sources in place (``alter``), which keeps the circuit and its
  mismatch draw, takes 11 steps over +-150 mV, and lets the decision transient's step grow to 0.5 ns between
  edges. A run takes 16 s at tt with the same figures. Rerun: ``signoff sim signoff/adc.toml comparator --corner
  tt -j 1`` (30 samples, about 8 min of one core).

Slow switched-capacitor common-mode loop
----------------------------------------

- **Failed.** With the first switched-capacitor CMFB the SHA hold error was 1.02 mV at tt against 0.5 mV, and the
  MDAC residue error 0.58 mV, with 0.67 mV of drift in the last 10 ns of amplify. The SHA output common mode sat
  up to 130 mV above vcm after a large hold and drifted back over several clocks.
- **Cause.** The common-mode loops crossed at 0.9 MHz (SHA in unity gain) to 2 MHz. The loop is an integrator on
  the Miller capacitors, now 1.3 and 1.05 pF, and the pair that the first cut used with resistive sensing (20 by
  4 um sense devices on a 10 uA tail) has about 0.5 pF of gate on a node that 2 x 100 fF drives. The slow common
  mode turned into a differential error through the second stage.
- **Fix.** Sense devices of 10 by 1 um, reference devices of 40 by 4 um for offset, and a 20 uA tail with the
  folding sources raised by 2.5 uA a side. The common-mode loops now cross at 3.5 to 4.5 MHz at tt, and the hold
  and residue errors fell to 0.046 mV and 0.083 mV. Rerun: ``signoff sim signoff/adc.toml sha --corner tt`` and
  ``signoff sim signoff/adc.toml mdac --corner tt``.

Common-mode operating point of the stability bench
--------------------------------------------------

- **Failed.** In the stability bench the SHA OTA in hold sat with its output common mode 83 mV above its level
  in unity gain, and its inputs 190 mV below its outputs.
- **Cause.** The switched-capacitor sense node has no DC path in an AC analysis. 10 MOhm from each output to it,
  and the 10 MOhm input paths, turned tens of nA of device current in the operating point into that offset. We did
  not find which device carries it, and removing single switches moved it between nodes.
- **Fix.** 1 MOhm from each output to the sense node, which is what the refresh capacitors amount to at 3 MHz.
  All three output common modes now agree within 3 mV. Rerun: ``signoff sim signoff/adc.toml stability --corner
  tt`` (prints sha_output_cm_v, unity_output_cm_v and mdac_output_cm_v).

Operating point of the stability bench by transient fallback
-------------------------------------------------------------

- **Failed.** The clean-clone sign-off noted that the stability bench's operating point converged only by
  ngspice's transient fallback. At tt the direct solution, gmin stepping and source stepping all failed, and the
  fallback's 10 us left the SHA and MDAC inputs at 1.453 V and 1.481 V against outputs at 1.657 V and 1.659 V,
  on the 10 MOhm paths that close the loops at DC. Every loop gain was taken around that point. This is probably
  also the input offset that the entry above put down to device current.
- **Cause.** Gmin stepping follows a branch on which the unity-gain SHA OTA sits with its outputs and inputs near
  0 V and its first-stage outputs near VDD. The branch exists only while the stepping conductance is about
  1.3e-7 S or more per node, and the stepping stalls where it ends. Source stepping stalls at about 0.5 % of the
  supplies. The other corners reached a DC point by gmin or source stepping.
- **Fix.** The deck sets every OTA node to its tt level with ``.nodeset``. Newton converges directly at tt,
  ss_hot, ff_cold and ff_hot, and dynamic gmin stepping finishes ss_cold, with the OTAs of the folding-current
  repair. The bench prints each OTA's output and input common modes and the current in its tail device,
  and ``cyclic.benches stability`` fails it when a common mode is more than 50 mV from VCM or a tail more than
  10 % from 30 or 40 uA. An input common mode off VCM is how an unsettled point shows. The phase margins moved by
  under 0.1 deg. Rerun: ``signoff sim signoff/adc.toml stability --corner tt --samples 0``.

Bent sense resistors longer than drawn
--------------------------------------

- **Failed.** LVS of the drawn SHA reported xota/xrsensep and xota/xrsensen as rppd W=0.5 L=510.62 in the layout
  against L=500 in the schematic.
- **Cause.** The PCell's l is the length of one bar, and Magic adds the squares of the nine bends to the ten bars.
- **Fix.** The two resistors are drawn as ten bars of 48.94 um, which Magic extracts as 500 um.
- **Rerun.** ``make layout && signoff extract signoff/sha.toml sha``

Shorted ports in the first drawn SHA
------------------------------------

- **Failed.** The first extraction found outp shorted to outn, inp to phi1_b, phi2s and phi2f, and phi2e_b to
  phic_b.
- **Cause.** The stub columns of a device were found one by one by rounding up to the column grid, and rounding
  put two stubs of one device on the same column.
- **Fix.** Only a device's first column is rounded, and the others follow it at the row's pitch.
- **Rerun.** ``make layout && signoff extract signoff/sha.toml sha``

Well and oxide margins at the ends of a row
-------------------------------------------

- **Failed.** DRC of the drawn SHA found NW.e1 and TGO.a at the first tie of each row, and 60 of M2.c1 at drain vias.
- **Cause.** The NWell and ThickGateOx of a row began at the edge of its first tie, and the Metal2 drain bar ended at
  the edge of the outermost drain strip, half a via short.
- **Fix.** NWell and ThickGateOx reach 1 um past the outer ties, and the drain bar covers every drain via by 0.1 um.
- **Rerun.** ``make layout && signoff run signoff/sha.toml --only drc``

Clock stubs beside the hold-capacitor stubs
-------------------------------------------

- **Failed.** With every differential pair of the bus shielded by ground tracks, the extracted SHA held every level
  13.9 mV high at tt (0.39 mV with the first order of tracks), and 11.1 mV at ss_hot.
- **Cause.** The clock tracks lay at the far side of the bus, so the stubs from the nmos switches ran for tens of
  um beside the stubs that the hold array brings down from the other row. bottom_n took 2.7 fF from phi2f, 2.4 fF
  from phi2e and 2.1 fF from phi1, and bottom_p 2.7 fF from phic, about 0.1 fF from each of the others. The
  difference injected about 9 fC into one summing node.
- **Fix.** Each row's clocks have the tracks next to that row, so that no clock stub enters the part of the bus
  where the hold-capacitor stubs run. The clock coupling of bottom_p and bottom_n fell below 0.4 fF each, and the
  hold error to 0.101 mV at tt and 0.157 mV at ss_hot.
- **Rerun.** ``make layout && signoff sim signoff/sha.toml sha --corner tt``

Hold error at ss_hot with the switched-capacitor CMFB
-----------------------------------------------------

- **Failed.** With ota_sha of work_ota 0181d80 drawn, the extracted SHA held to 0.204 mV at tt but 0.604 mV at
  ss_hot, against 0.138 mV for the same OTA on the schematic with its estimated wire loads.
- **Cause.** At ss_hot the held value of a 0.96 V level overshoots by about 20 mV at 0.4 of the period and is still
  moving by 2 mV between 0.45 and 0.5 of the period, where the bench reads it, on the schematic too. The drawn
  outputs carried 163 fF each to ground and 54 fF between outp and outn, which counts twice for a differential
  step, against 90 fF estimated.
- **Fix tried.** A ground track between the two nets of every bus pair took the outp to outn coupling to 2.7 fF
  (185 fF to ground a side) and the hold error at ss_hot to 0.504 mV, still 4 uV over. Moving the output devices
  and capacitors to the left end of the rows took the outputs to 154 fF but raised o1p to 121 fF and fp to
  145 fF, so it was not simulated.
- **Fix tried.** Miller capacitors of 1.5 pF in place of 1.3 pF (31.6 um squares) gave 1.68 mV at ss_hot. A 7 kOhm
  nulling resistor (l = 26.8 um) gave 0.681 mV there.
- **Fix.** A 5.5 kOhm nulling resistor (l = 21 um) puts the zero closer to the second pole with the drawn output
  load. The extracted SHA then holds to 0.244 mV at tt, 0.357 mV at ss_cold, 0.449 mV at ss_hot and 0.176 mV at
  ff_hot.
- **Rerun.** ``make layout && signoff sim signoff/sha.toml sha --corner ss_hot``, with the resistor length changed
  in both ip/sha.spice and layout/sha.py.

Conversion stop at ff_cold with the drawn SHA
---------------------------------------------

- **Failed.** In the clean-clone ``.ci/run`` the second of the three ff_cold conversion transients stopped with
  "timestep too small, cause unrecorded" at 10.84 us. The other four corners converted.
- **Cause.** The stop came 4 ns after a rising edge of lat. A rerun of that transient that saved every node from
  10.70 us took other steps and went through, and showed side_m and side_p of both StrongARMs at 4.09 V, 0.49 V
  above VDD, as latd rose. The inner node of the SR latch's pmos stack, which floats whenever both of its devices
  are off, reached 0.36 V above VDD in the comparator bench. No node of the other blocks was more than 0.2 V beyond a
  rail. The comparator bench showed the same at ff_cold, but looked at no inner node.
- **Fix.** The pmos that drives latd is 2 um wide in place of 8 um, so latd rises about four times slower and the side
  nodes stay within 0.23 V of VDD. The SR latch is two cross-coupled inverters that set and reset pull down, with no stacked
  node. The comparator bench prints max_excursion_mv over every inner node (own row comparator_excursion, at most
  300 mV). Single-bench runs gave 189 to 260 mV (ff_cold) at the five corners, and resolution at most 2.52 ns
  (ss_hot). The conversion then converted at tt and ff_cold with 0.232 LSB.
- **Rerun.** ``signoff sim signoff/adc.toml comparator --corner ff_cold --samples 0``, then
  ``signoff sim signoff/adc.toml convert --corner ff_cold``.

Start-up bench time-out under load
----------------------------------

- **Failed.** In the same run the startup bench gave no figure at three corners. ngspice had not finished after 30
  minutes, while the five conversions and the offset samples shared the 8 cores.
- **Fix.** The bench's time-out is 90 minutes. In the next clean-clone ``.ci/run`` it finished at all five
  corners.

SHA fault reruns time-out under load
------------------------------------

- **Failed.** In the clean-clone ``.ci/run`` of cf4388d the phic_polarity fault of ``signoff/sha.toml`` gave no
  figure at ss_cold and ff_cold, since ngspice had not finished after 30 minutes. Its reruns at tt, ss_hot and
  ff_hot read 17.7, 18.2 and 14.7 mV of hold error, so the fault was caught where it ran.
- **Cause.** With the +-0.999 V levels the sha deck runs 7.5 us and takes 11 to 14 minutes of one core, and the
  reruns came while the converter's conversions and offset samples held the 8 cores at a load near 24. The mdac
  deck takes as long.
- **Fix.** The sha and mdac benches' time-out is 60 minutes.
- **Rerun.** ``bash .ci/run`` on a clean clone.

Pins driven into an unpowered VDD
---------------------------------

- **Failed.** Every transient deck ramped VDD from 0 V while VREFP, VREFN, VCM, IBIAS and the inputs stood at full
  value, so each run began with current flowing back into the VDD source. With VDD at 0 V and the pins at full
  value, ``make power-down`` on the schematic blocks and extracted SHA gives 30.4 mA out of the VDD pin at ss_hot.
- **Cause.** Each pmos switch has its n-well on VDD, so a pin above an unpowered VDD forward-biases the p+
  junctions on it.
- **Fix.** The decks ramp the references, VCM, IBIAS and the inputs with VDD over the first microsecond, and the
  datasheet states the power-up order. With the ramped pins the startup bench of the clean-clone ``.ci/run`` of
  d77789c settles by 3.01 us at worst, against 2.50 us in the one of cf4388d, still ahead of the first read at ten
  clocks.
- **Rerun.** ``make power-down CORNER=ss_hot`` prints the current into every pin with VDD at 0 V, and
  ``signoff sim signoff/adc.toml startup --corner ss_hot --samples 0`` the start-up.

Offset read before the ramped common modes settled
--------------------------------------------------

- **Failed.** In the clean-clone ``.ci/run`` of d77789c the offset row read -189 to +153 LSB at 3 sigma, with
  single samples from -174 to +93 LSB. Every other row that had been met was still met.
- **Cause.** The offset deck was cut to 3.1 us and read its two levels in clocks 7 and 8, 0.4 us after the common
  modes had settled with the pins at full value from the start. With the references, VCM and IBIAS ramping with
  VDD the common modes settle only 3.0 us after the ramp starts, so the levels were read while they still moved.
  We had rerun the startup, sha, mdac, model and convert benches on the ramped decks, and not the offset bench.
- **Fix.** The offset deck runs 4.45 us and reads in clocks 11 and 12, as the other benches do after ten clocks.
  The sha-modes decks read three clocks later for the same reason.
- **Rerun.** ``signoff sim signoff/adc.toml offset --corner tt -j 8`` (30 samples of about 3.5 minutes of one core).

Planted phic fault missed with the drawn SHA
--------------------------------------------

- **Failed.** In the clean-clone ``.ci/run`` after the SHA was drawn, the phic_polarity fault turned no item of
  sha_hold_error from pass to fail.
- **Cause.** Every converter bench simulates the extracted SHA, so a patch of ip/sha.spice alone changed nothing
  that was simulated.
- **Fix.** The patch swaps phic and phic_b on the bottom-plate switches in layout/sha.py as well, and the fault
  rebuilds the layout. The hold error then read 14.1 to 21.9 mV at the five corners.
- **Rerun.** ``signoff run signoff/adc.toml --only faults``

Conversion after an overload
----------------------------

- **Failed.** ``make sweep`` at tt converted sixteen of its eighteen inputs within 0.539 LSB. The conversion after
  each overload was wrong. 0.0977 V after +1.3 V gave 692 against 562, and 0.8487 V after -1.3 V gave 512 against
  946. The circuit before the StrongARM, the switched-capacitor CMFB and the drawn SHA converted both.
- **Cause, as far as found.** A rerun of the +1.3 V transient that saved every node showed the residue growing
  each cycle of the overload conversion. In phi1 of the next c0 the SHA still held 2.49 V differential, with its
  outputs near 2.85 V and 0.35 V, and the MDAC output common mode was down to 0.94 V. The MDAC gave up to
  3.28 V differential. In c0 of the next
  conversion the SHA output was still 0.78 V differential at the end of its unity-gain phase, so the bottom plates
  stored a transient in place of the offset, and the SHA then held 0.029 V for 0.098 V in. In that unity-gain
  phase the OTA's input pair stayed fully steered. fn sat at the tail, 0.70 V, and fp at 2.93 V, so the fold
  node that takes the whole 30 uA tail and its share of the CMFB current had collapsed, and the outputs closed at
  about 5 V/us against the 23 V/us that the tail and the Miller capacitor give. Even at 23 V/us, 2.7 V takes
  most of the phase. Which of the three changes made the recovery slower is not shown yet.
- **Fix.** The sequencer raises SAMPLE in every clock whose residue is not used, so the SHA tracks the pins
  in c10, c11 and c0, and while the converter is idle or held in reset. After an overload the SHA leaves the rail
  in c10 and holds an input-sized level in c11 and c0 before the sample of c0. The clock of the sample and its
  phases are unchanged. ``make sweep`` then gave 561 against 562 after +1.3 V and 946 against 946 after -1.3 V,
  and all eighteen inputs within 0.539 LSB. The tail trial below came before this fix.
- **Trial.** On the failing transient, with fingers of the SHA's extracted tail device commented out, five of six
  fingers (25 uA) gave 543 against 562 for 0.0977 V after +1.3 V, where six gave 692. Four of six (20 uA) gave
  511 for every input of the run, so the converter did not work with it. The fold ratio helps but does not recover the
  conversion alone.
- **Rerun.** ``make sweep``. The failing transient is part2 of that run. Save every node from 11.9 us to see c0 of
  the conversion after +1.3 V.

Conversion run slower than its aim
----------------------------------

- **Failed.** A conversion transient took 18 min of one core at tt against the 12 min aim, and the clean-clone
  ``.ci/run`` took 94 min against 30 min.
- **Attempt 1.** ``reltol=1e-3`` in the conversion deck, on part0 of ``signoff sim signoff/adc.toml convert
  --corner tt`` (inputs 0, +0.5 and -0.5 V). The transient took 4 min, but it stopped at 8.5 us with "timestep
  too small". With ``reltol=3e-4`` the same transient converted all four inputs right, but took 905 s of CPU
  against about 960 s at 1e-4. The deck keeps 1e-4.
- **Attempt 2.** The startup and offset decks had no step limit, so ngspice capped the step at their print step
  of 0.5 and 1 ns. With the conversion bench's 5 ns limit, and the startup run cut from 15 to 8 us, the startup
  bench at tt took 363 s in place of 878 s and the offset bench 151 s in place of 184 s, both with the same
  figures to four digits (settle_us 1.6787, offset_lsb 0.0547). At ss_hot the startup bench gave 2.012 us, as
  before. Run with ``signoff sim signoff/adc.toml startup --corner tt --samples 0 -j 1`` and the offset bench
  likewise, then the decks by hand with ``ngspice -b``.
- **Attempt 3.** The conversion transient drops its warm-up conversion, since the SHA now tracks the pins through
  the reset, and its reset ends 0.4 us after the slowest start-up (3.4 us in place of 4.1 us). Each transient
  then covers 15.8 us in place of 20.5 us. In the earlier single-corner conversion runs, one at each corner, the
  warm-up code equalled the first measured code in fourteen of fifteen transients. In the other it was 512
  against 511 for 0 V, which lies on that transition. With this deck and the new sequencer, ``signoff sim
  signoff/adc.toml convert --corner C`` gave the same codes as before at all five corners (0.232 LSB, and
  1.232 LSB at ss_hot).
- **Result.** The clean-clone ``.ci/run`` of a486ba1 took 87 min 11 s, with the model bench, the sequencer's flow
  and two more faults added. It stays on ``signoff/pending`` as ci-time.

Sign-off over its CPU budget
----------------------------

- **Failed.** The landed sign-off took 6330 s in CI against the 30 minute aim and the 7200 s at which a
  submission is refused, and a clean clone of it with the lock copied took 796 core-minutes against 240.
- **Attempt 1.** KLU at reltol 1e-3 in every transient deck, and a 5 ns step limit in the sha and mdac decks. At
  tt every figure moved by less than a tenth of its margin for a third to a half of the CPU time. At ss_hot the
  5 ns limit moved the SHA's hold error from 0.449 to 0.281 mV and reltol 1e-3 moved it to 0.432 mV, and at
  ff_cold the startup and mdac decks stopped with "Timestep too small" at 1.17 and 6.17 us. The characterisation deck
  ran at all five corners with KLU at 1e-3, but stopped at 2.50 us at ff_cold under the missing-Cs-unit fault in
  the clean-clone ``.ci/run`` of 780c041, so that fault went uncaught. Only the comparator and clockgen decks
  keep KLU at 1e-3, whose 155 and 5 runs all passed. Rerun with ``signoff sim
  signoff/adc.toml startup --corner ff_cold`` after adding ``.option klu reltol=1e-3`` to ``tb/startup.sp``.
- **Attempt 2.** The conversion deck with trapezoidal integration at reltol 5e-4 and KLU gave the same codes at
  tt for half of the CPU time. At ss_hot it gave 1 in place of 2 for -0.9985 V, and at ff_cold it stopped at
  1.17 us. Gear at 1e-4 with KLU stopped at 2.84 us at ff_cold, and trapezoidal at 5e-4 with Sparse gave a
  conversion with no DONE at ss_hot. The deck keeps gear at 1e-4 with Sparse. Rerun with ``signoff sim
  signoff/adc.toml convert --corner ff_cold`` after changing the ``.option`` line in ``cyclic/convert.py``.
- **Attempt 3.** Shorter runs with the old solver. The model and convert benches fit the model to five held
  residues in 6.2 us in place of the mdac bench's nine in 8.8 us, the startup run ends at 5 us in place of 8 us,
  and each offset sample at 3.1 us in place of 3.8 us. Rerun with ``signoff sim signoff/adc.toml model --corner
  tt``.
- **Result.** The clean-clone ``.ci/run`` of 2260f95 took 5024 s and 601 core-minutes,
  against 6778 s and 796 core-minutes for the review's clean clone. It stays on ``signoff/pending`` as ci-time.

Model bench stopped under the missing-Cs-unit fault
---------------------------------------------------

- **Failed.** In the clean-clone ``.ci/run`` of a486ba1 the missing_cs_unit fault was not caught. The model bench
  exited with "19.7 hits a code, fewer than the 20 that 0.05 LSB needs" at every corner, so the inl row gave no
  value instead of a failing one.
- **Cause.** The code-density function judged the resolution by the mean count of the inner codes. With a stage
  gain of 1.5 the ramp's conversions spread over fewer inner codes and more end codes, so a broken converter
  looked like a short record.
- **Fix.** The record's own length sets the resolution, 20 conversions for each inner code, and a converter that
  misses codes gives a large DNL and INL. A test with a stage gain of 1.5 checks it.
- **Rerun.** ``signoff run signoff/adc.toml --only faults`` on a clean clone of 256fe39. With the patch the model
  bench gave INL of 48 to 57 LSB at the five corners, against 1 LSB. That run reruns the clean spec first, and it
  hit signoff's 60 minute limit there with no verdict for any fault, so the fault's pass in a whole ``.ci/run`` is
  not shown yet.


Hold met by what was left of phi1
---------------------------------

- **Failed.** In review, the SHA's hold error at ss_hot on the schematic was 0.277 mV read at the end of phi1 and
  1.16 mV read 17 ns earlier. The row was met by settling that was still going on at the read.
- **Cause.** Each folding source of ota_sha gave 30 uA against a 30 uA tail, 5 uA of it to the common-mode pair,
  and each sink took 10 uA. A fully steered pair emptied one folding node, and only the 10 uA sink slewed the
  1.3 pF Miller capacitor. ota_mdac had the same ratio.
- **Fix.** The folding sources give 1.3 times the tail and the common-mode share, 45 uA in ota_sha and 60 uA in
  ota_mdac, and the sinks take 25 uA and 35 uA. ``signoff sim signoff/sha.toml sha --corner ss_hot --samples 0``
  gave a hold error of 0.111 mV over +-0.999 V on the drawn SHA, where a copy of the old SHA with the same end
  levels gave 0.604 mV in review. Noise rose from 361 to 395 uV at ff_hot, since the sources and sinks carry
  more current at the same overdrive.

Output common mode above VCM at ss_hot
--------------------------------------

- **Failed.** Once the startup bench held each output common mode to within 20 mV of VCM, the SHA's ended
  22.2 mV above it at ss_hot (``signoff sim signoff/adc.toml startup --corner ss_hot --samples 0``).
- **Cause.** The common-mode sense halves were 10u/1u and the reference halves 40u/4u. At the same current the
  short device needs more gate voltage, so the loop settled with the outputs above VCM. At the stability bench's
  operating point the SHA's offset ran from -6.9 mV at ff_cold to +17.2 mV at ss_hot.
- **Fix.** The sense halves are 20u/2u in both OTAs. The operating-point offsets now lie within -1.7 and +5.9 mV
  at the five corners, and the startup bench ends with the SHA's common mode 8.3 mV above VCM at ss_hot and
  8.2 mV at ff_hot.

First level read before start-up ended
--------------------------------------

- **Failed.** With the sense halves lengthened, the sha bench gave a hold error of 0.665 mV at ss_hot against
  0.5 mV (``signoff sim signoff/sha.toml sha --corner ss_hot --samples 0``). The first level alone lay 0.59 mV off
  the fit.
- **Cause.** The first level was held in clock 9. At ss_hot the common mode settles 2.5 us after the supply ramp,
  in clock 11, and in clock 8 it still stood 83 mV above VCM.
- **Fix.** The sha, mdac and characterisation decks read their first level after ten clocks of start-up, which
  adds two clocks to each run.

Full-scale hold still settling at the end of phi1
-------------------------------------------------

- **Failed.** The row sha_hold_drift holds the held value's movement over the last tenth of phi1 to 0.05 mV. At
  ss_hot the +-0.999 V levels still moved 0.098 mV.
- **Cause.** A full-scale hold starts from the parked output and slews for about 65 ns. It overshoots by 5 mV and
  settles with a time constant near 10 ns, so the last tenth of the 150 ns phase still sees the tail.
- **Attempt 1.** The folding currents above. 0.098 mV at ss_hot, rerun with ``signoff sim signoff/sha.toml sha
  --corner ss_hot --samples 0``.
- **Attempt 2.** A 40 uA tail in ota_sha with 60 uA folding sources and 35 uA sinks, as in ota_mdac. The drift
  fell to 0.055 mV, but the noise rose to 399.9 uV at ff_hot against 400 uV, and the overshoot of a full-scale
  hold grew to 53 mV. Rerun with the same command after setting xm0 to 112u ng=8, xm3 and xm4 to 168u ng=8 and
  xm9 and xm10 to 98u ng=7 in ``ip/sha.spice`` and ``layout/sha.py``.
- **Attempt 3.** The common-mode sense halves at 20u/2u (above), which bring the output common mode of a hold
  nearer VCM. 0.099 mV at ss_hot, no better, with the command of attempt 1.
- **Result.** The row stays on ``signoff/pending``. A faster hold within the noise limit needs folding sources and
  sinks of lower transconductance at the same current, which needs more headroom than the sinks have.

Residue moved by the SHA's phic edge
------------------------------------

- **Failed.** The row mdac_residue_drift holds the residue's movement over the last tenth of phi2, up to the
  read at the fall of phic, to 0.05 mV. It was 0.188 mV at tt and 0.237 mV at ss_hot.
- **Cause.** The residue has settled before phic rises. phic then ties the SHA's bottom plates from the OTA's
  output common mode to VCM, and the step reaches the residue through the hold capacitors. The kick is about
  0.024 mV for each mV of the SHA's common-mode offset and each volt of residue, and the MDAC's loop removes only
  part of it in the 8 ns before phic falls. The SHA's common mode in phi2 follows the value it held in phi1, from
  -4 to +16 mV at tt.
- **Attempt 1.** The folding currents above. 0.188 mV at tt, rerun with ``signoff sim signoff/adc.toml mdac
  --corner tt --samples 0``.
- **Attempt 2.** The common-mode sense halves at 20u/2u (above). 0.137 mV at tt and 0.189 mV at ss_hot, with the
  residue error down from 0.163 to 0.082 mV at ss_hot.
- **Attempt 3.** The MDAC's Miller capacitors at 0.9 pF (24.4 um squares) in place of 1.05 pF, so that its loop
  removes more of the kick. 0.143 mV at tt, no better, and the noise budget has no room for it. Rerun with the
  command of attempt 1 after changing xccp and xccn in ``ip/mdac.spice``.
- **Result.** The row stays on ``signoff/pending``. Its cure is a SHA common mode in phi2 within a few mV of VCM
  whatever the held value, which the switched-capacitor loop does not give today.

Longer mdac deck stopped at ff_cold
-----------------------------------

- **Failed.** With held values out to +-0.999 V and ten clocks of start-up, ``signoff sim signoff/adc.toml mdac
  --corner ff_cold --samples 0`` stopped with "Timestep too small" at 9.17 us, 4 ns after the clock fell, naming
  vrefp. The deck's old 8.8 us had never reached that time.
- **Cause.** Not traced in this deck. It falls at the clock phase of the conversion stop that "Conversion stop at
  ff_cold near zero input" traces, and KLU and a tighter reltol only move it.
- **Fix.** The deck caps the step at 0.7 ns in place of the 1 ns print step. It then runs through at ff_cold with
  figures within 1 uV of a 0.5 ns run, for about the same CPU time.

Conversion stop at ff_cold near zero input
------------------------------------------

- **Failed.** In the review, a conversion of held-out inputs at ff_cold stopped with "Timestep too small" at
  7.50 us, trouble with node vcm, in c11 of its first conversion, with the input within a few mV of zero. We take
  its decks to be those of 95de8a3, the last commit before the review.
- **Not reproduced.** ``make sweep`` on d77789c converted 54 inputs at tt, ss_cold and ff_cold with no stop. Eight
  ff_cold transients of two conversions on the decks of 95de8a3, with first inputs within 4.1 mV of zero and
  second inputs of -1.3, +1.3, +0.652, -0.487, +0.25, -0.83, 0 and +1.3 V, stopped nowhere. Every code was the
  ideal one but 639 for +0.25 V, which lies on the edge between 639 and 640.
- **Trace.** We ran with ``set ngdebug``, ``rusage all`` and every node saved from 7.2 us. Each of those
  transients took 45,000 to 47,000 time points, 30 % of them rejected, and 161,000 to 168,000 Newton
  iterations, and the first spent 76 % of its time loading the devices. Its smallest accepted steps, down to
  0.8 ps, lay at the clock's edges. The least accepted step of any of the eight was 0.017 ps.
- **The named node.** ngspice names the first node in its own numbering whose Newton update misses its tolerance.
  The conversion and mdac decks number the pins first (vdd, vddd, vrefp, vrefn, vcm, ibias, the inputs), so
  "trouble with node vcm" says only that the failed solve had reached vcm, not that the trouble starts there.
- **Stops that rerun.** Three stops that rerun fall at the same point of the clock, 4.17 ns after it falls at
  ff_cold, and so does the review's. In the mdac deck of d349621 at ff_cold with a 1 ns step, lat crosses
  mid-rail 4.52 ns after the clock falls, so the stops come as lat starts to rise, before the StrongARMs decide.

  * The mdac deck of 08e00b8 with a 1 ns step stopped at 9.17083 us (27.5 periods and 4.17 ns), trouble with node
    vrefp, with the step cut to 1.25e-21 s.
  * The same deck with KLU stopped at 9.83750 us (29.5 periods and 4.17 ns), trouble with node vcm.
  * The same deck with Sparse at ``pivrel=0.1`` ran through.
  * The conversion deck of 0739600 with ``pivrel=0.1`` stopped at ff_cold at 12.17083 us (36.5 periods and
    4.17 ns), trouble with node xdut.xcore.xmdac.xota.vbpc. Without it that deck converts at every corner.

  The review's stop at 7.50 us is 22.5 periods and 4.17 ns. The nodes saved up to the last accepted point before
  the mdac stop show no node more than 0.26 V beyond a rail (the StrongARM's om at its reset, 168 ns earlier),
  vcm between 1.6491 and 1.6512 V, both OTAs' common-mode sense nodes within 35 mV of VCM, and the clock
  generator's nodes as the fastest, at up to 1.9 V/ns. The ten NaN warnings in each of these logs come from the
  operating point of 08e00b8, whose references stood at full value with VDD at 0 V. The same ten stand in the log
  of the pivrel run, which ran through, and that operating point needed dynamic gmin stepping in all three.
- **Newton iterates.** We wrapped the kit's ``psp103.osdi`` in a small shared library that forwards every call
  and writes ngspice's whole solution vector at each load of the first PSP103 instance between 12.1708 and
  12.1725 us, and reran the conversion deck with ``pivrel=0.1`` at ff_cold. It stopped at the same 12.17083 us.
  We named the unknowns by matching the solution at the last accepted point against the saved vectors. The
  wrapper and its reading script are not in the repository.

  * The last accepted point was 12.1708419 us, after a step of 0.159 ns, with the clock generator's node a
    falling through 3.23 V and lat at -4 mV.
  * ngspice then tried a step of 0.206 ns. It converged in 8 iterations, with a at 0.96 V and lat at 0.74 V, and
    failed the truncation-error test.
  * The retry at 37.6 ps began its Newton iteration from that rejected solution, 2.27 V from the accepted point
    at a and 1.8 V at lat_b, y_lat and the lat driver's inner node. Within three iterations lat_b was at 20 V
    and then -1880 V, and the internal source nodes of the lat driver's devices at thousands of volts. After
    100 iterations it had not converged.
  * ngspice cut the step by eight ten times, down to 5e-20 s and then 6.25e-21 s, which ends the run. Each retry
    began from the last iterate of the one before, never from the accepted point. By the fifth cut a and lat
    were back at their accepted values, but from the sixth cut on an internal node of xmpbp, the diode pmos of
    the MDAC OTA's cascode bias, swung by 1e4 to 1.5e8 V between iterations. In the last cut vbpc alternated
    between 0.634 and 3.2 V and that node between -1.55e4 and 1.49e8 V. That is why ngspice names vbpc.
- **Cause.** Two solver behaviours meet at the lat edge at ff_cold, where a falls 2.27 V within 0.206 ns. A step
  rejected for truncation error leaves the retry a start more than 2 V away, from which Newton
  diverges in the PSP103 models. The kit's compiled PSP103 exports no limit function table, so nothing bounds its
  Newton steps. And since OSDI devices read the solution vector as it stands, every shorter retry starts from the
  diverged iterate, so no step length recovers. A diverged iterate alone does not stop a run. The last iterate
  of the third cut (largest node 1136 V), written into the solution at 5.0001 us in a quiet phase of the clock,
  converged in 16 iterations, and after one step rejected for truncation error the run went on, with and
  without ``cshunt``.
- **Settings tried.** Each ran the conversion deck with ``pivrel=0.1`` at ff_cold to 12.2 us.

  * ``itl4=10``, the default, in place of 100 stopped at the same 12.17083 us.
  * ``cshunt=1e-16`` ran through, in 46,762 time points against 46,444.
  * A 0.2 ns step cap ran through, in 96,453 time points.

  Both of those change every step of the run, as ``pivrel=0.1`` did, and a run through one window proves no more
  than the run without ``pivrel=0.1`` does. Neither bounds the start of a retry or resets it.
- **Result.** No circuit or deck setting is changed, since none found so far bounds the Newton start after a
  rejected step or resets a retry to the accepted point. ff-cold-stop stays on ``signoff/pending``. A mend needs
  either the start of the lat edge at ff_cold made slow enough that a rejected step lands within the models'
  reach, or a solver that restarts a failed time point from the accepted point.
- **Rerun.** ``make sweep CORNER=ff_cold``. For the mdac stop, ``signoff sim signoff/adc.toml mdac --corner
  ff_cold --samples 0`` on 08e00b8 after changing its ``tran 1n 10.8u 0 0.7n`` to ``tran 1n 10.8u``. For the
  conversion stop, ``signoff sim signoff/adc.toml convert --corner ff_cold`` after adding ``pivrel=0.1`` to the
  ``.option`` line in ``cyclic/convert.py``, on 7017517. Its part0 deck (inputs 0, +0.5 and -0.5 V) stops in c1
  of the third conversion.

# luzar-cyclic

A 10-bit, 250 kS/s fully differential cyclic ADC hard macro on IHP SG13G2, built from sg13_hv devices for a
3.0 to 3.6 V supply. It is the telemetry converter of a power-management chip. An offset-cancelling
sample-and-hold (SHA) and a 1.5-bit flip-around MDAC pass the residue back and forth, one bit a clock, and two
StrongARM comparators make the decisions. A SystemVerilog sequencer on the 1.2 V supply counts the twelve clocks of
a conversion and adds the redundant digits. It runs inside ngspice through d_cosim and Icarus.

```
 INP/INN --1k-- S_in --+                                  VREFP VCM VREFN
                       +--> SHA (Ch, ota_sha) --hold--+--> MDAC (Cs, Cf, ota_mdac) --res--+
       +-- S_fb <------+        ^ phic                +--> cmp_hi <- ladder taps          |
       |                        |                     +--> cmp_lo <- ladder taps          |
       +------------------------ res <----------------------------------------------------+
 CLK -> level_up -> clockgen -> phi1 phi1e lat phi2 phi2e phic park phi2s phi2f (+ complements)
 cmp_hi/lo -> level_down -> sequencer (1.2 V) -> SAMPLE LAST -> level_up -> latches ; CODE[9:0] DONE
 IBIAS -> bias -> ota_sha, ota_mdac
```

## Results

The SHA core is drawn (`layout/sha.py`) and every converter bench simulates its Magic extraction, with
capacitance only. The other blocks are schematics with junction areas and estimated wire loads. Where the last
column says .ci/run, a figure comes from the clean-clone `.ci/run` of fc27b82 with the extracted SHA. That run
met every row at every corner but the two drift rows, which are missed and stand on `signoff/pending`. Both
configurations ended SIGNOFF OPEN, and every figure was the same as in the clean-clone runs of 1864341 and
d349621.
The INL, DNL, missing-code and SNDR rows come from the real-number model (`model/adc_model.sv`), with parameters
that its bench characterises at the same corner from a short transient of five held residues on the extracted SHA
(`tb/characterise.sp`), from the noise bench's `.noise` run and from the comparator bench's threshold search under
eight mismatch seeds. The worst column is the worst of the five locked corners, and the margin is the distance from
that figure to the limit.

| Row | Limit | tt | Worst (corner) | Margin at the worst corner | Bench, source |
|---|---|---|---|---|---|
| SHA hold error, fitted gain removed | 0.5 mV | 0.134 mV | 0.260 mV (ss_cold) | 0.240 mV | sha.toml sha, drawn SHA, .ci/run |
| SHA hold error with phic tied low (recorded) | none | 0.051 mV | 0.064 mV (ss_hot) | no limit | sha.toml sha, drawn SHA, .ci/run |
| SHA absolute hold gain (recorded) | none | 0.99902 | 0.99898 (ff_hot) | no limit | sha.toml sha, drawn SHA, .ci/run |
| SHA held value's movement over the last tenth of phi1 (own row) | 0.05 mV | 0.0035 mV | 0.0996 mV (ss_hot) | -0.0496 mV | sha.toml sha, drawn SHA, .ci/run |
| MDAC residue error, SHA sampling the residue | 0.5 mV | 0.141 mV | 0.157 mV (ff_hot) | 0.343 mV | mdac, drawn SHA, .ci/run |
| MDAC residue's movement over the last tenth of phi2 (own row) | 0.05 mV | 0.137 mV | 0.137 mV (tt) | -0.087 mV | mdac, drawn SHA, .ci/run |
| Input-referred offset, mean +- 3 sigma of 30 samples | 8 LSB | -4.97 to 5.58 LSB | tt only, as the lock sets it | 2.42 LSB | offset, drawn SHA, .ci/run |
| Input-referred noise, estimate | 400 uV | 354.9 uV | 394.8 uV (ff_hot) | 5.2 uV | noise, schematic OTAs, .ci/run |
| Power while converting | 4 mW (2 mW stretch) | 1.687 mW | tt only, as the specification states it | 2.313 mW, 0.313 mW to the stretch | convert, drawn SHA, .ci/run |
| SHA OTA phase margin, lower of hold and unity gain | 60 deg | 85.8 deg | 74.3 deg (ff_hot) | 14.3 deg | stability, schematic OTA with the drawn output load, without the drawn OTA's internal wiring, which lowers the unity-gain margin, .ci/run |
| SHA OTA phase margin, common mode | 45 deg | 75.7 deg | 71.3 deg (ff_hot) | 26.3 deg | stability, as above, .ci/run |
| MDAC OTA phase margin, differential | 60 deg | 82.2 deg | 76.9 deg (ff_hot) | 16.9 deg | stability, schematic, .ci/run |
| MDAC OTA phase margin, common mode | 45 deg | 71.6 deg | 68.0 deg (ff_hot) | 23.0 deg | stability, schematic, .ci/run |
| Start-up to settled bias and common modes | 10 us | 3.01 us | 3.01 us (tt, ss_cold) | 6.99 us | startup, drawn SHA, .ci/run |
| Least non-overlap gap of the clock generator, complements included | 2 ns | 3.35 ns | 2.67 ns (ff_cold) | 0.67 ns | clockgen, schematic, .ci/run |
| Largest clock generator node beyond a rail | 300 mV | 115 mV | 158 mV (ss_cold) | 142 mV | clockgen, schematic, .ci/run |
| Comparator resolution at 1 mV overdrive | 6 ns | 1.57 ns | 2.43 ns (ss_hot) | 3.57 ns | comparator, schematic, .ci/run |
| Comparator wrong decisions at 1 mV overdrive | 0 | 0 | 0 (all five) | 0 | comparator, schematic, .ci/run |
| Comparator offset, larger of the two, mean +- 3 sigma of 30 samples | 60 mV | -36.0 to 38.5 mV | 42.9 mV (ff_hot) | 17.1 mV | comparator, schematic, .ci/run |
| Largest inner comparator node beyond a rail (own row) | 300 mV | 225 mV | 257 mV (ff_cold) | 43 mV | comparator, schematic, .ci/run |
| Comparator kickback on the SHA output | 25 mV | 8.3 mV | 10.3 mV (ff_hot) | 14.7 mV | comparator, schematic, .ci/run |
| CLK, SAMPLE, LAST shifter delay, four supply pairings | 5 ns | 2.39 ns | 3.58 ns (ss_hot) | 1.42 ns | levels, schematic, .ci/run |
| H, L shifter delay, four supply pairings | 5 ns | 1.29 ns | 1.69 ns (ss_hot) | 3.31 ns | levels, schematic, .ci/run |
| INL, worst of 32 mismatch draws | 1 LSB | 0.54 LSB | 0.57 LSB (ff_hot) | 0.43 LSB | model with the extracted SHA's gain, .ci/run |
| DNL, worst of 32 mismatch draws | 0.75 LSB | 0.40 LSB | 0.45 LSB (ff_hot) | 0.30 LSB | model, as above, .ci/run |
| Missing codes, worst of 32 mismatch draws | 0 | 0 | 0 (all five) | 0 | model, as above, .ci/run |
| SNDR at 124.4 kHz, worst of 32 draws | 56 dB (59 dB stretch) | 59.22 dB | 58.85 dB (ff_hot) | 2.85 dB | model, as above, .ci/run |
| Code error of nine DC conversions, distance from each input to the range of its code. At every corner +0.9985 V gave 1022 against 1023 and -0.9985 V gave 1 against 0 (clean-clone `.ci/run` of 2ad138e) | 1 LSB at tt, 2 LSB | 0.232 LSB | 0.232 LSB (all five) | 1.768 LSB | convert, drawn SHA, .ci/run |
| Model against transistors, nine DC inputs | 1 LSB | 1 LSB | 1 LSB (tt) | 0 LSB | convert with the model characterised at its corner, .ci/run |
| Sequencer bench failures, around the model with ideal parameters | 0 | 0 | no corner | 0 | logic, RTL in Icarus, .ci/run |
| Sequencer outputs unknown after reset | 0 | 0 | no corner | 0 | logic, RTL in Icarus, .ci/run |
| Sequencer setup slack, slow and fast libraries, 5 % derate | 0 ns | 264.04 ns | no corner | 264.04 ns | flow, routed netlist, .ci/run |
| Sequencer hold slack, slow and fast libraries, 5 % derate | 0 ns | 0.188 ns | no corner | 0.188 ns | flow, routed netlist, .ci/run |
| Sequencer detailed-route violations | 0 | 0 | no corner | 0 | flow, routed netlist, .ci/run |

We aim at a quarter of each limit as margin. These rows miss that aim.

| Row | Aim | Figure |
|---|---|---|
| SHA held value's movement, phi1 | 0.0375 mV | 0.0996 mV at ss_hot, above the limit too |
| MDAC residue's movement, phi2 | 0.0375 mV | 0.137 mV at tt, above the limit too |
| Input-referred noise | 300 uV | 394.8 uV at ff_hot |
| Largest inner comparator node beyond a rail | 225 mV | 257 mV at ff_cold |
| Model against transistors | 0.75 LSB | 1 LSB at tt, ss_cold and ff_cold |
| Power, against the 2 mW stretch | 1.5 mW | 1.687 mW at tt |

Every phase margin of the schematic stability bench is above the 65 deg aim, the least 68.0 deg (MDAC common mode
at ff_hot), and the least clock gap is 2.67 ns against the 2.5 ns aim.

The drawn SHA measures 567 by 145 um (82,002 um2) with its dummy ring, from `signoff run signoff/sha.toml`
in the clean-clone `.ci/run` of fc27b82, which also gave zero DRC errors and an LVS match. The full `signoff run`
of both configurations at all five corners, mismatch included, is what `.ci/run` does. Its time is below.

### Records outside CI

These ran once outside CI with the extracted SHA. `make sweep` ran on the circuit and decks of d77789c. The
others but `make sha-modes` on the circuit of 06d9d08, before the sequencer tracked the pins in unused clocks. None
of those was rerun on the OTAs of 08e00b8.

`make sweep` on d77789c converted the eighteen inputs of seed 2026 at tt, ss_cold and ff_cold, in six transients of
three each, with +1.3 V and -1.3 V each followed by a normal input and four inputs within 4 mV of zero, two of
them first in their transient. No transient stopped at any corner, every input lies within 0.035 LSB of the range
of its code at each corner, the conversions after each overload too, and the model gave the same code for every
input.

| Input V | Ideal | tt | ss_cold | ff_cold |
|---|---|---|---|---|
| -0.6415 | 183 | 183 | 183 | 183 |
| 1.3000 | 1023 | 1023 | 1023 | 1023 |
| 0.2795 | 655 | 655 | 655 | 655 |
| -0.0654 | 478 | 478 | 478 | 478 |
| -1.3000 | 0 | 0 | 0 | 0 |
| -0.2587 | 379 | 379 | 379 | 379 |
| 0.0011 | 512 | 512 | 512 | 512 |
| -0.2899 | 363 | 363 | 363 | 363 |
| 0.0020 | 513 | 513 | 513 | 513 |
| 0.5805 | 809 | 809 | 809 | 809 |
| 0.0001 | 512 | 512 | 512 | 512 |
| 0.8095 | 926 | 926 | 926 | 926 |
| 0.0026 | 513 | 513 | 513 | 513 |
| -0.6446 | 181 | 182 | 182 | 182 |
| 0.3053 | 668 | 668 | 668 | 668 |
| -0.4030 | 305 | 305 | 305 | 305 |
| 0.9330 | 989 | 989 | 989 | 989 |
| 0.8389 | 941 | 941 | 941 | 941 |

The earlier `make sweep` on e3d72d2, with a fixed list of inputs at tt, also stopped nowhere, and every input lay
within 0.539 LSB of the range of its code. On 06d9d08 the conversions after +1.3 V and -1.3 V had given 692 and
512 (see `doc/failures.rst`).

`make ripple` put 100 mV of 1.0278 MHz on VDD through nine conversions of 0.3017 V at tt. Every code was 666, the
code of the three ripple-free conversions, so the spread and the shift are 0 LSB.

`make crossings` ran each block's shortest bench at ff with VDD 3.0 V at 125 C, at ss with VDD 3.6 V at -40 C,
and with the passives at the opposite corner to the transistors, and two whole conversions at ss and -40 C with
VDD and VDDD at opposite limits. Every row was met at every point, and both conversions gave 0.232 LSB.
`doc/crossings.rst` has the table.

`make power-down` ran at tt and ss_hot on the decks of d77789c. With VDD and VDDD at 0 V and every other pin at
full value, 26.5 mA (tt) and 30.4 mA (ss_hot) flow out of the VDD pin, most of it from VCM and VREFP through the
pmos switches' well junctions. The datasheet gives the current of every pin and the power-up order.

`make sha-modes` ran the SHA's held value at zero input, with phic and with phic tied low, under the same 30
mismatch seeds on the circuit and decks of cf4388d, before the pins ramped with VDD (`make sha-modes CORNER=C
JOBS=4`, the extracted SHA core with the schematic bias block, clock generator and level shifters). On the
ramped decks, which read three clocks later, only the first two seeds ran at tt (`--samples 2`), giving -0.72 and
+0.77 mV with phic and 0.029 and 0.059 mV with phic tied low. Each sample takes about 70 s of CPU. No limit applies
to either mode alone. The converter's offset row, 8 LSB or 15.6 mV, holds the whole core.

| Corner | With phic, mean | With phic, sigma | With phic, mean +- 3 sigma | Phic tied low, mean | Phic tied low, sigma | Phic tied low, mean +- 3 sigma |
|---|---|---|---|---|---|---|
| tt | 0.264 mV | 1.367 mV | -3.835 to 4.364 mV | 0.078 mV | 0.033 mV | -0.022 to 0.177 mV |
| ss_hot | 0.282 mV | 1.247 mV | -3.460 to 4.024 mV | 0.095 mV | 0.056 mV | -0.074 to 0.264 mV |
| ff_cold | 0.250 mV | 1.446 mV | -4.087 to 4.587 mV | 0.064 mV | 0.034 mV | -0.039 to 0.167 mV |

With phic the OTA's own offset stays in the held value, scaled by 1 + Cp/Ch, while the conventional mode stores
it on the hold capacitors in unity gain and cancels it, so its sigma is 22 to 42 times smaller. What phic buys
is a stored charge that depends neither on the OTA's virtual ground nor on the charge that the auto-zero switches
release. At over 95 dB of OTA gain the virtual-ground error is a few uV, so here phic buys no accuracy, and the
conventional mode has the lower hold error at every corner as well. We keep the phic pins because the
specification names the phic SHA, and tying them low gives the conventional mode from the same cell. The
converter's offset row carries the phic SHA's offset.

## Use

`signoff` is a tool that this project needs: it runs the benches at the five locked corners and holds each
figure to the specification. Only `SIGNOFF PASS` on its last line is signed off. `SIGNOFF OPEN` means that what
fails stands on `signoff/pending`. The project also needs ngspice 45 with d_cosim, Icarus Verilog 13, the IHP
SG13G2 kit in `$PDK_ROOT` with its KLayout PCells, and OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, as this
kind of machine has them, and Python 3 with numpy, pytest and gdstk.

On a fresh machine:

| Command | What it does |
|---|---|
| `make` | runs the whole converter at tt and prints the nine codes beside their ideal values, and the power |
| `make test` | runs the pytest tests, draws the SHA core and runs the whole sign-off of both configurations, `signoff/adc.toml` and `signoff/sha.toml` |

`make cost` tables the CPU time of each bench of the last sign-off, at each corner and sample, from the accounting
line that every ngspice run prints at its end (`cyclic/cost.py`). The levels bench runs its analysis outside a
control block and prints none.

`make gmid` rebuilds the gm/ID table in `cyclic/gmid_table.csv` from ngspice sweeps. `make sweep`, `make ripple`
and `make crossings` run records outside CI from `tb/records.toml`. `make sweep CORNER=tt` converts eighteen
inputs drawn from seed 2026 in six transients of three, with +1.3 V and -1.3 V each followed by a normal input and
four inputs within 4 mV of zero, and lists every transient that stopped after the codes. `make power-down
CORNER=tt` prints the current into every pin with VDD and VDDD at 0 V and the other pins at full value.
`make sha-modes CORNER=tt` runs the SHA's held
value at zero input with phic and with phic tied low under the same 30 mismatch seeds, and prints mean, sigma and
mean +- 3 sigma of each. The two decks differ only in what drives the phic pins, so one seed gives both the same
device draws. `make plots` writes the datasheet's plots in
`doc/` from a conversion of +0.5 V and a model run at tt, and needs matplotlib, which CI does not install.

## Layout of the repository

| Folder | Contents |
|---|---|
| `ip/` | one SPICE subcircuit a block; `adc.spice` joins them with the sequencer |
| `rtl/` | `sequencer.sv` |
| `model/` | `adc_model.sv`, the real-number model around the sequencer |
| `flow/` | the OpenROAD flow of the sequencer: its script, configuration and constraints |
| `tb/` | ngspice benches, with `core.inc` the analog core as the block benches use it, `supplies.inc` the ramped supplies and references of the decks of the whole core, and the sequencer's SystemVerilog bench and reset test |
| `cyclic/` | Python: gm/ID tables, the conversion run, bench figures and their measurement functions, and the CPU table of `make cost` |
| `signoff/` | the configuration, the locked limits and `pending` |
| `layout/` | `sha.py`, the gdstk script of the drawn SHA core, with its PCell generator and picture script |
| `doc/` | datasheet, design review table, design failure notes, accuracy check of the solver settings, crossing table, layout picture |
| `tests/` | pytest tests of the measurement code |

## Simulation settings

- Every transient bench and the conversion run start with both supplies ramping from 0 V over 1 us, and the
  references, VCM, IBIAS and the inputs ramp with them, as the datasheet's power-up order asks. ngspice's
  `rshunt` of 1 TOhm gives each floating capacitor plate a DC path. Both are in `doc/failures.rst`.
- The conversion run uses `reltol=1e-4` and `xtrtol=7`, since ngspice otherwise lowers trtol to 1 where an XSPICE
  device is present. The block benches use `reltol=1e-4`, but for the comparator and clockgen decks, which take
  KLU at `reltol=1e-3`. KLU and looser tolerances stopped the other decks of the whole core in
  a NaN at ff_cold, which `doc/accuracy.rst` records with the accuracy check of every change.
- The model's SHA gain, capacitor ratio and MDAC gain error come from `tb/characterise.sp`, five held residues
  from -0.999 V to +0.999 V in 6.9 us, which the model and convert benches each run at their corner.
- The sha, mdac, characterisation and offset decks read their first level after ten clocks, since the common
  modes settle up to 3.0 us after the ramp starts.
- The stability bench starts Newton from nodesets at each OTA node's tt level, so its operating point is a DC
  solution at every corner, and its post fails the bench when a common mode or tail current leaves its window.
- Noise is an estimate. ngspice has no periodic noise analysis, so `noise` adds kT/C of the sampling capacitors to
  the integrated `.noise` output of each OTA in its hold or amplify configuration.

## CPU time

We hold the sign-off to a budget of 30 minutes on eight cores and 240 core-minutes of CPU, so that a machine of
two cores still lands a change within CI's two hours. `.ci/run` prints its own wall time and the CPU time of all
that it ran at its end. `make cost` tables each bench's ngspice CPU time from the last sign-off.

The clean-clone `.ci/run` of 2ad138e, which changed documents only, took 7585 s (126 min 25 s) of wall time and
52790 s of CPU, 880 core-minutes, with an empty HOME. A first attempt of ours, in a clone with no lock beside it,
was stopped within its first two minutes and overlapped the start of this run by a few seconds. The worst
figure of every row in its reports is the one the results table gives. `make cost` on it gives 855.9
core-minutes in ngspice, the offset bench 137.0 and the conversion bench 332.1, each about 1.4 times its figure
on 87d81ad with the same decks, which we take for a slower or busier host. We compared no other bench's time.
The clean-clone `.ci/run` of 87d81ad, with an empty HOME and nothing else on the 8 cores, took 5339 s (88 min 59 s)
of wall time and 37549 s of CPU, 626 core-minutes, with both sign-offs side by side, and gave the same figures as
the one of fc27b82. That one took 5114 s and 602 core-minutes, and the one of 1864341 took 5148 s
and 611 core-minutes, also alone on the cores. The one of d349621 took 5466 s
and 642 core-minutes, with four trace transients beside it at low priority (nice 15, then 19), mostly in its last 20
minutes. The one of cf4388d took 5108 s and 616 core-minutes, and the one of d77789c 5743 s and 634 core-minutes
with other runs beside its end. The clean-clone run of 2260f95 took 5024 s and 601 core-minutes, and the review's
clean clone of the landed tree with the lock copied 6778 s and 796 core-minutes. Neither goal is met, and ci-time
stays on `signoff/pending`.

Against 2260f95, `make cost` on the run of d77789c gives the sha bench 61.0 core-minutes against 52.3 and the mdac
bench 52.5 against 46.7, for the +-0.999 V levels and their longer decks, and the phic_polarity fault's reruns 59.1
against 46.3. The model bench takes 38.5 against 29.7 and the missing_cs_unit fault's reruns 37.1 against 23.9, for
the comparator bench's threshold search under eight mismatch seeds at each corner, about 7 s of one core a seed.
`make cost` on the run of 1864341 gives the offset bench 91.5 core-minutes for its 4.45 us deck, against 68.0 for
the 3.1 us deck, and all the ngspice runs 594.1 core-minutes. On the run of fc27b82 it gives 90.9 and 584.1, and
the conversion bench 224.4, and on the run of 87d81ad 95.0, 607.6 and 236.2. The table below is the earlier comparison.

| Bench | Before, core-minutes | After, core-minutes | What changed |
|---|---|---|---|
| convert: three transients of three conversions and the model's characterisation, 5 corners | 337 | 253.1 | the characterisation is five held residues in 6.2 us in place of the mdac bench's 8.8 us |
| offset: 30 mismatch samples at tt | 92 | 74.8 | 3.1 us a sample in place of 3.8 us |
| model: characterisation, noise and the model's draws, 5 corners | 53 | 29.7 | the short characterisation. The Icarus runs of its draws are not counted after |
| phic_polarity fault (sha): the extracted SHA rerun, 5 corners | 52 | 46.3 | none |
| sha (sha): the extracted SHA, 5 corners | 49 | 52.3 | none |
| mdac, 5 corners | 43 | 46.7 | none |
| missing_cs_unit fault (adc): the model bench rerun, 5 corners | 42 | 23.9 | the short characterisation |
| startup, 5 corners | 42 | 20.1 | 5 us in place of 8 us |
| comparator, 155 runs with its 30-sample offset | 25 | 26.7 | KLU at reltol 1e-3. Sampling every 15 s missed most of these short runs before |
| clockgen, 5 corners | 9 | 7.1 | KLU at reltol 1e-3 |
| stability and noise, 5 corners | in the rest | 1.0 | none |
| levels, logic, flow, the addition_sign fault, the tests, signoff and Python | 50 with stability and noise | not counted by `make cost` | |
| total | 796 | 582 in ngspice, 601 in all | |

"Before" is the review's figure, read from the process table every 15 s. "After" is `make cost` on the clean-clone
run of 2260f95, the CPU of the ngspice processes over 60.

Cheaper solver settings were kept only where `doc/accuracy.rst` shows every figure within a tenth of its margin
and the bench running at the slow and fast corners. KLU and looser tolerances stopped the decks of the whole core
in a NaN at ff_cold, and the conversion deck with trapezoidal integration changed a code at ss_hot, so those decks
keep gear at reltol 1e-4 with Sparse and were only shortened. The nine conversions still run as three transients
of three, side by side, each with a reset 0.4 us longer than the slowest start-up and no warm-up conversion. The
three attempts are in `doc/failures.rst`.

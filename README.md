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

Every figure below comes from the schematic (transistor-level SPICE with junction areas and estimated wire loads),
from one `signoff run signoff/adc.toml` inside `.ci/run` on a clean clone. The tt column is the typical corner, and
the worst column is the worst of the four locked corners with its corner. Nothing here comes from the model or an
extracted layout, since neither exists yet.

| Row | Limit | tt | Worst (corner) | Bench |
|---|---|---|---|---|
| SHA hold error, fitted gain removed | 0.5 mV | 0.120 mV | 0.244 mV (ss_cold) | sha |
| SHA hold error with phic tied low (recorded) | none | 0.038 mV | 0.058 mV (ss_cold) | sha |
| MDAC residue error at the end of phi2 | 0.5 mV | 0.322 mV | 0.345 mV (ss_cold) | mdac |
| Input-referred offset, mean +- 3 sigma of 30 samples | 8 LSB | 4.72 LSB | tt only | offset |
| Input-referred noise, estimate | 400 uV | 508 uV | 524 uV (ff_hot), missed | noise |
| Power while converting | 4 mW (2 mW stretch) | 1.35 mW | tt only | convert |
| Code error of nine DC conversions | 1 LSB at tt, 2 LSB | 0 LSB | 0.23 LSB (ss_hot); ss_cold stopped | convert |
| SHA OTA phase margin, differential | 60 deg | 78.7 deg | 73.5 deg (ss_cold) | stability |
| SHA OTA phase margin, common mode | 45 deg | 62.4 deg | 59.8 deg (ff_hot) | stability |
| MDAC OTA phase margin, differential | 60 deg | 73.5 deg | 71.5 deg (ss_cold) | stability |
| MDAC OTA phase margin, common mode | 45 deg | 68.8 deg | 63.2 deg (ff_hot) | stability |
| Start-up to settled bias and common modes | 10 us | 1.5 us | 1.5 us (tt) | startup |
| Least non-overlap gap of the clock generator | 2 ns | 2.55 ns | 2.10 ns (ss_cold) | clockgen |
| Comparator resolution at 1 mV overdrive | 6 ns | 3.3 ns | 5.0 ns (ss_hot) | comparator |
| CLK, SAMPLE, LAST shifter delay, four supply pairings | 5 ns | 1.50 ns | 2.1 ns (ss_hot, 3.0 V, 1.08 V) | levels |
| H, L shifter delay, four supply pairings | 5 ns | 1.29 ns | 1.7 ns (ss_hot, 3.6 V, 1.08 V) | levels |
| INL, DNL, missing codes, SNDR, model agreement | specification | not built | not built | model |
| Sequencer bench, reset test, flow slack and violations | specification | not built | not built | logic, flow |

At ss_cold the conversion run stopped with "timestep too small" at 27.2 us, so that corner has no codes; it is
listed in `signoff/pending`. That stop and the noise miss are in `doc/failures.rst` with what we tried. A
smaller nulling resistor and a larger Miller capacitor in both OTAs met the noise row (371 uV at ff_hot, in a
single noise bench run on the schematic), but the conversion run at tt then stopped, so the design keeps its
present OTAs. The absolute SHA hold gain, printed beside the hold error for the model, is 0.99988
at tt.

The nine conversions at tt, from the same run:

| Input (V) | Code | Ideal |
|---|---|---|
| 0.0000 | 511 | 512 |
| +0.5000 | 768 | 768 |
| -0.5000 | 255 | 256 |
| +0.2515 | 640 | 640 |
| -0.2515 | 383 | 383 |
| +0.9985 | 1023 | 1023 |
| -0.9985 | 0 | 0 |
| +0.1237 | 575 | 575 |
| -0.7771 | 114 | 114 |

Inputs of 0 and +-0.5 V sit on code transitions, where either code is exact. The code error is the distance in LSB
from each input to the ideal input range of the code returned for it.

## Use

`signoff` is a tool that this project needs: it runs the benches at the four locked corners and holds each
figure to the specification. Only `SIGNOFF PASS` on its last line is signed off. `SIGNOFF OPEN` means that what
fails stands on `signoff/pending`. The project also needs ngspice 45 with d_cosim, Icarus Verilog 13 and the IHP
SG13G2 kit in `$PDK_ROOT`, as this kind of machine has them, and Python 3 with numpy and pytest.

On a fresh machine:

| Command | What it does |
|---|---|
| `make` | runs the whole converter at tt and prints the nine codes beside their ideal values, and the power |
| `make test` | runs the pytest tests and the whole sign-off, `signoff run signoff/adc.toml` |

`make gmid` rebuilds the gm/ID table in `cyclic/gmid_table.csv` from ngspice sweeps.

## Layout of the repository

| Folder | Contents |
|---|---|
| `ip/` | one SPICE subcircuit a block; `adc.spice` joins them with the sequencer |
| `rtl/` | `sequencer.sv` |
| `tb/` | ngspice benches; `core.inc` is the analog core as the block benches use it |
| `cyclic/` | Python: gm/ID tables, the conversion run, bench figures and their measurement functions |
| `signoff/` | the configuration, the locked limits and `pending` |
| `doc/` | datasheet, design review table, design failure notes |
| `tests/` | pytest tests of the measurement code |

## Simulation settings

- Every transient bench and the conversion run start with both supplies ramping from 0 V over 1 us. ngspice's
  `rshunt` of 1 TOhm gives each floating capacitor plate a DC path. Both are in `doc/failures.rst`.
- The conversion run uses `reltol=1e-3` and `xtrtol=7`, since ngspice otherwise lowers trtol to 1 where an XSPICE
  device is present. The block benches use `reltol=1e-4`.
- Noise is an estimate. ngspice has no periodic noise analysis, so `noise` adds kT/C of the sampling capacitors to
  the integrated `.noise` output of each OTA in its hold or amplify configuration.

## CPU time of the conversion run

The conversion run is the longest bench. In the sign-off run above, its four corners ran side by side on the
8 cores with the rest of sign-off, one ngspice thread each.

| Corner | Wall time | Result |
|---|---|---|
| tt | 16.1 min | nine codes, 0 LSB |
| ss_cold | stopped after 8.1 min | timestep too small at 27.2 us |
| ss_hot | 15.2 min | nine codes, 0.23 LSB |
| ff_hot | 16.2 min | nine codes, 0.13 LSB |

A whole `.ci/run` took about 36 minutes there.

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
from single-bench `signoff sim signoff/adc.toml BENCH --corner C` runs of the committed circuit, one bench at one
corner each. Nothing here comes from the model or an extracted layout, since neither exists yet. The worst column
is the worst of the five locked corners.

| Row | Limit | tt | Worst (corner) | Bench |
|---|---|---|---|---|
| SHA hold error, fitted gain removed | 0.5 mV | 0.053 mV | 0.125 mV (ss_hot) | sha |
| SHA hold error with phic tied low (recorded) | none | 0.028 mV | 0.051 mV (ss_cold) | sha |
| MDAC residue error, SHA sampling the residue | 0.5 mV | 0.115 mV | 0.135 mV (ss_hot) | mdac |
| Input-referred offset, mean +- 3 sigma of 30 samples | 8 LSB | -7.49 LSB | tt only | offset |
| Input-referred noise, estimate | 400 uV | 508 uV | 524 uV (ff_hot), missed | noise |
| Power while converting | 4 mW (2 mW stretch) | 1.36 mW | 1.51 mW (ff_cold) | convert |
| Code error of nine DC conversions | 1 LSB at tt, 2 LSB | 0 LSB | 0.125 LSB (ff_cold, ff_hot) | convert |
| SHA OTA phase margin in hold, differential | 60 deg | 78.7 deg | 72.3 deg (ff_cold) | stability |
| SHA OTA phase margin, common mode | 45 deg | 62.4 deg | 59.2 deg (ff_cold) | stability |
| MDAC OTA phase margin, differential | 60 deg | 73.5 deg | 65.5 deg (ff_cold) | stability |
| MDAC OTA phase margin, common mode | 45 deg | 68.8 deg | 63.2 deg (ff_hot) | stability |
| Start-up to settled bias and common modes | 10 us | 1.5 us | 1.5 us (tt, ss_cold, ss_hot) | startup |
| Least non-overlap gap of the clock generator | 2 ns | 3.42 ns | 2.70 ns (ff_cold) | clockgen |
| Largest clock generator node beyond a rail | 300 mV | 117 mV | 158 mV (ss_cold) | clockgen |
| Comparator resolution at 1 mV overdrive | 6 ns | 3.3 ns | 5.0 ns (ss_hot) | comparator |
| Comparator wrong decisions at 1 mV overdrive | 0 | 0 | 4 (ff_cold), missed | comparator |
| CLK, SAMPLE, LAST shifter delay, four supply pairings | 5 ns | 2.39 ns | 3.58 ns (ss_hot) | levels |
| H, L shifter delay, four supply pairings | 5 ns | 1.29 ns | 1.69 ns (ss_hot) | levels |
| INL, DNL, missing codes, SNDR, model agreement | specification | not built | not built | model |
| Sequencer bench, reset test, flow slack and violations | specification | not built | not built | logic, flow |

The SHA phase margin is that of the hold loop alone; the unity-gain sampling loop is not measured yet. The
comparators are still the first cut's triode-input latches, and the OTAs still sense their common mode with
resistors. Both are on `signoff/pending`, as are the drawn SHA, `make sweep`, `make ripple` and `make
crossings`, which are written but were not run on this circuit.

## Use

`signoff` is a tool that this project needs: it runs the benches at the five locked corners and holds each
figure to the specification. Only `SIGNOFF PASS` on its last line is signed off. `SIGNOFF OPEN` means that what
fails stands on `signoff/pending`. The project also needs ngspice 45 with d_cosim, Icarus Verilog 13 and the IHP
SG13G2 kit in `$PDK_ROOT` with its KLayout PCells, as this kind of machine has them, and Python 3 with numpy,
pytest and gdstk.

On a fresh machine:

| Command | What it does |
|---|---|
| `make` | runs the whole converter at tt and prints the nine codes beside their ideal values, and the power |
| `make test` | runs the pytest tests, draws the SHA core and runs the whole sign-off of both configurations, `signoff/adc.toml` and `signoff/sha.toml` |

`make gmid` rebuilds the gm/ID table in `cyclic/gmid_table.csv` from ngspice sweeps. `make sweep`, `make ripple`
and `make crossings` run records outside CI from `tb/records.toml`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `ip/` | one SPICE subcircuit a block; `adc.spice` joins them with the sequencer |
| `rtl/` | `sequencer.sv` |
| `tb/` | ngspice benches; `core.inc` is the analog core as the block benches use it |
| `cyclic/` | Python: gm/ID tables, the conversion run, bench figures and their measurement functions |
| `signoff/` | the configuration, the locked limits and `pending` |
| `layout/` | `sha.py`, the gdstk script of the drawn SHA core, with its PCell generator and picture script |
| `doc/` | datasheet, design review table, design failure notes, layout picture |
| `tests/` | pytest tests of the measurement code |

## Simulation settings

- Every transient bench and the conversion run start with both supplies ramping from 0 V over 1 us. ngspice's
  `rshunt` of 1 TOhm gives each floating capacitor plate a DC path. Both are in `doc/failures.rst`.
- The conversion run uses `reltol=1e-4` and `xtrtol=7`, since ngspice otherwise lowers trtol to 1 where an XSPICE
  device is present. The block benches use `reltol=1e-4`.
- Noise is an estimate. ngspice has no periodic noise analysis, so `noise` adds kT/C of the sampling capacitors to
  the integrated `.noise` output of each OTA in its hold or amplify configuration.

## CPU time of the conversion run

The nine conversions run as three transients of three, side by side, each with a 4 us reset and a warm-up
conversion, and with reltol 1e-4. At tt, with no other run on the machine, each transient took about 9.5 min of
one core. The whole `.ci/run` on this circuit has not been timed yet.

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

RESULTS_TABLE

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
| `doc/` | design review table, design failures |
| `tests/` | pytest tests of the measurement code |

## Simulation settings

- Every transient bench and the conversion run start with both supplies ramping from 0 V over 1 us. ngspice's
  `rshunt` of 1 TOhm gives each floating capacitor plate a DC path. Both are in `doc/failures.rst`.
- The conversion run uses `reltol=1e-3` and `xtrtol=7`, since ngspice otherwise lowers trtol to 1 where an XSPICE
  device is present. The block benches use `reltol=1e-4`.
- Noise is an estimate. ngspice has no periodic noise analysis, so `noise` adds kT/C of the sampling capacitors to
  the integrated `.noise` output of each OTA in its hold or amplify configuration.

CONVERT_TIMES

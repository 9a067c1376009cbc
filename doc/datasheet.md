# Cyclic ADC macro datasheet

The macro is a fully differential 10-bit, 250 kS/s cyclic converter on IHP SG13G2 sg13_hv devices. It ports the
8-bit, 100 kS/s converter of "Design of an 8-bit 100 kS/s Cyclic Type CMOS A/D Converter with 1 mW Power
Consumption" (J. E. Lee and M. K. Song, translated from Korean), keeping its systematic-offset-cancelling
sample-and-hold (Section III.1) and its gain stage plan (Section III.2).

## Block diagram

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

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V | analog supply and ground |
| VDDD | supply | 1.08 to 1.32 V | sequencer, output buffers and the low side of the level shifters |
| INP, INN | in | 1.15 to 2.15 V | differential input, 2 Vpp full scale around 1.65 V |
| VREFP, VREFN | in | 2.15 V, 1.15 V | reference, decoupled on chip with 2 pF each |
| VCM | in | 1.65 V | common mode of the bottom plates and the OTAs, decoupled with 2 pF |
| IBIAS | in | 10 uA | bias current sunk by the macro |
| CLK | in | 1.2 V, 3 MHz | twelve clocks a conversion |
| RST_N, START | in | 1.2 V | asynchronous reset; START held high converts back to back |
| CODE[9:0], DONE | out | 1.2 V | straight binary code, valid while DONE is high in c11 and held until the next DONE |

CODE = floor(512 (1 + Vin / Vref)) with Vin = V(INP) - V(INN) and Vref = VREFP - VREFN = 1 V.
This is the ideal transfer. The converter's gain follows the SHA's hold gain of about 0.999 (recorded below), so
near either end of the range a code can be one step inside the formula's.

## Operating conditions

| Quantity | Range | Note |
|---|---|---|
| VDD | 3.0 to 3.6 V | sg13_hv devices throughout the analog core |
| VDDD | 1.08 to 1.32 V | either supply may sit at either limit |
| Temperature | -40 to 125 C | |
| CLK | 3 MHz, 1 ns edges | one conversion every twelve clocks, 250 kS/s |
| Input source | 1 kOhm a side, 1 ns edges | each pin sees 1 pF a side when the SHA samples |
| IBIAS | 10 uA | |

| Corner | Devices | VDD, VDDD | Temperature | Passives |
|---|---|---|---|---|
| tt | typical | 3.3 V, 1.2 V | 27 C | typical |
| ss_cold | slow | 3.0 V, 1.08 V | -40 C | worst case |
| ss_hot | slow | 3.0 V, 1.08 V | 125 C | worst case |
| ff_cold | fast | 3.6 V, 1.32 V | -40 C | best case |
| ff_hot | fast | 3.6 V, 1.32 V | 125 C | best case |

## Power-up order

VDD comes up first, or together with the references, VCM, IBIAS and the inputs, never after them. Every pmos
switch has its n-well on VDD, so a pin held above an unpowered VDD forward-biases the switches' p+ junctions and
drives current out of the VDD pin. VDDD may come up at any time, since CLK, RST_N and START reach only gates. The
benches and the conversion run ramp VDD, VDDD, the references, VCM, IBIAS and the inputs together over the first
microsecond.

With VDD and VDDD at 0 V and every other pin at its full value (VREFP, VREFN and VCM through 10 Ohm, the inputs
at +0.999 V through 1 kOhm, CLK high), `make power-down` on the schematic blocks and the extracted SHA gave the
currents below, positive into the pin.

| Pin | tt, mA | ss_hot, mA |
|---|---|---|
| VDD | -26.47 | -30.36 |
| VDDD | 0 | 0 |
| VREFP | 7.20 | 7.49 |
| VREFN | 1.05 | 1.94 |
| VCM | 16.87 | 19.33 |
| INP | 1.09 | 1.21 |
| INN | 0.26 | 0.39 |
| CLK | under 1 nA | under 1 nA |

IBIAS sinks its 10 uA at 2.13 V (tt) and 2.22 V (ss_hot) with VDD down.

## Operation

- In c0 the SHA samples the pins during phi2. phic ties the hold capacitors' bottom plates to VCM after the OTA
  leaves unity gain, and its fall is the sampling instant, so the stored charge is Ch (Vin - VCM).
- The SHA also tracks the pins in phi2 of c10 and c11, and while the converter is idle or in reset, since no
  residue is needed there. After an input beyond full scale this brings the SHA off the rail before c0.
- In c1 to c9 the SHA holds V(k) in phi1 while the MDAC samples it and both comparators decide at lat. In phi2 the
  MDAC makes V(k+1) = 2 V(k) - d Vref with d from the comparators, and the SHA samples it.
- In c10 cmp_hi compares V(10) with 0 (LAST selects the mid tap), and in c11 the sequencer registers
  CODE = 511 + sum d(k) 2^(9-k) + b10 and raises DONE.

## Electrical characteristics

Every row of the specification and the project's own rows, with the typical figure, the worst of the five corners,
the margin there and the run that made it. ".ci/run" is the clean-clone `.ci/run` of fc27b82. That run missed only
the two drift rows. Transistor figures come from the schematics with the extracted SHA core, and INL, DNL, missing
codes and SNDR from the real-number model with parameters characterised at the same corner. The README gives the
same table, with the rows that miss a quarter of their limit as margin.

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

## Offset-cancelling SHA against the conventional mode

The SHA bench runs a second copy of the extracted SHA beside the first, with phic tied low, its own bias and an
MDAC as its load. That copy is the conventional auto-zeroed SHA. Both hold errors have a gain through the origin
removed, so each keeps its offset.

| Corner | Hold error with phic | Hold error, phic tied low | Absolute hold gain with phic |
|---|---|---|---|
| tt | 0.134 mV | 0.051 mV | 0.99902 |
| ss_cold | 0.260 mV | 0.041 mV | 0.99921 |
| ss_hot | 0.208 mV | 0.064 mV | 0.99902 |
| ff_cold | 0.040 mV | 0.033 mV | 0.99904 |
| ff_hot | 0.076 mV | 0.063 mV | 0.99898 |

These come from the sha bench of the clean-clone `.ci/run` of d77789c, on the extracted SHA, over +-0.999 V.
The limit of the row with phic is 0.5 mV. The conventional figure has no limit.

phic makes the stored charge Ch (Vin - VCM) independent of the OTA's virtual ground and of the charge that the
auto-zero switches release as they open. The SHA's loop gain in hold is 96.3 to 103.1 dB in the stability bench
of the same run, so both effects are small, and the conventional mode gives the lower hold error at every corner,
since it also stores the OTA's own offset on the hold capacitors and cancels it, which phic does not. We keep the
phic port because it is the technique that the specification names,
and the offset row carries its offset. Tying phic and phic_b low gives the conventional mode from the same cell.

The held value at zero input in both modes under the same 30 mismatch seeds comes from `make sha-modes` on the
circuit and decks of cf4388d, before the pins ramped with VDD, with the extracted SHA core and the schematic bias
block, clock generator and level shifters.

| Corner | With phic, mean | With phic, sigma | With phic, mean +- 3 sigma | Phic tied low, mean | Phic tied low, sigma | Phic tied low, mean +- 3 sigma |
|---|---|---|---|---|---|---|
| tt | 0.264 mV | 1.367 mV | -3.835 to 4.364 mV | 0.078 mV | 0.033 mV | -0.022 to 0.177 mV |
| ss_hot | 0.282 mV | 1.247 mV | -3.460 to 4.024 mV | 0.095 mV | 0.056 mV | -0.074 to 0.264 mV |
| ff_cold | 0.250 mV | 1.446 mV | -4.087 to 4.587 mV | 0.064 mV | 0.034 mV | -0.039 to 0.167 mV |

With phic the OTA's offset stays in the held value, and its sigma is 22 to 42 times that of the conventional mode.
At that gain the virtual-ground error that phic removes is a few uV, so phic buys no accuracy here.
The phic SHA's 4.6 mV at worst is 2.3 LSB of the converter's 8 LSB offset limit.

## Timing

The clock generator makes every edge from the two edges of CLK by delay chains. The table gives each edge at tt
after the level-shifted CLK edge, from the clockgen bench of the clean-clone `.ci/run` of a486ba1 (schematic).
The least gap between edges that must not overlap, with each pmos half's complement edge included, is 3.35 ns at
tt and 2.67 ns at ff_cold against 2 ns, from the clockgen bench of the clean-clone `.ci/run` of d77789c with every
gate that each phase drives in the converter on it.

| After CLK rises | ns | Edge |
|---|---|---|
| phi2e falls | 0.45 | the SHA OTA leaves unity gain |
| phic rises | 3.87 | the SHA bottom plates go to VCM |
| phic falls | 12.30 | the sampling instant |
| phi2s, phi2f fall | 15.94 | the SHA top plates leave the pins or the residue |
| phi2 falls | 18.56 | the MDAC stops amplifying |
| phi1 rises | 23.64 | the SHA holds, the MDAC tracks it, the comparators reset |

| After CLK falls | ns | Edge |
|---|---|---|
| phi1e falls | 0.70 | the MDAC bottom plates leave VCM |
| lat rises | 4.21 | both comparators decide |
| phi1 falls | 7.65 | the MDAC top plates leave the SHA output |
| phi2 rises | 11.58 | the MDAC amplifies |
| phi2s, phi2f rise | 14.54 | the SHA takes the pins or the residue |

## Sequencer

`rtl/sequencer.sv` counts the twelve clocks of a conversion and adds the redundant digits. It runs on VDDD in
1.2 V sg13g2_stdcell cells. In the transistor runs Icarus simulates it inside ngspice through d_cosim, with one input
vector and one output vector, and the kit's own buffer netlists drive the level shifters.

| Bit | Direction | Signal | Use |
|---|---|---|---|
| in[4] | in | CLK | flops clock on its rising edge |
| in[3] | in | RST_N | asynchronous reset, low active |
| in[2] | in | START | sampled in c11 and while idle |
| in[1], in[0] | in | H, L | the comparators' SR latches, captured at the rising edge that ends a clock |
| out[12] | out | SAMPLE | high in c10, c11, c0, while idle and in reset |
| out[11] | out | LAST | high in c10 |
| out[10] | out | DONE | high in c11 |
| out[9:0] | out | CODE | registered at the end of c10, held until the next DONE |

| Clock | SAMPLE | LAST | DONE | Sequencer |
|---|---|---|---|---|
| c0 | 1 | 0 | 0 | starts from a sum of 0 |
| c1 to c9 | 0 | 0 | 0 | adds d(k) 2^(9-k) at the end of the clock |
| c10 | 1 | 1 | 0 | registers 511 + sum + H as CODE at the end of the clock |
| c11 | 1 | 0 | 1 | starts c0 if START is high, else goes idle |

The self-checking bench (`tb/logic_bench.sv`, row logic_bench) converts codes across the range, both overloads,
two equal codes in a row, START held low and raised again, and a reset in the middle of a conversion, through the
model with ideal parameters. The reset test (`tb/reset_test.sv`, row logic_reset) holds START, H and L unknown and
counts the outputs still unknown after reset. `flow/sequencer.py` takes the RTL through the kit's stock
OpenROAD flow at 3 MHz with a 5 % derate at the slow and fast libraries. In the clean-clone `.ci/run` of a486ba1
the routed sequencer had 279 cells in 3,754 um2 on a 21,003 um2 die, 264.04 ns of setup slack, 0.188 ns of hold
slack and no detailed-route violation.

## Layout

The SHA core is drawn by `layout/sha.py` from the kit's PCells, one device at a time: ota_sha, the switches and the
eight 250 fF hold units as a common-centroid array in which both sides share one centroid, ringed by dummy units.
It measures 548 by 145 um (79,226 um2) with its dummy ring. `signoff run signoff/sha.toml` gives zero DRC errors and
an LVS match, and every converter bench simulates its Magic extraction with capacitance. The other blocks are not
drawn yet. `doc/sha_layout.png` shows the core.

## What changed from the original, and why

| Item | Original | This macro | Reason |
|---|---|---|---|
| Resolution, rate | 8 bits, 100 kS/s | 10 bits, 250 kS/s | telemetry of a power-management chip |
| Process, supply | 0.6 um CMOS, 3 V | SG13G2 sg13_hv, 3.0 to 3.6 V | the chip's process and analog supply |
| Input range | 0.5 Vpp | 2 Vpp differential | more signal against the same kT/C |
| OTA gain | 48 dB | over 95 dB, two stages | phic cancels offset but not residue gain error, and 10 bits need the gain |
| Comparators | one per decision level | two StrongARM with SR latches | 1.5-bit redundancy absorbs their offset |
| Sequencer | logic on the same supply | SystemVerilog on 1.2 V cells, with level shifters | the chip's digital supply and flow |

## Plots

`make plots` writes the plots at tt. The ones committed came from its waves step and, for the model, from the
same `signoff sim signoff/adc.toml model --corner tt` run into another folder, on the tree before a02667d.

- `sampling.png`: CLK, SAMPLE, phi2, phic and the SHA output through c0 and c1 of a conversion of +0.5 V, from
  the transistor run with the extracted SHA.
- `linearity.png` and `spectrum.png`: DNL, INL and the spectrum of the model's last mismatch draw.

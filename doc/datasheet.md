# Cyclic ADC macro datasheet

The macro is a fully differential 10-bit, 250 kS/s cyclic converter on IHP SG13G2 sg13_hv devices. It ports the
8-bit, 100 kS/s converter of "Design of an 8-bit 100 kS/s Cyclic Type CMOS A/D Converter with 1 mW Power
Consumption" (J. E. Lee and M. K. Song, translated from Korean), keeping its systematic-offset-cancelling
sample-and-hold (Section III.1) and its gain stage plan (Section III.2).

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

## Operation

- In c0 the SHA samples the pins during phi2. phic ties the hold capacitors' bottom plates to VCM after the OTA
  leaves unity gain, and its fall is the sampling instant, so the stored charge is Ch (Vin - VCM).
- The SHA also tracks the pins in phi2 of c10 and c11, and while the converter is idle or in reset, since no
  residue is needed there. After an input beyond full scale this brings the SHA off the rail before c0.
- In c1 to c9 the SHA holds V(k) in phi1 while the MDAC samples it and both comparators decide at lat. In phi2 the
  MDAC makes V(k+1) = 2 V(k) - d Vref with d from the comparators, and the SHA samples it.
- In c10 cmp_hi compares V(10) with 0 (LAST selects the mid tap), and in c11 the sequencer registers
  CODE = 511 + sum d(k) 2^(9-k) + b10 and raises DONE.

## What changed from the original, and why

| Item | Original | This macro | Reason |
|---|---|---|---|
| Resolution, rate | 8 bits, 100 kS/s | 10 bits, 250 kS/s | telemetry of a power-management chip |
| Process, supply | 0.6 um CMOS, 3 V | SG13G2 sg13_hv, 3.0 to 3.6 V | the chip's process and analog supply |
| Input range | 0.5 Vpp | 2 Vpp differential | more signal against the same kT/C |
| OTA gain | 48 dB | over 100 dB, two stages | phic cancels offset but not residue gain error, and 10 bits need the gain |
| Comparators | one per decision level | two StrongARM with SR latches | 1.5-bit redundancy absorbs their offset |
| Sequencer | logic on the same supply | SystemVerilog on 1.2 V cells, with level shifters | the chip's digital supply and flow |

## Results

The table of results, each figure with the run that made it, is in the README. The transistor figures come from
the schematics with the extracted SHA core, and INL, DNL, missing codes and SNDR from the real-number model with
parameters characterised at the same corner.

The plots come from `make plots` at tt:

- `sampling.png`: CLK, SAMPLE, phi2, phic and the SHA output through c0 and c1 of a conversion of +0.5 V, from
  the transistor run with the extracted SHA.
- `linearity.png` and `spectrum.png`: DNL, INL and the spectrum of the model's last mismatch draw.

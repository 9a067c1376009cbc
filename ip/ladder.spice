.subckt ladder vrefp vrefn vcm tap_hi tap_mid tap_lo vss
* 8 x 5 kOhm, 25 uA from a 1 V reference
xr1 vrefp n7 vss rppd w=1u l=18.5u b=0
xr2 n7 n6 vss rppd w=1u l=18.5u b=0
xr3 n6 tap_hi vss rppd w=1u l=18.5u b=0
xr4 tap_hi tap_mid vss rppd w=1u l=18.5u b=0
xr5 tap_mid tap_lo vss rppd w=1u l=18.5u b=0
xr6 tap_lo n2 vss rppd w=1u l=18.5u b=0
xr7 n2 n1 vss rppd w=1u l=18.5u b=0
xr8 n1 vrefn vss rppd w=1u l=18.5u b=0

* TAP DECOUPLING
* 0.6 pF a tap holds the comparators' kickback under 1 mV
xc_hi tap_hi vss cap_cmim w=20u l=20u
xc_mid tap_mid vss cap_cmim w=20u l=20u
xc_lo tap_lo vss cap_cmim w=20u l=20u

* PIN DECOUPLING
* 2 pF on each reference pin takes the DAC and bottom-plate switching charge locally, so the pin's bond wire and
* source impedance see a filtered current.
xc_refp vrefp vss cap_cmim w=36.5u l=36.5u
xc_refn vrefn vss cap_cmim w=36.5u l=36.5u
xc_cm vcm vss cap_cmim w=36.5u l=36.5u
.ends ladder

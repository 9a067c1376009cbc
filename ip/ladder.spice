.subckt ladder vrefp vrefn tap_hi tap_mid tap_lo vss
* 8 x 5 kOhm, 25 uA from a 1 V reference
xr1 vrefp n7 vss rppd w=1u l=18.5u b=0
xr2 n7 n6 vss rppd w=1u l=18.5u b=0
xr3 n6 tap_hi vss rppd w=1u l=18.5u b=0
xr4 tap_hi tap_mid vss rppd w=1u l=18.5u b=0
xr5 tap_mid tap_lo vss rppd w=1u l=18.5u b=0
xr6 tap_lo n2 vss rppd w=1u l=18.5u b=0
xr7 n2 n1 vss rppd w=1u l=18.5u b=0
xr8 n1 vrefn vss rppd w=1u l=18.5u b=0
* tap decoupling against comparator kickback
xc_hi tap_hi vss cap_cmim w=20u l=20u
xc_mid tap_mid vss cap_cmim w=20u l=20u
xc_lo tap_lo vss cap_cmim w=20u l=20u
.ends ladder

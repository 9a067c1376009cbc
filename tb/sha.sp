sha: held value over the input range, with and without phic
.include ../ip/bias.spice
.include ../ip/ladder.spice
.include ../ip/level_up.spice
.include ../ip/level_down.spice
.include ../ip/clockgen.spice
.include ../ip/sha.spice
.include ../ip/mdac.spice
.include ../ip/comparator.spice
.include core.inc

* SEQUENCER LEVELS
* SAMPLE is held high, so the SHA takes the pins in every clock.
vsample sample_lv 0 {vddd}
vlast last_lv 0 0

* INPUT, ONE LEVEL A CLOCK AFTER 10 CLOCKS OF START-UP
* Eleven levels from -0.999 V to +0.999 V, the ends of the input range.
* Each level changes a quarter period after the clock rises, while the SHA holds.
vinp inp_source 0 pwl(
+ 0 0 1u 1.1505 3749.996n 1.1505 3750.996n 1.1700 4083.329n 1.1700 4084.329n 1.2900 4416.662n 1.2900
+ 4417.662n 1.4100 4749.995n 1.4100 4750.995n 1.5300 5083.328n 1.5300 5084.328n 1.6500 5416.661n 1.6500
+ 5417.661n 1.7700 5749.994n 1.7700 5750.994n 1.8900 6083.327n 1.8900 6084.327n 2.0100 6416.660n 2.0100
+ 6417.660n 2.1300 6749.993n 2.1300 6750.993n 2.1495)
vinn inn_source 0 pwl(
+ 0 0 1u 2.1495 3749.996n 2.1495 3750.996n 2.1300 4083.329n 2.1300 4084.329n 2.0100 4416.662n 2.0100
+ 4417.662n 1.8900 4749.995n 1.8900 4750.995n 1.7700 5083.328n 1.7700 5084.328n 1.6500 5416.661n 1.6500
+ 5417.661n 1.5300 5749.994n 1.5300 5750.994n 1.4100 6083.327n 1.4100 6084.327n 1.2900 6416.660n 1.2900
+ 6417.660n 1.1700 6749.993n 1.1700 6750.993n 1.1505)

* CONVENTIONAL SHA
* The same SHA with phic tied low, with its own bias and an MDAC as its load.
iibias_conventional 0 ibias_conventional pwl(0 0 1u 10u)
ribias_conventional ibias_conventional 0 10meg
xbias_conventional vdd 0 ibias_conventional iref_sha_conventional iref_mdac_conventional bias
xsha_conventional vdd 0 iref_sha_conventional inp inn res_p res_n conventional_p conventional_n vcm phi1 phi1_b
+ phi2 phi2_b phi2e phi2e_b 0 vdd park park_b phi2s phi2s_b phi2f phi2f_b sha
xmdac_conventional vdd 0 iref_mdac_conventional conventional_p conventional_n spare_p spare_n vcm vrefp vrefn
+ phi1 phi1_b phi1e phi1e_b phi2 phi2_b 0 vdd vdd 0 mdac

.control
save v(inp) v(inn) v(hold_p) v(hold_n) v(res_p) v(res_n) v(high) v(low) v(vrefp) v(vrefn) v(phic) v(conventional_p) v(conventional_n) v(phi1)
tran 1n 7.5u
wrdata sha.txt v(inp) v(inn) v(hold_p) v(hold_n) v(res_p) v(res_n) v(high) v(low) v(vrefp) v(vrefn) v(phic) v(conventional_p) v(conventional_n) v(phi1)
* CPU TIME
* ngspice puts its own process id for $$, so this prints its own accounting line, which make cost reads.
shell cat /proc/$$/stat
.endc
.end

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

* INPUT, ONE LEVEL A CLOCK AFTER 8 CLOCKS OF START-UP
* Each level changes a quarter period after the clock rises, while the SHA holds.
vinp inp_source 0 pwl(
+ 0 1.1700 3083.330n 1.1700 3084.330n 1.2900 3416.663n 1.2900 3417.663n 1.4100 3749.996n 1.4100
+ 3750.996n 1.5300 4083.329n 1.5300 4084.329n 1.6500 4416.662n 1.6500 4417.662n 1.7700 4749.995n 1.7700
+ 4750.995n 1.8900 5083.328n 1.8900 5084.328n 2.0100 5416.661n 2.0100 5417.661n 2.1300)
vinn inn_source 0 pwl(
+ 0 2.1300 3083.330n 2.1300 3084.330n 2.0100 3416.663n 2.0100 3417.663n 1.8900 3749.996n 1.8900
+ 3750.996n 1.7700 4083.329n 1.7700 4084.329n 1.6500 4416.662n 1.6500 4417.662n 1.5300 4749.995n 1.5300
+ 4750.995n 1.4100 5083.328n 1.4100 5084.328n 1.2900 5416.661n 1.2900 5417.661n 1.1700)

* CONVENTIONAL SHA
* The same SHA with phic tied low, with its own bias and an MDAC as its load.
iibias_conventional 0 ibias_conventional 10u
ribias_conventional ibias_conventional 0 10meg
xbias_conventional vdd 0 ibias_conventional iref_sha_conventional iref_mdac_conventional bias
xsha_conventional vdd 0 iref_sha_conventional inp inn res_p res_n conventional_p conventional_n vcm phi1 phi1_b
+ phi2 phi2_b phi2e phi2e_b 0 vdd park park_b phi2s phi2s_b phi2f phi2f_b sha
xmdac_conventional vdd 0 iref_mdac_conventional conventional_p conventional_n spare_p spare_n vcm vrefp vrefn
+ phi1 phi1_b phi1e phi1e_b phi2 phi2_b 0 vdd vdd 0 mdac

.control
save v(inp) v(inn) v(hold_p) v(hold_n) v(res_p) v(res_n) v(high) v(low) v(vrefp) v(vrefn) v(phic) v(conventional_p) v(conventional_n)
tran 1n 6.1u
wrdata sha.txt v(inp) v(inn) v(hold_p) v(hold_n) v(res_p) v(res_n) v(high) v(low) v(vrefp) v(vrefn) v(phic) v(conventional_p) v(conventional_n)
* CPU TIME
* ngspice puts its own process id for $$, so this prints its own accounting line, which make cost reads.
shell cat /proc/$$/stat
.endc
.end

mdac: residue at the end of phi2 for each digit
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
* SAMPLE is high in every other clock from clock 8 on, as the sequencer raises it in c0. In the clock after, the
* MDAC amplifies the held input while the SHA samples its residue, as in every cycle of a conversion.
vsample sample_source 0 pulse(0 {vddd} {8*period + 1n} 1n 1n {period - 1n} {2*period})
rsample sample_source sample_lv 1k
vlast last_lv 0 0

* INPUT, ONE LEVEL EVERY TWO CLOCKS AFTER 10 CLOCKS OF START-UP
* The levels give each digit three times or more, with held values out to -0.999 V and +0.999 V, the ends of the
* input range. Each changes a quarter period after the clock rises in the clock where the SHA holds the residue.
vinp inp_source 0 pwl(
+ 0 0 1u 1.1505 4083.329n 1.1505 4084.329n 1.2000 4749.995n 1.2000 4750.995n 1.3500 5416.661n 1.3500
+ 5417.661n 1.4750 6083.327n 1.4750 6084.327n 1.5750 6749.993n 1.5750 6750.993n 1.6600 7416.659n 1.6600
+ 7417.659n 1.7250 8083.325n 1.7250 8084.325n 1.8250 8749.991n 1.8250 8750.991n 1.9500 9416.657n 1.9500
+ 9417.657n 2.1000 10083.323n 2.1000 10084.323n 2.1495)
vinn inn_source 0 pwl(
+ 0 0 1u 2.1495 4083.329n 2.1495 4084.329n 2.1000 4749.995n 2.1000 4750.995n 1.9500 5416.661n 1.9500
+ 5417.661n 1.8250 6083.327n 1.8250 6084.327n 1.7250 6749.993n 1.7250 6750.993n 1.6400 7416.659n 1.6400
+ 7417.659n 1.5750 8083.325n 1.5750 8084.325n 1.4750 8749.991n 1.4750 8750.991n 1.3500 9416.657n 1.3500
+ 9417.657n 1.2000 10083.323n 1.2000 10084.323n 1.1505)

.control
save v(inp) v(inn) v(hold_p) v(hold_n) v(res_p) v(res_n) v(high) v(low) v(vrefp) v(vrefn) v(phic) v(phi2)
* The step is capped at 0.7 ns. Capped at the 1 ns print step, the run at ff_cold stopped at 9.17 us,
* 4 ns after the clock fell, and 0.7 ns ran through with every figure within 1 uV of a 0.5 ns run. A 5 ns cap
* moved the fitted SHA gain by 2e-4 at ss_hot.
tran 1n 10.8u 0 0.7n
wrdata mdac.txt v(inp) v(inn) v(hold_p) v(hold_n) v(res_p) v(res_n) v(high) v(low) v(vrefp) v(vrefn) v(phic) v(phi2)
* CPU TIME
* ngspice puts its own process id for $$, so this prints its own accounting line, which make cost reads.
shell cat /proc/$$/stat
.endc
.end

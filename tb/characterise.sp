characterise: a few held residues for the model's SHA gain, capacitor ratio and MDAC gain error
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
* Five of the mdac bench's eleven levels, in its order, two with a digit of -1 and three with +1, out to the ends
* of the input range. On that bench's traces at tt they give the capacitor ratio within 2.1e-5 and the gain error
* within 3.6e-5 of the fit to all eleven. Each changes a quarter period after the clock rises in the clock where
* the SHA holds the residue.
vinp inp_source 0 pwl(
+ 0 0 1u 1.1505 4083.329n 1.1505 4084.329n 1.3500 4749.995n 1.3500 4750.995n 1.8250 5416.661n 1.8250
+ 5417.661n 1.9500 6083.327n 1.9500 6084.327n 2.1495)
vinn inn_source 0 pwl(
+ 0 0 1u 2.1495 4083.329n 2.1495 4084.329n 1.9500 4749.995n 1.9500 4750.995n 1.4750 5416.661n 1.4750
+ 5417.661n 1.3500 6083.327n 1.3500 6084.327n 1.1505)

.control
save v(inp) v(inn) v(hold_p) v(hold_n) v(res_p) v(res_n) v(high) v(low) v(vrefp) v(vrefn) v(phic)
tran 1n 6.9u
wrdata characterise.txt v(inp) v(inn) v(hold_p) v(hold_n) v(res_p) v(res_n) v(high) v(low) v(vrefp) v(vrefn) v(phic)
* CPU TIME
* ngspice puts its own process id for $$, so this prints its own accounting line, which make cost reads.
shell cat /proc/$$/stat
.endc
.end

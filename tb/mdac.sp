mdac: residue at the end of phi2 for each digit
.include ../ip/bias.spice
.include ../ip/ladder.spice
.include ../ip/level_up.spice
.include ../ip/level_down.spice
.include ../ip/clockgen.spice
.include ../ip/sha.spice
.include ../ip/mdac.spice
.include ../ip/comparator.spice
.param sample_level={vddd} last_level=0
.include core.inc

* INPUT, ONE LEVEL A CLOCK AFTER 8 CLOCKS OF START-UP
* The levels give each digit three times, with residues across the range.
vinp inp_source 0 pwl(
+ 0 1.2000 3083.330n 1.2000 3084.330n 1.3500 3416.663n 1.3500 3417.663n 1.4750 3749.996n 1.4750
+ 3750.996n 1.5750 4083.329n 1.5750 4084.329n 1.6600 4416.662n 1.6600 4417.662n 1.7250 4749.995n 1.7250
+ 4750.995n 1.8250 5083.328n 1.8250 5084.328n 1.9500 5416.661n 1.9500 5417.661n 2.1000)
vinn inn_source 0 pwl(
+ 0 2.1000 3083.330n 2.1000 3084.330n 1.9500 3416.663n 1.9500 3417.663n 1.8250 3749.996n 1.8250
+ 3750.996n 1.7250 4083.329n 1.7250 4084.329n 1.6400 4416.662n 1.6400 4417.662n 1.5750 4749.995n 1.5750
+ 4750.995n 1.4750 5083.328n 1.4750 5084.328n 1.3500 5416.661n 1.3500 5417.661n 1.2000)

.control
save v(inp) v(inn) v(hold_p) v(hold_n) v(res_p) v(res_n) v(high) v(low) v(vrefp) v(vrefn) v(phic)
tran 1n 6.1u
wrdata mdac.txt v(inp) v(inn) v(hold_p) v(hold_n) v(res_p) v(res_n) v(high) v(low) v(vrefp) v(vrefn) v(phic)
.endc
.end

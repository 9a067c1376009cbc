offset: SHA and MDAC errors at zero input under mismatch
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

* ZERO INPUT
vinp inp_source 0 pwl(0 0 1u 1.65)
vinn inn_source 0 pwl(0 0 1u 1.65)

.control
save v(inp) v(inn) v(hold_p) v(hold_n) v(res_p) v(res_n) v(high) v(low) v(vrefp) v(vrefn) v(phic)
* ngspice would cap the step at the print step, so the conversion bench's 5 ns limit is given.
* The two levels are read in clocks 11 and 12, as in the other benches, since with the pins ramping with VDD the
* common modes settle 3.0 us after the ramp starts, and a read in clocks 7 and 8 gave -189 to +153 LSB at 3 sigma.
tran 1n 4.45u 0 5n
wrdata offset.txt v(inp) v(inn) v(hold_p) v(hold_n) v(res_p) v(res_n) v(high) v(low) v(vrefp) v(vrefn) v(phic)
* CPU TIME
* ngspice puts its own process id for $$, so this prints its own accounting line, which make cost reads.
shell cat /proc/$$/stat
.endc
.end

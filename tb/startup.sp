startup: supply ramp to settled bias and OTA output common modes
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
save v(iref_sha) v(iref_mdac) v(hold_p) v(hold_n) v(res_p) v(res_n) v(vcm) v(vdd)
* ngspice would cap the step at the print step, so the conversion bench's 5 ns limit is given.
* The slowest corner settles 2 us after the ramp, so 5 us leaves 2 us to show that each trace stays.
tran 0.5n 5u 0 5n
wrdata startup.txt v(iref_sha) v(iref_mdac) v(hold_p) v(hold_n) v(res_p) v(res_n) v(vcm) v(vdd)
* CPU TIME
* ngspice puts its own process id for $$, so this prints its own accounting line, which make cost reads.
shell cat /proc/$$/stat
.endc
.end

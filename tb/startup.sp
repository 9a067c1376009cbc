startup: supply ramp to settled bias and OTA output common modes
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

* ZERO INPUT
vinp inp_source 0 1.65
vinn inn_source 0 1.65

.control
save v(iref_sha) v(iref_mdac) v(hold_p) v(hold_n) v(res_p) v(res_n)
tran 0.5n 15u
wrdata startup.txt v(iref_sha) v(iref_mdac) v(hold_p) v(hold_n) v(res_p) v(res_n)
.endc
.end

offset: SHA and MDAC errors at zero input under mismatch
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
save v(inp) v(inn) v(hold_p) v(hold_n) v(res_p) v(res_n) v(high) v(low) v(vrefp) v(vrefn) v(phic)
tran 1n 3.8u
wrdata offset.txt v(inp) v(inn) v(hold_p) v(hold_n) v(res_p) v(res_n) v(high) v(low) v(vrefp) v(vrefn) v(phic)
.endc
.end

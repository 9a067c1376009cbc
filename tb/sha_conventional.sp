sha_conventional: SHA offset at zero input under mismatch, with phic tied low
.include ../ip/bias.spice
.include ../ip/ladder.spice
.include ../ip/level_up.spice
.include ../ip/clockgen.spice
.include ../ip/sha.spice
.include sha_modes.inc

* SHA
* The residue pins sit at vcm, since SAMPLE keeps their switches open.
* phic is tied low and phic_b high, which makes the conventional flip-around SHA.
xsha vdd 0 iref_sha inp inn vcm vcm hold_p hold_n vcm phi1 phi1_b phi2 phi2_b phi2e phi2e_b 0 vdd
+ park park_b phi2s phi2s_b phi2f phi2f_b sha

* WIRE LOADS
xcw_hold_p hold_p 0 cparasitic c=80f
xcw_hold_n hold_n 0 cparasitic c=80f
xcw_phi1 phi1 0 cparasitic c=60f
xcw_phi1_b phi1_b 0 cparasitic c=60f
xcw_phi2 phi2 0 cparasitic c=60f
xcw_phi2_b phi2_b 0 cparasitic c=60f

.control
save v(inp) v(inn) v(hold_p) v(hold_n)
tran 1n 4.6u 0 5n
wrdata sha_modes.txt v(inp) v(inn) v(hold_p) v(hold_n)
* CPU TIME
* ngspice puts its own process id for $$, so this prints its own accounting line, which make cost reads.
shell cat /proc/$$/stat
.endc
.end

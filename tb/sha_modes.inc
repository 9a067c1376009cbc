* ngspice draws mismatch device by device in netlist order. Both decks of the SHA's modes include this file and then
* place the SHA, so that under one seed the SHA draws the same in both. The blocks here come in the order of
* ip/core.spice, so the SHA also draws as in the offset bench of the whole core.
.param period=333.333n

vvdd vdd 0 pwl(0 0 1u {vdd})
.include supplies.inc

* ZERO INPUT THROUGH 1 kOhm
vinp inp_source 0 pwl(0 0 1u 1.65)
vinn inn_source 0 pwl(0 0 1u 1.65)
rinp inp_source inp 1k
rinn inn_source inn 1k

* CLOCK AND SEQUENCER LEVELS
* SAMPLE is held high, so the SHA takes the pins in every clock.
vclk clk_source 0 pulse(0 {vddd} 0 1n 1n {period/2 - 1n} {period})
rclk clk_source clk 50
vsample sample_lv 0 {vddd}
vlast last_lv 0 0

* CLOCK PATH
xup_clk vdd vddd 0 clk clk_hv clk_hv_b level_up
xup_sample vdd vddd 0 sample_lv sample_hv sample_hv_b level_up
xup_last vdd vddd 0 last_lv last_hv last_hv_b level_up
xclock vdd 0 clk_hv sample_hv last_hv phi1 phi1_b phi1e phi1e_b lat lat_b phi2 phi2_b phi2e phi2e_b phic phic_b
+ park park_b phi2s phi2s_b phi2f phi2f_b lastq lastq_b clockgen

* BIAS AND LADDER
* The MDAC's reference current goes to vdd in place of the MDAC's pmos diode.
xbias vdd 0 ibias iref_sha vdd bias
xladder vrefp vrefn vcm tap_hi tap_mid tap_lo 0 ladder

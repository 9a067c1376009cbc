* The deck that includes this file gives the input sources inp_source and inn_source, and the sequencer's
* outputs sample_lv and last_lv.
.param period=333.333n

vvdd vdd 0 pwl(0 0 1u {vdd})
.include supplies.inc

* INPUT THROUGH 1 kOhm
rinp inp_source inp 1k
rinn inn_source inn 1k

* CLOCK
vclk clk_source 0 pulse(0 {vddd} 0 1n 1n {period/2 - 1n} {period})
rclk clk_source clk 50

* ANALOG CORE
.include ../ip/core.spice
xcore vdd 0 vddd inp inn vrefp vrefn vcm ibias clk sample_lv last_lv high_lv low_lv
+ hold_p hold_n res_p res_n high low iref_sha iref_mdac
+ phi1 phi1_b phi1e phi1e_b lat phi2 phi2_b phi2e phi2e_b phic phic_b park park_b phi2s phi2s_b phi2f phi2f_b core

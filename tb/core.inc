* The deck that includes this file gives the input sources inp_source and inn_source, and the sequencer's
* outputs sample_lv and last_lv.
.param period=333.333n

* SUPPLIES AND REFERENCES
* Both supplies ramp up from 0 V over the first microsecond, since an operating point with every switched
* capacitor plate floating does not converge at every corner. The references, the bias current and the inputs
* ramp with VDD, since a pin held above an unpowered VDD forward-biases the switches' well junctions.
vvdd vdd 0 pwl(0 0 1u {vdd})
vvddd vddd 0 pwl(0 0 1u {vddd})
vvrefp vrefp_source 0 pwl(0 0 1u 2.15)
rrefp vrefp_source vrefp 10
vvrefn vrefn_source 0 pwl(0 0 1u 1.15)
rrefn vrefn_source vrefn 10
vvcm vcm_source 0 pwl(0 0 1u 1.65)
rcm vcm_source vcm 10
iibias 0 ibias pwl(0 0 1u 10u)
ribias ibias 0 10meg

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

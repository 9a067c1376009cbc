power_down: current into every pin with VDD and VDDD at 0 V and the other pins at full value
.include ../ip/bias.spice
.include ../ip/ladder.spice
.include ../ip/level_up.spice
.include ../ip/level_down.spice
.include ../ip/clockgen.spice
.include ../ip/sha.spice
.include ../ip/mdac.spice
.include ../ip/comparator.spice
.include ../ip/core.spice

* UNPOWERED SUPPLIES
vvdd vdd 0 0
vvddd vddd 0 0

* PINS AT FULL VALUE
* The references and VCM come from 10 Ohm as in every bench, the inputs at +0.999 V through 1 kOhm, CLK high.
vvrefp vrefp_source 0 2.15
rrefp vrefp_source vrefp 10
vvrefn vrefn_source 0 1.15
rrefn vrefn_source vrefn 10
vvcm vcm_source 0 1.65
rcm vcm_source vcm 10
iibias 0 ibias 10u
vinp inp_source 0 2.1495
rinp inp_source inp 1k
vinn inn_source 0 1.1505
rinn inn_source inn 1k
vclk clk 0 1.2
* The sequencer's buffers sit on VDDD, so their outputs rest at 0 V.
vsample sample_lv 0 0
vlast last_lv 0 0

xcore vdd 0 vddd inp inn vrefp vrefn vcm ibias clk sample_lv last_lv high_lv low_lv
+ hold_p hold_n res_p res_n high low iref_sha iref_mdac
+ phi1 phi1_b phi1e phi1e_b lat phi2 phi2_b phi2e phi2e_b phic phic_b park park_b phi2s phi2s_b phi2f phi2f_b core

.option rshunt=1e12
.control
op
* CURRENT INTO EACH PIN
let into_vdd_ma = -i(vvdd)*1e3
let into_vddd_ma = -i(vvddd)*1e3
let into_vrefp_ma = -i(vvrefp)*1e3
let into_vrefn_ma = -i(vvrefn)*1e3
let into_vcm_ma = -i(vvcm)*1e3
let into_inp_ma = -i(vinp)*1e3
let into_inn_ma = -i(vinn)*1e3
let into_clk_ma = -i(vclk)*1e3
let ibias_v = v(ibias)
echo "into_vdd_ma = $&into_vdd_ma"
echo "into_vddd_ma = $&into_vddd_ma"
echo "into_vrefp_ma = $&into_vrefp_ma"
echo "into_vrefn_ma = $&into_vrefn_ma"
echo "into_vcm_ma = $&into_vcm_ma"
echo "into_inp_ma = $&into_inp_ma"
echo "into_inn_ma = $&into_inn_ma"
echo "into_clk_ma = $&into_clk_ma"
echo "ibias_v = $&ibias_v"
quit
.endc
.end

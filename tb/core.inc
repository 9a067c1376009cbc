* The analog core as the converter joins it, for block benches. The deck that includes this file gives the input
* sources inp_source and inn_source, and the DC levels sample_level and last_level of the sequencer's outputs.
.param period=333.333n supply_ramp=1

* SUPPLIES AND REFERENCES
* Both supplies ramp up from 0 V over the first microsecond, since an operating point with every switched
* capacitor plate floating does not converge at every corner. supply_ramp = 0 starts at full supply.
vvdd vdd 0 pwl(0 {vdd*(1-supply_ramp)} 1u {vdd})
vvddd vddd 0 pwl(0 {vddd*(1-supply_ramp)} 1u {vddd})
vvrefp vrefp_source 0 2.15
rrefp vrefp_source vrefp 10
vvrefn vrefn_source 0 1.15
rrefn vrefn_source vrefn 10
vvcm vcm_source 0 1.65
rcm vcm_source vcm 10
iibias 0 ibias 10u
ribias ibias 0 10meg

* INPUT THROUGH 1 kOhm
rinp inp_source inp 1k
rinn inn_source inn 1k

* CLOCK AND SEQUENCER LEVELS
vclk clk_source 0 pulse(0 {vddd} 0 1n 1n {period/2 - 1n} {period})
rclk clk_source clk 50
vsample sample_lv 0 {sample_level}
vlast last_lv 0 {last_level}
xup_clk vdd vddd 0 clk clk_hv clk_hv_b level_up
xup_sample vdd vddd 0 sample_lv sample_hv sample_hv_b level_up
xup_last vdd vddd 0 last_lv last_hv last_hv_b level_up
xclock vdd 0 clk_hv sample_hv last_hv phi1 phi1_b phi1e phi1e_b lat lat_b phi2 phi2_b phi2e phi2e_b phic phic_b
+ park park_b phi2s phi2s_b phi2f phi2f_b lastq lastq_b clockgen

* CORE
xbias vdd 0 ibias iref_sha iref_mdac bias
xladder vrefp vrefn vcm tap_hi tap_mid tap_lo 0 ladder
xsha vdd 0 iref_sha inp inn res_p res_n hold_p hold_n vcm phi1 phi1_b phi2 phi2_b phi2e phi2e_b phic phic_b
+ park park_b phi2s phi2s_b phi2f phi2f_b sha
xmdac vdd 0 iref_mdac hold_p hold_n res_p res_n vcm vrefp vrefn phi1 phi1_b phi1e phi1e_b phi2 phi2_b
+ high high_b low low_b mdac
xcmp_hi vdd 0 hold_p hold_n tap_hi tap_lo tap_mid lastq lastq_b lat high high_b comparator
xcmp_lo vdd 0 hold_p hold_n tap_lo tap_hi tap_mid 0 vdd lat low low_b comparator
xdown_high vdd vddd 0 high high_lv level_down
xdown_low vdd vddd 0 low low_lv level_down

* WIRE LOADS AS IN THE CONVERTER
xcw_hold_p hold_p 0 cparasitic c=80f
xcw_hold_n hold_n 0 cparasitic c=80f
xcw_res_p res_p 0 cparasitic c=80f
xcw_res_n res_n 0 cparasitic c=80f
xcw_phi1 phi1 0 cparasitic c=60f
xcw_phi1_b phi1_b 0 cparasitic c=60f
xcw_phi2 phi2 0 cparasitic c=60f
xcw_phi2_b phi2_b 0 cparasitic c=60f
xcw_high high 0 cparasitic c=30f
xcw_low low 0 cparasitic c=30f

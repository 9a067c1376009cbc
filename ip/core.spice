.subckt core vdd vss vddd inp inn vrefp vrefn vcm ibias clk sample_lv last_lv high_lv low_lv
+ hold_p hold_n res_p res_n high low iref_sha iref_mdac
+ phi1 phi1_b phi1e phi1e_b lat phi2 phi2_b phi2e phi2e_b phic phic_b park park_b phi2s phi2s_b phi2f phi2f_b

* CLOCK PATH
xup_clk vdd vddd vss clk clk_hv clk_hv_b level_up
xup_sample vdd vddd vss sample_lv sample_hv sample_hv_b level_up
xup_last vdd vddd vss last_lv last_hv last_hv_b level_up
xclock vdd vss clk_hv sample_hv last_hv phi1 phi1_b phi1e phi1e_b lat lat_b phi2 phi2_b phi2e phi2e_b phic phic_b
+ park park_b phi2s phi2s_b phi2f phi2f_b lastq lastq_b clockgen

* BIAS AND REFERENCE TAPS
xbias vdd vss ibias iref_sha iref_mdac bias
xladder vrefp vrefn vcm tap_hi tap_mid tap_lo vss ladder

* SIGNAL PATH
xsha vdd vss iref_sha inp inn res_p res_n hold_p hold_n vcm phi1 phi1_b phi2 phi2_b phi2e phi2e_b phic phic_b
+ park park_b phi2s phi2s_b phi2f phi2f_b sha
xmdac vdd vss iref_mdac hold_p hold_n res_p res_n vcm vrefp vrefn phi1 phi1_b phi1e phi1e_b phi2 phi2_b
+ high high_b low low_b mdac

* COMPARATORS
* cmp_lo keeps its +-Vref/4 threshold in the last cycle, where only cmp_hi is read.
xcmp_hi vdd vss hold_p hold_n tap_hi tap_lo tap_mid lastq lastq_b lat high high_b comparator
xcmp_lo vdd vss hold_p hold_n tap_lo tap_hi tap_mid vss vdd lat low low_b comparator

* LEVEL SHIFTERS TO THE SEQUENCER
xdown_high vdd vddd vss high high_lv level_down
xdown_low vdd vddd vss low low_lv level_down

* WIRE LOADS
xcw_hold_p hold_p vss cparasitic c=80f
xcw_hold_n hold_n vss cparasitic c=80f
xcw_res_p res_p vss cparasitic c=80f
xcw_res_n res_n vss cparasitic c=80f
xcw_phi1 phi1 vss cparasitic c=60f
xcw_phi1_b phi1_b vss cparasitic c=60f
xcw_phi2 phi2 vss cparasitic c=60f
xcw_phi2_b phi2_b vss cparasitic c=60f
xcw_high high vss cparasitic c=30f
xcw_low low vss cparasitic c=30f
.ends core

.subckt adc vdd vss vddd inp inn vrefp vrefn vcm ibias clk rst_n start code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done

* ANALOG CORE
xcore vdd vss vddd inp inn vrefp vrefn vcm ibias clk sample_lv last_lv high_lv low_lv
+ hold_p hold_n res_p res_n high low iref_sha iref_mdac
+ phi1 phi1_b phi1e phi1e_b lat phi2 phi2_b phi2e phi2e_b phic phic_b park park_b phi2s phi2s_b phi2f phi2f_b core

* SEQUENCER
* The sequencer runs in Icarus through d_cosim, with one input and one output vector. The deck defines the model
* sequencer_cosim, which names the compiled RTL. Its outputs drive the kit's buffers at VDDD, so every analog
* input is driven by transistors.
abridge_in [clk rst_n start high_lv low_lv] [clk_d rst_n_d start_d high_d low_d] logic_in
aseq [clk_d rst_n_d start_d high_d low_d] [sample_d last_d done_d code9_d code8_d code7_d code6_d code5_d code4_d
+ code3_d code2_d code1_d code0_d] sequencer_cosim
abridge_out [sample_d last_d done_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d]
+ [sample_a last_a done_a code9_a code8_a code7_a code6_a code5_a code4_a code3_a code2_a code1_a code0_a] logic_out
.model logic_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p
.model logic_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=0.2n t_fall=0.2n

xbuf_sample sample_lv sample_a vddd vss sg13g2_buf_2
xbuf_last last_lv last_a vddd vss sg13g2_buf_2

* OUTPUT BUFFERS
xbuf_done done done_a vddd vss sg13g2_buf_2
xbuf_code9 code9 code9_a vddd vss sg13g2_buf_2
xbuf_code8 code8 code8_a vddd vss sg13g2_buf_2
xbuf_code7 code7 code7_a vddd vss sg13g2_buf_2
xbuf_code6 code6 code6_a vddd vss sg13g2_buf_2
xbuf_code5 code5 code5_a vddd vss sg13g2_buf_2
xbuf_code4 code4 code4_a vddd vss sg13g2_buf_2
xbuf_code3 code3 code3_a vddd vss sg13g2_buf_2
xbuf_code2 code2 code2_a vddd vss sg13g2_buf_2
xbuf_code1 code1 code1_a vddd vss sg13g2_buf_2
xbuf_code0 code0 code0_a vddd vss sg13g2_buf_2

.ends adc

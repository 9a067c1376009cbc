level shifters at the supply crossings
.include ../ip/level_up.spice
.include ../ip/level_down.spice

* SUPPLIES
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* 1.2 V SIDE DRIVES LEVEL_UP THROUGH A KIT BUFFER
vsrc src 0 pulse(0 {vddd} 20n 1n 1n 165n 333.33n)
xdrive up_in src vddd 0 sg13g2_buf_2
xup vdd vddd 0 up_in up_out up_out_b level_up
xcl_up up_out 0 cparasitic c=60f
xcl_up_b up_out_b 0 cparasitic c=20f

* 3.3 V SIDE DRIVES LEVEL_DOWN THROUGH 1 kOhm
rsrc hv_src down_in 1k
vhv hv_src 0 pulse(0 {vdd} 20n 1n 1n 165n 333.33n)
xdown vdd vddd 0 down_in down_out level_down
xcl_down down_out 0 cparasitic c=20f

.tran 0.05n 700n
.meas tran up_rise trig v(src) val={vddd/2} rise=2 targ v(up_out) val={vdd/2} rise=2
.meas tran up_fall trig v(src) val={vddd/2} fall=2 targ v(up_out) val={vdd/2} fall=2
.meas tran down_rise trig v(down_in) val={vdd/2} rise=2 targ v(down_out) val={vddd/2} rise=2
.meas tran down_fall trig v(down_in) val={vdd/2} fall=2 targ v(down_out) val={vddd/2} fall=2
.meas tran up_high_v find v(up_out) at=180n
.meas tran up_low_v find v(up_out) at=300n
.meas tran down_high_v find v(down_out) at=180n
.meas tran down_low_v find v(down_out) at=300n
.meas tran up_delay_ns param='max(up_rise, up_fall)*1e9'
.meas tran down_delay_ns param='max(down_rise, down_fall)*1e9'
.meas tran up_swing_v param='up_high_v - up_low_v'
.meas tran down_swing_v param='down_high_v - down_low_v'
.end

noise: OTA output noise in hold and in amplify, for the input-referred estimate
.include ../ip/bias.spice
.include ../ip/sha.spice
.include ../ip/mdac.spice

* SUPPLIES, BIAS AND HELD CLOCKS
vvdd vdd 0 {vdd}
vvcm vcm 0 1.65
iibias 0 ibias 10u
ribias ibias 0 10meg
xbias vdd 0 ibias iref_sha iref_mdac bias
vphi1 phi1 0 {vdd}
vphi1_b phi1_b 0 0
vphi2 phi2 0 0
vphi2_b phi2_b 0 {vdd}

* SHA OTA IN HOLD
* Ch = 1 pF from each output back to the opposite input, 0.25 pF at each input, the MDAC's 1 pF as load. Noiseless
* resistors in the ratio of the capacitors set the DC level, which the switches set in the converter, and keep the
* noise gain flat down to DC. Without them the loop opens below 100 Hz and its open-loop noise swamps the estimate.
* Noiseless resistors from the outputs also give each OTA's switched-capacitor sense node its DC level.
xsha_ota vdd 0 iref_sha sha_in_p sha_in_n sha_out_p sha_out_n vcm phi1 phi1_b phi2 phi2_b ota_sha
vsha_drive sha_out_p sha_top_p dc 0 ac 1
xsha_ch_p sha_in_n sha_top_p cap_cmim w=25.8u l=25.8u
xsha_ch_n sha_in_p sha_out_n cap_cmim w=25.8u l=25.8u
xsha_cp_p sha_in_p 0 cparasitic c=250f
xsha_cp_n sha_in_n 0 cparasitic c=250f
xsha_load_p sha_out_p vcm cap_cmim w=25.8u l=25.8u
xsha_load_n sha_out_n vcm cap_cmim w=25.8u l=25.8u
rsha_fb_p sha_in_n sha_out_p 10meg noisy=0
rsha_fb_n sha_in_p sha_out_n 10meg noisy=0
rsha_dc_p sha_in_p vcm 40meg noisy=0
rsha_dc_n sha_in_n vcm 40meg noisy=0
rsha_sense_p sha_out_p xsha_ota.cmsense 1meg noisy=0
rsha_sense_n sha_out_n xsha_ota.cmsense 1meg noisy=0

* MDAC OTA IN AMPLIFY
* Cf = Cs = 0.5 pF a side, Cs to vcm, 0.25 pF at each input, the SHA's 1 pF as load, and noiseless resistors in
* the ratio of the capacitors.
xmdac_ota vdd 0 iref_mdac mdac_in_p mdac_in_n mdac_out_p mdac_out_n vcm phi1 phi1_b phi2 phi2_b ota_mdac
vmdac_drive mdac_cs_p vcm dc 0 ac 1
xmdac_cf_p mdac_in_n mdac_out_p cap_cmim w=18.2u l=18.2u
xmdac_cf_n mdac_in_p mdac_out_n cap_cmim w=18.2u l=18.2u
xmdac_cs_p mdac_in_n mdac_cs_p cap_cmim w=18.2u l=18.2u
xmdac_cs_n mdac_in_p vcm cap_cmim w=18.2u l=18.2u
xmdac_cp_p mdac_in_p 0 cparasitic c=250f
xmdac_cp_n mdac_in_n 0 cparasitic c=250f
xmdac_load_p mdac_out_p vcm cap_cmim w=25.8u l=25.8u
xmdac_load_n mdac_out_n vcm cap_cmim w=25.8u l=25.8u
rmdac_fb_p mdac_in_n mdac_out_p 10meg noisy=0
rmdac_fb_n mdac_in_p mdac_out_n 10meg noisy=0
rmdac_dc_p mdac_in_p vcm 6.67meg noisy=0
rmdac_dc_n mdac_in_n vcm 6.67meg noisy=0
rmdac_sense_p mdac_out_p xmdac_ota.cmsense 1meg noisy=0
rmdac_sense_n mdac_out_n xmdac_ota.cmsense 1meg noisy=0

* ngspice's own onoise_total disagrees with its spectrum by three decades here, so the spectra are written out
* and integrated by the post script.
.control
noise v(sha_out_p, sha_out_n) vsha_drive dec 20 1 10g
setplot noise1
wrdata sha_noise.txt onoise_spectrum
noise v(mdac_out_p, mdac_out_n) vmdac_drive dec 20 1 10g
setplot noise3
wrdata mdac_noise.txt onoise_spectrum
* CPU TIME
* ngspice puts its own process id for $$, so this prints its own accounting line, which make cost reads.
shell cat /proc/$$/stat
.endc
.end

OTA loop gains, SHA in hold and MDAC in amplify
.include ../ip/sha.spice
.include ../ip/mdac.spice

* SUPPLIES, REFERENCE AND BIAS
vdd vdd 0 {vdd}
vcm vcm_source 0 1.65
rvcm vcm_source vcm 10
isha iref_sha 0 10u
imdac iref_mdac 0 10u

* SHA OTA IN HOLD (phi1 high)
xsha vdd 0 iref_sha sha_inp sha_inn sha_outp sha_outn vcm vdd 0 0 vdd ota_sha
* differential probe: series source and shunt current at each output
vsha_p sha_outp sha_op dc 0 ac 0
vsha_n sha_outn sha_on dc 0 ac 0 180
isha_p 0 sha_outp dc 0 ac 0
isha_n 0 sha_outn dc 0 ac 0 180
* common-mode probe across the OTA's loop-break resistor
vsha_cm xsha.cmsense xsha.cmgate dc 0 ac 0
isha_cm 0 xsha.cmsense dc 0 ac 0
* hold capacitors from each output to the opposite input through a TG
xsha_fpn sha_op vdd sha_fp 0 sg13_hv_nmos w=5u l=0.45u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xsha_fpp sha_op 0 sha_fp vdd sg13_hv_pmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xsha_fnn sha_on vdd sha_fn 0 sg13_hv_nmos w=5u l=0.45u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xsha_fnp sha_on 0 sha_fn vdd sg13_hv_pmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xsha_chp sha_fp sha_inn cap_cmim w=25.82u l=25.82u
xsha_chn sha_fn sha_inp cap_cmim w=25.82u l=25.82u
xsha_cpp sha_inp 0 cap_cmim w=12.91u l=12.91u
xsha_cpn sha_inn 0 cap_cmim w=12.91u l=12.91u
* MDAC sampling capacitors through a TG, and wire
xsha_lpn sha_op vdd sha_lp 0 sg13_hv_nmos w=5u l=0.45u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xsha_lpp sha_op 0 sha_lp vdd sg13_hv_pmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xsha_lnn sha_on vdd sha_ln 0 sg13_hv_nmos w=5u l=0.45u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xsha_lnp sha_on 0 sha_ln vdd sg13_hv_pmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xsha_clp sha_lp vcm cap_cmim w=25.82u l=25.82u
xsha_cln sha_ln vcm cap_cmim w=25.82u l=25.82u
xsha_cwp sha_op 0 cparasitic c=50f
xsha_cwn sha_on 0 cparasitic c=50f
* 10 MOhm gives the inputs their DC level and closes the loop only below 15 kHz; 1 TOhm loses to rshunt.
rsha_dc_p sha_op sha_inn 10meg
rsha_dc_n sha_on sha_inp 10meg

* MDAC OTA IN AMPLIFY (phi2 high)
xmdac vdd 0 iref_mdac mdac_inp mdac_inn mdac_outp mdac_outn vcm 0 vdd vdd 0 ota_mdac
vmdac_p mdac_outp mdac_op dc 0 ac 0
vmdac_n mdac_outn mdac_on dc 0 ac 0 180
imdac_p 0 mdac_outp dc 0 ac 0
imdac_n 0 mdac_outn dc 0 ac 0 180
vmdac_cm xmdac.cmsense xmdac.cmgate dc 0 ac 0
imdac_cm 0 xmdac.cmsense dc 0 ac 0
* Cf from each output to the opposite input through a TG
xmdac_fpn mdac_op vdd mdac_fp 0 sg13_hv_nmos w=5u l=0.45u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmdac_fpp mdac_op 0 mdac_fp vdd sg13_hv_pmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmdac_fnn mdac_on vdd mdac_fn 0 sg13_hv_nmos w=5u l=0.45u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmdac_fnp mdac_on 0 mdac_fn vdd sg13_hv_pmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmdac_cfp mdac_fp mdac_inn cap_cmim w=18.26u l=18.26u
xmdac_cfn mdac_fn mdac_inp cap_cmim w=18.26u l=18.26u
* Cs from each input to the reference through a TG
xmdac_spn mdac_sp vdd vcm 0 sg13_hv_nmos w=5u l=0.45u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmdac_spp mdac_sp 0 vcm vdd sg13_hv_pmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmdac_snn mdac_sn vdd vcm 0 sg13_hv_nmos w=5u l=0.45u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmdac_snp mdac_sn 0 vcm vdd sg13_hv_pmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmdac_csp mdac_inp mdac_sp cap_cmim w=18.26u l=18.26u
xmdac_csn mdac_inn mdac_sn cap_cmim w=18.26u l=18.26u
xmdac_cpp mdac_inp 0 cap_cmim w=12.91u l=12.91u
xmdac_cpn mdac_inn 0 cap_cmim w=12.91u l=12.91u
* SHA hold capacitors through a TG, and wire
xmdac_lpn mdac_op vdd mdac_lp 0 sg13_hv_nmos w=5u l=0.45u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmdac_lpp mdac_op 0 mdac_lp vdd sg13_hv_pmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmdac_lnn mdac_on vdd mdac_ln 0 sg13_hv_nmos w=5u l=0.45u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmdac_lnp mdac_on 0 mdac_ln vdd sg13_hv_pmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmdac_clp mdac_lp vcm cap_cmim w=25.82u l=25.82u
xmdac_cln mdac_ln vcm cap_cmim w=25.82u l=25.82u
xmdac_cwp mdac_op 0 cparasitic c=50f
xmdac_cwn mdac_on 0 cparasitic c=50f
rmdac_dc_p mdac_op mdac_inn 10meg
rmdac_dc_n mdac_on mdac_inp 10meg

* REPLICAS OF THE LOOP-BREAK RESISTORS
* Each common-mode probe sits in parallel with the OTA's resistor, so that resistor's current is added back
* from a copy held at the same DC level (set after the operating point) with 1 V AC across it.
xbreak_sha break_sha_a break_sha_b 0 rppd w=0.5u l=1u b=0
vbreak_sha_a break_sha_a 0 dc 1.65 ac 1
vbreak_sha_b break_sha_b 0 dc 1.65
xbreak_mdac break_mdac_a break_mdac_b 0 rppd w=0.5u l=1u b=0
vbreak_mdac_a break_mdac_a 0 dc 1.65 ac 1
vbreak_mdac_b break_mdac_b 0 dc 1.65

.control
save sha_outp sha_outn mdac_outp mdac_outn xsha.cmsense xmdac.cmsense
+ vsha_p#branch vsha_n#branch vmdac_p#branch vmdac_n#branch vsha_cm#branch vmdac_cm#branch
+ vbreak_sha_b#branch vbreak_mdac_b#branch
op
let level_sha = v(xsha.cmsense)
let level_mdac = v(xmdac.cmsense)
alter vbreak_sha_a dc = $&level_sha
alter vbreak_sha_b dc = $&level_sha
alter vbreak_mdac_a dc = $&level_mdac
alter vbreak_mdac_b dc = $&level_mdac
* voltage injection
alter vsha_p acmag=1
alter vsha_n acmag=1
alter vsha_cm acmag=1
alter vmdac_p acmag=1
alter vmdac_n acmag=1
alter vmdac_cm acmag=1
ac dec 20 1m 10g
* current injection
alter vsha_p acmag=0
alter vsha_n acmag=0
alter vsha_cm acmag=0
alter vmdac_p acmag=0
alter vmdac_n acmag=0
alter vmdac_cm acmag=0
alter isha_p acmag=1
alter isha_n acmag=1
alter isha_cm acmag=1
alter imdac_p acmag=1
alter imdac_n acmag=1
alter imdac_cm acmag=1
ac dec 20 1m 10g
* LOOP GAINS BY TIAN'S METHOD
let v1 = (ac1.sha_outp - ac1.sha_outn) / 2
let i1 = (ac1.vsha_p#branch - ac1.vsha_n#branch) / 2
let v2 = (sha_outp - sha_outn) / 2
let i2 = (vsha_p#branch - vsha_n#branch) / 2
let t_sha = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
let v1 = ac1.xsha.cmsense
let i1 = ac1.vsha_cm#branch + ac1.vbreak_sha_b#branch
let v2 = xsha.cmsense
let i2 = vsha_cm#branch
let t_sha_cm = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
let v1 = (ac1.mdac_outp - ac1.mdac_outn) / 2
let i1 = (ac1.vmdac_p#branch - ac1.vmdac_n#branch) / 2
let v2 = (mdac_outp - mdac_outn) / 2
let i2 = (vmdac_p#branch - vmdac_n#branch) / 2
let t_mdac = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
let v1 = ac1.xmdac.cmsense
let i1 = ac1.vmdac_cm#branch + ac1.vbreak_mdac_b#branch
let v2 = xmdac.cmsense
let i2 = vmdac_cm#branch
let t_mdac_cm = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
let db_sha = db(t_sha)
let db_sha_cm = db(t_sha_cm)
let db_mdac = db(t_mdac)
let db_mdac_cm = db(t_mdac_cm)
let ph_sha = 180 + cph(t_sha) * 180 / pi
let ph_sha_cm = 180 + cph(t_sha_cm) * 180 / pi
let ph_mdac = 180 + cph(t_mdac) * 180 / pi
let ph_mdac_cm = 180 + cph(t_mdac_cm) * 180 / pi
* MARGINS AT THE FIRST UNITY CROSSING
meas ac sha_ugf when db_sha=0 fall=1
meas ac sha_pm find ph_sha when db_sha=0 fall=1
meas ac sha_cm_pm find ph_sha_cm when db_sha_cm=0 fall=1
meas ac mdac_ugf when db_mdac=0 fall=1
meas ac mdac_pm find ph_mdac when db_mdac=0 fall=1
meas ac mdac_cm_pm find ph_mdac_cm when db_mdac_cm=0 fall=1
let sha_pm_deg = sha_pm
let sha_cm_pm_deg = sha_cm_pm
let mdac_pm_deg = mdac_pm
let mdac_cm_pm_deg = mdac_cm_pm
let sha_gain_db = db_sha[0]
let mdac_gain_db = db_mdac[0]
let sha_ugf_mhz = sha_ugf / 1e6
let mdac_ugf_mhz = mdac_ugf / 1e6
wrdata loop_gains.txt db_sha ph_sha db_sha_cm ph_sha_cm db_mdac ph_mdac db_mdac_cm ph_mdac_cm
print sha_pm_deg sha_cm_pm_deg mdac_pm_deg mdac_cm_pm_deg
print sha_gain_db mdac_gain_db sha_ugf_mhz mdac_ugf_mhz
.endc
.end

OTA loop gains, SHA in hold and in unity gain, MDAC in amplify
.include ../ip/sha.spice
.include ../ip/mdac.spice

* SUPPLIES, REFERENCE AND BIAS
vdd vdd 0 {vdd}
vcm vcm_source 0 1.65
rvcm vcm_source vcm 10
isha iref_sha 0 10u
imdac iref_mdac 0 10u

* The switched-capacitor sense node has no DC path in an AC analysis. 1 MOhm from each output stands in for the
* refresh capacitors, which act as 1.1 MOhm at 3 MHz.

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
rsha_sense_p sha_outp xsha.cmsense 1meg
rsha_sense_n sha_outn xsha.cmsense 1meg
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
* Each output of the drawn SHA carries about 185 fF of extracted wiring to ground.
xsha_cwp sha_op 0 cparasitic c=185f
xsha_cwn sha_on 0 cparasitic c=185f
* 10 MOhm gives the inputs their DC level and closes the loop only below 15 kHz; 1 TOhm loses to rshunt.
rsha_dc_p sha_op sha_inn 10meg
rsha_dc_n sha_on sha_inp 10meg

* SHA OTA IN UNITY GAIN (phi2 high)
* The phi2e switches tie each output to the opposite input. Ch runs from that input to its top plate, which
* the input switch holds at the pin behind 1 kOhm.
xunity vdd 0 iref_unity unity_inp unity_inn unity_outp unity_outn vcm 0 vdd vdd 0 ota_sha
iunity iref_unity 0 10u
vunity_p unity_outp unity_op dc 0 ac 0
vunity_n unity_outn unity_on dc 0 ac 0 180
iunity_p 0 unity_outp dc 0 ac 0
iunity_n 0 unity_outn dc 0 ac 0 180
vunity_cm xunity.cmsense xunity.cmgate dc 0 ac 0
iunity_cm 0 xunity.cmsense dc 0 ac 0
runity_sense_p unity_outp xunity.cmsense 1meg
runity_sense_n unity_outn xunity.cmsense 1meg
* phi2e switches
xunity_fpn unity_op vdd unity_inn 0 sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xunity_fpp unity_op 0 unity_inn vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xunity_fnn unity_on vdd unity_inp 0 sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xunity_fnp unity_on 0 unity_inp vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* Ch, input switches and the 1 kOhm source
xunity_chp unity_inn unity_topp cap_cmim w=25.82u l=25.82u
xunity_chn unity_inp unity_topn cap_cmim w=25.82u l=25.82u
xunity_spn unity_topp vdd unity_pinp 0 sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xunity_spp unity_topp 0 unity_pinp vdd sg13_hv_pmos w=16u l=0.45u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xunity_snn unity_topn vdd unity_pinn 0 sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xunity_snp unity_topn 0 unity_pinn vdd sg13_hv_pmos w=16u l=0.45u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
runity_pinp unity_pinp vcm_source 1k
runity_pinn unity_pinn vcm_source 1k
* wire of the SHA, and the comparator inputs and off switches on its outputs
xunity_ctp unity_topp 0 cparasitic c=40f
xunity_ctn unity_topn 0 cparasitic c=40f
xunity_cbp unity_inn 0 cparasitic c=20f
xunity_cbn unity_inp 0 cparasitic c=20f
xunity_cwp unity_op 0 cparasitic c=235f ; 185 fF of extracted wiring and 50 fF of comparator inputs and off switches
xunity_cwn unity_on 0 cparasitic c=235f

* MDAC OTA IN AMPLIFY (phi2 high)
xmdac vdd 0 iref_mdac mdac_inp mdac_inn mdac_outp mdac_outn vcm 0 vdd vdd 0 ota_mdac
vmdac_p mdac_outp mdac_op dc 0 ac 0
vmdac_n mdac_outn mdac_on dc 0 ac 0 180
imdac_p 0 mdac_outp dc 0 ac 0
imdac_n 0 mdac_outn dc 0 ac 0 180
vmdac_cm xmdac.cmsense xmdac.cmgate dc 0 ac 0
imdac_cm 0 xmdac.cmsense dc 0 ac 0
rmdac_sense_p mdac_outp xmdac.cmsense 1meg
rmdac_sense_n mdac_outn xmdac.cmsense 1meg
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
xbreak_unity break_unity_a break_unity_b 0 rppd w=0.5u l=1u b=0
vbreak_unity_a break_unity_a 0 dc 1.65 ac 1
vbreak_unity_b break_unity_b 0 dc 1.65
xbreak_mdac break_mdac_a break_mdac_b 0 rppd w=0.5u l=1u b=0
vbreak_mdac_a break_mdac_a 0 dc 1.65 ac 1
vbreak_mdac_b break_mdac_b 0 dc 1.65

* OPERATING POINT
* ngspice's own aids miss this point at tt. Gmin stepping follows a branch on which the unity-gain SHA sits with its
* outputs near 0 V until that branch ends, source stepping stalls below 1 % of the supplies, and the transient
* fallback stops after 10 us with the 10 MOhm input paths still 0.2 V short. So every OTA node starts at its tt
* level, rounded to 10 mV. Newton converges at tt from guesses up to 50 mV off, and gmin or source stepping
* finishes the other corners where it does not. With the folding currents raised by half it still converges.
.nodeset v(sha_inp)=1.66 v(sha_inn)=1.66 v(sha_outp)=1.66 v(sha_outn)=1.66 v(sha_op)=1.66 v(sha_on)=1.66
.nodeset v(xsha.cmsense)=1.66 v(xsha.cmgate)=1.66 v(xsha.refreshp_out)=1.66 v(xsha.refreshp_sense)=1.66
.nodeset v(xsha.refreshn_out)=1.66 v(xsha.refreshn_sense)=1.66
.nodeset v(iref_sha)={vdd-0.98} v(xsha.pref)={vdd-0.4} v(xsha.pbn)={vdd-0.4} v(xsha.vbpc)={vdd-1.23}
.nodeset v(xsha.vbn)=0.78 v(xsha.nbn)=0.29 v(xsha.vbnc)=1.08 v(xsha.vbs)=0.78
.nodeset v(xsha.fp)={vdd-0.4} v(xsha.fn)={vdd-0.4} v(xsha.tail)=0.83 v(xsha.tailc)=0.29
.nodeset v(xsha.sp)=0.29 v(xsha.sn)=0.29 v(xsha.ctail)=0.79 v(xsha.ctailc)=0.29
.nodeset v(xsha.o1p)=0.69 v(xsha.o1n)=0.69 v(xsha.zp)=0.69 v(xsha.zn)=0.69
.nodeset v(unity_inp)=1.66 v(unity_inn)=1.66 v(unity_outp)=1.66 v(unity_outn)=1.66 v(unity_op)=1.66 v(unity_on)=1.66
.nodeset v(xunity.cmsense)=1.66 v(xunity.cmgate)=1.66 v(xunity.refreshp_out)=1.66 v(xunity.refreshp_sense)=1.66
.nodeset v(xunity.refreshn_out)=1.66 v(xunity.refreshn_sense)=1.66
.nodeset v(iref_unity)={vdd-0.98} v(xunity.pref)={vdd-0.4} v(xunity.pbn)={vdd-0.4} v(xunity.vbpc)={vdd-1.23}
.nodeset v(xunity.vbn)=0.78 v(xunity.nbn)=0.29 v(xunity.vbnc)=1.08 v(xunity.vbs)=0.78
.nodeset v(xunity.fp)={vdd-0.4} v(xunity.fn)={vdd-0.4} v(xunity.tail)=0.83 v(xunity.tailc)=0.29
.nodeset v(xunity.sp)=0.29 v(xunity.sn)=0.29 v(xunity.ctail)=0.79 v(xunity.ctailc)=0.29
.nodeset v(xunity.o1p)=0.69 v(xunity.o1n)=0.69 v(xunity.zp)=0.69 v(xunity.zn)=0.69
.nodeset v(mdac_inp)=1.66 v(mdac_inn)=1.66 v(mdac_outp)=1.66 v(mdac_outn)=1.66 v(mdac_op)=1.66 v(mdac_on)=1.66
.nodeset v(xmdac.cmsense)=1.66 v(xmdac.cmgate)=1.66 v(xmdac.refreshp_out)=1.66 v(xmdac.refreshp_sense)=1.66
.nodeset v(xmdac.refreshn_out)=1.66 v(xmdac.refreshn_sense)=1.66
.nodeset v(iref_mdac)={vdd-0.98} v(xmdac.pref)={vdd-0.4} v(xmdac.pbn)={vdd-0.4} v(xmdac.vbpc)={vdd-1.23}
.nodeset v(xmdac.vbn)=0.78 v(xmdac.nbn)=0.29 v(xmdac.vbnc)=1.08 v(xmdac.vbs)=0.78
.nodeset v(xmdac.fp)={vdd-0.4} v(xmdac.fn)={vdd-0.4} v(xmdac.tail)=0.83 v(xmdac.tailc)=0.29
.nodeset v(xmdac.sp)=0.29 v(xmdac.sn)=0.29 v(xmdac.ctail)=0.79 v(xmdac.ctailc)=0.29
.nodeset v(xmdac.o1p)=0.69 v(xmdac.o1n)=0.69 v(xmdac.zp)=0.69 v(xmdac.zn)=0.69

.control
save sha_outp sha_outn unity_outp unity_outn mdac_outp mdac_outn xsha.cmsense xunity.cmsense xmdac.cmsense
+ sha_inp sha_inn unity_inp unity_inn mdac_inp mdac_inn
+ vsha_p#branch vsha_n#branch vunity_p#branch vunity_n#branch vmdac_p#branch vmdac_n#branch
+ vsha_cm#branch vunity_cm#branch vmdac_cm#branch vbreak_sha_b#branch vbreak_unity_b#branch vbreak_mdac_b#branch
op
let level_sha = v(xsha.cmsense)
let level_unity = v(xunity.cmsense)
let level_mdac = v(xmdac.cmsense)
alter vbreak_sha_a dc = $&level_sha
alter vbreak_sha_b dc = $&level_sha
alter vbreak_unity_a dc = $&level_unity
alter vbreak_unity_b dc = $&level_unity
alter vbreak_mdac_a dc = $&level_mdac
alter vbreak_mdac_b dc = $&level_mdac
let sha_output_cm_v = (v(sha_outp) + v(sha_outn)) / 2
let unity_output_cm_v = (v(unity_outp) + v(unity_outn)) / 2
let mdac_output_cm_v = (v(mdac_outp) + v(mdac_outn)) / 2
let sha_input_cm_v = (v(sha_inp) + v(sha_inn)) / 2
let unity_input_cm_v = (v(unity_inp) + v(unity_inn)) / 2
let mdac_input_cm_v = (v(mdac_inp) + v(mdac_inn)) / 2
* signoff renumbers only its own cells, and these OTAs come from the deck's includes, so each tail current is read
* from its tail device xm0 by the kit's name for the transistor inside sg13_hv_nmos.
let sha_tail_ua = @n.xsha.xm0.nsg13_hv_nmos[ids] * 1e6
let unity_tail_ua = @n.xunity.xm0.nsg13_hv_nmos[ids] * 1e6
let mdac_tail_ua = @n.xmdac.xm0.nsg13_hv_nmos[ids] * 1e6
print sha_output_cm_v unity_output_cm_v mdac_output_cm_v sha_input_cm_v unity_input_cm_v mdac_input_cm_v
print sha_tail_ua unity_tail_ua mdac_tail_ua
print sha_output_cm_v unity_output_cm_v mdac_output_cm_v sha_input_cm_v unity_input_cm_v mdac_input_cm_v
+ sha_tail_ua unity_tail_ua mdac_tail_ua > operating_point.txt
* voltage injection
alter vsha_p acmag=1
alter vsha_n acmag=1
alter vsha_cm acmag=1
alter vunity_p acmag=1
alter vunity_n acmag=1
alter vunity_cm acmag=1
alter vmdac_p acmag=1
alter vmdac_n acmag=1
alter vmdac_cm acmag=1
ac dec 20 1m 10g
* current injection
alter vsha_p acmag=0
alter vsha_n acmag=0
alter vsha_cm acmag=0
alter vunity_p acmag=0
alter vunity_n acmag=0
alter vunity_cm acmag=0
alter vmdac_p acmag=0
alter vmdac_n acmag=0
alter vmdac_cm acmag=0
alter isha_p acmag=1
alter isha_n acmag=1
alter isha_cm acmag=1
alter iunity_p acmag=1
alter iunity_n acmag=1
alter iunity_cm acmag=1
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
let v1 = (ac1.unity_outp - ac1.unity_outn) / 2
let i1 = (ac1.vunity_p#branch - ac1.vunity_n#branch) / 2
let v2 = (unity_outp - unity_outn) / 2
let i2 = (vunity_p#branch - vunity_n#branch) / 2
let t_unity = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
let v1 = ac1.xunity.cmsense
let i1 = ac1.vunity_cm#branch + ac1.vbreak_unity_b#branch
let v2 = xunity.cmsense
let i2 = vunity_cm#branch
let t_unity_cm = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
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
let db_unity = db(t_unity)
let db_unity_cm = db(t_unity_cm)
let db_mdac = db(t_mdac)
let db_mdac_cm = db(t_mdac_cm)
let ph_sha = 180 + cph(t_sha) * 180 / pi
let ph_sha_cm = 180 + cph(t_sha_cm) * 180 / pi
let ph_unity = 180 + cph(t_unity) * 180 / pi
let ph_unity_cm = 180 + cph(t_unity_cm) * 180 / pi
let ph_mdac = 180 + cph(t_mdac) * 180 / pi
let ph_mdac_cm = 180 + cph(t_mdac_cm) * 180 / pi
* MARGINS AT THE FIRST UNITY CROSSING
meas ac sha_ugf when db_sha=0 fall=1
meas ac sha_pm find ph_sha when db_sha=0 fall=1
meas ac sha_cm_pm find ph_sha_cm when db_sha_cm=0 fall=1
meas ac unity_ugf when db_unity=0 fall=1
meas ac unity_pm find ph_unity when db_unity=0 fall=1
meas ac unity_cm_pm find ph_unity_cm when db_unity_cm=0 fall=1
meas ac mdac_ugf when db_mdac=0 fall=1
meas ac mdac_pm find ph_mdac when db_mdac=0 fall=1
meas ac mdac_cm_pm find ph_mdac_cm when db_mdac_cm=0 fall=1
* The SHA figures are the lower of hold and unity gain.
let sha_pm_deg = min(sha_pm, unity_pm)
let sha_cm_pm_deg = min(sha_cm_pm, unity_cm_pm)
let sha_hold_pm_deg = sha_pm
let sha_unity_pm_deg = unity_pm
let sha_hold_cm_pm_deg = sha_cm_pm
let sha_unity_cm_pm_deg = unity_cm_pm
let mdac_pm_deg = mdac_pm
let mdac_cm_pm_deg = mdac_cm_pm
let sha_gain_db = db_sha[0]
let mdac_gain_db = db_mdac[0]
let sha_ugf_mhz = sha_ugf / 1e6
let sha_unity_ugf_mhz = unity_ugf / 1e6
let mdac_ugf_mhz = mdac_ugf / 1e6
wrdata loop_gains.txt db_sha ph_sha db_sha_cm ph_sha_cm db_unity ph_unity db_unity_cm ph_unity_cm db_mdac ph_mdac db_mdac_cm ph_mdac_cm
print sha_pm_deg sha_cm_pm_deg mdac_pm_deg mdac_cm_pm_deg
print sha_hold_pm_deg sha_unity_pm_deg sha_hold_cm_pm_deg sha_unity_cm_pm_deg
print sha_gain_db mdac_gain_db sha_ugf_mhz sha_unity_ugf_mhz mdac_ugf_mhz
* CPU TIME
* ngspice puts its own process id for $$, so this prints its own accounting line, which make cost reads.
shell cat /proc/$$/stat
.endc
.end

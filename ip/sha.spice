.subckt ota_sha vdd vss iref inp inn outp outn vcm phi1 phi1_b phi2 phi2_b
* BIAS
xmpref pref iref vdd vdd sg13_hv_pmos w=28u l=4.2u ng=2 as=9.52p ad=5.32p ps=57.36u pd=28.76u ; takes the 10 uA of iref, two pmos units
xmprefc iref vbpc pref vdd sg13_hv_pmos w=24u l=0.45u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u ; cascode gives the reference the Vds of the folding sources
xmpbn pbn iref vdd vdd sg13_hv_pmos w=14u l=4.2u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u ; 5 uA into the nmos reference
xmpbnc vbn vbpc pbn vdd sg13_hv_pmos w=12u l=0.45u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xmnbnc vbn vbnc nbn vss sg13_hv_nmos w=7u l=0.9u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u ; cascode gives the nmos reference the Vds of the sinks
xmnbn nbn vbn vss vss sg13_hv_nmos w=14u l=5.6u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u ; nmos unit, 5 uA at 0.2 V Vdsat
xmpbc vbnc iref vdd vdd sg13_hv_pmos w=14u l=4.2u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u ; 5 uA into the nmos cascode bias
xmnbc vbnc vbnc vss vss sg13_hv_nmos w=0.8u l=2u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; long diode sets the sink drains near 0.3 V
* The pmos cascode bias takes its current through uncascoded mirrors, so that no state of
* the cascoded references can hold vbpc at vdd with every branch off.
xmpbs vbs iref vdd vdd sg13_hv_pmos w=7u l=4.2u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u ; 2.5 uA, half a pmos unit
xmnbs vbs vbs vss vss sg13_hv_nmos w=7u l=5.6u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xmnbp vbpc vbs vss vss sg13_hv_nmos w=7u l=5.6u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u ; 2.5 uA out of the pmos cascode bias
xmpbp vbpc vbpc vdd vdd sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; long diode leaves 0.4 V across the folding sources
xcdbp iref vdd cap_cmim w=14.1u l=14.1u ; holds the pmos gates through slewing
xcdbn vbn vss cap_cmim w=23.1u l=23.1u ; holds the nmos gates through slewing
* INPUT PAIR AND TAIL
xm1 fp inp tail vss sg13_hv_nmos w=110u l=1.25u ng=10 as=24.2p ad=20.9p ps=136.4u pd=113.8u ; W L = 137 um2 for 0.85 mV offset sigma, weak inversion
xm2 fn inn tail vss sg13_hv_nmos w=110u l=1.25u ng=10 as=24.2p ad=20.9p ps=136.4u pd=113.8u
xm0c tail vbnc tailc vss sg13_hv_nmos w=42u l=0.9u ng=4 as=11.13p ad=7.98p ps=65.12u pd=43.52u ; cascode keeps the input common mode out of the folding nodes
xm0 tailc vbn vss vss sg13_hv_nmos w=84u l=5.6u ng=6 as=20.16p ad=15.96p ps=114.9u pd=86.28u ; 30 uA tail, 6 nmos units
xm1a fp vbnc tail vss sg13_hv_nmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; takes over the tail below 1 V of input common mode, else unity gain latches low
xm2a fn vbnc tail vss sg13_hv_nmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
* FOLDING
xm3 fp iref vdd vdd sg13_hv_pmos w=126u l=4.2u ng=6 as=30.24p ad=23.94p ps=170.9u pd=128.3u ; 45 uA, 1.3 times the tail and the 5 uA of the common-mode pair, so a fully steered pair leaves the cascode on
xm4 fn iref vdd vdd sg13_hv_pmos w=126u l=4.2u ng=6 as=30.24p ad=23.94p ps=170.9u pd=128.3u
xm5 o1p vbpc fp vdd sg13_hv_pmos w=24u l=0.45u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u ; weak inversion keeps the folding pole high
xm6 o1n vbpc fn vdd sg13_hv_pmos w=24u l=0.45u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xm7 o1p vbnc sp vss sg13_hv_nmos w=14u l=0.9u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u
xm8 o1n vbnc sn vss sg13_hv_nmos w=14u l=0.9u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u
xm9 sp vbn vss vss sg13_hv_nmos w=70u l=5.6u ng=5 as=15.4p ad=15.4p ps=86.2u pd=86.2u ; 25 uA sinks, the folding current less half the tail and the common-mode share, long for offset
xm10 sn vbn vss vss sg13_hv_nmos w=70u l=5.6u ng=5 as=15.4p ad=15.4p ps=86.2u pd=86.2u
* SECOND STAGE
xm11 outp o1p vss vss sg13_hv_nmos w=24u l=0.45u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u ; gm/ID near 14 at 46 uA for the second pole
xm12 outn o1n vss vss sg13_hv_nmos w=24u l=0.45u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xm13 outp iref vdd vdd sg13_hv_pmos w=90u l=3u ng=6 as=21.6p ad=17.1p ps=122.9u pd=92.28u ; 45 uA, shorter than the pmos unit since its ratio error only moves o1
xm14 outn iref vdd vdd sg13_hv_pmos w=90u l=3u ng=6 as=21.6p ad=17.1p ps=122.9u pd=92.28u
* COMPENSATION
xrzp o1p zp vss rppd w=1u l=21u b=0 ; 5.5 kOhm, a little above 1/gm2 so the zero takes the extracted output load
xrzn o1n zn vss rppd w=1u l=21u b=0
xccp outp zp cap_cmim w=29.4u l=29.4u ; 1.3 pF, loops cross 26 MHz in hold and 38 MHz in unity gain at tt, within the noise budget
xccn outn zn cap_cmim w=29.4u l=29.4u
* COMMON-MODE FEEDBACK
* The refresh capacitors are charged between vcm and the bias level in phi2 and join the sense capacitors in
* phi1. The bias level of cmsense is vcm, the reference gate of the pair, so they are charged to zero volts.
xmcs1 vdd cmgate ctail vss sg13_hv_nmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u ; sense half, half as long as the reference half to keep its gate small beside the sense capacitors. At 1 um its threshold set the output common mode 17 mV above VCM at ss_hot
xmcs2 vdd cmgate ctail vss sg13_hv_nmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmcr1 fp vcm ctail vss sg13_hv_nmos w=40u l=4u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u ; reference half, long since its mismatch reaches the folding nodes
xmcr2 fn vcm ctail vss sg13_hv_nmos w=40u l=4u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xmctc ctail vbnc ctailc vss sg13_hv_nmos w=28u l=0.9u ng=4 as=7.42p ad=5.32p ps=44.12u pd=29.52u
xmct ctailc vbn vss vss sg13_hv_nmos w=56u l=5.6u ng=4 as=14.84p ad=10.64p ps=86.12u pd=57.52u ; 20 uA, sets the common-mode crossing near 4 MHz
xrcm cmsense cmgate vss rppd w=0.5u l=1u b=0 ; loop-break point of the stability bench
xcsensep cmsense outp cap_cmim w=8.16u l=8.16u ; 100 fF, bottom plate on the output
xcsensen cmsense outn cap_cmim w=8.16u l=8.16u
xcrefreshp refreshp_out refreshp_sense cap_cmim w=14.1u l=14.1u ; 300 fF, three times the sense capacitor
xcrefreshn refreshn_out refreshn_sense cap_cmim w=14.1u l=14.1u
* REFRESH IN PHI1
xmrpo_n outp phi1 refreshp_out vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1 ns with 300 fF, little charge
xmrpo_p outp phi1_b refreshp_out vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmrps_n cmsense phi1 refreshp_sense vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmrps_p cmsense phi1_b refreshp_sense vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmrno_n outn phi1 refreshn_out vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmrno_p outn phi1_b refreshn_out vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmrns_n cmsense phi1 refreshn_sense vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmrns_p cmsense phi1_b refreshn_sense vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* CHARGE TO VCM AND THE BIAS LEVEL IN PHI2
xmcpo_n vcm phi2 refreshp_out vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmcpo_p vcm phi2_b refreshp_out vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmcps_n vcm phi2 refreshp_sense vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmcps_p vcm phi2_b refreshp_sense vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmcno_n vcm phi2 refreshn_out vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmcno_p vcm phi2_b refreshn_out vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmcns_n vcm phi2 refreshn_sense vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmcns_p vcm phi2_b refreshn_sense vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* START-UP CLAMP
* cmsense has no DC path. Before the clocks run, this diode holds it within a threshold below vcm and its drain
* junction within a diode drop above, so the pair cannot be left fully steered. It is off in operation.
xmclamp cmsense cmsense vcm vcm sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends ota_sha

.subckt sha vdd vss iref inp inn resp resn outp outn vcm phi1 phi1_b phi2 phi2_b phi2e phi2e_b phic phic_b park park_b phi2s phi2s_b phi2f phi2f_b
* Top plates are the switched side of Ch, bottom plates face the OTA inputs.

* INPUT SWITCHES, c0 ONLY
xm_in_p_n inp phi2s top_p vss sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 0.3 ns with Ch behind 1 kOhm
xm_in_p_p inp phi2s_b top_p vdd sg13_hv_pmos w=16u l=0.45u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; 2x nmos for flat Ron at 2.15 V
xm_in_n_n inn phi2s top_n vss sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm_in_n_p inn phi2s_b top_n vdd sg13_hv_pmos w=16u l=0.45u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u

* RESIDUE SWITCHES, c1 TO c11
xm_fb_p_n resp phi2f top_p vss sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; inside the MDAC settling loop
xm_fb_p_p resp phi2f_b top_p vdd sg13_hv_pmos w=16u l=0.45u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xm_fb_n_n resn phi2f top_n vss sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm_fb_n_p resn phi2f_b top_n vdd sg13_hv_pmos w=16u l=0.45u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u

* FLIP-AROUND SWITCHES
xm_fa_p_n outp phi1 top_p vss sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; in the hold loop, small next to 1/gm2
xm_fa_p_p outp phi1_b top_p vdd sg13_hv_pmos w=16u l=0.45u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xm_fa_n_n outn phi1 top_n vss sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm_fa_n_p outn phi1_b top_n vdd sg13_hv_pmos w=16u l=0.45u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u

* HOLD CAPACITORS, 4 x 250 fF A SIDE
* The Metal3 plate (PLUS) faces the OTA input, which keeps the plate's substrate capacitance off the summing node.
xc_p1 bottom_p top_p cap_cmim w=12.9u l=12.9u
xc_p2 bottom_p top_p cap_cmim w=12.9u l=12.9u
xc_p3 bottom_p top_p cap_cmim w=12.9u l=12.9u
xc_p4 bottom_p top_p cap_cmim w=12.9u l=12.9u
xc_n1 bottom_n top_n cap_cmim w=12.9u l=12.9u
xc_n2 bottom_n top_n cap_cmim w=12.9u l=12.9u
xc_n3 bottom_n top_n cap_cmim w=12.9u l=12.9u
xc_n4 bottom_n top_n cap_cmim w=12.9u l=12.9u

* UNITY-GAIN SWITCHES (phi2e)
xm_az_p_n outp phi2e bottom_p vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; small, its charge is cleared by phic
xm_az_p_p outp phi2e_b bottom_p vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_az_n_n outn phi2e bottom_n vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_az_n_p outn phi2e_b bottom_n vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* BOTTOM PLATES TO VCM (phic)
xm_pc_p_n vcm phic bottom_p vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; settles 1 pF in 8 ns of phic
xm_pc_p_p vcm phic_b bottom_p vdd sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm_pc_n_n vcm phic bottom_n vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_pc_n_p vcm phic_b bottom_n vdd sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* OUTPUT PARK (NOR of phi1 and phi2e)
xm_pk_p_n vcm park outp vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; holds the open-loop OTA near mid-scale
xm_pk_p_p vcm park_b outp vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_pk_n_n vcm park outn vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_pk_n_p vcm park_b outn vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* OTA
xota vdd vss iref bottom_n bottom_p outp outn vcm phi1 phi1_b phi2 phi2_b ota_sha
.ends sha

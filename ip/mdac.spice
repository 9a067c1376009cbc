.subckt ota_mdac vdd vss iref inp inn outp outn vcm phi1 phi1_b phi2 phi2_b
* BIAS
xmpref pref iref vdd vdd sg13_hv_pmos w=28u l=4.2u ng=2 as=9.52p ad=5.32p ps=57.36u pd=28.76u ; takes the 10 uA of iref, two pmos units
xmprefc iref vbpc pref vdd sg13_hv_pmos w=19.2u l=0.45u ng=2 as=6.528p ad=3.648p ps=39.76u pd=19.96u ; cascode gives the reference the Vds of the folding sources
xmpbn pbn iref vdd vdd sg13_hv_pmos w=14u l=4.2u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u ; 5 uA into the nmos reference
xmpbnc vbn vbpc pbn vdd sg13_hv_pmos w=9.6u l=0.45u ng=1 as=3.264p ad=3.264p ps=19.88u pd=19.88u
xmnbnc vbn vbnc nbn vss sg13_hv_nmos w=5.6u l=0.9u ng=1 as=1.904p ad=1.904p ps=11.88u pd=11.88u ; cascode gives the nmos reference the Vds of the sinks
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
xm1 fp inp tail vss sg13_hv_nmos w=100u l=1.2u ng=10 as=22p ad=19p ps=124.4u pd=103.8u ; W L = 120 um2 for 0.9 mV offset sigma, weak inversion
xm2 fn inn tail vss sg13_hv_nmos w=100u l=1.2u ng=10 as=22p ad=19p ps=124.4u pd=103.8u
xm0c tail vbnc tailc vss sg13_hv_nmos w=44.8u l=0.9u ng=4 as=11.87p ad=8.512p ps=69.32u pd=46.32u ; cascode keeps the input common mode out of the folding nodes
xm0 tailc vbn vss vss sg13_hv_nmos w=112u l=5.6u ng=8 as=25.48p ad=21.28p ps=143.6u pd=115u ; 40 uA tail, 8 nmos units
xm1a fp vbnc tail vss sg13_hv_nmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; takes over the tail below 1 V of input common mode, else unity gain latches low
xm2a fn vbnc tail vss sg13_hv_nmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
* FOLDING
xm3 fp iref vdd vdd sg13_hv_pmos w=168u l=4.2u ng=8 as=38.22p ad=31.92p ps=213.6u pd=171u ; 60 uA, 1.3 times the tail and the 5 uA of the common-mode pair, so a fully steered pair leaves the cascode on
xm4 fn iref vdd vdd sg13_hv_pmos w=168u l=4.2u ng=8 as=38.22p ad=31.92p ps=213.6u pd=171u
xm5 o1p vbpc fp vdd sg13_hv_pmos w=24u l=0.45u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u ; weak inversion keeps the folding pole high
xm6 o1n vbpc fn vdd sg13_hv_pmos w=24u l=0.45u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xm7 o1p vbnc sp vss sg13_hv_nmos w=14u l=0.9u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u
xm8 o1n vbnc sn vss sg13_hv_nmos w=14u l=0.9u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u
xm9 sp vbn vss vss sg13_hv_nmos w=98u l=5.6u ng=7 as=20.72p ad=20.72p ps=115u pd=115u ; 35 uA sinks, the folding current less half the tail and the common-mode share, long for offset
xm10 sn vbn vss vss sg13_hv_nmos w=98u l=5.6u ng=7 as=20.72p ad=20.72p ps=115u pd=115u
* SECOND STAGE
xm11 outp o1p vss vss sg13_hv_nmos w=28u l=0.45u ng=4 as=7.42p ad=5.32p ps=44.12u pd=29.52u ; gm/ID near 14 at 54 uA for the second pole
xm12 outn o1n vss vss sg13_hv_nmos w=28u l=0.45u ng=4 as=7.42p ad=5.32p ps=44.12u pd=29.52u
xm13 outp iref vdd vdd sg13_hv_pmos w=105u l=3u ng=6 as=25.2p ad=19.95p ps=142.9u pd=107.3u ; 52.5 uA, shorter than the pmos unit since its ratio error only moves o1
xm14 outn iref vdd vdd sg13_hv_pmos w=105u l=3u ng=6 as=25.2p ad=19.95p ps=142.9u pd=107.3u
* COMPENSATION
xrzp o1p zp vss rppd w=1u l=11.8u b=0 ; 3.1 kOhm, near 1/gm2 so the loop rolls off above the zero
xrzn o1n zn vss rppd w=1u l=11.8u b=0
xccp outp zp cap_cmim w=26.4u l=26.4u ; 1.05 pF, loop crosses 16 MHz in amplify at tt, within the noise budget
xccn outn zn cap_cmim w=26.4u l=26.4u
* COMMON-MODE FEEDBACK
* The refresh capacitors are charged between vcm and the bias level in phi2 and join the sense capacitors in
* phi1. The bias level of cmsense is vcm, the reference gate of the pair, so they are charged to zero volts.
xmcs1 vdd cmgate ctail vss sg13_hv_nmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u ; sense half, half as long as the reference half to keep its gate small beside the sense capacitors. At 1 um its threshold set the output common mode 17 mV above VCM at ss_hot
xmcs2 vdd cmgate ctail vss sg13_hv_nmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmcr1 fp vcm ctail vss sg13_hv_nmos w=40u l=4u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u ; reference half, long since its mismatch reaches the folding nodes
xmcr2 fn vcm ctail vss sg13_hv_nmos w=40u l=4u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xmctc ctail vbnc ctailc vss sg13_hv_nmos w=22.4u l=0.9u ng=4 as=5.936p ad=4.256p ps=35.72u pd=23.92u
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
* WIRE
xcwoutp outp vss cparasitic c=30f
xcwoutn outn vss cparasitic c=30f
xcwiref iref vss cparasitic c=30f
xcwvbn vbn vss cparasitic c=30f
.ends ota_mdac

.subckt mdac vdd vss iref inp inn outp outn vcm vrefp vrefn phi1 phi1_b phi1e phi1e_b phi2 phi2_b h h_b l l_b
* Top plates are the switched side of Cs and Cf, bottom plates face the OTA inputs.

* DIGIT DECODE
* d = +1 when h, d = -1 when not l, d = 0 otherwise. Each select is gated by phi2.
xm_up_a up_b phi2 up_s vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; series pair, 2x
xm_up_b up_s h vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_up_c up_b phi2 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_up_d up_b h vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_up_e up up_b vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives two DAC switches
xm_up_f up up_b vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

xm_down_a down_b phi2 down_s vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_down_b down_s l_b vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_down_c down_b phi2 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_down_d down_b l_b vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_down_e down down_b vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_down_f down down_b vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

xm_mid_a mid_b phi2 mid_s1 vss sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series three, 3x
xm_mid_b mid_s1 h_b mid_s2 vss sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm_mid_c mid_s2 l vss vss sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm_mid_d mid_b phi2 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_mid_e mid_b h_b vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_mid_f mid_b l vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_mid_g mid mid_b vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_mid_h mid mid_b vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* SAMPLING SWITCHES (phi1)
xm_ss_p_n inp phi1 s_top_p vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 0.5 pF each, 0.3 ns
xm_ss_p_p inp phi1_b s_top_p vdd sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm_ss_n_n inn phi1 s_top_n vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_ss_n_p inn phi1_b s_top_n vdd sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm_sf_p_n inp phi1 f_top_p vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_sf_p_p inp phi1_b f_top_p vdd sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm_sf_n_n inn phi1 f_top_n vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_sf_n_p inn phi1_b f_top_n vdd sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* CAPACITORS, Cs = Cf = 2 x 250 fF A SIDE
xc_s_p1 bottom_p s_top_p cap_cmim w=12.9u l=12.9u
xc_s_p2 bottom_p s_top_p cap_cmim w=12.9u l=12.9u
xc_f_p1 bottom_p f_top_p cap_cmim w=12.9u l=12.9u
xc_f_p2 bottom_p f_top_p cap_cmim w=12.9u l=12.9u
xc_s_n1 bottom_n s_top_n cap_cmim w=12.9u l=12.9u
xc_s_n2 bottom_n s_top_n cap_cmim w=12.9u l=12.9u
xc_f_n1 bottom_n f_top_n cap_cmim w=12.9u l=12.9u
xc_f_n2 bottom_n f_top_n cap_cmim w=12.9u l=12.9u

* BOTTOM PLATES TO VCM (phi1e)
xm_bp_p_n vcm phi1e bottom_p vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; bottom-plate sampling instant
xm_bp_p_p vcm phi1e_b bottom_p vdd sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm_bp_n_n vcm phi1e bottom_n vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_bp_n_p vcm phi1e_b bottom_n vdd sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* OUTPUT RESET (phi1)
xm_or_p_n vcm phi1 outp vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; each amplify starts from mid-scale
xm_or_p_p vcm phi1_b outp vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_or_n_n vcm phi1 outn vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_or_n_p vcm phi1_b outn vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* FEEDBACK SWITCHES (phi2)
xm_fb_p_n outp phi2 f_top_p vss sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; in the amplify loop
xm_fb_p_p outp phi2_b f_top_p vdd sg13_hv_pmos w=16u l=0.45u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xm_fb_n_n outn phi2 f_top_n vss sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm_fb_n_p outn phi2_b f_top_n vdd sg13_hv_pmos w=16u l=0.45u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u

* DAC SWITCHES
xm_dup_p_n vrefp up s_top_p vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 0.5 pF in 0.5 ns
xm_dup_p_p vrefp up_b s_top_p vdd sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm_dup_n_n vrefn up s_top_n vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_dup_n_p vrefn up_b s_top_n vdd sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm_dmid_p_n vcm mid s_top_p vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_dmid_p_p vcm mid_b s_top_p vdd sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm_dmid_n_n vcm mid s_top_n vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_dmid_n_p vcm mid_b s_top_n vdd sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm_ddn_p_n vrefn down s_top_p vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_ddn_p_p vrefn down_b s_top_p vdd sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm_ddn_n_n vrefp down s_top_n vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_ddn_n_p vrefp down_b s_top_n vdd sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* OTA
xota vdd vss iref bottom_n bottom_p outp outn vcm phi1 phi1_b phi2 phi2_b ota_mdac

* WIRE LOADS
xcw_s_top_p s_top_p vss cparasitic c=30f
xcw_s_top_n s_top_n vss cparasitic c=30f
xcw_f_top_p f_top_p vss cparasitic c=30f
xcw_f_top_n f_top_n vss cparasitic c=30f
xcw_bottom_p bottom_p vss cparasitic c=20f
xcw_bottom_n bottom_n vss cparasitic c=20f
xcw_out_p outp vss cparasitic c=80f
xcw_out_n outn vss cparasitic c=80f
.ends mdac

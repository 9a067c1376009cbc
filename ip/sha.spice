.subckt ota_sha vdd vss iref inp inn outp outn vcm phi1 phi1_b phi2 phi2_b
* BIAS
xmpref iref iref vdd vdd sg13_hv_pmos w=20u l=3u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; takes the 10 uA of iref, two pmos units
xmpbn vbn iref vdd vdd sg13_hv_pmos w=10u l=3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; 5 uA into the nmos bias diode
xmnbn vbn vbn vss vss sg13_hv_nmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; nmos unit diode, 5 uA
xmpbc vbnc iref vdd vdd sg13_hv_pmos w=10u l=3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; 5 uA into the nmos cascode bias
xmnbc vbnc vbnc vss vss sg13_hv_nmos w=0.8u l=2u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; long diode sets the sink drains near 0.35 V
xmnbp vbpc vbn vss vss sg13_hv_nmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; 5 uA out of the pmos cascode bias
xmpbp vbpc vbpc vdd vdd sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; long diode leaves 0.5 V across the folding sources
xcdbp iref vdd cap_cmim w=14.1u l=14.1u ; holds the pmos gates against output kicks
xcdbn vbn vss cap_cmim w=14.1u l=14.1u
* INPUT PAIR AND TAIL
xm1 fp inp tail vss sg13_hv_nmos w=100u l=1.2u ng=10 as=22p ad=19p ps=124.4u pd=103.8u ; W L = 120 um2 for 0.9 mV offset sigma, weak inversion
xm2 fn inn tail vss sg13_hv_nmos w=100u l=1.2u ng=10 as=22p ad=19p ps=124.4u pd=103.8u
xm0c tail vbnc tailc vss sg13_hv_nmos w=30u l=0.9u ng=4 as=7.95p ad=5.7p ps=47.12u pd=31.52u ; cascode keeps the input common mode out of the folding nodes
xm0 tailc vbn vss vss sg13_hv_nmos w=60u l=4u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u ; 30 uA tail
xm1a fp vbnc tail vss sg13_hv_nmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; takes over the tail below 1 V of input common mode, else unity gain latches low
xm2a fn vbnc tail vss sg13_hv_nmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
* FOLDING
xm3 fp iref vdd vdd sg13_hv_pmos w=55u l=3u ng=4 as=14.58p ad=10.45p ps=84.62u pd=56.52u ; 27.5 uA, long for offset
xm4 fn iref vdd vdd sg13_hv_pmos w=55u l=3u ng=4 as=14.58p ad=10.45p ps=84.62u pd=56.52u
xm5 o1p vbpc fp vdd sg13_hv_pmos w=24u l=0.45u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u ; weak inversion keeps the folding pole high
xm6 o1n vbpc fn vdd sg13_hv_pmos w=24u l=0.45u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xm7 o1p vbnc sp vss sg13_hv_nmos w=14u l=0.9u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u
xm8 o1n vbnc sn vss sg13_hv_nmos w=14u l=0.9u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u
xm9 sp vbn vss vss sg13_hv_nmos w=20u l=4u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; 10 uA sinks
xm10 sn vbn vss vss sg13_hv_nmos w=20u l=4u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
* SECOND STAGE
xm11 outp o1p vss vss sg13_hv_nmos w=24u l=0.45u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u ; gm/ID near 14 at 45 uA for the second pole
xm12 outn o1n vss vss sg13_hv_nmos w=24u l=0.45u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xm13 outp iref vdd vdd sg13_hv_pmos w=90u l=3u ng=6 as=21.6p ad=17.1p ps=122.9u pd=92.28u ; 45 uA
xm14 outn iref vdd vdd sg13_hv_pmos w=90u l=3u ng=6 as=21.6p ad=17.1p ps=122.9u pd=92.28u
* COMPENSATION
xrzp o1p zp vss rppd w=1u l=36u b=0 ; about 4.5 kOhm, zero near the second pole
xrzn o1n zn vss rppd w=1u l=36u b=0
xccp outp zp cap_cmim w=19.1u l=19.1u ; 0.8 gm1 / Cc gives 55 MHz at tt
xccn outn zn cap_cmim w=19.1u l=19.1u
* COMMON-MODE FEEDBACK
xmcs1 vdd cmgate ctail vss sg13_hv_nmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u ; sense half, drains to vdd
xmcs2 vdd cmgate ctail vss sg13_hv_nmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmcr1 fp vcm ctail vss sg13_hv_nmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u ; reference half, pulls on the folding nodes
xmcr2 fn vcm ctail vss sg13_hv_nmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmct ctail vbn vss vss sg13_hv_nmos w=20u l=4u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; 10 uA
xrcm cmsense cmgate vss rppd w=0.5u l=1u b=0 ; loop-break point of the stability bench
xcsensep outp cmsense cap_cmim w=8.16u l=8.16u ; carries the sense above 5 MHz
xcsensen outn cmsense cap_cmim w=8.16u l=8.16u
xrsensep outp cmsense vss rppd w=0.5u l=500u b=0 ; 260 kOhm, linear average of the outputs down to DC
xrsensen outn cmsense vss rppd w=0.5u l=500u b=0
.ends ota_sha

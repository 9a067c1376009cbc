.subckt comparator vdd vss inp inn refp refn refz sel sel_b lat q q_b
* THRESHOLD SELECT
* sel high ties both reference gates to refz for the last, zero-threshold decision
xtp_p rp sel_b refp vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; full TG, an nmos alone turns off near 2.15 V at ss_cold
xtp_pp rp sel refp vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtp_z rp sel refz vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtp_zp rp sel_b refz vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtn_n rn sel_b refn vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtn_np rn sel refn vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtn_z rn sel refz vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtn_zp rn sel_b refz vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* The switches differ in resistance at 1.775 V and 1.525 V, which turns the
* input devices' gate charge into a threshold error of 1.5 mV at ss_cold.
* 100 fF on each reference gate takes that charge.
xcrp rp vss cap_cmim w=8u l=8u
xcrn rn vss cap_cmim w=8u l=8u

* STRONGARM
* The input devices have no clocked tail. They stay in triode with their channels formed through
* the reset, so they draw almost no gate charge from the SHA or the taps at lat, and the signal and
* reference conductances add linearly on dm and dp. The clock switches sit above the nmos latch,
* where their charge and the edge of lat reach om and op, not the input drains.
xin_p dm inp vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 4 um2 gives 3.5 mV sigma a device
xin_n dp inn vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xref_n dm rn vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same as the signal pair, so the threshold is refp - refn
xref_p dp rp vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlat_nm ym op dm vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; strong against the inputs, so dm rises and the latch offset shrinks at the input
xlat_np yp om dp vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xclk_m om lat ym vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xclk_p op lat yp vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlat_pm om op vdd vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlat_pp op om vdd vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrst_om om lat vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrst_op op lat vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* OUTPUT INVERTERS
* equal loads on om and op in both latch states
xis_n set om vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xis_p set om vdd vdd sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xir_n reset op vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xir_p reset op vdd vdd sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* SR LATCH
* holds the decision through the reset, when set and reset are both low
xlq_na hq reset vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlq_nb hq hqb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlq_pa lq reset vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlq_pb hq hqb lq vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlqb_na hqb set vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlqb_nb hqb hq vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlqb_pa lqb set vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlqb_pb hqb hq lqb vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Power-up state q low. ngspice lands on the metastable point of a symmetric latch, so we
* hold hq low in the transient's operating point and guide Newton in the StrongARM.
.ic v(hq)=0
.nodeset v(om)=3 v(op)=0

* OUTPUT BUFFERS
* 70 fF of level shifter, decode gates and wire on each output
xbq_n q hqb vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbq_p q hqb vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbqb_n q_b hq vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbqb_p q_b hq vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcw_q q vss cparasitic c=30f
xcw_qb q_b vss cparasitic c=30f
.ends comparator

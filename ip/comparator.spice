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
* The input devices have no clocked tail. They stay in triode with their channels formed through the
* reset, so they draw almost no gate charge from the SHA or the taps at lat, and the signal and reference
* conductances add linearly on dm and dp. The outputs reset low, so the latch draws no current then, and
* one header switch common to both sides starts the decision, so its mismatch does not count.
xin_p dm inp vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 4 um2 gives 3.5 mV sigma a device
xin_n dp inn vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xref_n dm rn vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same as the signal pair, so the threshold is refp - refn
xref_p dp rp vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Neutralisation: each gate also sees the opposite drain through its device's Cgd, so the
* decision of one comparator does not kick the other through the shared SHA output and taps.
xcn_p inp dp cap_cmim w=2.2u l=2.2u
xcn_n inn dm cap_cmim w=2.2u l=2.2u
xcn_rn rn dp cap_cmim w=2.2u l=2.2u
xcn_rp rp dm cap_cmim w=2.2u l=2.2u
xlat_nm om op dm vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlat_np op om dp vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlat_pm om op top vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlat_pp op om top vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xhead top lat_b vdd vdd sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrst_om om lat_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrst_op op lat_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xclk_n lat_b lat vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xclk_p lat_b lat vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* OUTPUT INVERTERS
* Equal loads on om and op in both latch states. The threshold sits high, so the common rise
* of om and op before the decision does not reach the SR latch.
xis_n set_b op vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xis_p set_b op vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xir_n reset_b om vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xir_p reset_b om vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* SECOND INVERTERS
* keep the SR latch's state off om and op, where it made each decision favour a change
xss_n set set_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xss_p set set_b vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsr_n reset reset_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsr_p reset reset_b vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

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

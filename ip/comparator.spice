.subckt comparator vdd vss inp inn refp refn refz sel sel_b lat q q_b
* THRESHOLD SELECT
* sel high ties both reference gates to refz for the last, zero-threshold decision
xtp_p ref_p sel_b refp vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; full TG, an nmos alone turns off near 2.15 V at ss_cold
xtp_pp ref_p sel refp vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtp_z ref_p sel refz vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtp_zp ref_p sel_b refz vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtn_n ref_n sel_b refn vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtn_np ref_n sel refn vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtn_z ref_n sel refz vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtn_zp ref_n sel_b refz vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* SIGNAL SWITCHES
* Always on. They copy the threshold switches, so the signal and reference gates see the same network.
xts_p sig_p vdd inp vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xts_pp sig_p vss inp vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xts_n sig_n vdd inn vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xts_np sig_n vss inn vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* GATE NETWORKS
* The four input gates draw their channel charge when the tail closes. Each gate has the same 10 kOhm and
* 100 fF, so the signal pair and the reference pair move together in common mode, whatever drives them
* outside, and the threshold stays refp - refn. A common-mode difference between the pairs would shift the
* +-Vref/4 thresholds by about half of it.
xrg_sp sig_p gate_sp vss rppd w=0.5u l=18.5u b=0 ; 10 kOhm, 1 ns with the gate capacitance, longer than the integration
xrg_sn sig_n gate_sn vss rppd w=0.5u l=18.5u b=0
xrg_rp ref_p gate_rp vss rppd w=0.5u l=18.5u b=0
xrg_rn ref_n gate_rn vss rppd w=0.5u l=18.5u b=0
xcg_sp gate_sp vss cap_cmim w=8u l=8u
xcg_sn gate_sn vss cap_cmim w=8u l=8u
xcg_rp gate_rp vss cap_cmim w=8u l=8u
xcg_rn gate_rn vss cap_cmim w=8u l=8u

* CHARGE DUMMIES
* Each gate also has a dummy whose source and drain follow the clock. Its channel empties as the input
* device's channel fills, so little charge reaches the SHA output and the taps.
xdm_sp latd gate_sp latd vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdm_sn latd gate_sn latd vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdm_rp latd gate_rp latd vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdm_rn latd gate_rn latd vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* CLOCK BUFFER
* lat drives about 8 fF here, less than the first cut's latch, and latd drives the tail, resets and dummies.
xlb_n lat_b lat vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlb_p lat_b lat vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xld_n latd lat_b vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xld_p latd lat_b vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; a slow rise, since an 8 um pmos lifted side_m and side_p 0.48 V above VDD at ff_cold

* STRONGARM
* Signal and reference devices on each side share a drain, so the decision is the sign of
* (inp - inn) - (refp - refn), exact whatever the device law while the two pairs share a common mode.
xtail tail latd vss vss sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; stronger than the four inputs together
xin_p side_m gate_sp tail vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 4 um2 gives 3.5 mV sigma a device, 7 mV for the four
xref_n side_m gate_rn tail vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xin_n side_p gate_sn tail vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xref_p side_p gate_rp tail vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlat_nm om op side_m vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlat_np op om side_p vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlat_pm om op vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlat_pp op om vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrst_om om latd vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrst_op op latd vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrst_m side_m latd vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrst_p side_p latd vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* OUTPUT INVERTERS
* Equal loads on om and op in both latch states. The threshold sits low, so the common fall of om and op
* before the decision does not reach the SR latch.
xis_n set om vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xis_p set om vdd vdd sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xir_n reset op vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xir_p reset op vdd vdd sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* SR LATCH
* Cross-coupled inverters that set and reset pull down. The inner node of a stacked NOR's pmos pair reached
* 0.36 V above VDD at ff_cold.
xlq_s hq reset vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; several times the keeper pmos
xlq_n hq hqb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlq_p hq hqb vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlqb_s hqb set vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlqb_n hqb hq vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlqb_p hqb hq vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Power-up state q low. ngspice lands on the metastable point of a symmetric latch, so we
* hold hq low in the transient's operating point.
.ic v(hq)=0

* OUTPUT BUFFERS
* 70 fF of level shifter, decode gates and wire on each output
xbq_n q hqb vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbq_p q hqb vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbqb_n q_b hq vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbqb_p q_b hq vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcw_q q vss cparasitic c=30f
xcw_qb q_b vss cparasitic c=30f
.ends comparator

.subckt clockgen_inv a y vdd vss wn=0.3u wp=0.6u l=0.45u
xp y a vdd vdd sg13_hv_pmos w={wp} l={l} ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xn y a vss vss sg13_hv_nmos w={wn} l={l} ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
.ends clockgen_inv

* Each gate drives one driver pair, about 5 fF, in well under a nanosecond.
.subckt clockgen_nand2 a b y vdd vss wn=0.6u wp=0.6u
xpa y a vdd vdd sg13_hv_pmos w={wp} l=0.45u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xpb y b vdd vdd sg13_hv_pmos w={wp} l=0.45u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xna y a mid vss sg13_hv_nmos w={wn} l=0.45u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xnb mid b vss vss sg13_hv_nmos w={wn} l=0.45u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
.ends clockgen_nand2

.subckt clockgen_nor2 a b y vdd vss wn=0.3u wp=1u
xpa mid a vdd vdd sg13_hv_pmos w={wp} l=0.45u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xpb y b mid vdd sg13_hv_pmos w={wp} l=0.45u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xna y a vss vss sg13_hv_nmos w={wn} l=0.45u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xnb y b vss vss sg13_hv_nmos w={wn} l=0.45u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
.ends clockgen_nor2

* Slow inverter at the least width. The pmos is a third as long as the nmos so that both pull alike, and the delay
* comes from the length and from the next stage's long gate, with no capacitor. Short versions sharpen the taps.
.subckt clockgen_slow a y vdd vss lenn=4u lenp=1.33u
xp y a vdd vdd sg13_hv_pmos w=0.3u l={lenp} ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn y a vss vss sg13_hv_nmos w=0.3u l={lenn} ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends clockgen_slow

* The same with the nmos split in two, for lengths beyond the 10 um of one device.
.subckt clockgen_slow2 a y vdd vss lenn=12u lenp=4u
xp y a vdd vdd sg13_hv_pmos w=0.3u l={lenp} ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn1 y a mid vss sg13_hv_nmos w=0.3u l={lenn/2} ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn2 mid a vss vss sg13_hv_nmos w=0.3u l={lenn/2} ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends clockgen_slow2

* Driver pair for 250 fF: 0.5/1.3 um gives 3 ns edges at tt and under 6 ns at ss_hot, the least that keeps the
* budget. out_b leads out by one small inverter.
.subckt clockgen_drive a out out_b vdd vss wn=0.5u wp=1.3u
x1 a n1 vdd vss clockgen_inv wn=0.3u wp=0.7u
x2 a out_b vdd vss clockgen_inv wn={wn} wp={wp}
x3 n1 out vdd vss clockgen_inv wn={wn} wp={wp}
.ends clockgen_drive

* Static latch, transparent while en is high, or while run is low (clock stopped).
.subckt clockgen_latch d en en_b run run_b q q_b vdd vss
* input gates, each alone stronger than the keeper
xtn d en m vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtp d en_b m vdd sg13_hv_pmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xrn d run_b m vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrp d run m vdd sg13_hv_pmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xi m q_b vdd vss clockgen_inv
* keeper, long so that it only holds
xfp1 f1 q_b vdd vdd sg13_hv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xfp2 m en f1 vdd sg13_hv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xfn2 m en_b f2 vss sg13_hv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xfn1 f2 q_b vss vss sg13_hv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xo q_b q vdd vss clockgen_inv
.ends clockgen_latch

.subckt clockgen vdd vss clk sample last phi1 phi1_b phi1e phi1e_b lat lat_b phi2 phi2_b phi2e phi2e_b phic phic_b
+ park park_b phi2s phi2s_b phi2f phi2f_b lastq lastq_b
* CLOCK INPUT
xi1 clk t0_b vdd vss clockgen_inv ; least size, the level shifter drives it
xi2 t0_b t0 vdd vss clockgen_inv wn=0.4u wp=1u ; drives the first slow gate and three logic inputs, about 25 fF

* DELAY LINE
* Both clk edges run down one line of slow stages that alternate in sense, so every tap keeps its order at every
* corner. The lengths set the tap delays at tt (about 3, 5, 10, 11.5, 13 and 18 ns after t0) and were tuned
* together, since each stage is also the load of the one before. A sharpening inverter takes each tap. It is long
* enough to keep its shoot-through on the slow ramp small.
xs1 t0 ta_n vdd vss clockgen_slow lenn=9.4u lenp=3.13u
xs2 ta_n tb_p vdd vss clockgen_slow lenn=2.2u lenp=0.73u
xs3 tb_p tc_n vdd vss clockgen_slow2 lenn=11.2u lenp=3.73u
xs4 tc_n te_p vdd vss clockgen_slow lenn=4.4u lenp=1.47u
xs5 te_p tg_n vdd vss clockgen_slow lenn=3.35u lenp=1.12u
xs6 tg_n tf_p vdd vss clockgen_slow2 lenn=10.3u lenp=3.43u
xc_f tf_p vss cap_cmim w=2.3u l=2.3u ; 8 fF in place of a next stage, half the gate charge of a longer xs6
xh_a ta_n ta vdd vss clockgen_slow lenn=2u lenp=0.7u
xh_b tb_p tb_b vdd vss clockgen_slow lenn=2u lenp=0.7u
xh_c tc_n tc vdd vss clockgen_slow lenn=2u lenp=0.7u
xh_e te_p te_b vdd vss clockgen_slow lenn=2u lenp=0.7u
xh_g tg_n tg vdd vss clockgen_slow lenn=2u lenp=0.7u
xh_f tf_p tf_b vdd vss clockgen_slow lenn=2u lenp=0.7u

* EDGE LOGIC
* A gate of two taps takes the later edge one way and the earlier edge the other, which picks each edge of the
* table from one tap.
xg_lat t0 ta x_lat vdd vss clockgen_nor2
xg_p2e t0 tc x_p2e vdd vss clockgen_nor2
xi_ta ta ta_b vdd vss clockgen_inv
xg_pc ta_b tc x_pc vdd vss clockgen_nor2
xg_p2 tc tg x_p2 vdd vss clockgen_nand2
xg_p1 tb_b tf_b x_p1 vdd vss clockgen_nor2
xg_p1e t0_b tf_b x_p1e vdd vss clockgen_nor2
xg_pk x_p1 x_p2e x_pk vdd vss clockgen_nor2

* SAMPLE WINDOW
* te_b rises about 1.5 ns after phi2 and falls 1.5 ns before it, so phi2s and phi2f sit inside phi2 and fall after
* phic.
xg_ps te_b sq y_ps vdd vss clockgen_nand2
xg_pf te_b sq_b y_pf vdd vss clockgen_nand2

* CLOCK-PRESENT FLAG
* Each phic pulse charges run to vdd, and between pulses it holds by its capacitance. With the clock stopped, as at
* the DC operating point, leakage takes run below the high threshold of its inverter, the weak nmos then holds it at
* ground, and both latches open, so that they come up holding their inputs rather than a state the solver picks.
xpr run phic_b vdd vdd sg13_hv_pmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; outruns xnr
xnr run run_b vss vss sg13_hv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; holds run low only
xir run run_b vdd vss clockgen_slow lenn=4u lenp=0.45u ; threshold near 2.3 V

* LATCHES
xl_s sample phi1 phi1_b run run_b sq sq_b vdd vss clockgen_latch
xl_l last phi1 phi1_b run run_b lq lq_b vdd vss clockgen_latch

* DRIVERS
xo_lat x_lat lat lat_b vdd vss clockgen_drive wn=0.3u wp=0.8u ; 60 fF
xo_p2e x_p2e phi2e phi2e_b vdd vss clockgen_drive
xo_pc x_pc phic phic_b vdd vss clockgen_drive
xo_p2 x_p2 phi2 phi2_b vdd vss clockgen_drive
xo_p1 x_p1 phi1 phi1_b vdd vss clockgen_drive
xo_p1e x_p1e phi1e phi1e_b vdd vss clockgen_drive
xo_pk x_pk park park_b vdd vss clockgen_drive
xo_ps y_ps phi2s_b phi2s vdd vss clockgen_drive
xo_pf y_pf phi2f_b phi2f vdd vss clockgen_drive
xo_lq lq lastq lastq_b vdd vss clockgen_drive wn=0.3u wp=0.8u ; 40 fF
.ends clockgen

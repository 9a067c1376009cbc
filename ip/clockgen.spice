.subckt clockgen_inv a y vdd vss wn=0.5u wp=1.2u l=0.45u
xp y a vdd vdd sg13_hv_pmos w={wp} l={l} ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xn y a vss vss sg13_hv_nmos w={wn} l={l} ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
.ends clockgen_inv

.subckt clockgen_nand2 a b y vdd vss wn=0.6u wp=0.6u
xpa y a vdd vdd sg13_hv_pmos w={wp} l=0.45u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xpb y b vdd vdd sg13_hv_pmos w={wp} l=0.45u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xna y a mid vss sg13_hv_nmos w={wn} l=0.45u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xnb mid b vss vss sg13_hv_nmos w={wn} l=0.45u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
.ends clockgen_nand2

.subckt clockgen_nor2 a b y vdd vss wn=0.3u wp=1.2u
xpa mid a vdd vdd sg13_hv_pmos w={wp} l=0.45u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xpb y b mid vdd sg13_hv_pmos w={wp} l=0.45u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xna y a vss vss sg13_hv_nmos w={wn} l=0.45u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xnb y b vss vss sg13_hv_nmos w={wn} l=0.45u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
.ends clockgen_nor2

* Rising edges wait for a pull-down starved by six series devices with their gates at the rail, so the delay
* costs no gate charge. The sharpener's weak nmos sets a high threshold and limits its shoot-through on the slow
* ramp. Falling edges pass at once.
.subckt clockgen_rise a y vdd vss lenn=4u
xp n a vdd vdd sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn n a s1 vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs1 s1 vdd s2 vss sg13_hv_nmos w=0.3u l={lenn} ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs2 s2 vdd s3 vss sg13_hv_nmos w=0.3u l={lenn} ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs3 s3 vdd s4 vss sg13_hv_nmos w=0.3u l={lenn} ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs4 s4 vdd s5 vss sg13_hv_nmos w=0.3u l={lenn} ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs5 s5 vdd s6 vss sg13_hv_nmos w=0.3u l={lenn} ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs6 s6 vdd vss vss sg13_hv_nmos w=0.3u l={lenn} ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsp y n vdd vdd sg13_hv_pmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsn y n vss vss sg13_hv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends clockgen_rise

.subckt clockgen_rise_cap a y vdd vss lenn=10u s=2u
xp n a vdd vdd sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn n a s1 vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs1 s1 vdd s2 vss sg13_hv_nmos w=0.3u l={lenn} ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs2 s2 vdd s3 vss sg13_hv_nmos w=0.3u l={lenn} ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs3 s3 vdd s4 vss sg13_hv_nmos w=0.3u l={lenn} ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs4 s4 vdd s5 vss sg13_hv_nmos w=0.3u l={lenn} ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs5 s5 vdd s6 vss sg13_hv_nmos w=0.3u l={lenn} ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs6 s6 vdd vss vss sg13_hv_nmos w=0.3u l={lenn} ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xc n vss cap_cmim w={s} l={s}
xsp y n vdd vdd sg13_hv_pmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsn y n vss vss sg13_hv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends clockgen_rise_cap

* Mirror of clockgen_rise: falling edges wait for a starved pull-up.
.subckt clockgen_fall a y vdd vss lenp=1.5u
xn n a vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp n a s1 vdd sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs1 s1 vss s2 vdd sg13_hv_pmos w=0.3u l={lenp} ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs2 s2 vss s3 vdd sg13_hv_pmos w=0.3u l={lenp} ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs3 s3 vss s4 vdd sg13_hv_pmos w=0.3u l={lenp} ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs4 s4 vss s5 vdd sg13_hv_pmos w=0.3u l={lenp} ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs5 s5 vss s6 vdd sg13_hv_pmos w=0.3u l={lenp} ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs6 s6 vss vdd vdd sg13_hv_pmos w=0.3u l={lenp} ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsn y n vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsp y n vdd vdd sg13_hv_pmos w=0.3u l=1.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends clockgen_fall

.subckt clockgen_fall_cap a y vdd vss lenp=3u s=2u
xn n a vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp n a s1 vdd sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs1 s1 vss s2 vdd sg13_hv_pmos w=0.3u l={lenp} ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs2 s2 vss s3 vdd sg13_hv_pmos w=0.3u l={lenp} ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs3 s3 vss s4 vdd sg13_hv_pmos w=0.3u l={lenp} ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs4 s4 vss s5 vdd sg13_hv_pmos w=0.3u l={lenp} ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs5 s5 vss s6 vdd sg13_hv_pmos w=0.3u l={lenp} ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs6 s6 vss vdd vdd sg13_hv_pmos w=0.3u l={lenp} ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xc n vss cap_cmim w={s} l={s}
xsn y n vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsp y n vdd vdd sg13_hv_pmos w=0.3u l=1.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends clockgen_fall_cap

* out_b leads out by one small inverter.
.subckt clockgen_drive a out out_b vdd vss wn=0.6u wp=1.5u
x1 a n1 vdd vss clockgen_inv wn=0.3u wp=0.8u
x2 a out_b vdd vss clockgen_inv wn={wn} wp={wp}
x3 n1 out vdd vss clockgen_inv wn={wn} wp={wp}
.ends clockgen_drive

* Static latch, transparent while en is high.
.subckt clockgen_latch d en en_b q q_b vdd vss
xtn d en m vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtp d en_b m vdd sg13_hv_pmos w=1.2u l=0.45u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xi m q_b vdd vss clockgen_inv
xfp1 f1 q_b vdd vdd sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xfp2 m en f1 vdd sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xfn2 m en_b f2 vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xfn1 f2 q_b vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xo q_b q vdd vss clockgen_inv
.ends clockgen_latch

.subckt clockgen vdd vss clk sample last phi1 phi1_b phi1e phi1e_b lat lat_b phi2 phi2_b phi2e phi2e_b phic phic_b
+ park park_b phi2s phi2s_b phi2f phi2f_b lastq lastq_b
* CLOCK INPUT
xi1 clk ck_b vdd vss clockgen_inv wn=0.3u wp=0.8u
xi2 ck_b t0 vdd vss clockgen_inv wn=0.6u wp=1.5u
* DELAY LINE
xd1 t0 r1 vdd vss clockgen_rise lenn=9u
xd2 r1 ta vdd vss clockgen_fall lenp=4.5u
xd3 ta tb vdd vss clockgen_fall lenp=3u
xd4 tb r2 vdd vss clockgen_rise_cap lenn=10u s=3u
xd5 r2 tc vdd vss clockgen_fall_cap lenp=2.8u s=2u
xd6 tc te vdd vss clockgen_rise lenn=4.8u
xd7 te tg vdd vss clockgen_rise lenn=3.5u
xd8 tg tf vdd vss clockgen_rise_cap lenn=10u s=2.4u
* EDGE LOGIC
xg_lat t0 ta x_lat vdd vss clockgen_nor2
xg_p2e t0 tc x_p2e vdd vss clockgen_nor2
xi_ta ta ta_b vdd vss clockgen_inv wn=0.3u wp=0.6u
xg_pc ta_b tc x_pc vdd vss clockgen_nor2
xg_p2 tc tg y_p2 vdd vss clockgen_nand2
xg_p1 tb tf y_p1 vdd vss clockgen_nand2
xg_p1e t0 tf y_p1e vdd vss clockgen_nand2
xi_p2e x_p2e x_p2e_b vdd vss clockgen_inv wn=0.3u wp=0.6u
xg_pk y_p1 x_p2e_b y_pk vdd vss clockgen_nand2
* SAMPLE WINDOW
xg_ps te sq_b x_ps vdd vss clockgen_nor2
xg_pf te sq x_pf vdd vss clockgen_nor2
* LATCHES
xl_s sample phi1 phi1_b sq sq_b vdd vss clockgen_latch
xl_l last phi1 phi1_b lq lq_b vdd vss clockgen_latch
* DRIVERS
xo_lat x_lat lat lat_b vdd vss clockgen_drive wn=0.3u wp=0.8u
xo_p2e x_p2e phi2e phi2e_b vdd vss clockgen_drive
xo_pc x_pc phic phic_b vdd vss clockgen_drive
xo_p2 y_p2 phi2 phi2_b vdd vss clockgen_drive
xo_p1 y_p1 phi1_b phi1 vdd vss clockgen_drive
xo_p1e y_p1e phi1e_b phi1e vdd vss clockgen_drive
xo_pk y_pk park_b park vdd vss clockgen_drive
xo_ps x_ps phi2s phi2s_b vdd vss clockgen_drive
xo_pf x_pf phi2f phi2f_b vdd vss clockgen_drive
xo_lq lq lastq lastq_b vdd vss clockgen_drive wn=0.3u wp=0.8u
.ends clockgen

.subckt clockgen_inv a y vdd vss wn=0.3u wp=0.6u l=0.45u
xp y a vdd vdd sg13_hv_pmos w={wp} l={l} ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xn y a vss vss sg13_hv_nmos w={wn} l={l} ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
.ends clockgen_inv

* Each gate drives one driver, about 5 fF, in well under a nanosecond.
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

* y is x while s is high and vdd while s is low. Two gates in place of a NAND, whose stack node would float at
* ground when the clocked input falls with the select low, and be driven 0.35 V below it.
.subckt clockgen_select x s s_b y vdd vss
xn x s y vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; drives one driver, about 6 fF
xp x s_b y vdd sg13_hv_pmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xh y s vdd vdd sg13_hv_pmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends clockgen_select

* Delay stage: rppd into cap_cmim, squared by an inverter. The delay is set by the passives, which move by
* -20 % to +23 % over the corners, where an inverter's current moves by a factor of two. The node holds 25 to
* 65 fF against the 4 fF gate of the squaring inverter, and no channel drives it directly.
.subckt clockgen_stage a y vdd vss len=194u side=4u wn=0.4u wp=1u
xr a node vss rppd w=0.5u l={len} b=0 ; 194 um is 100 kOhm, ten times the on-resistance of the inverter before it
xc node vss cap_cmim w={side} l={side}
xi node y vdd vss clockgen_inv wn={wn} wp={wp} ; threshold near half the supply, so both edges see the same delay
.ends clockgen_stage

* Driver pair. out_b is the single inverter on a, and out follows it by one small inverter.
.subckt clockgen_drive a out out_b vdd vss wn=0.5u wp=1.3u
x1 a n1 vdd vss clockgen_inv wn=0.3u wp=0.7u
x2 a out_b vdd vss clockgen_inv wn={wn} wp={wp}
x3 n1 out vdd vss clockgen_inv wn={wn} wp={wp}
.ends clockgen_drive

* Static latch, transparent while en is high, or while run is low (clock stopped). A weak inverter keeps the state,
* which leaves no stack node to float and be pushed beyond a rail by the clock edges.
.subckt clockgen_latch d en en_b run run_b q q_b vdd vss
* input gates, together three times the keeper
xtn d en m vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtp d en_b m vdd sg13_hv_pmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xrn d run_b m vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrp d run m vdd sg13_hv_pmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xi m q_b vdd vss clockgen_inv
* keeper, long so that it only holds
xkp m q_b vdd vdd sg13_hv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkn m q_b vss vss sg13_hv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xo q_b q vdd vss clockgen_inv
.ends clockgen_latch

.subckt clockgen vdd vss clk sample last phi1 phi1_b phi1e phi1e_b lat lat_b phi2 phi2_b phi2e phi2e_b phic phic_b
+ park park_b phi2s phi2s_b phi2f phi2f_b lastq lastq_b
* CLOCK INPUT
xi1 clk t0_b vdd vss clockgen_inv ; least size, the level shifter drives it
xi2 t0_b t0 vdd vss clockgen_inv wn=0.4u wp=1u ; drives the first stage and two gates, about 15 fF

* DELAY LINE
* Both clk edges run down one line of inverting stages, so every tap keeps its order at every corner, and the
* two edges see alternate thresholds, which cancel in pairs. Tap delays after t0 at tt: a 3, b 6, c 11, e 14,
* g 16 and f 21 ns. Each fF of the capacitor adds about 75 ps.
xd_a t0 a_b vdd vss clockgen_stage side=3.9u ; 23 fF
xd_b a_b b vdd vss clockgen_stage side=3.4u ; 18 fF
xd_c b c_b vdd vss clockgen_stage side=5u wn=0.3u wp=1.6u ; 38 fF, threshold raised to lengthen the MDAC window
xd_e c_b e vdd vss clockgen_stage side=4.1u ; 26 fF
xd_g e g_b vdd vss clockgen_stage side=2.6u ; 10 fF
xd_f g_b f vdd vss clockgen_stage side=5.8u ; 51 fF
xi_a a_b a vdd vss clockgen_inv ; delays the rise of phic, which widens its gap to phi2e

* EDGE LOGIC
* Each gate gives the complement of its phase. One input of each takes the edge after a rising clk and the other
* the edge after a falling clk. The input next to the rail of each stack is the one that never turns off while the
* other is off, so that no stack node floats at a rail through a clock edge.
xg_lat a_b t0_b y_lat vdd vss clockgen_nand2
xg_p2e c_b t0_b y_p2e vdd vss clockgen_nand2
xg_pc a c_b y_pc vdd vss clockgen_nand2
xg_p2 c_b g_b y_p2 vdd vss clockgen_nor2
xg_p1 f b y_p1 vdd vss clockgen_nand2
xg_p1e f t0 y_p1e vdd vss clockgen_nand2
xg_pk y_p1 y_p2e y_pk vdd vss clockgen_nand2

* SAMPLE WINDOW
* e falls 3 ns after c_b rises on a falling clk and rises 3 ns after it falls on a rising clk, so phi2s and phi2f
* rise after phi2, fall after phic and before phi2. The latches change only in phi1, while e is high, so a change
* of SAMPLE makes no edge.
xg_ps e sq sq_b y_ps vdd vss clockgen_select
xg_pf e sq_b sq y_pf vdd vss clockgen_select

* CLOCK-PRESENT FLAG
* Each phic pulse charges run to vdd, and between pulses it holds by its capacitance. With the clock stopped, as at
* the DC operating point, leakage takes run below the high threshold of its inverter, the weak nmos then holds it at
* ground, and both latches open, so that they come up holding their inputs rather than a state the solver picks.
xpr run phic_b vdd vdd sg13_hv_pmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; outruns xnr
xnr run run_b vss vss sg13_hv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; holds run low only
xrp run_b run vdd vdd sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrn run_b run vss vss sg13_hv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; threshold near 2.3 V
xc_run run vss cap_cmim w=3.9u l=3.9u ; 23 fF holds run against the edges of phic_b

* LATCHES
xl_s sample phi1 phi1_b run run_b sq sq_b vdd vss clockgen_latch
xl_l last phi1 phi1_b run run_b lq lq_b vdd vss clockgen_latch

* DRIVERS
* Each phase is the single inverter of its driver, sized for its load in the converter.
xo_lat y_lat lat_b lat vdd vss clockgen_drive wn=0.3u wp=0.8u ; 30 fF of comparator clock gates
xo_p2e y_p2e phi2e_b phi2e vdd vss clockgen_drive wn=0.3u wp=0.8u ; 10 and 20 fF
xo_pc y_pc phic_b phic vdd vss clockgen_drive wn=0.3u wp=0.8u ; 20 and 40 fF
xo_p2 y_p2 phi2_b phi2 vdd vss clockgen_drive wn=0.6u wp=1.6u ; 130 fF with the wire
xo_p1 y_p1 phi1_b phi1 vdd vss clockgen_drive wn=0.7u wp=1.8u ; 140 and 230 fF with the wire
xo_p1e y_p1e phi1e_b phi1e vdd vss clockgen_drive wn=0.3u wp=0.8u ; 20 and 40 fF
xo_pk y_pk park_b park vdd vss clockgen_drive wn=0.3u wp=0.8u ; 10 and 20 fF
xo_ps y_ps phi2s_b phi2s vdd vss clockgen_drive wn=0.4u wp=1u ; 40 and 75 fF
xo_pf y_pf phi2f_b phi2f vdd vss clockgen_drive wn=0.4u wp=1u ; 40 and 75 fF
xo_lq lq lastq lastq_b vdd vss clockgen_drive wn=0.3u wp=0.8u ; 30 fF
.ends clockgen

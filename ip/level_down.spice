.subckt level_down vdd vddd vss in out
* The first inverter has hv gates, since its input swings to VDD. Its pmos is off while the input is high because
* the gate then sits above VDDD.
xm_a_n mid in vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum, 1.2 V load
xm_a_p mid in vddd vddd sg13_hv_pmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; 3x, weak at 1.08 V
xm_b_n out mid vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives a standard-cell input
xm_b_p out mid vddd vddd sg13_hv_pmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
.ends level_down

.subckt level_up vdd vddd vss in out out_b
* LOW SIDE INVERTER
xm_inv_n in_b in vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives one pull-down gate
xm_inv_p in_b in vddd vddd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 4x, hv pmos is weak at 1.08 V

* CROSS-COUPLED STAGE
* The pull-downs see only VDDD on their gates, so they are made 4u wide against 0.5u by 1u pull-ups. This keeps
* a 3:1 current margin at ss, -40 C, VDD 3.6 V and VDDD 1.08 V, where the pull-ups are strongest.
xm_down_a side_a in vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_down_b side_b in_b vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_up_a side_a side_b vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_up_b side_b side_a vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* The input edge couples through the pull-down's gate-drain capacitance into these small nodes, and took side_a
* to -0.46 V at each falling CLK edge, a few ns before the conversion run stopped. 13 fF a side keeps them within
* the rails.
xc_a side_a vss cap_cmim w=3u l=3u
xc_b side_b vss cap_cmim w=3u l=3u

* OUTPUT BUFFERS
xm_ob_n out_b side_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; light load on side_b
xm_ob_p out_b side_b vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_o_n out out_b vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives the clock generator input
xm_o_p out out_b vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends level_up

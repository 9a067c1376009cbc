.subckt bias vdd vss ibias iref_sha iref_mdac
* INPUT DIODES
* IBIAS enters here and sets both mirrors, so no start-up loop is needed.
xm_in ibias ibias n_gate vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; cascode diode, 2x the mirror L for headroom
xm_ref n_gate n_gate vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; long L for 1 % copy accuracy
xcw_gate n_gate vss cparasitic c=40f
xcw_casc ibias vss cparasitic c=40f

* SHA BRANCH
xm_sha_low n_sha n_gate vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; matches xm_ref, 10 uA
xm_sha_casc iref_sha ibias n_sha vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; cascode, output resistance near 1 GOhm
xcw_sha iref_sha vss cparasitic c=60f

* MDAC BRANCH
xm_mdac_low n_mdac n_gate vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; matches xm_ref, 10 uA
xm_mdac_casc iref_mdac ibias n_mdac vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; cascode, output resistance near 1 GOhm
xcw_mdac iref_mdac vss cparasitic c=60f
.ends bias

clockgen bench
.include ../ip/level_up.spice
.include ../ip/clockgen.spice
.param period=333.333n

* SUPPLIES
* The generator has its own source, so that power_uw is its own.
vdd vdd 0 {vdd}
vdd_shift vdd_shift 0 {vdd}
vddd vddd 0 {vddd}

* CLOCK AND SEQUENCER OUTPUTS THROUGH THE LEVEL SHIFTERS, AS IN THE CONVERTER
* CLK comes from 50 Ohm with 1 ns edges. SAMPLE is high in clock 1 and LAST in clock 3, once in twelve clocks, and
* each changes 0.1 ns after the CLK pin rises with the 0.2 ns edges of the sequencer's bridge.
vclk clk_source 0 pulse(0 {vddd} 10n 1n 1n {period/2 - 1n} {period})
rclk clk_source clk_pin 50
xup_clk vdd_shift vddd 0 clk_pin clk clk_b level_up
vsample sample_source 0 pulse(0 {vddd} {10.6n + period} 0.2n 0.2n {period - 0.2n} {12*period})
xbuf_sample sample_lv sample_source vddd 0 sg13g2_buf_2
xup_sample vdd_shift vddd 0 sample_lv sample sample_b level_up
vlast last_source 0 pulse(0 {vddd} {10.6n + 3*period} 0.2n 0.2n {period - 0.2n} {12*period})
xbuf_last last_lv last_source vddd 0 sg13g2_buf_2
xup_last vdd_shift vddd 0 last_lv last last_b level_up

xdut vdd 0 clk sample last phi1 phi1_b phi1e phi1e_b lat lat_b phi2 phi2_b phi2e phi2e_b phic phic_b
+ park park_b phi2s phi2s_b phi2f phi2f_b lastq lastq_b clockgen

* LOADS AS IN THE CONVERTER
* Every gate that each phase drives in the converter, all at L = 0.45 um, with the switch channels at VCM, and the
* wire loads of core.spice. The decode gates of the MDAC on phi2 are split by type, their pmos sources at vdd.
vcm cm_source 0 1.65
rcm cm_source cm 10
* phi1: SHA flip-around 2 x 8 um, MDAC sampling 4 x 4 um, output reset 2 x 2 um and CMFB 8 x 1 um
xg_phi1 cm phi1 cm 0 sg13_hv_nmos w=44u l=0.45u ng=5 as=14.96p ad=14.96p ps=88.68u pd=88.68u
xg_phi1_b cm phi1_b cm vdd sg13_hv_pmos w=88u l=0.45u ng=10 as=29.92p ad=29.92p ps=176.7u pd=176.7u
xw_phi1 phi1 0 cparasitic c=60f
xw_phi1_b phi1_b 0 cparasitic c=60f
* phi1e: MDAC bottom plates 2 x 4 um
xg_phi1e cm phi1e cm 0 sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xg_phi1e_b cm phi1e_b cm vdd sg13_hv_pmos w=16u l=0.45u ng=2 as=5.44p ad=5.44p ps=32.68u pd=32.68u
* phi2: MDAC feedback 2 x 8 um, decode nmos 2 + 2 + 3 um and pmos 3 x 2 um, CMFB 8 x 1 um
xg_phi2 cm phi2 cm 0 sg13_hv_nmos w=31u l=0.45u ng=4 as=10.54p ad=10.54p ps=62.68u pd=62.68u
xg_phi2_decode vdd phi2 vdd vdd sg13_hv_pmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xg_phi2_b cm phi2_b cm vdd sg13_hv_pmos w=48u l=0.45u ng=6 as=16.32p ad=16.32p ps=96.68u pd=96.68u
xw_phi2 phi2 0 cparasitic c=60f
xw_phi2_b phi2_b 0 cparasitic c=60f
* phi2e: SHA unity-gain switches 2 x 2 um
xg_phi2e cm phi2e cm 0 sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xg_phi2e_b cm phi2e_b cm vdd sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* phic: SHA bottom plates 2 x 4 um
xg_phic cm phic cm 0 sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xg_phic_b cm phic_b cm vdd sg13_hv_pmos w=16u l=0.45u ng=2 as=5.44p ad=5.44p ps=32.68u pd=32.68u
* park: SHA output park 2 x 2 um
xg_park cm park cm 0 sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xg_park_b cm park_b cm vdd sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* phi2s and phi2f: SHA input and residue switches 2 x 8 um each
xg_phi2s cm phi2s cm 0 sg13_hv_nmos w=16u l=0.45u ng=2 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xg_phi2s_b cm phi2s_b cm vdd sg13_hv_pmos w=32u l=0.45u ng=4 as=10.88p ad=10.88p ps=64.68u pd=64.68u
xg_phi2f cm phi2f cm 0 sg13_hv_nmos w=16u l=0.45u ng=2 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xg_phi2f_b cm phi2f_b cm vdd sg13_hv_pmos w=32u l=0.45u ng=4 as=10.88p ad=10.88p ps=64.68u pd=64.68u
* lat: the inverter at the clock input of each comparator, 1 um nmos and 2 um pmos; lat_b has no load
xg_lat lat_load lat 0 0 sg13_hv_nmos w=2u l=0.45u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xg_lat_p lat_load lat vdd vdd sg13_hv_pmos w=4u l=0.45u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* lastq and lastq_b: threshold select of cmp_hi, 2 x 2 um nmos and 2 x 4 um pmos on each
xg_lastq cm lastq cm 0 sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xg_lastq_p cm lastq cm vdd sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xg_lastq_b cm lastq_b cm 0 sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xg_lastq_b_p cm lastq_b cm vdd sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* KLU and reltol 1e-3 moved the least gap by 6 ps and the excursion by 5 mV at tt. See doc/accuracy.rst.
.options method=gear reltol=1e-3 klu
.control
* Every node of the generator, for the excursion beyond the rails.
set ports = ( clk sample last phi1 phi1_b phi1e phi1e_b lat lat_b phi2 phi2_b phi2e phi2e_b phic phic_b park park_b phi2s phi2s_b phi2f phi2f_b lastq lastq_b )
set taps = ( xdut.t0_b xdut.t0 xdut.a_b xdut.b xdut.c_b xdut.e xdut.g_b xdut.f xdut.a )
set stages = ( xdut.xd_a.node xdut.xd_b.node xdut.xd_c.node xdut.xd_e.node xdut.xd_g.node xdut.xd_f.node )
set gates = ( xdut.y_lat xdut.y_p2e xdut.y_pc xdut.y_p2 xdut.y_p1 xdut.y_p1e xdut.y_pk xdut.y_ps xdut.y_pf )
set stacks = ( xdut.xg_lat.mid xdut.xg_p2e.mid xdut.xg_pc.mid xdut.xg_p2.mid xdut.xg_p1.mid xdut.xg_p1e.mid xdut.xg_pk.mid )
set drivers = ( xdut.xo_lat.n1 xdut.xo_p2e.n1 xdut.xo_pc.n1 xdut.xo_p2.n1 xdut.xo_p1.n1 xdut.xo_p1e.n1 xdut.xo_pk.n1 xdut.xo_ps.n1 xdut.xo_pf.n1 xdut.xo_lq.n1 )
set latches = ( xdut.run xdut.run_b xdut.sq xdut.sq_b xdut.lq xdut.lq_b xdut.xl_s.m xdut.xl_l.m )
save clk_pin vdd vddd vdd#branch $ports $taps $stages $gates $stacks $drivers $latches
tran 0.05n 1850n
let half = v(vdd)[0]/2
let period = 333.333e-9
let pin_half = v(vddd)[0]/2
let supply = v(vdd)[0]

* LEVEL SHIFTER DELAY IN CLOCK 2
* The edges below are timed from clk, the generator's input, which follows the CLK pin by this delay.
meas tran shift_rise trig v(clk_pin) val=$&pin_half rise=1 td=600n targ v(clk) val=$&half rise=1 td=600n
meas tran shift_fall trig v(clk_pin) val=$&pin_half fall=1 td=800n targ v(clk) val=$&half fall=1 td=800n
let shift_rise_ns = shift_rise*1e9
let shift_fall_ns = shift_fall*1e9
echo "shift_rise_ns = $&shift_rise_ns"
echo "shift_fall_ns = $&shift_fall_ns"

* EDGES AFTER CLK RISES IN CLOCK 2
meas tran phi2e_fall trig v(clk) val=$&half rise=1 td=600n targ v(phi2e) val=$&half fall=1 td=600n
meas tran phic_rise trig v(clk) val=$&half rise=1 td=600n targ v(phic) val=$&half rise=1 td=600n
meas tran phic_fall trig v(clk) val=$&half rise=1 td=600n targ v(phic) val=$&half fall=1 td=600n
meas tran phi2s_fall trig v(clk) val=$&half rise=1 td=600n targ v(phi2s) val=$&half fall=1 td=600n
meas tran phi2_fall trig v(clk) val=$&half rise=1 td=600n targ v(phi2) val=$&half fall=1 td=600n
meas tran phi1_rise trig v(clk) val=$&half rise=1 td=600n targ v(phi1) val=$&half rise=1 td=600n
* EDGES AFTER CLK FALLS IN CLOCK 2
meas tran phi1e_fall trig v(clk) val=$&half fall=1 td=800n targ v(phi1e) val=$&half fall=1 td=800n
meas tran lat_rise trig v(clk) val=$&half fall=1 td=800n targ v(lat) val=$&half rise=1 td=800n
meas tran phi1_fall trig v(clk) val=$&half fall=1 td=800n targ v(phi1) val=$&half fall=1 td=800n
meas tran phi2_rise trig v(clk) val=$&half fall=1 td=800n targ v(phi2) val=$&half rise=1 td=800n
meas tran phi2f_rise trig v(clk) val=$&half fall=1 td=800n targ v(phi2f) val=$&half rise=1 td=800n
* phi2s rises in clock 1, phi2f falls in clock 3
meas tran phi2s_rise trig v(clk) val=$&half fall=1 td=400n targ v(phi2s) val=$&half rise=1 td=400n
meas tran phi2f_fall trig v(clk) val=$&half rise=1 td=900n targ v(phi2f) val=$&half fall=1 td=900n

let phi2e_fall_ns = phi2e_fall*1e9
let phic_rise_ns = phic_rise*1e9
let phic_fall_ns = phic_fall*1e9
let phi2s_fall_ns = phi2s_fall*1e9
let phi2f_fall_ns = phi2f_fall*1e9
let phi2_fall_ns = phi2_fall*1e9
let phi1_rise_ns = phi1_rise*1e9
let phi1e_fall_ns = phi1e_fall*1e9
let lat_rise_ns = lat_rise*1e9
let phi1_fall_ns = phi1_fall*1e9
let phi2_rise_ns = phi2_rise*1e9
let phi2s_rise_ns = phi2s_rise*1e9
let phi2f_rise_ns = phi2f_rise*1e9
echo "phi2e_fall_ns = $&phi2e_fall_ns"
echo "phic_rise_ns = $&phic_rise_ns"
echo "phic_fall_ns = $&phic_fall_ns"
echo "phi2s_fall_ns = $&phi2s_fall_ns"
echo "phi2f_fall_ns = $&phi2f_fall_ns"
echo "phi2_fall_ns = $&phi2_fall_ns"
echo "phi1_rise_ns = $&phi1_rise_ns"
echo "phi1e_fall_ns = $&phi1e_fall_ns"
echo "lat_rise_ns = $&lat_rise_ns"
echo "phi1_fall_ns = $&phi1_fall_ns"
echo "phi2_rise_ns = $&phi2_rise_ns"
echo "phi2s_rise_ns = $&phi2s_rise_ns"
echo "phi2f_rise_ns = $&phi2f_rise_ns"

* MDAC WINDOW
* from phi2 rising in clock 2 to phic falling in clock 3
meas tran mdac_window trig v(phi2) val=$&half rise=1 td=800n targ v(phic) val=$&half fall=1 td=900n
let mdac_window_ns = mdac_window*1e9
echo "mdac_window_ns = $&mdac_window_ns"

* REQUIRED GAPS
* The top plates leave only after the sampling instant: phic falls before phi2s (clock 2) and phi2f (clock 3)
* fall, and phic_b rises before phi2s_b and phi2f_b rise.
meas tran gap_phi2s_fall trig v(phic) val=$&half fall=1 td=600n targ v(phi2s) val=$&half fall=1 td=600n
meas tran gap_phi2f_fall trig v(phic) val=$&half fall=1 td=900n targ v(phi2f) val=$&half fall=1 td=900n
meas tran gap_phi2s_b_rise trig v(phic_b) val=$&half rise=1 td=600n targ v(phi2s_b) val=$&half rise=1 td=600n
meas tran gap_phi2f_b_rise trig v(phic_b) val=$&half rise=1 td=900n targ v(phi2f_b) val=$&half rise=1 td=900n
* COMPLEMENT GAPS
* Each driver makes the bare phase one inverter before its complement, so a pmos half turns off after its nmos
* half. Each pmos half must be off before the next phase's switches turn on, and off before the later phase opens.
meas tran phi2e_b_rise trig v(clk) val=$&half rise=1 td=600n targ v(phi2e_b) val=$&half rise=1 td=600n
meas tran phic_b_fall trig v(clk) val=$&half rise=1 td=600n targ v(phic_b) val=$&half fall=1 td=600n
meas tran phic_b_rise trig v(clk) val=$&half rise=1 td=600n targ v(phic_b) val=$&half rise=1 td=600n
meas tran phi2_b_rise trig v(clk) val=$&half rise=1 td=600n targ v(phi2_b) val=$&half rise=1 td=600n
meas tran phi1_b_fall trig v(clk) val=$&half rise=1 td=600n targ v(phi1_b) val=$&half fall=1 td=600n
meas tran phi1e_b_rise trig v(clk) val=$&half fall=1 td=800n targ v(phi1e_b) val=$&half rise=1 td=800n
meas tran phi1_b_rise trig v(clk) val=$&half fall=1 td=800n targ v(phi1_b) val=$&half rise=1 td=800n
meas tran phi2_b_fall trig v(clk) val=$&half fall=1 td=800n targ v(phi2_b) val=$&half fall=1 td=800n
meas tran gap_phi2s_fall_b trig v(phic_b) val=$&half rise=1 td=600n targ v(phi2s) val=$&half fall=1 td=600n
meas tran gap_phi2f_fall_b trig v(phic_b) val=$&half rise=1 td=900n targ v(phi2f) val=$&half fall=1 td=900n
let gap_phic_on_b = phic_b_fall - phi2e_b_rise
let gap_phic_rise_b = phic_rise - phi2e_b_rise
let gap_phic_b_fall = phic_b_fall - phi2e_fall
let gap_phi2_fall_b = phi2_fall - phic_b_rise
let gap_phi2_b_rise = phi2_b_rise - phic_b_rise
let gap_phi1_on_b = phi1_b_fall - phi2_b_rise
let gap_phi1_rise_b = phi1_rise - phi2_b_rise
let gap_phi1_b_fall = phi1_b_fall - phi2_fall
let gap_lat_rise_b = lat_rise - phi1e_b_rise
let gap_phi2_on_b = phi2_b_fall - phi1_b_rise
let gap_phi2_rise_b = phi2_rise - phi1_b_rise
let gap_phi2_b_fall = phi2_b_fall - phi1_fall
compose complement_gaps values $&gap_phic_on_b $&gap_phic_rise_b $&gap_phic_b_fall $&gap_phi2_fall_b $&gap_phi2_b_rise $&gap_phi1_on_b $&gap_phi1_rise_b $&gap_phi1_b_fall $&gap_lat_rise_b $&gap_phi2_on_b $&gap_phi2_rise_b $&gap_phi2_b_fall $&gap_phi2s_fall_b $&gap_phi2f_fall_b
let complement_gaps_ns = complement_gaps*1e9
echo "complement gaps in ns, in the order above: $&complement_gaps_ns"
let min_complement_gap_ns = vecmin(complement_gaps)*1e9
echo "min_complement_gap_ns = $&min_complement_gap_ns"

* BARE PHASE GAPS
let gap_phic_rise = phic_rise - phi2e_fall
let gap_phi2_fall = phi2_fall - phic_fall
let gap_phi1_rise = phi1_rise - phi2_fall
let gap_lat_rise = lat_rise - phi1e_fall
let gap_phi1_fall = phi1_fall - lat_rise
let gap_phi2_rise = phi2_rise - phi1_fall
compose gaps values $&gap_phic_rise $&gap_phi2_fall $&gap_phi1_rise $&gap_lat_rise $&gap_phi1_fall $&gap_phi2_rise $&gap_phi2s_fall $&gap_phi2f_fall $&gap_phi2s_b_rise $&gap_phi2f_b_rise
let gaps_ns = gaps*1e9
echo "gaps in ns, in the order above: $&gaps_ns"
let min_gap_ns = vecmin(gaps)*1e9
if min_complement_gap_ns < min_gap_ns
  let min_gap_ns = min_complement_gap_ns
end
echo "min_gap_ns = $&min_gap_ns"

* SAMPLE PATH IN CLOCKS 1 TO 4
* In each clock the active one of phi2s and phi2f (phi2s in clock 1, where SAMPLE is high) must rise after phi2
* rises and fall before it falls, the other must stay low, and both must stay low from 25 ns after the next clk
* rise to the next clk fall. Each value is preset to fail, since a failed measure keeps its old value.
let errors = 0
let clock = 1
while clock < 5
  let start = clock*period
  meas tran clk_down when v(clk)=$&half fall=1 td=$&start
  meas tran clk_up when v(clk)=$&half rise=1 td=$&clk_down
  meas tran clk_next_down when v(clk)=$&half fall=1 td=$&clk_up
  let window_start = clk_down - 10e-9
  let window_end = clk_up - 5e-9
  let quiet_start = clk_up + 25e-9
  let quiet_end = clk_next_down + 5e-9
  let phi2_up = 1
  let phi2_down = 0
  let active_up = 0
  let active_down = 1
  let idle_peak = supply
  let phi2s_peak = supply
  let phi2f_peak = supply
  meas tran phi2_up when v(phi2)=$&half rise=1 td=$&window_start
  meas tran phi2_down when v(phi2)=$&half fall=1 td=$&window_end
  if clock = 1
    meas tran active_up when v(phi2s)=$&half rise=1 td=$&window_start
    meas tran active_down when v(phi2s)=$&half fall=1 td=$&window_end
    meas tran idle_peak max v(phi2f) from=$&window_start to=$&quiet_start
  else
    meas tran active_up when v(phi2f)=$&half rise=1 td=$&window_start
    meas tran active_down when v(phi2f)=$&half fall=1 td=$&window_end
    meas tran idle_peak max v(phi2s) from=$&window_start to=$&quiet_start
  end
  meas tran phi2s_peak max v(phi2s) from=$&quiet_start to=$&quiet_end
  meas tran phi2f_peak max v(phi2f) from=$&quiet_start to=$&quiet_end
  if active_up < phi2_up
    let errors = errors + 1
  end
  if active_down > phi2_down
    let errors = errors + 1
  end
  if idle_peak > half
    let errors = errors + 1
  end
  if phi2s_peak > half
    let errors = errors + 1
  end
  if phi2f_peak > half
    let errors = errors + 1
  end
  let clock = clock + 1
end
let sample_path_errors = errors
echo "sample_path_errors = $&sample_path_errors"

* EXCURSION BEYOND THE RAILS
let excursion = 0
set worst_node = none
foreach net $ports $taps $stages $gates $stacks $drivers $latches
  let above = vecmax(v($net)) - supply
  let below = -vecmin(v($net))
  let worse = above
  if below > above
    let worse = below
  end
  if worse > 0.1
    echo "excursion at $net, V above and below the rails: $&above $&below"
  end
  if above > excursion
    let excursion = above
    set worst_node = $net
  end
  if below > excursion
    let excursion = below
    set worst_node = $net
  end
end
let max_excursion_mv = excursion*1e3
echo "max_excursion_mv = $&max_excursion_mv"
echo "largest excursion at $worst_node"

* POWER OVER CLOCKS 1 TO 4
meas tran supply_current avg i(vdd) from=344n to=1677.33n
let power_uw = -supply_current*supply*1e6
echo "power_uw = $&power_uw"
* CPU TIME
* ngspice puts its own process id for $$, so this prints its own accounting line, which make cost reads.
shell cat /proc/$$/stat
.endc
.end

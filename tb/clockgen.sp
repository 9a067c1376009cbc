clockgen bench
.include ../ip/clockgen.spice

* SUPPLY AND INPUTS
vdd vdd 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} 10n 2n 2n 164.667n 333.333n)
rclk clk_source clk 50
* SAMPLE is high in clock 1 and LAST in clock 3, once in twelve clocks, changing 1 ns after clk rises.
vsample sample_source 0 pulse(0 {vdd} 344.833n 1n 1n 332.333n 4000n)
rsample sample_source sample 1k
vlast last_source 0 pulse(0 {vdd} 1011.5n 1n 1n 332.333n 4000n)
rlast last_source last 1k

xdut vdd 0 clk sample last phi1 phi1_b phi1e phi1e_b lat lat_b phi2 phi2_b phi2e phi2e_b phic phic_b
+ park park_b phi2s phi2s_b phi2f phi2f_b lastq lastq_b clockgen

* LOADS
xc1 phi1 0 cparasitic c=250f
xc2 phi1_b 0 cparasitic c=250f
xc3 phi1e 0 cparasitic c=250f
xc4 phi1e_b 0 cparasitic c=250f
xc5 phi2 0 cparasitic c=250f
xc6 phi2_b 0 cparasitic c=250f
xc7 phi2e 0 cparasitic c=250f
xc8 phi2e_b 0 cparasitic c=250f
xc9 phic 0 cparasitic c=250f
xc10 phic_b 0 cparasitic c=250f
xc11 park 0 cparasitic c=250f
xc12 park_b 0 cparasitic c=250f
xc13 phi2s 0 cparasitic c=250f
xc14 phi2s_b 0 cparasitic c=250f
xc15 phi2f 0 cparasitic c=250f
xc16 phi2f_b 0 cparasitic c=250f
xc17 lat 0 cparasitic c=60f
xc18 lat_b 0 cparasitic c=60f
xc19 lastq 0 cparasitic c=40f
xc20 lastq_b 0 cparasitic c=40f

.options method=gear reltol=1e-4
.control
save clk phi1 phi1e lat phi2 phi2e phic phi2s phi2f vdd vdd#branch
tran 0.05n 1850n
let half = v(vdd)[0]/2
let period = 333.333e-9

* EDGES AFTER CLK RISES IN CLOCK 2
meas tran phi2e_fall trig v(clk) val=$&half rise=1 td=600n targ v(phi2e) val=$&half fall=1 td=600n
meas tran phic_rise trig v(clk) val=$&half rise=1 td=600n targ v(phic) val=$&half rise=1 td=600n
meas tran phic_fall trig v(clk) val=$&half rise=1 td=600n targ v(phic) val=$&half fall=1 td=600n
meas tran phi2_fall trig v(clk) val=$&half rise=1 td=600n targ v(phi2) val=$&half fall=1 td=600n
meas tran phi1_rise trig v(clk) val=$&half rise=1 td=600n targ v(phi1) val=$&half rise=1 td=600n
* EDGES AFTER CLK FALLS IN CLOCK 2
meas tran phi1e_fall trig v(clk) val=$&half fall=1 td=800n targ v(phi1e) val=$&half fall=1 td=800n
meas tran lat_rise trig v(clk) val=$&half fall=1 td=800n targ v(lat) val=$&half rise=1 td=800n
meas tran phi1_fall trig v(clk) val=$&half fall=1 td=800n targ v(phi1) val=$&half fall=1 td=800n
meas tran phi2_rise trig v(clk) val=$&half fall=1 td=800n targ v(phi2) val=$&half rise=1 td=800n

let phi2e_fall_ns = phi2e_fall*1e9
let phic_rise_ns = phic_rise*1e9
let phic_fall_ns = phic_fall*1e9
let phi2_fall_ns = phi2_fall*1e9
let phi1_rise_ns = phi1_rise*1e9
let phi1e_fall_ns = phi1e_fall*1e9
let lat_rise_ns = lat_rise*1e9
let phi1_fall_ns = phi1_fall*1e9
let phi2_rise_ns = phi2_rise*1e9
echo "phi2e_fall_ns = $&phi2e_fall_ns"
echo "phic_rise_ns = $&phic_rise_ns"
echo "phic_fall_ns = $&phic_fall_ns"
echo "phi2_fall_ns = $&phi2_fall_ns"
echo "phi1_rise_ns = $&phi1_rise_ns"
echo "phi1e_fall_ns = $&phi1e_fall_ns"
echo "lat_rise_ns = $&lat_rise_ns"
echo "phi1_fall_ns = $&phi1_fall_ns"
echo "phi2_rise_ns = $&phi2_rise_ns"

* REQUIRED GAPS
let gap_phic_rise = phic_rise - phi2e_fall
let gap_phi2_fall = phi2_fall - phic_fall
let gap_phi1_rise = phi1_rise - phi2_fall
let gap_lat_rise = lat_rise - phi1e_fall
let gap_phi1_fall = phi1_fall - lat_rise
let gap_phi2_rise = phi2_rise - phi1_fall
compose gaps values $&gap_phic_rise $&gap_phi2_fall $&gap_phi1_rise $&gap_lat_rise $&gap_phi1_fall $&gap_phi2_rise
let min_gap_ns = vecmin(gaps)*1e9
echo "min_gap_ns = $&min_gap_ns"

* SAMPLE PATH IN CLOCKS 1 TO 4
* In each clock the active one of phi2s and phi2f (phi2s in clock 1, where SAMPLE is high) must rise after phi2
* rises and fall before it falls, the other must stay low, and both must stay low from then to the next clk fall.
* Each value is preset to fail, since a failed measure keeps its old value.
let errors = 0
let clock = 1
while clock < 5
  let window_start = 177.667e-9 + clock*period - 10e-9
  let window_end = 11e-9 + (clock + 1)*period - 5e-9
  let quiet_start = 11e-9 + (clock + 1)*period + 25e-9
  let quiet_end = 177.667e-9 + (clock + 1)*period + 5e-9
  let phi2_up = 1
  let phi2_down = 0
  let active_up = 0
  let active_down = 1
  let idle_peak = v(vdd)[0]
  let phi2s_peak = v(vdd)[0]
  let phi2f_peak = v(vdd)[0]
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

* POWER OVER CLOCKS 1 TO 4
meas tran supply_current avg i(vdd) from=344.333n to=1677.67n
let power_uw = -supply_current*v(vdd)[0]*1e6
echo "power_uw = $&power_uw"
.endc
.end

clockgen bench
.include ../ip/clockgen.spice

* SUPPLY AND INPUTS
vdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 10n 2n 2n 164.667n 333.333n)
rclk clk_src clk 50
* SAMPLE high in clock 1 and LAST in clock 3, each once in twelve clocks, 1 ns after clk rises
vsample sample_src 0 pulse(0 {vdd} 344.833n 1n 1n 332.333n 4000n)
rsample sample_src sample 1k
vlast last_src 0 pulse(0 {vdd} 1011.5n 1n 1n 332.333n 4000n)
rlast last_src last 1k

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
save clk phi1 phi1e lat phi2 phi2e phic phi2s phi2f park lastq vdd vdd#branch
tran 0.05n 1850n
let half = v(vdd)[0]/2
let tp = 333.333e-9

* EDGES AFTER CLK RISES IN CLOCK 2
meas tran p2e_f trig v(clk) val=$&half rise=1 td=600n targ v(phi2e) val=$&half fall=1 td=600n
meas tran pc_r trig v(clk) val=$&half rise=1 td=600n targ v(phic) val=$&half rise=1 td=600n
meas tran pc_f trig v(clk) val=$&half rise=1 td=600n targ v(phic) val=$&half fall=1 td=600n
meas tran p2_f trig v(clk) val=$&half rise=1 td=600n targ v(phi2) val=$&half fall=1 td=600n
meas tran p1_r trig v(clk) val=$&half rise=1 td=600n targ v(phi1) val=$&half rise=1 td=600n
* EDGES AFTER CLK FALLS IN CLOCK 2
meas tran p1e_f trig v(clk) val=$&half fall=1 td=800n targ v(phi1e) val=$&half fall=1 td=800n
meas tran lat_r trig v(clk) val=$&half fall=1 td=800n targ v(lat) val=$&half rise=1 td=800n
meas tran p1_f trig v(clk) val=$&half fall=1 td=800n targ v(phi1) val=$&half fall=1 td=800n
meas tran p2_r trig v(clk) val=$&half fall=1 td=800n targ v(phi2) val=$&half rise=1 td=800n

let phi2e_fall_ns = p2e_f*1e9
let phic_rise_ns = pc_r*1e9
let phic_fall_ns = pc_f*1e9
let phi2_fall_ns = p2_f*1e9
let phi1_rise_ns = p1_r*1e9
let phi1e_fall_ns = p1e_f*1e9
let lat_rise_ns = lat_r*1e9
let phi1_fall_ns = p1_f*1e9
let phi2_rise_ns = p2_r*1e9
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
let g1 = pc_r - p2e_f
let g2 = p2_f - pc_f
let g3 = p1_r - p2_f
let g4 = lat_r - p1e_f
let g5 = p1_f - lat_r
let g6 = p2_r - p1_f
compose gaps values $&g1 $&g2 $&g3 $&g4 $&g5 $&g6
let min_gap_ns = vecmin(gaps)*1e9
echo "min_gap_ns = $&min_gap_ns"

* SAMPLE PATH IN CLOCKS 1 TO 4
* The active one of phi2s and phi2f must rise after phi2 rises and fall before it falls, the other must stay low,
* and both must stay low from phi2 falling to the next clk fall.
let errors = 0
let k = 1
while k < 5
  let t1 = 177.667e-9 + k*tp - 10e-9
  let t2 = 11e-9 + (k+1)*tp - 5e-9
  let t3 = 11e-9 + (k+1)*tp + 25e-9
  let t4 = 177.667e-9 + (k+1)*tp + 5e-9
  let pr = 1
  let pf = 0
  let ar = 0
  let af = 1
  let im = v(vdd)[0]
  let qs = v(vdd)[0]
  let qf = v(vdd)[0]
  meas tran pr when v(phi2)=$&half rise=1 td=$&t1
  meas tran pf when v(phi2)=$&half fall=1 td=$&t2
  if k = 1
    meas tran ar when v(phi2s)=$&half rise=1 td=$&t1
    meas tran af when v(phi2s)=$&half fall=1 td=$&t2
    meas tran im max v(phi2f) from=$&t1 to=$&t3
  else
    meas tran ar when v(phi2f)=$&half rise=1 td=$&t1
    meas tran af when v(phi2f)=$&half fall=1 td=$&t2
    meas tran im max v(phi2s) from=$&t1 to=$&t3
  end
  meas tran qs max v(phi2s) from=$&t3 to=$&t4
  meas tran qf max v(phi2f) from=$&t3 to=$&t4
  if ar < pr
    let errors = errors + 1
  end
  if af > pf
    let errors = errors + 1
  end
  if im > half
    let errors = errors + 1
  end
  if qs > half
    let errors = errors + 1
  end
  if qf > half
    let errors = errors + 1
  end
  let k = k + 1
end
let sample_path_errors = errors
echo "sample_path_errors = $&sample_path_errors"

* POWER OVER CLOCKS 1 TO 4
meas tran idd avg i(vdd) from=344.333n to=1677.67n
let power_uw = -idd*v(vdd)[0]*1e6
echo "power_uw = $&power_uw"
.endc
.end

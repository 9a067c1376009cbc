comparator: decisions at 1 mV overdrive around +-Vref/4 and 0
.include ../ip/ladder.spice
.include ../ip/comparator.spice

* SUPPLIES
* one source a comparator, so each one's power is read alone
vdd_hi vdd_hi 0 {vdd}
vdd_lo vdd_lo 0 {vdd}

* REFERENCE LADDER
vrefp vrefp_src 0 2.15
vrefn vrefn_src 0 1.15
rrefp vrefp_src vrefp 10
rrefn vrefn_src vrefn 10
vvcm vcm_src 0 1.65
rvcm vcm_src vcm 10
xladder vrefp vrefn vcm tap_hi tap_mid tap_lo 0 ladder

* SHA OUTPUT
* inp - inn steps 20 ns after each decision to the next value: 0.251 0.249 0.251 0.249 -0.249 -0.251 -0.249 -0.251
* with sel low, then 0.001 -0.001 0.001 -0.001 with sel high
vcm cm 0 1.65
vsig_p inp_src cm pwl(
+ 0 0.1255 120.000n 0.1255 121.000n 0.1245 453.333n 0.1245 454.333n 0.1255 786.667n 0.1255
+ 787.667n 0.1245 1120.000n 0.1245 1121.000n -0.1245 1453.333n -0.1245 1454.333n -0.1255 1786.667n -0.1255
+ 1787.667n -0.1245 2120.000n -0.1245 2121.000n -0.1255 2453.333n -0.1255 2454.333n 0.0005 2786.667n 0.0005
+ 2787.667n -0.0005 3120.000n -0.0005 3121.000n 0.0005 3453.333n 0.0005 3454.333n -0.0005)
vsig_n cm inn_src pwl(
+ 0 0.1255 120.000n 0.1255 121.000n 0.1245 453.333n 0.1245 454.333n 0.1255 786.667n 0.1255
+ 787.667n 0.1245 1120.000n 0.1245 1121.000n -0.1245 1453.333n -0.1245 1454.333n -0.1255 1786.667n -0.1255
+ 1787.667n -0.1245 2120.000n -0.1245 2121.000n -0.1255 2453.333n -0.1255 2454.333n 0.0005 2786.667n 0.0005
+ 2787.667n -0.0005 3120.000n -0.0005 3121.000n 0.0005 3453.333n 0.0005 3454.333n -0.0005)
rsig_p inp_src inp 1k
rsig_n inn_src inn 1k

* CLOCK AND SELECT
* lat rises at 100 ns + k / 3 MHz, sel rises in the reset before the ninth decision
vlat lat_src 0 pulse(0 {vdd} 100n 1n 1n 163n 333.333n)
rlat lat_src lat 50
vsel sel_src 0 pwl(0 0 2683.333n 0 2684.333n {vdd})
vsel_b sel_b_src 0 pwl(0 {vdd} 2683.333n {vdd} 2684.333n 0)
rsel sel_src sel 50
rsel_b sel_b_src sel_b 50

* COMPARATORS
xcmp_hi vdd_hi 0 inp inn tap_hi tap_lo tap_mid sel sel_b lat q_hi q_b_hi comparator
xcmp_lo vdd_lo 0 inp inn tap_lo tap_hi tap_mid sel sel_b lat q_lo q_b_lo comparator

* LOADS
* level shifter 10 fF and MDAC decode 30 fF; the wire is inside the cell
cq_hi q_hi 0 40f
cqb_hi q_b_hi 0 40f
cq_lo q_lo 0 40f
cqb_lo q_b_lo 0 40f

.option method=gear reltol=1e-4
.control
save lat q_hi q_b_hi q_lo q_b_lo inp inn tap_hi tap_lo tap_mid vdd_hi i(vdd_hi) i(vdd_lo)
tran 20p 4100n 0 50p
let signal = v(inp) - v(inn)
let taps = v(tap_hi) - v(tap_lo)

* DECISIONS
meas tran supply find v(vdd_hi) at=50n
let half = supply / 2

* START STATE
* q and q_b from the operating point are complementary rails
meas tran start_hi find v(q_hi) at=0
meas tran start_b_hi find v(q_b_hi) at=0
meas tran start_lo find v(q_lo) at=0
meas tran start_b_lo find v(q_b_lo) at=0
let start_defined = 1
if abs(start_hi - start_b_hi) lt 0.9 * supply
  let start_defined = 0
end
if abs(start_lo - start_b_lo) lt 0.9 * supply
  let start_defined = 0
end
compose expect_hi values 1 0 1 0 0 0 0 0 1 0 1 0
compose expect_lo values 1 1 1 1 1 0 1 0 1 0 1 0
let wrong = 0
let resolve = 0
let kick_signal = 0
let kick_tap = 0
let k = 0
while k < 12
  let edge = k + 1
  meas tran t_lat when v(lat)=$&half rise=$&edge
  let t_before = t_lat - 2n
  let t_use = t_lat + 8n
  let t_kick = t_lat + 10n
  meas tran hi_before find v(q_hi) at=$&t_before
  meas tran hi_after find v(q_hi) at=$&t_use
  meas tran lo_before find v(q_lo) at=$&t_before
  meas tran lo_after find v(q_lo) at=$&t_use
  let got_hi = hi_after gt half
  let got_lo = lo_after gt half
  if got_hi ne expect_hi[$&k]
    let wrong = wrong + 1
  end
  if got_lo ne expect_lo[$&k]
    let wrong = wrong + 1
  end
* time to the later of q and q_b, where the output flips
  if got_hi ne (hi_before gt half)
    meas tran t_q when v(q_hi)=$&half cross=1 from=$&t_before to=$&t_kick
    meas tran t_qb when v(q_b_hi)=$&half cross=1 from=$&t_before to=$&t_kick
    if t_q - t_lat gt resolve
      let resolve = t_q - t_lat
    end
    if t_qb - t_lat gt resolve
      let resolve = t_qb - t_lat
    end
  end
  if got_lo ne (lo_before gt half)
    meas tran t_q when v(q_lo)=$&half cross=1 from=$&t_before to=$&t_kick
    meas tran t_qb when v(q_b_lo)=$&half cross=1 from=$&t_before to=$&t_kick
    if t_q - t_lat gt resolve
      let resolve = t_q - t_lat
    end
    if t_qb - t_lat gt resolve
      let resolve = t_qb - t_lat
    end
  end
* kickback after the edge, against the settled value before it
  meas tran sig_before find signal at=$&t_before
  meas tran sig_max max signal from=$&t_lat to=$&t_kick
  meas tran sig_min min signal from=$&t_lat to=$&t_kick
  meas tran tap_before find taps at=$&t_before
  meas tran tap_max max taps from=$&t_lat to=$&t_kick
  meas tran tap_min min taps from=$&t_lat to=$&t_kick
  if sig_max - sig_before gt kick_signal
    let kick_signal = sig_max - sig_before
  end
  if sig_before - sig_min gt kick_signal
    let kick_signal = sig_before - sig_min
  end
  if tap_max - tap_before gt kick_tap
    let kick_tap = tap_max - tap_before
  end
  if tap_before - tap_min gt kick_tap
    let kick_tap = tap_before - tap_min
  end
  let k = k + 1
end

* POWER
* twelve whole clock periods from just before the first decision
meas tran current_hi avg i(vdd_hi) from=90n to=4090n
meas tran current_lo avg i(vdd_lo) from=90n to=4090n
let power = -supply * current_hi
if -supply * current_lo gt power
  let power = -supply * current_lo
end

let resolve_ns = resolve * 1e9
let kickback_mv = kick_signal * 1e3
let tap_kickback_mv = kick_tap * 1e3
let power_uw = power * 1e6
echo "resolve_ns = $&resolve_ns"
echo "wrong_decisions = $&wrong"
echo "power_uw = $&power_uw"
echo "start_defined = $&start_defined"
echo "kickback_mv = $&kickback_mv"
echo "tap_kickback_mv = $&tap_kickback_mv"
.endc
.end

comparator: decisions at 1 mV overdrive around +-Vref/4 and 0, offset, kickback on the SHA output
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
* the offset search adds half its step to each side here
vsearch_p pattern_p cm 0
vsearch_n cm pattern_n 0
vsig_p inp_src pattern_p pwl(
+ 0n 0.1255 120n 0.1255 121n 0.1245 220n 0.1245 221n 0.1255 320n 0.1255 321n 0.1245 420n 0.1245
+ 421n -0.1245 520n -0.1245 521n -0.1255 620n -0.1255 621n -0.1245 720n -0.1245 721n -0.1255 820n -0.1255
+ 821n 0.0005 920n 0.0005 921n -0.0005 1020n -0.0005 1021n 0.0005 1120n 0.0005 1121n -0.0005)
vsig_n pattern_n inn_src pwl(
+ 0n 0.1255 120n 0.1255 121n 0.1245 220n 0.1245 221n 0.1255 320n 0.1255 321n 0.1245 420n 0.1245
+ 421n -0.1245 520n -0.1245 521n -0.1255 620n -0.1255 621n -0.1245 720n -0.1245 721n -0.1255 820n -0.1255
+ 821n 0.0005 920n 0.0005 921n -0.0005 1020n -0.0005 1021n 0.0005 1120n 0.0005 1121n -0.0005)

* SHA OUTPUT IMPEDANCE
* In hold the SHA output is the OTA's second stage, 1/gm near 1.5 kOhm (46 uA at gm/ID 14), with the Miller
* capacitor shorted at the edge's frequencies. The node carries 170 fF of wire, Ch and the MDAC's Cs + Cf, each
* in series with a floating plate of about 250 fF once phi1e has fallen, and the OTA's own output, 0.5 pF in all.
rsha_p inp_src hold_p 1.5k
rsha_n inn_src hold_n 1.5k
csha_p hold_p 0 0.5p
csha_n hold_n 0 0.5p

* CLOCK AND SELECT
* lat rises at 100 ns + k 100 ns, sel rises in the reset before the ninth decision
vlat lat_src 0 pulse(0 {vdd} 100n 1n 1n 45n 100n)
rlat lat_src lat 50
vsel sel_src 0 pwl(0 0 870n 0 871n {vdd})
vsel_b sel_b_src 0 pwl(0 {vdd} 870n {vdd} 871n 0)
rsel sel_src sel 50
rsel_b sel_b_src sel_b 50

* COMPARATORS
xcmp_hi vdd_hi 0 hold_p hold_n tap_hi tap_lo tap_mid sel sel_b lat q_hi q_b_hi comparator
xcmp_lo vdd_lo 0 hold_p hold_n tap_lo tap_hi tap_mid sel sel_b lat q_lo q_b_lo comparator

* LOADS
* level shifter 10 fF and MDAC decode 30 fF; the wire is inside the cell
cq_hi q_hi 0 40f
cqb_hi q_b_hi 0 40f
cq_lo q_lo 0 40f
cqb_lo q_b_lo 0 40f

* KLU and reltol 1e-3 moved no figure by more than a tenth of its margin at tt. See doc/accuracy.rst.
.option method=gear reltol=1e-3 klu
.control
* Every inner node of both comparators, for the excursion beyond the rails.
set inner = ( ref_p ref_n sig_p sig_n gate_sp gate_sn gate_rp gate_rn lat_b latd tail side_m side_p om op set reset hq hqb )
set nodes = ( q_hi q_b_hi q_lo q_b_lo )
foreach node $inner
  set nodes = ( $nodes xcmp_hi.$node xcmp_lo.$node )
end
save lat q_hi q_b_hi q_lo q_b_lo hold_p hold_n tap_hi tap_lo vdd_hi i(vdd_hi) i(vdd_lo) $nodes
tran 20p 1300n 0 0.5n
let signal = v(hold_p) - v(hold_n)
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
let kick_single = 0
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
  meas tran p_before find v(hold_p) at=$&t_before
  meas tran p_max max v(hold_p) from=$&t_lat to=$&t_kick
  meas tran p_min min v(hold_p) from=$&t_lat to=$&t_kick
  meas tran n_before find v(hold_n) at=$&t_before
  meas tran n_max max v(hold_n) from=$&t_lat to=$&t_kick
  meas tran n_min min v(hold_n) from=$&t_lat to=$&t_kick
  let kick_single = max(kick_single, max(abs(p_max - p_before), abs(p_min - p_before)))
  let kick_single = max(kick_single, max(abs(n_max - n_before), abs(n_min - n_before)))
* and after the reset edge, which comes while the SHA OTA is still in unity gain
  meas tran t_fall when v(lat)=$&half fall=$&edge
  let t_settled = t_fall - 2n
  let t_reset = t_fall + 10n
  meas tran p_before find v(hold_p) at=$&t_settled
  meas tran p_max max v(hold_p) from=$&t_fall to=$&t_reset
  meas tran p_min min v(hold_p) from=$&t_fall to=$&t_reset
  meas tran n_before find v(hold_n) at=$&t_settled
  meas tran n_max max v(hold_n) from=$&t_fall to=$&t_reset
  meas tran n_min min v(hold_n) from=$&t_fall to=$&t_reset
  let kick_single = max(kick_single, max(abs(p_max - p_before), abs(p_min - p_before)))
  let kick_single = max(kick_single, max(abs(n_max - n_before), abs(n_min - n_before)))
  meas tran sig_before find signal at=$&t_before
  meas tran sig_max max signal from=$&t_lat to=$&t_kick
  meas tran sig_min min signal from=$&t_lat to=$&t_kick
  let kick_signal = max(kick_signal, max(abs(sig_max - sig_before), abs(sig_min - sig_before)))
  meas tran tap_before find taps at=$&t_before
  meas tran tap_max max taps from=$&t_lat to=$&t_kick
  meas tran tap_min min taps from=$&t_lat to=$&t_kick
  let kick_tap = max(kick_tap, max(abs(tap_max - tap_before), abs(tap_min - tap_before)))
  let k = k + 1
end

* EXCURSION BEYOND THE RAILS
let excursion = 0
set worst_node = none
foreach node $nodes
  let above = vecmax(v($node)) - supply
  let below = -vecmin(v($node))
  if above > 0.1 or below > 0.1
    echo "excursion at $node, V above and below the rails: $&above $&below"
  end
  if above > excursion
    let excursion = above
    set worst_node = $node
  end
  if below > excursion
    let excursion = below
    set worst_node = $node
  end
end
let max_excursion_mv = excursion * 1e3
echo "largest excursion at $worst_node"

* POWER
* Energy of the twelve decisions, at the converter's 3 MHz of lat.
meas tran current_hi avg i(vdd_hi) from=90n to=1290n
meas tran current_lo avg i(vdd_lo) from=90n to=1290n
let power = -supply * current_hi * 100n / 333.333n
if -supply * current_lo * 100n / 333.333n gt power
  let power = -supply * current_lo * 100n / 333.333n
end

let resolve_ns = resolve * 1e9
let kickback_mv = kick_single * 1e3
let kickback_differential_mv = kick_signal * 1e3
let tap_kickback_mv = kick_tap * 1e3
let power_uw = power * 1e6

echo "resolve_ns = $&resolve_ns"
echo "wrong_decisions = $&wrong"
echo "power_uw = $&power_uw"
echo "start_defined = $&start_defined"
echo "kickback_mv = $&kickback_mv"
echo "kickback_differential_mv = $&kickback_differential_mv"
echo "tap_kickback_mv = $&tap_kickback_mv"
echo "max_excursion_mv = $&max_excursion_mv"

* OFFSET
* Each comparator's threshold is found by bisection over one decision from reset, with the other comparator
* deciding beside it. The search starts from the pattern's first level, 0.251 V, with lat at 10 ns. Every tran
* makes a new plot and vectors stay in their own, so the search keeps its state in shell variables. We alter
* sources rather than parameters, since a reset reads the kit's models again.
meas tran taps_dc find taps at=90n
set taps_value = "$&taps_dc"
set half_value = "$&half"
set supply_value = "$&supply"
alter @vlat[pulse] = [ 0 $supply_value 10n 1n 1n 45n 100n ]
foreach centre 0.25 -0.25
  let low = $centre - 0.251 - 0.15
  let high = $centre - 0.251 + 0.15
  set low_value = "$&low"
  set high_value = "$&high"
  repeat 11
    let middle = ($low_value + $high_value) / 2
    let side = middle / 2
    set middle_value = "$&middle"
    set side_value = "$&side"
    alter vsearch_p dc = $side_value
    alter vsearch_n dc = $side_value
    tran 10p 22n 0 0.2n
    if $centre gt 0
      meas tran decided find v(q_hi) at=20n
    else
      meas tran decided find v(q_lo) at=20n
    end
    if decided gt $half_value
      set high_value = "$middle_value"
    else
      set low_value = "$middle_value"
    end
  end
* the threshold is the taps' difference, not the nominal 0.25 V
  let trip = ($low_value + $high_value) / 2 + 0.251
  if $centre gt 0
    let offset = trip - $taps_value
    set offset_hi_value = "$&offset"
  else
    let offset = trip + $taps_value
    set offset_lo_value = "$&offset"
  end
end
let offset_hi_mv = $offset_hi_value * 1e3
let offset_lo_mv = $offset_lo_value * 1e3
let offset_mv = offset_hi_mv
if abs(offset_lo_mv) gt abs(offset_hi_mv)
  let offset_mv = offset_lo_mv
end
echo "offset_hi_mv = $&offset_hi_mv"
echo "offset_lo_mv = $&offset_lo_mv"
echo "offset_mv = $&offset_mv"
* CPU TIME
* ngspice puts its own process id for $$, so this prints its own accounting line, which make cost reads.
shell cat /proc/$$/stat
.endc
.end

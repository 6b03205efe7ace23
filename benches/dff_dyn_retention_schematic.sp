weft_dff_dyn schematic retention: how long the held state stays within the swing row with CK stopped low or high

* supplies, with one of its own for the bias cell as in the other benches
vdd vdd 0 {vdd}
vss vss 0 0
vbias vdd_bias 0 {vdd}
xbias vdd_bias vss vbn weft_bias

* MCML levels
vhigh high 0 {vdd}
vlow low 0 {vdd - vdd/3}

* Three rising edges of CK at 1 GHz capture the value. CK then stops low from its last
* falling edge at 3.5 ns, where the slave holds Q, or high from its last rising edge at
* 3 ns, where the master holds M and the open slave shows it at Q.
vclock_low ck_low 0 pwl(0 0 1n 0 1.03n {vdd} 1.5n {vdd} 1.53n 0 2n 0 2.03n {vdd}
+ 2.5n {vdd} 2.53n 0 3n 0 3.03n {vdd} 3.5n {vdd} 3.53n 0)
vclock_high ck_high 0 pwl(0 0 1n 0 1.03n {vdd} 1.5n {vdd} 1.53n 0 2n 0 2.03n {vdd}
+ 2.5n {vdd} 2.53n 0 3n 0 3.03n {vdd})

* D turns against the held value half a cycle after the last rising edge, or stays with it
vturn turn 0 pwl(0 1 3.5n 1 3.53n 0)
ed d_turn low turn 0 {vdd/3}
edn d_n_turn high turn 0 {-vdd/3}

* Each case has copy a holding 1 and copy b holding 0, so that every output node has one
* copy in either state and its swing is read as the dc bench reads it. The clock edges of
* a pair kick VBN, which shortens the fastest case's hold time by a tenth at ss when all
* pairs share one bias cell, so each pair has a bias cell of its own, as the flop has in
* the 1 GHz bench.

* CK stopped low, D against the held value
vbias_low_against vdd_bias_low_against 0 {vdd}
xbias_low_against vdd_bias_low_against vss vbn_low_against weft_bias
xa_low_against d_turn d_n_turn ck_low q_a_low_against q_n_a_low_against vdd vss vbn_low_against weft_dff_dyn
xb_low_against d_n_turn d_turn ck_low q_b_low_against q_n_b_low_against vdd vss vbn_low_against weft_dff_dyn
ca_low_against q_a_low_against 0 8f
cna_low_against q_n_a_low_against 0 8f
cb_low_against q_b_low_against 0 8f
cnb_low_against q_n_b_low_against 0 8f

* CK stopped low, D with the held value
vbias_low_with vdd_bias_low_with 0 {vdd}
xbias_low_with vdd_bias_low_with vss vbn_low_with weft_bias
xa_low_with high low ck_low q_a_low_with q_n_a_low_with vdd vss vbn_low_with weft_dff_dyn
xb_low_with low high ck_low q_b_low_with q_n_b_low_with vdd vss vbn_low_with weft_dff_dyn
ca_low_with q_a_low_with 0 8f
cna_low_with q_n_a_low_with 0 8f
cb_low_with q_b_low_with 0 8f
cnb_low_with q_n_b_low_with 0 8f

* CK stopped high, D against the held value
vbias_high_against vdd_bias_high_against 0 {vdd}
xbias_high_against vdd_bias_high_against vss vbn_high_against weft_bias
xa_high_against d_turn d_n_turn ck_high q_a_high_against q_n_a_high_against vdd vss vbn_high_against weft_dff_dyn
xb_high_against d_n_turn d_turn ck_high q_b_high_against q_n_b_high_against vdd vss vbn_high_against weft_dff_dyn
ca_high_against q_a_high_against 0 8f
cna_high_against q_n_a_high_against 0 8f
cb_high_against q_b_high_against 0 8f
cnb_high_against q_n_b_high_against 0 8f

* CK stopped high, D with the held value
vbias_high_with vdd_bias_high_with 0 {vdd}
xbias_high_with vdd_bias_high_with vss vbn_high_with weft_bias
xa_high_with high low ck_high q_a_high_with q_n_a_high_with vdd vss vbn_high_with weft_dff_dyn
xb_high_with low high ck_high q_b_high_with q_n_b_high_with vdd vss vbn_high_with weft_dff_dyn
ca_high_with q_a_high_with 0 8f
cna_high_with q_n_a_high_with 0 8f
cb_high_with q_b_high_with 0 8f
cnb_high_with q_n_b_high_with 0 8f

* With CK high the held pair M and M_N is read through the open slave. Its limit is the
* difference of M and M_N at which the swing of Q falls to 85%, found on a copy whose M_N
* is raised slowly towards its M. Sources reach M and M_N by the flattened names that
* ngspice joins to the top level.
xtransfer high low vdd q_transfer q_n_transfer vdd vss vbn weft_dff_dyn
vtransfer_high xtransfer.m 0 {vdd}
vtransfer_low xtransfer.m_n 0 pwl(0 {vdd - vdd/3} 3.5n {vdd - vdd/3} 20u {vdd})

* Copies for the hand estimate, each one case's copy a with CK and D at DC and its held
* pair clamped, Q and Q_N with CK low and M and M_N with CK high. The operating point
* gives the leakage into each node and the AC current its capacitance.
xclamp_low_against low high vss q_clamp_low_against q_n_clamp_low_against vdd vss vbn weft_dff_dyn
vclamp_high_low_against q_clamp_low_against 0 dc {vdd} ac 0
vclamp_low_low_against q_n_clamp_low_against 0 dc {vdd - vdd/3} ac 0
xclamp_low_with high low vss q_clamp_low_with q_n_clamp_low_with vdd vss vbn weft_dff_dyn
vclamp_high_low_with q_clamp_low_with 0 dc {vdd} ac 0
vclamp_low_low_with q_n_clamp_low_with 0 dc {vdd - vdd/3} ac 0
xclamp_high_against low high vdd q_clamp_high_against q_n_clamp_high_against vdd vss vbn weft_dff_dyn
vclamp_high_high_against xclamp_high_against.m 0 dc {vdd} ac 0
vclamp_low_high_against xclamp_high_against.m_n 0 dc {vdd - vdd/3} ac 0
xclamp_high_with high low vdd q_clamp_high_with q_n_clamp_high_with vdd vss vbn weft_dff_dyn
vclamp_high_high_with xclamp_high_with.m 0 dc {vdd} ac 0
vclamp_low_high_with xclamp_high_with.m_n 0 dc {vdd - vdd/3} ac 0

* Without it the first Newton step of an operating point can report a singular matrix
* on the clamped copies before gmin stepping solves it.
.option noopiter

.control
* A case leaves the row at the first point, from half a cycle after the stop, where the
* swing of Q or Q_N lies outside 85% to 115% of VDD/3. The distance to the nearer limit
* of the two swings is the smallest of four, each min(a, b) taken as (a + b - |a - b|) / 2.
* The first run resolves the edge and the fast cases in steps of 5 ps, the second, in
* steps of up to 5 ns, times the cases still inside after 30 ns. The fast case loses its
* charge at a rate that falls as 1/t, so its hold time is sensitive to small errors of
* level. It comes out 1% long in steps of 5 ps, 14% long in steps of 20 ps and about 40%
* short in steps of 0.5 ns.
tran 5p 30n
let third = v(vdd)[0] / 3

* distance of each case from the row, negative outside
foreach case low_against low_with high_against high_with
  let swing = 100 * (v(q_a_{$case}) - v(q_b_{$case})) / third
  let swing_n = 100 * (v(q_n_b_{$case}) - v(q_n_a_{$case})) / third
  let upper = (115 - swing + 115 - swing_n - abs(swing - swing_n)) / 2
  let lower = (swing - 85 + swing_n - 85 - abs(swing - swing_n)) / 2
  let inside_{$case} = (upper + lower - abs(upper - lower)) / 2
end

* cases that leave the row in the first run
set stop = 3.5n
set start = 4n
foreach case low_against low_with
  let left = vecmin(inside_{$case} + 1e3 * (time lt $start)) lt 0
  let left_{$case} = left
  if left
    meas tran leaving when inside_{$case}=0 fall=1 from=$start
    let {$case}_hold_ns = 1e9 * (leaving - $stop)
    print {$case}_hold_ns
  end
end
set stop = 3n
set start = 3.5n
foreach case high_against high_with
  let left = vecmin(inside_{$case} + 1e3 * (time lt $start)) lt 0
  let left_{$case} = left
  if left
    meas tran leaving when inside_{$case}=0 fall=1 from=$start
    let {$case}_hold_ns = 1e9 * (leaving - $stop)
    print {$case}_hold_ns
  end
end

* levels 5 ns after the stop, where the edge has passed
foreach case low_against low_with
  meas tran {$case}_high_v find v(q_a_{$case}) at=8.5n
  meas tran {$case}_low_v find v(q_n_a_{$case}) at=8.5n
end
foreach case high_against high_with
  meas tran {$case}_high_v find v(xa_{$case}.m) at=8n
  meas tran {$case}_low_v find v(xa_{$case}.m_n) at=8n
end
foreach case low_against low_with high_against high_with
  let {$case}_settled_mv = 1e3 * ({$case}_high_v - {$case}_low_v)
  print {$case}_settled_mv
end

* cases still inside, in the second run
tran 1n 20u 0 5n
let third = v(vdd)[0] / 3
let run_ns = 1e9 * time[length(time) - 1]
foreach case low_against low_with high_against high_with
  let swing = 100 * (v(q_a_{$case}) - v(q_b_{$case})) / third
  let swing_n = 100 * (v(q_n_b_{$case}) - v(q_n_a_{$case})) / third
  let upper = (115 - swing + 115 - swing_n - abs(swing - swing_n)) / 2
  let lower = (swing - 85 + swing_n - 85 - abs(swing - swing_n)) / 2
  let inside_{$case} = (upper + lower - abs(upper - lower)) / 2
end

set stop = 3.5n
foreach case low_against low_with
  let left = tran1.left_{$case}
  let lowest = vecmin(inside_{$case} + 1e3 * (time lt 30n))
  if left eq 0
    if lowest < 0
      meas tran leaving when inside_{$case}=0 fall=1 from=30n
      let {$case}_hold_ns = 1e9 * (leaving - $stop)
      print {$case}_hold_ns
    else
      let {$case}_outlasts_ns = run_ns - 1e9 * $stop
      print {$case}_outlasts_ns
    end
  end
end
set stop = 3n
foreach case high_against high_with
  let left = tran1.left_{$case}
  let lowest = vecmin(inside_{$case} + 1e3 * (time lt 30n))
  if left eq 0
    if lowest < 0
      meas tran leaving when inside_{$case}=0 fall=1 from=30n
      let {$case}_hold_ns = 1e9 * (leaving - $stop)
      print {$case}_hold_ns
    else
      let {$case}_outlasts_ns = run_ns - 1e9 * $stop
      print {$case}_outlasts_ns
    end
  end
end

* limit of the open slave
let swing = 100 * (v(q_transfer) - v(q_n_transfer)) / third
meas tran crossing when swing=85 fall=1
meas tran high_at_limit find v(xtransfer.m) at=crossing
meas tran low_at_limit find v(xtransfer.m_n) at=crossing
let high_limit_mv = 1e3 * (high_at_limit - low_at_limit)
print high_limit_mv

* The clamps hold each case's high node at its settled level and its low node halfway
* to where the case leaves the row, so that the leakage read is about the mean of the
* excursion. The limit of a case with CK low is 85% of VDD/3 on Q itself.
let limit_low = 0.85 * third
let limit_high = high_limit_mv / 1e3
foreach case low_against low_with
  alter vclamp_high_{$case} dc = tran1.{$case}_high_v
  alter vclamp_low_{$case} dc = (tran1.{$case}_low_v + (tran1.{$case}_settled_mv / 1e3 - limit_low) / 2)
end
foreach case high_against high_with
  alter vclamp_high_{$case} dc = tran1.{$case}_high_v
  alter vclamp_low_{$case} dc = (tran1.{$case}_low_v + (tran1.{$case}_settled_mv / 1e3 - limit_high) / 2)
end

* leakage into each clamped node, positive where it pulls the node up
op
foreach case low_against low_with high_against high_with
  let {$case}_high_leakage_na = 1e9 * i(vclamp_high_{$case})
  print {$case}_high_leakage_na
  let {$case}_low_leakage_na = 1e9 * i(vclamp_low_{$case})
  print {$case}_low_leakage_na
end

* Capacitance of each clamped node, one side at a time, from its clamp's current at
* 1 MHz, where the 4 kohm loads and devices in weak inversion are negligible.
foreach case low_against low_with high_against high_with
  alter vclamp_low_{$case} acmag = 1
end
ac lin 1 1meg 1meg
foreach case low_against low_with high_against high_with
  let {$case}_low_capacitance_ff = -1e15 * imag(i(vclamp_low_{$case})) / (2 * pi * 1e6)
  print {$case}_low_capacitance_ff
  alter vclamp_low_{$case} acmag = 0
  alter vclamp_high_{$case} acmag = 1
end
ac lin 1 1meg 1meg
foreach case low_against low_with high_against high_with
  let {$case}_high_capacitance_ff = -1e15 * imag(i(vclamp_high_{$case})) / (2 * pi * 1e6)
  print {$case}_high_capacitance_ff
end
.endc
.end

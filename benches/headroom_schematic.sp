weft_latch_ms headroom: stack voltages, saturation margins, tail current and the clock pair's gm

* supplies, with one of its own for the bias cell so that each latch's source carries its
* tail alone
vdd vdd 0 {vdd}
vss vss 0 0
vbias vdd_bias 0 {vdd}
xbias vdd_bias vss vbn weft_bias

* MCML levels, and the clocks' crossing point in the middle of the swing
vhigh high 0 {vdd}
vlow low 0 {vdd - vdd/3}
vmiddle middle 0 {vdd - vdd/6}

* holding with CK low, D against the value held
vone vdd_one 0 {vdd}
xone low high low high q_one qn_one vdd_one vss vbn weft_latch_ms
vzero vdd_zero 0 {vdd}
xzero high low low high q_zero qn_zero vdd_zero vss vbn weft_latch_ms

* both clocks at the crossing, D high and Q high
vcross vdd_cross 0 {vdd}
xcross high low middle middle q_cross qn_cross vdd_cross vss vbn weft_latch_ms

* The same with the clock pair's drains held at VDD. The sources reach the latch's own nets
* data and hold by their flattened names, which ngspice joins to the top level.
vreference vdd_reference 0 {vdd}
xreference high low middle middle q_reference qn_reference vdd_reference vss vbn weft_latch_ms
vreference_data xreference.data vdd_reference 0
vreference_hold xreference.hold vdd_reference 0

* A held state has a twin, and an operating point from a nodeset alone can fall into it
* when ngspice turns to gmin stepping. The state is therefore held by .ic through the
* initial solution, and the transient then lets it go. The figures are read at its end.
.ic v(q_one)={vdd} v(qn_one)={vdd - vdd/3} v(q_zero)={vdd - vdd/3} v(qn_zero)={vdd}
.ic v(q_cross)={vdd} v(qn_cross)={vdd - vdd/3}

.control
save all @n.xcross.xmnclock.nsg13_lv_nmos[vdss]
tran 10p 5n
let end = length(time) - 1
let third = v(vdd)[end] / 3

* swing between the outputs of each held value, as a share of VDD / 3
let holding_one_swing_pct = 100 * (v(q_one)[end] - v(qn_one)[end]) / third
print holding_one_swing_pct
let holding_zero_swing_pct = 100 * (v(qn_zero)[end] - v(q_zero)[end]) / third
print holding_zero_swing_pct

* supply current of each copy, which is its tail current
let holding_one_tail_ua = -1e6 * i(vone)[end]
print holding_one_tail_ua
let holding_zero_tail_ua = -1e6 * i(vzero)[end]
print holding_zero_tail_ua
let crossing_tail_ua = -1e6 * i(vcross)[end]
print crossing_tail_ua

* stack nodes while holding one
let holding_output_low_mv = 1e3 * v(qn_one)[end]
print holding_output_low_mv
let holding_hold_source_mv = 1e3 * v(xone.hold)[end]
print holding_hold_source_mv
let holding_clock_source_mv = 1e3 * v(xone.tail)[end]
print holding_clock_source_mv

* stack nodes at the crossing
let crossing_output_low_mv = 1e3 * v(qn_cross)[end]
print crossing_output_low_mv
let crossing_input_source_mv = 1e3 * v(xcross.data)[end]
print crossing_input_source_mv
let crossing_hold_source_mv = 1e3 * v(xcross.hold)[end]
print crossing_hold_source_mv
let crossing_clock_source_mv = 1e3 * v(xcross.tail)[end]
print crossing_clock_source_mv
let crossing_clock_vds_mv = crossing_input_source_mv - crossing_clock_source_mv
print crossing_clock_vds_mv
let crossing_clock_n_vds_mv = crossing_hold_source_mv - crossing_clock_source_mv
print crossing_clock_n_vds_mv

* Device probes exist only in the schematic, where the devices keep their names. The
* measure leaves crossing_clock_vdss_v at 0 when the clock device is not there.
let crossing_clock_vdss_v = 0
meas tran crossing_clock_vdss_v find @n.xcross.xmnclock.nsg13_lv_nmos[vdss] at=5n
if crossing_clock_vdss_v > 0

  * drain-source voltage less the saturation voltage of each device, at the last step
  let holding_tail_headroom_mv = 1e3 * (@n.xone.xmntail.nsg13_lv_nmos[vds] - @n.xone.xmntail.nsg13_lv_nmos[vdss])
  print holding_tail_headroom_mv
  let holding_clock_headroom_mv = 1e3 * (@n.xone.xmnclock.nsg13_lv_nmos[vds] - @n.xone.xmnclock.nsg13_lv_nmos[vdss])
  print holding_clock_headroom_mv
  let holding_clock_n_headroom_mv = 1e3 * (@n.xone.xmnclock_n.nsg13_lv_nmos[vds] - @n.xone.xmnclock_n.nsg13_lv_nmos[vdss])
  print holding_clock_n_headroom_mv
  let holding_in_headroom_mv = 1e3 * (@n.xone.xmnin.nsg13_lv_nmos[vds] - @n.xone.xmnin.nsg13_lv_nmos[vdss])
  print holding_in_headroom_mv
  let holding_in_n_headroom_mv = 1e3 * (@n.xone.xmnin_n.nsg13_lv_nmos[vds] - @n.xone.xmnin_n.nsg13_lv_nmos[vdss])
  print holding_in_n_headroom_mv
  let holding_hold_headroom_mv = 1e3 * (@n.xone.xmnhold.nsg13_lv_nmos[vds] - @n.xone.xmnhold.nsg13_lv_nmos[vdss])
  print holding_hold_headroom_mv
  let holding_hold_n_headroom_mv = 1e3 * (@n.xone.xmnhold_n.nsg13_lv_nmos[vds] - @n.xone.xmnhold_n.nsg13_lv_nmos[vdss])
  print holding_hold_n_headroom_mv

  let crossing_tail_headroom_mv = 1e3 * (@n.xcross.xmntail.nsg13_lv_nmos[vds] - @n.xcross.xmntail.nsg13_lv_nmos[vdss])
  print crossing_tail_headroom_mv
  * the clock's vdss is a saved vector, so its last value comes from the measure
  let crossing_clock_headroom_mv = 1e3 * (@n.xcross.xmnclock.nsg13_lv_nmos[vds] - crossing_clock_vdss_v)
  print crossing_clock_headroom_mv
  let crossing_clock_n_headroom_mv = 1e3 * (@n.xcross.xmnclock_n.nsg13_lv_nmos[vds] - @n.xcross.xmnclock_n.nsg13_lv_nmos[vdss])
  print crossing_clock_n_headroom_mv
  let crossing_in_headroom_mv = 1e3 * (@n.xcross.xmnin.nsg13_lv_nmos[vds] - @n.xcross.xmnin.nsg13_lv_nmos[vdss])
  print crossing_in_headroom_mv
  let crossing_in_n_headroom_mv = 1e3 * (@n.xcross.xmnin_n.nsg13_lv_nmos[vds] - @n.xcross.xmnin_n.nsg13_lv_nmos[vdss])
  print crossing_in_n_headroom_mv
  let crossing_hold_headroom_mv = 1e3 * (@n.xcross.xmnhold.nsg13_lv_nmos[vds] - @n.xcross.xmnhold.nsg13_lv_nmos[vdss])
  print crossing_hold_headroom_mv
  let crossing_hold_n_headroom_mv = 1e3 * (@n.xcross.xmnhold_n.nsg13_lv_nmos[vds] - @n.xcross.xmnhold_n.nsg13_lv_nmos[vdss])
  print crossing_hold_n_headroom_mv

  * gm of each clock device at the crossing, as a share of its gm with the drains at VDD
  let clock_gm_share_pct = 100 * @n.xcross.xmnclock.nsg13_lv_nmos[gm] / @n.xreference.xmnclock.nsg13_lv_nmos[gm]
  print clock_gm_share_pct
  let clock_n_gm_share_pct = 100 * @n.xcross.xmnclock_n.nsg13_lv_nmos[gm] / @n.xreference.xmnclock_n.nsg13_lv_nmos[gm]
  print clock_n_gm_share_pct
end
.endc
.end

weft_dff_dyn swing one cycle after a change at 1 GHz, CK a straight ramp of {ramp} over its whole swing

* the dynamic part of benches/dc.sp, with CK from an ideal source in place of weft_m2c
vdd vdd 0 {vdd}
vss vss 0 0
vbias vdd_bias 0 {vdd}
xbias vdd_bias vss vbn weft_bias
vck ck 0 pulse(0 {vdd} {0.5n - ramp/2} {ramp} {ramp} {0.5n - ramp} 1n)
vd_a d_a 0 pwl(0 {vdd - vdd/3} 1.7n {vdd - vdd/3} 1.73n {vdd})
vdn_a dn_a 0 pwl(0 {vdd} 1.7n {vdd} 1.73n {vdd - vdd/3})
vd_b d_b 0 pwl(0 {vdd} 1.7n {vdd} 1.73n {vdd - vdd/3})
vdn_b dn_b 0 pwl(0 {vdd - vdd/3} 1.7n {vdd - vdd/3} 1.73n {vdd})
xdff_a d_a dn_a ck q_a qn_a vdd vss vbn weft_dff_dyn
xdff_b d_b dn_b ck q_b qn_b vdd vss vbn weft_dff_dyn
xnext_a q_a qn_a y_next_a yn_next_a vdd vss vbn weft_buf_1
xnext_b q_b qn_b y_next_b yn_next_b vdd vss vbn weft_buf_1

.control
tran 10p 6n
let end = length(time) - 1
let third = v(vdd)[end] / 3
let half = v(vdd)[end] / 2
meas tran ck_fall when v(ck)=$&half fall=1 from=3.6n
meas tran ck_rise when v(ck)=$&half rise=1 from=$&ck_fall
let t_open = ck_fall - 10p
let t_held = ck_rise - 10p
meas tran q_a_open find v(q_a) at=$&t_open
meas tran q_b_open find v(q_b) at=$&t_open
meas tran qn_a_open find v(qn_a) at=$&t_open
meas tran qn_b_open find v(qn_b) at=$&t_open
meas tran q_a_held find v(q_a) at=$&t_held
meas tran q_b_held find v(q_b) at=$&t_held
meas tran qn_a_held find v(qn_a) at=$&t_held
meas tran qn_b_held find v(qn_b) at=$&t_held
let dff_dyn_swing_pct = 100 * (q_a_open - q_b_open) / third
print dff_dyn_swing_pct
let dff_dyn_swing_pct = 100 * (qn_b_open - qn_a_open) / third
print dff_dyn_swing_pct
let dff_dyn_swing_pct = 100 * (q_a_held - q_b_held) / third
print dff_dyn_swing_pct
let dff_dyn_swing_pct = 100 * (qn_b_held - qn_a_held) / third
print dff_dyn_swing_pct
.endc
.end

weft_buf_1, weft_buf_2, weft_c2m, weft_latch_ms, weft_dff_ms and weft_dff_dyn swing, buffers' tail current, VBN from weft_bias

* the bias cell has a supply of its own, so each buffer's source carries its tail alone
vdd vdd 0 {vdd}
vss vss 0 0
vbias vdd_bias 0 {vdd}
xbias vdd_bias vss vbn weft_bias

* MCML input levels, A high in the first copy of each drive and low in the second
vhigh high 0 {vdd}
vlow low 0 {vdd - vdd/3}

v1a vdd_1a 0 {vdd}
x1a high low y_1a yn_1a vdd_1a vss vbn weft_buf_1
v1b vdd_1b 0 {vdd}
x1b low high y_1b yn_1b vdd_1b vss vbn weft_buf_1
v2a vdd_2a 0 {vdd}
x2a high low y_2a yn_2a vdd_2a vss vbn weft_buf_2
v2b vdd_2b 0 {vdd}
x2b low high y_2b yn_2b vdd_2b vss vbn weft_buf_2

* CMOS input of weft_c2m at the rails, A high in the first copy and low in the second
xc2m_a vdd y_c2m_a yn_c2m_a vdd vss vbn weft_c2m
xc2m_b vss y_c2m_b yn_c2m_b vdd vss vbn weft_c2m

* weft_latch_ms holding with CK low, Q high in the first copy of each pair and low in the
* second, D against the value held in the first pair and with it in the second
xlatch_a low high low high q_latch_a qn_latch_a vdd vss vbn weft_latch_ms
xlatch_b high low low high q_latch_b qn_latch_b vdd vss vbn weft_latch_ms
xlatch_c high low low high q_latch_c qn_latch_c vdd vss vbn weft_latch_ms
xlatch_d low high low high q_latch_d qn_latch_d vdd vss vbn weft_latch_ms

* A held state has a twin, which the operating point alone may fall into, so .ic holds
* each state through the transient's initial solution and the transient then lets it go
.ic v(q_latch_a)={vdd} v(qn_latch_a)={vdd - vdd/3} v(q_latch_b)={vdd - vdd/3} v(qn_latch_b)={vdd}
.ic v(q_latch_c)={vdd} v(qn_latch_c)={vdd - vdd/3} v(q_latch_d)={vdd - vdd/3} v(qn_latch_d)={vdd}

* weft_dff_ms with CLK low, where the slave holds Q on its own cross-coupled pair and the
* master follows D. Q is high in the first copy of each pair and low in the second, and D
* is against the value held in the first pair and with it in the second.
xdff_ms_a low high low high q_dff_ms_a qn_dff_ms_a vdd vss vbn weft_dff_ms
xdff_ms_b high low low high q_dff_ms_b qn_dff_ms_b vdd vss vbn weft_dff_ms
xdff_ms_c high low low high q_dff_ms_c qn_dff_ms_c vdd vss vbn weft_dff_ms
xdff_ms_d low high low high q_dff_ms_d qn_dff_ms_d vdd vss vbn weft_dff_ms
.ic v(q_dff_ms_a)={vdd} v(qn_dff_ms_a)={vdd - vdd/3} v(q_dff_ms_b)={vdd - vdd/3} v(qn_dff_ms_b)={vdd}
.ic v(q_dff_ms_c)={vdd} v(qn_dff_ms_c)={vdd - vdd/3} v(q_dff_ms_d)={vdd - vdd/3} v(qn_dff_ms_d)={vdd}

* weft_dff_dyn at 1 GHz, clocked as in the library's block, on a supply and a bias cell of
* its own, so that its clock edges reach neither VBN nor VDD of the cells above. An MCML clock
* pair with 30 ps edges drives a weft_buf_2, whose outputs drive a weft_m2c for each copy, and
* each weft_m2c drives its copy's CK. D rises at 1.7 ns in the first copy and falls in the
* second, and the CK edge that follows 2.5 ns takes it in, so that Q is high in the first copy
* and low in the second from then on. Q and Q_N drive a weft_buf_1.
vdd_dyn vdd_dyn 0 {vdd}
vbias_dyn vdd_bias_dyn 0 {vdd}
xbias_dyn vdd_bias_dyn vss vbn_dyn weft_bias
vclock_dyn clock_dyn 0 pulse({vdd - vdd/3} {vdd} 0.5n 30p 30p 470p 1n)
vclock_n_dyn clock_n_dyn 0 pulse({vdd} {vdd - vdd/3} 0.5n 30p 30p 470p 1n)
xdrive_dyn clock_dyn clock_n_dyn clk_dyn clk_n_dyn vdd_dyn vss vbn_dyn weft_buf_2
xswing_dyn_a clk_dyn clk_n_dyn ck_dyn_a vdd_dyn vss vbn_dyn weft_m2c
xswing_dyn_b clk_dyn clk_n_dyn ck_dyn_b vdd_dyn vss vbn_dyn weft_m2c
vd_dyn_a d_dyn_a 0 pwl(0 {vdd - vdd/3} 1.7n {vdd - vdd/3} 1.73n {vdd})
vdn_dyn_a dn_dyn_a 0 pwl(0 {vdd} 1.7n {vdd} 1.73n {vdd - vdd/3})
vd_dyn_b d_dyn_b 0 pwl(0 {vdd} 1.7n {vdd} 1.73n {vdd - vdd/3})
vdn_dyn_b dn_dyn_b 0 pwl(0 {vdd - vdd/3} 1.7n {vdd - vdd/3} 1.73n {vdd})
xdff_dyn_a d_dyn_a dn_dyn_a ck_dyn_a q_dff_dyn_a qn_dff_dyn_a vdd_dyn vss vbn_dyn weft_dff_dyn
xdff_dyn_b d_dyn_b dn_dyn_b ck_dyn_b q_dff_dyn_b qn_dff_dyn_b vdd_dyn vss vbn_dyn weft_dff_dyn
xnext_dyn_a q_dff_dyn_a qn_dff_dyn_a y_next_dyn_a yn_next_dyn_a vdd_dyn vss vbn_dyn weft_buf_1
xnext_dyn_b q_dff_dyn_b qn_dff_dyn_b y_next_dyn_b yn_next_dyn_b vdd_dyn vss vbn_dyn weft_buf_1

.control
op
* swing of each output between the two input states, as a share of VDD / 3
let third = v(vdd) / 3
let buf_1_swing_pct = 100 * (v(y_1a) - v(y_1b)) / third
print buf_1_swing_pct
let buf_1_swing_pct = 100 * (v(yn_1b) - v(yn_1a)) / third
print buf_1_swing_pct
let buf_2_swing_pct = 100 * (v(y_2a) - v(y_2b)) / third
print buf_2_swing_pct
let buf_2_swing_pct = 100 * (v(yn_2b) - v(yn_2a)) / third
print buf_2_swing_pct
let c2m_swing_pct = 100 * (v(y_c2m_a) - v(y_c2m_b)) / third
print c2m_swing_pct
let c2m_swing_pct = 100 * (v(yn_c2m_b) - v(yn_c2m_a)) / third
print c2m_swing_pct
* supply current of each copy, which is its tail current
let buf_1_tail_ua = -1e6 * i(v1a)
print buf_1_tail_ua
let buf_1_tail_ua = -1e6 * i(v1b)
print buf_1_tail_ua
let buf_2_tail_ua = -1e6 * i(v2a)
print buf_2_tail_ua
let buf_2_tail_ua = -1e6 * i(v2b)
print buf_2_tail_ua

* the swing of the latch and the flop, read at the end of the transient
tran 10p 6n
let end = length(time) - 1
let third = v(vdd)[end] / 3
let latch_swing_pct = 100 * (v(q_latch_a)[end] - v(q_latch_b)[end]) / third
print latch_swing_pct
let latch_swing_pct = 100 * (v(qn_latch_b)[end] - v(qn_latch_a)[end]) / third
print latch_swing_pct
let latch_swing_pct = 100 * (v(q_latch_c)[end] - v(q_latch_d)[end]) / third
print latch_swing_pct
let latch_swing_pct = 100 * (v(qn_latch_d)[end] - v(qn_latch_c)[end]) / third
print latch_swing_pct
let dff_ms_swing_pct = 100 * (v(q_dff_ms_a)[end] - v(q_dff_ms_b)[end]) / third
print dff_ms_swing_pct
let dff_ms_swing_pct = 100 * (v(qn_dff_ms_b)[end] - v(qn_dff_ms_a)[end]) / third
print dff_ms_swing_pct
let dff_ms_swing_pct = 100 * (v(q_dff_ms_c)[end] - v(q_dff_ms_d)[end]) / third
print dff_ms_swing_pct
let dff_ms_swing_pct = 100 * (v(qn_dff_ms_d)[end] - v(qn_dff_ms_c)[end]) / third
print dff_ms_swing_pct

* the dynamic flop one cycle after its change, 10 ps before CK falls at its pin with the
* slave transparent and 10 ps before CK rises with the slave holding. CK reaches the pins
* later than the source's edges at 4 ns and 4.5 ns by the delay of the driver and the
* converter, so the times are read off the first copy's CK.
let third = v(vdd_dyn)[end] / 3
let half = v(vdd_dyn)[end] / 2
meas tran ck_fall when v(ck_dyn_a)=$&half fall=1 from=3.6n
meas tran ck_rise when v(ck_dyn_a)=$&half rise=1 from=$&ck_fall
let t_open = ck_fall - 10p
let t_held = ck_rise - 10p
meas tran q_dyn_a_open find v(q_dff_dyn_a) at=$&t_open
meas tran q_dyn_b_open find v(q_dff_dyn_b) at=$&t_open
meas tran qn_dyn_a_open find v(qn_dff_dyn_a) at=$&t_open
meas tran qn_dyn_b_open find v(qn_dff_dyn_b) at=$&t_open
meas tran q_dyn_a_held find v(q_dff_dyn_a) at=$&t_held
meas tran q_dyn_b_held find v(q_dff_dyn_b) at=$&t_held
meas tran qn_dyn_a_held find v(qn_dff_dyn_a) at=$&t_held
meas tran qn_dyn_b_held find v(qn_dff_dyn_b) at=$&t_held
let dff_dyn_swing_pct = 100 * (q_dyn_a_open - q_dyn_b_open) / third
print dff_dyn_swing_pct
let dff_dyn_swing_pct = 100 * (qn_dyn_b_open - qn_dyn_a_open) / third
print dff_dyn_swing_pct
let dff_dyn_swing_pct = 100 * (q_dyn_a_held - q_dyn_b_held) / third
print dff_dyn_swing_pct
let dff_dyn_swing_pct = 100 * (qn_dyn_b_held - qn_dyn_a_held) / third
print dff_dyn_swing_pct
.endc
.end

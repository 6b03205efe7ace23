weft_dff_dyn schematic at 1 GHz: swing and margins of Q and Q_N one cycle after each change of D

* supplies, with one of its own for the bias cell as in the other benches
vdd vdd 0 {vdd}
vss vss 0 0
vbias vdd_bias 0 {vdd}
xbias vdd_bias vss vbn weft_bias

* MCML levels
vhigh high 0 {vdd}
vlow low 0 {vdd - vdd/3}

* full-swing CK, rising at 1 ns and every 1 ns after
vclock ck 0 pulse(0 {vdd} 1n 30p 30p 470p 1n)

* The bit pattern is 0 or 1 and sets D and D_N between the levels. It changes half a
* cycle after a rising edge of CK, eight times, and holds its bit for one or two cycles.
* The bits taken at the rising edges from 2 ns on are 1 0 0 1 0 1 1 0 1 1 0.
vpattern pattern 0 pwl(0 0 1.5n 0 1.53n 1 2.5n 1 2.53n 0 4.5n 0 4.53n 1 5.5n 1 5.53n 0
+ 6.5n 0 6.53n 1 8.5n 1 8.53n 0 9.5n 0 9.53n 1 11.5n 1 11.53n 0)
ed d low pattern 0 {vdd/3}
edn d_n high pattern 0 {-vdd/3}

* Copy a takes the pattern and copy b its complement, so at every instant each output
* node has one copy in either state and its swing is read as the dc bench reads it.
xa d d_n ck q_a q_n_a vdd vss vbn weft_dff_dyn
xb d_n d ck q_b q_n_b vdd vss vbn weft_dff_dyn
cq_a q_a 0 8f
cq_n_a q_n_a 0 8f
cq_b q_b 0 8f
cq_n_b q_n_b 0 8f

* A held node floats, and without it the first Newton step of an operating point can report
* a singular matrix before gmin stepping solves it.
.option noopiter

.control
tran 5p 13.2n
linearize v(q_a) v(q_n_a) v(q_b) v(q_n_b) v(pattern) v(vdd)
let third = v(vdd)[0] / 3
let middle = v(vdd)[0] - third / 2

* The linearised vectors hold a point every 5 ps. A change k cycles after the first, at
* 1.5 + k ns, is taken at the rising edge at index 400 + 200 k. One cycle after the change
* the slave is open just before CK falls (index 498 + 200 k) and holds just before CK
* rises again (index 598 + 200 k). A swing is the node's level in the state the bit asks
* for less its level in the other state, and a margin is the distance of copy a's node
* from the middle of the swing, positive on the side that the bit asks for.
compose changes values 0 1 3 4 5 7 8 10
let wrong_samples = 0
let change = 0
while change < length(changes)
  let cycle = changes[change]
  let sense = 2 * v(pattern)[400 + 200 * cycle] - 1

  let open = 498 + 200 * cycle
  let q_open_swing_pct = 100 * sense * (v(q_a)[open] - v(q_b)[open]) / third
  print q_open_swing_pct
  let q_n_open_swing_pct = 100 * sense * (v(q_n_b)[open] - v(q_n_a)[open]) / third
  print q_n_open_swing_pct
  let q_margin_mv = 1e3 * sense * (v(q_a)[open] - middle)
  print q_margin_mv
  let q_n_margin_mv = 1e3 * sense * (middle - v(q_n_a)[open])
  print q_n_margin_mv
  if q_margin_mv <= 0 | q_n_margin_mv <= 0
    let wrong_samples = wrong_samples + 1
  end

  let held = 598 + 200 * cycle
  let q_held_swing_pct = 100 * sense * (v(q_a)[held] - v(q_b)[held]) / third
  print q_held_swing_pct
  let q_n_held_swing_pct = 100 * sense * (v(q_n_b)[held] - v(q_n_a)[held]) / third
  print q_n_held_swing_pct
  let q_margin_mv = 1e3 * sense * (v(q_a)[held] - middle)
  print q_margin_mv
  let q_n_margin_mv = 1e3 * sense * (middle - v(q_n_a)[held])
  print q_n_margin_mv
  if q_margin_mv <= 0 | q_n_margin_mv <= 0
    let wrong_samples = wrong_samples + 1
  end

  let change = change + 1
end
print wrong_samples
.endc
.end

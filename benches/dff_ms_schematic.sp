weft_dff_ms schematic: eight rising clock edges at 500 MHz, Q and Q_N against the D sampled at each

* supplies, with one of its own for the bias cell as in the other benches
vdd vdd 0 {vdd}
vss vss 0 0
vbias vdd_bias 0 {vdd}
xbias vdd_bias vss vbn weft_bias

* MCML levels
vhigh high 0 {vdd}
vlow low 0 {vdd - vdd/3}

* CLK rises at 1 ns and every 2 ns after, CLK_N falls with it
vclock clk 0 pulse({vdd - vdd/3} {vdd} 1n 50p 50p 950p 2n)
vclock_n clk_n 0 pulse({vdd} {vdd - vdd/3} 1n 50p 50p 950p 2n)

* The bit pattern is 0 or 1 and sets D and D_N between the levels. It changes 0.5 ns
* after a falling edge of CLK, which a slave open in the wrong phase passes to the sample,
* or 0.5 ns after a rising edge, which a flop that takes D on the falling edge keeps.
* The bits at the rising edges are 1 0 0 1 0 1 0 1.
vpattern pattern 0 pwl(0 1 2.5n 1 2.55n 0 5.5n 0 5.55n 1 8.5n 1 8.55n 0 9.5n 0 9.55n 1
+ 11.5n 1 11.55n 0 14.5n 0 14.55n 1)
ed d low pattern 0 {vdd/3}
edn d_n high pattern 0 {-vdd/3}

xflop d d_n clk clk_n q q_n vdd vss vbn weft_dff_ms

* Q starts opposite the first bit it takes, so the first sample shows a capture
.ic v(q)={vdd - vdd/3} v(q_n)={vdd}

.control
tran 10p 17n
linearize v(q) v(q_n) v(pattern) v(vdd)
let middle = v(vdd)[0] - v(vdd)[0] / 6

* The linearised vectors hold a point every 10 ps, so index 100 + 200 k is the start of the
* k-th rising edge and 290 + 200 k its sample, 0.1 ns before the next. A margin is the
* distance of Q or Q_N from the middle of the swing, positive on the side that the bit
* at the edge asks for.
let wrong_samples = 0
let edge = 0
while edge < 8
  let sense = 2 * v(pattern)[100 + 200 * edge] - 1
  let sample = 290 + 200 * edge
  let q_margin_mv = 1e3 * sense * (v(q)[sample] - middle)
  print q_margin_mv
  let q_n_margin_mv = 1e3 * sense * (middle - v(q_n)[sample])
  print q_n_margin_mv
  if q_margin_mv <= 0 | q_n_margin_mv <= 0
    let wrong_samples = wrong_samples + 1
  end
  let edge = edge + 1
end
print wrong_samples
.endc
.end

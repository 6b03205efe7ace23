weft_bias start-up and supply steps with cload on VBN

* VDD ramps from 0 in 10 ns; at 3 us it steps up by 10% in 100 ps, at 4.5 us it returns
* to its corner value, and at 6 us it steps down by 10% in 100 ps
vdd vdd 0 pwl(0 0 10n {vdd} 3u {vdd} 3.0001u {1.1*vdd} 4.5u {1.1*vdd} 4.5001u {vdd}
+ 6u {vdd} 6.0001u {0.9*vdd})
vss vss 0 0
xbias vdd vss vbn weft_bias
cload vbn vss {cload}

.tran 0.1n 7.5u

.control
run

* start-up: the last time VBN enters the 1% band round its settled value. A bias that
* never reaches the band keeps the 1 s start, so it cannot pass.
meas tran vbn_settled find v(vbn) at=2.9u
let low = vbn_settled * 0.99
let high = vbn_settled * 1.01
let t_low = 1
let t_high = 0
meas tran t_low when v(vbn)=$&low cross=last to=2.9u
meas tran t_high when v(vbn)=$&high cross=last from=10n to=2.9u
* ngspice reads > in a let as a redirection, so comparisons there are written gt
let settle_ns = 1e9 * (t_low gt t_high ? t_low : t_high)
if vbn_settled < 0.3
  let settle_ns = 1e6
end
print settle_ns

* each supply step: the peak past the new settled value, as a share of the change in VBN,
* printed under one name for the step up and then for the step down. A VBN that moves by
* less than 1 mV prints 1e6, so that a bias that does not follow VDD cannot pass.
meas tran up_before find v(vbn) at=2.99u
meas tran up_after find v(vbn) at=4.4u
meas tran up_max max v(vbn) from=3u to=4.4u
meas tran up_min min v(vbn) from=3u to=4.4u
let change = up_after - up_before
let peak = change gt 0 ? up_max : up_min
let overshoot_pct = 1e6
if abs(change) ge 1e-3
  let overshoot_pct = 100 * abs(peak - up_after) / abs(change)
end
print overshoot_pct

meas tran down_before find v(vbn) at=5.99u
meas tran down_after find v(vbn) at=7.4u
meas tran down_max max v(vbn) from=6u to=7.4u
meas tran down_min min v(vbn) from=6u to=7.4u
let change = down_after - down_before
let peak = change gt 0 ? down_max : down_min
let overshoot_pct = 1e6
if abs(change) ge 1e-3
  let overshoot_pct = 100 * abs(peak - down_after) / abs(change)
end
print overshoot_pct
.endc
.end

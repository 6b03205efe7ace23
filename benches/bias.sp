weft_bias start-up and supply step with cload on VBN

* VDD ramps from 0 in 10 ns, then steps up by 10% at 3 us
vdd vdd 0 pwl(0 0 10n {vdd} 3u {vdd} 3.01u {1.1*vdd})
vss vss 0 0
xbias vdd vss vbn weft_bias
cload vbn vss {cload}

.tran 0.1n 6u

.control
run

* start-up: the last time VBN enters the 1% band round its settled value. A bias that
* never reaches the band keeps the 1 s start, so it cannot pass.
meas tran vbn_settled find v(vbn) at=2.9u
let low = vbn_settled * 0.99
let high = vbn_settled * 1.01
let t_low = 1
let t_high = 0
meas tran t_low when v(vbn)=$&low cross=last
meas tran t_high when v(vbn)=$&high cross=last from=10n to=2.9u
let settle_ns = 1e9 * (t_low > t_high ? t_low : t_high)
if vbn_settled < 0.3
  let settle_ns = 1e6
end
print settle_ns

* supply step: the peak past the new settled value, as a share of the change in VBN
meas tran vbn_before find v(vbn) at=2.99u
meas tran vbn_after find v(vbn) at=5.9u
meas tran vbn_max max v(vbn) from=3u to=5.9u
meas tran vbn_min min v(vbn) from=3u to=5.9u
let change = vbn_after - vbn_before
let peak = change > 0 ? vbn_max : vbn_min
let overshoot_pct = 100 * (peak - vbn_after) / change
if abs(change) < 1e-3
  let overshoot_pct = 1e6
end
print overshoot_pct
.endc
.end

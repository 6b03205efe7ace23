weft_m2c first-stage gain at the crossing point and duty cycle of Y for a 1 GHz MCML clock, VBN from weft_bias

* the bias cell has a supply of its own, as in the dc bench
vdd vdd 0 {vdd}
vss vss 0 0
vbias vdd_bias 0 {vdd}
xbias vdd_bias vss vbn weft_bias

* gain copy, both inputs at the middle of the MCML swing and vdiff apart
vmiddle middle 0 {vdd - vdd/6}
vdiff diff 0 0
ea a_dc middle diff 0 0.5
ean an_dc middle diff 0 -0.5
xgain a_dc an_dc y_dc vdd vss vbn weft_m2c

* clock copy at 1 GHz between the MCML levels, with 100 ps edges and 10 fF on Y
vclock clock 0 pulse({vdd - vdd/3} {vdd} 0 100p 100p 400p 1n)
vclock_n clock_n 0 pulse({vdd} {vdd - vdd/3} 0 100p 100p 400p 1n)
xclock clock clock_n y vdd vss vbn weft_m2c
cload y vss 10f

.control
* The inner node falls as A rises, so the gain is taken against V(A_N) - V(A) and a
* stage wired the other way round prints a negative figure.
dc vdiff -2m 2m 0.1m
meas dc single_below find v(xgain.single) at=-1m
meas dc single_above find v(xgain.single) at=1m
let gain = (single_below - single_above) / 2e-3
print gain

* duty of Y at VDD / 2 over one period, five periods after the start
tran 1p 8n
meas tran supply find v(vdd) at=5n
let half = supply / 2
meas tran t_rise when v(y)=$&half rise=1 from=5n
meas tran t_fall when v(y)=$&half fall=1 from=$&t_rise
meas tran t_next when v(y)=$&half rise=1 from=$&t_fall
let duty_pct = 100 * (t_fall - t_rise) / (t_next - t_rise)
print duty_pct
.endc
.end

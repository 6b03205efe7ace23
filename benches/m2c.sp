weft_m2c first-stage gain at the crossing point and duty cycle of Y for a 1 GHz MCML clock from weft_buf_2, VBN from weft_bias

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

* Clock copies at 1 GHz: an MCML clock pair with 30 ps edges drives a weft_buf_2, as in the
* library's block, and its outputs drive three copies. Y drives 1 fF in the first, the
* max_capacitance of Y in the Liberty (50 fF) in the second, and the CK of a weft_dff_dyn in
* the third, whose D is held.
vclock clock 0 pulse({vdd - vdd/3} {vdd} 0 30p 30p 470p 1n)
vclock_n clock_n 0 pulse({vdd} {vdd - vdd/3} 0 30p 30p 470p 1n)
xdrive clock clock_n clk clk_n vdd vss vbn weft_buf_2
xsmall clk clk_n y_small vdd vss vbn weft_m2c
cload_small y_small vss 1f
xlarge clk clk_n y_large vdd vss vbn weft_m2c
cload_large y_large vss 50f
xflop clk clk_n y_flop vdd vss vbn weft_m2c
vd d 0 {vdd}
vdn dn 0 {vdd - vdd/3}
xdff_dyn d dn y_flop q qn vdd vss vbn weft_dff_dyn

.control
* The inner node falls as A rises, so the gain is taken against V(A_N) - V(A) and a
* stage wired the other way round prints a negative figure.
dc vdiff -2m 2m 0.1m
meas dc single_below find v(xgain.single) at=-1m
meas dc single_above find v(xgain.single) at=1m
let gain = (single_below - single_above) / 2e-3
print gain

* duty of Y at VDD / 2 over one period, five periods after the start, for each load
tran 1p 8n
meas tran supply find v(vdd) at=5n
let half = supply / 2
foreach output y_small y_large y_flop
  meas tran t_rise when v($output)=$&half rise=1 from=5n
  meas tran t_fall when v($output)=$&half fall=1 from=$&t_rise
  meas tran t_next when v($output)=$&half rise=1 from=$&t_fall
  let duty_pct = 100 * (t_fall - t_rise) / (t_next - t_rise)
  print duty_pct
end
.endc
.end

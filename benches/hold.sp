weft_dff_dyn tail current of the stage that holds, clock stopped low and high, VBN from weft_bias

* the bias cell has a supply of its own, as in the dc bench
vdd vdd 0 {vdd}
vss vss 0 0
vbias vdd_bias 0 {vdd}
xbias vdd_bias vss vbn weft_bias

* CK runs three cycles at 1 GHz and stops low at 3 ns, with the slave holding Q high. It
* rises once at 6 ns, which captures D low, and stops high with the master holding. D turns
* at 2.8 ns and at 6.3 ns, so that in both states the inputs of the stage that holds are
* against its value.
vck ck 0 pwl(0 0 0.5n 0 0.53n {vdd} 1n {vdd} 1.03n 0 1.5n 0 1.53n {vdd} 2n {vdd} 2.03n 0
+ 2.5n 0 2.53n {vdd} 3n {vdd} 3.03n 0 6n 0 6.03n {vdd})
vd d 0 pwl(0 {vdd} 2.8n {vdd} 2.83n {vdd - vdd/3} 6.3n {vdd - vdd/3} 6.33n {vdd})
vd_n d_n 0 pwl(0 {vdd - vdd/3} 2.8n {vdd - vdd/3} 2.83n {vdd} 6.3n {vdd} 6.33n {vdd - vdd/3})
xdyn d d_n ck q q_n vdd vss vbn weft_dff_dyn

* The flop's two tails share VDD, so no supply current separates them, and the extracted
* tail has no device name to probe. Each replica is a copy of a tail on the same VBN with
* its drain held by a VCVS at the voltage of that tail's drain (master_S or slave_S), so it
* carries the tail's current. While a stage holds, its clock switch is off and that current
* is all that flows through the stage.
emaster master_copy 0 xdyn.master_S 0 1
vmaster master_copy master_drain 0
xmaster master_drain vbn vss vss sg13_lv_nmos w=4.4u l=500n
eslave slave_copy 0 xdyn.slave_S 0 1
vslave slave_copy slave_drain 0
xslave slave_drain vbn vss vss sg13_lv_nmos w=4.4u l=500n

* Trapezoidal integration leaves the replicas' currents ringing by about 0.4 uA from one
* step to the next, which the magnitude below would not cancel, so this bench uses Gear.
.option method=gear

.control
tran 5p 7.5n

* Each figure is the mean over 500 ps from 500 ps after the CK edge that stops the clock,
* once the clock chain has switched and the tail drain has settled. A stage whose tail
* stays on draws its full current there, but only until its held nodes have run down,
* within about 2 ns, so a window late in the stop would miss it. A held tail carries a nA
* or so of either sign, as its drain settles within tens of microvolts of VSS, so the
* figure is the mean magnitude, and a current either way counts against the limit.
let slave_magnitude = abs(i(vslave))
let master_magnitude = abs(i(vmaster))
meas tran slave_held avg slave_magnitude from=3.5n to=4n
meas tran master_held avg master_magnitude from=6.5n to=7n
meas tran master_open avg i(vmaster) from=3.5n to=4n

* clock stopped low, then high
let dff_dyn_tail_ua = 1e6 * slave_held
print dff_dyn_tail_ua
let dff_dyn_tail_ua = 1e6 * master_held
print dff_dyn_tail_ua

* check of the replica on the transparent master
let dff_dyn_open_tail_ua = 1e6 * master_open
print dff_dyn_open_tail_ua
.endc
.end

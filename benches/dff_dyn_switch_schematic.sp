weft_dff_dyn load switch: on-resistance of one sg13_lv_pmos of 16 um by 0.13 um with its gate at 0 V

vdd vdd 0 {vdd}

* the switch carries the stage's whole tail, and a second copy half of it
xswitch drain 0 vdd vdd sg13_lv_pmos w=16u l=130n ng=1 m=1
iload drain 0 100u
xhalf drain_half 0 vdd vdd sg13_lv_pmos w=16u l=130n ng=1 m=1
ihalf drain_half 0 50u

.control
save all @n.xswitch.nsg13_lv_pmos[gds]
op

let switch_ohm = (v(vdd) - v(drain)) / 100u
print switch_ohm

* The switch sits deep in its linear region, so half the current must give the same
* resistance, and so must the model's own output conductance at the same point.
let switch_half_load_ohm = (v(vdd) - v(drain_half)) / 50u
print switch_half_load_ohm
let switch_small_signal_ohm = 1 / @n.xswitch.nsg13_lv_pmos[gds]
print switch_small_signal_ohm
.endc
.end

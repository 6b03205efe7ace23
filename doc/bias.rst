The bias cell weft_bias
=======================

weft_bias drives VBN, the gate of every tail in a block. It holds a quarter-scale copy of
one weft_buf_1 gate at the output level that a real gate should reach, VDD - VDD/3, so the
tail current of every gate on VBN becomes the swing over its load resistance at any
corner. One weft_bias serves a whole block.

Circuit
-------

.. list-table::
   :header-rows: 1

   * - device
     - size
     - role
   * - replica load
     - rppd, 12 segments of 0.5 by 2.295 um, 16 kohm
     - four weft_buf_1 loads in series, from VDD to REP
   * - replica switch
     - sg13_lv_nmos 0.5 / 0.13 um, gate on VDD
     - a quarter of the on-side pair device
   * - replica tail
     - sg13_lv_nmos 1.2 / 0.37 um, gate on VBN
     - the tail copy, about 25 uA
   * - divider
     - rppd, 12 and 24 segments of the same size
     - REF = VDD - VDD/3, 25 uA at tt
   * - amplifier pair
     - two sg13_lv_nmos 2 / 0.5 um
     - REP against REF
   * - mirror
     - two sg13_lv_pmos 2 / 0.5 um, in an NWell tied to VDD
     - the pair's load, its output is VBN
   * - pair tail
     - rppd, 12 segments, 16 kohm
     - sets the amplifier current, about 20 uA at tt
   * - filter
     - sg13_lv_nmos 4 / 0.5 um, two fingers, gate on VBN
     - VBN's own capacitance
   * - compensation
     - sg13_lv_nmos 12 / 0.5 um, two fingers, gate on VBN, source and drain on COMP
     - the capacitor of the compensation
   * - zero resistor
     - rppd, 4 segments, 5.3 kohm
     - from COMP to VSS, the zero of the compensation

When REP sits above REF the replica carries too little current, the pair steers more
current into the mirror and VBN rises, which pulls REP down. The pair's tail is a resistor,
so the amplifier draws current as soon as VDD is up, and the cell needs no start-up
circuit. The dominant pole is VBN with every tail gate on it.

The replica tail is 1.2 um wide and not a quarter of the 4 um buffer tail. At one VBN the
4 um device carried about 20% more than four times a 1 um one in the kit's models, which is
the narrow-width effect. 1.2 um puts weft_buf_1 at 100.8 uA at tt. For the same
reason weft_buf_2's 200 uA tail is two 4 um devices side by side and not one of 8 um, which
carried 13% more than two 4 um devices in a schematic run.

With little load on VBN, the poles at REP and at MIR lie near the loop's unity gain, so a
fast step of VDD would make VBN ring. The compensation gate and the zero resistor in
series from VBN to VSS lower the dominant pole, and the resistor's zero gives back phase
near the unity gain. The filter gate, straight on VBN, makes the loop gain fall again
beyond the zero, before the poles at REP and MIR. The compensation's gate sits at VBN like
the tails', and no current flows in the zero resistor once VBN has settled, so the
compensation leaves VBN's level as it was. With a block's tail gates on VBN, the load
itself is the dominant pole.

In AC runs of the extracted cell with the loop broken at the replica tail's gate, which
the repository does not keep, the phase margin is 61 degrees at tt and 83 degrees at ss
with 10 fF on VBN, and at least 59 degrees from no load to 5 pF at both corners.

Layout
------

The cell is 112 sites wide (53.76 um), set by the 64 rppd segments in the load band; the
compensation gate lies in the tail band beside the filter. The two PMOS sit under the VDD
rail, each with an ntap1 square beside its source, and their NWell runs up to the top
edge, so two bias cells in rows that share VDD merge their wells. The NWell keeps 0.62 um
from both side edges and away from every rppd body. weft_bias has no differential pair, so
its nets are routed one at a time by a cheapest-path search instead of the routing model
(weft/layout/route.py).

Figures
-------

From ``signoff run signoff/weft.toml`` on 2026-12-24, on the tree committed with this
document (build/signoff/weft/spec/bias), with the cload of each column on VBN:

.. list-table::
   :header-rows: 1

   * - figure
     - tt, 10 fF
     - tt, 5 pF
     - ss, 10 fF
     - ss, 5 pF
     - limit
   * - settle_ns, VBN within 1% after VDD ramps from 0 in 10 ns
     - 11.7
     - 99.3
     - 15.1
     - 221.3
     - 500
   * - overshoot_pct, after VDD steps up by 10% in 100 ps
     - 1.98
     - 0
     - 0
     - 0
     - 10
   * - overshoot_pct, after VDD steps down by 10% in 100 ps
     - 0
     - 0
     - 0
     - 0
     - 10

The bench (benches/bias.sp) ramps VDD from 0 in 10 ns, steps it up by 10% at 3 us, back to
its corner value at 4.5 us and down by 10% at 6 us, each step in 100 ps. The overshoot is
the peak past the new settled value as a share of the change of VBN, printed for the step
up and then for the step down, each settled value read 1.4 us after its step. The settle
time is the last time VBN enters the 1% band round the value it holds 2.9 us after the
ramp, from above or from below. A VBN that never reaches the band, or settles below 0.3 V,
prints 1e6 ns, and one that moves by less than 1 mV at a step prints 1e6%, so a dead bias
cannot pass. weft_bias draws 73 uA at tt (87.7 uW in lib/weft_tt.lib).

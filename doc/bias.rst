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

When REP sits above REF the replica carries too little current, the pair steers more
current into the mirror and VBN rises, which pulls REP down. The pair's tail is a resistor,
so the amplifier draws current as soon as VDD is up, and the cell needs no start-up
circuit. The dominant pole is VBN with every tail gate on it.

The replica tail is 1.2 um wide and not a quarter of the 4 um buffer tail. At one VBN the
4 um device carried about 20% more than four times a 1 um one in the kit's models, which is
the narrow-width effect. 1.2 um puts weft_buf_1 at 100.8 uA at tt. For the same
reason weft_buf_2's 200 uA tail is two 4 um devices side by side and not one of 8 um, which
carried 13% more than two 4 um devices in a schematic run.

The filter device is there because the extracted cell oscillated at tt with 10 fF on VBN
and no gate of its own on VBN, while 30 fF or more was stable. With the filter, the worst
overshoot is 1.1%.

Layout
------

The cell is 105 sites wide (50.4 um), set by the 60 rppd segments in the load band. The
two PMOS sit under the VDD rail, each with an ntap1 square beside its source, and their
NWell runs up to the top edge, so two bias cells in rows that share VDD merge their wells.
The NWell keeps 0.62 um from both side edges and away from every rppd body. weft_bias has
no differential pair, so its nets are routed one at a time by a cheapest-path search
instead of the routing model (weft/layout/route.py).

Figures
-------

From ``signoff run signoff/weft.toml`` on 2026-12-22, on the tree committed with this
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
     - 10.1
     - 97.2
     - 12.2
     - 216.6
     - 500
   * - overshoot_pct, after a 10% step of VDD
     - 1.15
     - 0
     - 1.00
     - 0
     - 10

The overshoot is the peak past the new settled value as a share of the change of VBN. The
settle time is the last time VBN enters the 1% band round the value it holds 2.9 us after
the ramp. A VBN that never reaches the band, or settles below 0.3 V, prints 1e6 ns, so
a dead bias cannot pass. weft_bias draws 73 uA at tt (87.7 uW in lib/weft_tt.lib).

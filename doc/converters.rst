The level converters weft_m2c and weft_c2m
===========================================

The two converters join WEFT rows to full-swing CMOS logic. weft_m2c takes an MCML pair
and gives one CMOS output, and weft_c2m takes one CMOS input and gives an MCML pair. Both
are Y = A, both draw a 100 uA tail from VBN like weft_buf_1, and both sit in WEFT rows
with VDD, VSS and VBN on the template's tracks.

.. list-table::
   :header-rows: 1

   * - cell
     - pin
     - direction
     - swing
   * - weft_m2c
     - A, A_N
     - input
     - MCML, VDD - VDD/3 to VDD
   * - weft_m2c
     - Y
     - output
     - CMOS, VSS to VDD
   * - weft_c2m
     - A
     - input
     - CMOS, VSS to VDD
   * - weft_c2m
     - Y, Y_N
     - output
     - MCML, VDD - VDD/3 to VDD

MCML to CMOS
------------

weft_m2c is the differential-to-single-ended stage of the reference article followed by a
CMOS inverter. The input pair sits on the buffer's tail, and its load is a PMOS current
mirror whose diode hangs on the drain of the A_N device. When A is high the pair steers the
tail into the A side, the mirror carries nothing and the inner node (SINGLE in the
description, ``single`` in the schematic) is pulled down to about 0.2 V. When A is low the
A_N side takes the tail, the mirror copies it into SINGLE and the node rises to VDD. The
inverter turns SINGLE into Y, so Y follows A.

.. list-table::
   :header-rows: 1

   * - device
     - size (W / L in um)
     - band
     - reason
   * - tail
     - sg13_lv_nmos 4 / 0.37
     - tail
     - the weft_buf_1 tail, so VBN sets 100 uA as in every gate
   * - in, in_n
     - sg13_lv_nmos 2 / 0.13
     - switch
     - the weft_buf_1 pair, which switches fully on the MCML swing
   * - mirror, mirror_out
     - sg13_lv_pmos 3 / 0.13
     - upper
     - sets SINGLE at the crossing point high enough to keep the pair in saturation at ss
   * - inv_n
     - sg13_lv_nmos 2 / 0.13
     - switch
     - turns up to 50 fF over, the max_capacitance of Y, and weft_dff_dyn's CK
   * - inv_p
     - sg13_lv_pmos 6.8 / 0.13
     - upper
     - places the trip point for a centred duty cycle

At the crossing point (A = A_N = VDD - VDD/6) both halves carry half the tail, and SINGLE
sits at the diode's voltage, VDD less the mirror's source-gate voltage at half the tail. With
3 um PMOS that is 0.58 V at tt and 0.46 V at ss, while the pair's common source is at
0.32 V and 0.24 V, so the pair keeps 0.22 V or more across it. A 2 um mirror put SINGLE
at 0.41 V at ss, and the hand gain below fell to 3.8. A 4 um mirror added 0.03 V and 4%
of gain, and it would widen the upper band, which also holds inv_p.

The gain of the first stage is gm of one pair device times the output resistance at SINGLE,
which is the pair device's ro in parallel with the mirror's. We took gm and gds from an
ngspice operating point (op) of the schematic at each corner, with both inputs at the
crossing point and VBN from weft_bias, which is the bench's gain copy with no sweep.

.. list-table::
   :header-rows: 1

   * - corner
     - gm of in
     - ro of in
     - ro of mirror_out
     - hand gain
     - bench gain
   * - tt
     - 451 uS
     - 20.2 kohm
     - 39.6 kohm
     - 6.03
     - 5.84
   * - ss
     - 337 uS
     - 20.1 kohm
     - 53.8 kohm
     - 4.93
     - 4.76

The hand figure lies 3% to 4% above the bench. The short pair device has the lower ro, so
a longer mirror would add little gain and would lower SINGLE.

The stage is not symmetric in time. When A falls, the A_N device pulls the mirror's gate
down with the whole tail and SINGLE rises quickly. When A rises, the mirror's gate is lifted
only by the diode itself, whose current fades as it nears its threshold, so mirror_out keeps
sourcing current for a while and SINGLE falls late. An inverter that trips at SINGLE's
crossing level (0.5 / 0.45 um, 0.58 V at tt) therefore gave a duty cycle of 38.8% at tt and
34.6% at ss. The inverter trips at 0.65 V at tt (0.58 V at ss) instead, 70 mV above the
crossing level, which catches SINGLE earlier on its slow falling edge. That takes a PMOS
3.4 times as wide as the NMOS.

The inverter is drawn four times as wide as that ratio needs at its smallest (0.5 / 1.7 um),
because Y must drive weft_dff_dyn's CK (34 fF), whose held swing grows when its edge is
slow (The dynamic flop weft_dff_dyn, section Clock edge), and any load up to its
max_capacitance. A still wider inverter loads SINGLE more, whose own edge then sets that of
Y, so it gains little. The figures below are from exploratory runs of the extracted cell on
2026-12-24, not kept, with A and A_N from weft_buf_2 on a 1 GHz MCML clock pair with 30 ps
edges, as the m2c bench drives it.

.. list-table:: Edges of Y, 20% to 80% of VDD, and delay from the crossing of A and A_N to Y at VDD/2
   :header-rows: 1

   * - load on Y
     - tt rise and fall
     - tt delay
     - ss rise and fall
     - ss delay
   * - 1 fF
     - 44 and 50 ps
     - 148 ps
     - 57 and 71 ps
     - 190 ps
   * - 10 fF
     - 52 and 61 ps
     - 162 ps
     - 70 and 86 ps
     - 211 ps
   * - weft_dff_dyn's CK
     - 77 and 83 ps
     - 181 ps
     - 101 and 116 ps
     - 236 ps
   * - 50 fF
     - 85 and 94 ps
     - 204 ps
     - 122 and 141 ps
     - 270 ps

The duty cycle holds for every load from 1 fF to 50 fF and for weft_dff_dyn's CK, at both
corners, in the figures below.

CMOS to MCML
------------

weft_c2m is weft_buf_1 with a CMOS inverter in front. The inverter makes the complement of
A inside the cell, and A and its complement drive the pair. The device gated by A drains
into Y_N, so Y is high when A is. The loads, the pair and the tail are those of
weft_buf_1, so the output levels are set by weft_bias in the same way, and the swing is
VDD/3.

.. list-table::
   :header-rows: 1

   * - device
     - size (W / L in um)
     - band
     - reason
   * - tail
     - sg13_lv_nmos 4 / 0.37
     - tail
     - the weft_buf_1 tail
   * - in, in_n
     - sg13_lv_nmos 2 / 0.13
     - switch
     - the weft_buf_1 pair
   * - load, load_n
     - rppd 0.5 um wide, 3 segments, 4 kohm
     - load
     - the weft_buf_1 loads, 400 mV at 100 uA
   * - inv_n
     - sg13_lv_nmos 1 / 0.13
     - switch
     - with inv_p, trips at VDD/2 (0.60 V at tt, 0.54 V at ss)
   * - inv_p
     - sg13_lv_pmos 1.5 / 0.13
     - upper
     - see inv_n

The pair's gates swing from rail to rail, so the on device is driven harder than in a
buffer and the common source sits lower. The tail then has more voltage across it, and
the swing at ss comes out a little larger than weft_buf_1's. The pair switches where A
crosses its complement, which the inverter delays by about 26 ps at tt. In a 1 GHz transient at
tt with 5 fF on each output, Y crosses Y_N 42 ps after a rising A and 40 ps after a falling
one. Note that the full-swing edge on the gates couples through the pair's gate-drain
capacitance into the outputs, and in that run the high output rose briefly to 75 mV above
VDD.

Figures
-------

The m2c bench ran on the schematics with ``signoff sim signoff/weft.toml m2c --schematic
--corner tt`` and the same for ss, on 2026-12-24, with the inverter as drawn now. The c2m
row is from the same command for the dc bench in the build that added the converters, and
weft_c2m has not changed since. VBN comes from weft_bias on a supply of its own.

.. list-table::
   :header-rows: 1

   * - figure
     - bench
     - tt
     - ss
     - limit
   * - first-stage gain at the crossing point
     - m2c, gain
     - 5.84
     - 4.76
     - 2 to 10
   * - duty cycle of Y, 1 GHz MCML clock, into 1 fF, 50 fF and weft_dff_dyn's CK
     - m2c, duty_pct
     - 47.9%, 48.4% and 48.0%
     - 50.0%, 51.5% and 50.7%
     - 45% to 55%
   * - swing of Y and of Y_N, share of VDD/3
     - dc, c2m_swing_pct
     - 98.6%
     - 96.2%
     - 85% to 115%

The m2c bench measures the gain on its own copy of the cell, with both inputs at
VDD - VDD/6 and a source between them swept over 2 mV either way. The figure is the change
of SINGLE over the change of V(A_N) - V(A) between -1 and +1 mV, so it is positive for the
cell as drawn, and a stage wired the other way round prints a negative figure and fails.
Three more copies take a 1 GHz MCML clock pair from a weft_buf_2, which an ideal pair with
30 ps edges drives, as the library's block clocks weft_dff_dyn. Their Y drives 1 fF, 50 fF
(the max_capacitance of Y) and the CK of a weft_dff_dyn whose D is held, and the duty cycle
of each Y is read at VDD/2 over the sixth period. The dc bench holds A of one copy of
weft_c2m at VDD and of another at VSS, and prints both output senses as the buffers' lines
do.

With the first inverter of 0.5 by 1.7 um, the same m2c bench on the extracted cell gave a
duty cycle at ss of 51.6% into 1 fF, 68.0% into 50 fF and 59.5% into weft_dff_dyn's CK.
That bench then drove A and A_N from an ideal source with 100 ps edges into 10 fF only, and
it had passed at 51.9%.

signoff's spec check runs the same benches on the netlists that ``signoff extract`` writes
from the drawn cells. In ``signoff run signoff/weft.toml`` on 2026-12-24, on the build of
the inverter as drawn now, the extracted cells gave these figures.

.. list-table::
   :header-rows: 1

   * - figure
     - schematic tt
     - extracted tt
     - schematic ss
     - extracted ss
   * - m2c, gain
     - 5.84
     - 5.84
     - 4.76
     - 4.76
   * - m2c, duty_pct into 1 fF
     - 47.9%
     - 49.1%
     - 50.0%
     - 50.9%
   * - m2c, duty_pct into 50 fF
     - 48.4%
     - 50.0%
     - 51.5%
     - 52.7%
   * - m2c, duty_pct into weft_dff_dyn's CK
     - 48.0%
     - 49.6%
     - 50.7%
     - 51.8%
   * - dc, c2m_swing_pct (lowest of both senses)
     - 98.6%
     - 98.6%
     - 96.2%
     - 96.2%

The wiring moves the duty cycle by one to one and a half points, and the gain not at all,
since the sweep is a DC one.

Layout
------

Both cells are placed and routed by the library's models like the buffers. The inverter
has no partner and the pin pair holds the axis over the switch band, so the converters set
``centred`` false and their unpaired devices may sit anywhere. A pin with no complement
(m2c Y, c2m A) is a Metal1 bar over two tracks on any Metal2 track. weft_m2c comes out 41
sites wide and weft_c2m 21, and both pass signoff's drc, abutment, lvs, pex, lef and
original checks. They were 29 and 19 sites until the pin pairs reserved a via pad on the
end tracks of their complement bars (Pin access, section Cells that grew), and weft_m2c
was 31 sites until its inverter was drawn four times as wide. Their NWell stops 0.31 um under the top edge, as the template page
explains.

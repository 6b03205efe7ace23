Headroom of the latch weft_latch_ms
===================================

weft_latch_ms is the first WEFT cell with two switching levels under its loads. The tail
feeds a clock pair. The clock device (gate CK) drains the common source of the input pair,
and the clock_n device (gate CK_N) drains the common source of the cross-coupled pair. Both
upper pairs hang from the two 4 kohm rppd loads. Every MCML pin swings between
V0 = VDD - VDD/3 and V1 = VDD, the clock pins too, because weft_buf_2 drives them and the
library's one threshold set is crossed only by that swing. So this study sizes the stack
and leaves the levels alone.

.. list-table::
   :header-rows: 1

   * - device
     - size (W / L in um)
     - drain, gate, source
   * - tail
     - sg13_lv_nmos 4.4 / 0.5
     - tail, VBN, VSS
   * - clock, clock_n
     - sg13_lv_nmos 4 / 0.13
     - data, CK, tail and hold, CK_N, tail
   * - in, in_n
     - sg13_lv_nmos 6 / 0.13
     - Q_N, D, data and Q, D_N, data
   * - hold, hold_n
     - sg13_lv_nmos 6 / 0.13
     - Q_N, Q, hold and Q, Q_N, hold
   * - load_n, load
     - rppd, 3 segments of 0.5 by 2.295 um, 4 kohm
     - VDD to Q_N and VDD to Q

The net names are the schematic's (cells/weft_latch_ms.cdl). In the description
(weft/cells/latch.py) data is SD, hold is SH and tail is S.

Hand figures
------------

The stack has four levels: the low output, the common source of the upper pairs (data and
hold), the common source of the clock pair and the tail's drain. The last two are the same
net, tail. We work them out for two states. While the latch holds one, CK is at V0, CK_N at
V1, Q at V1, and the whole tail current runs through clock_n and hold into Q_N. At the
crossing, both clock gates sit in the middle of the swing (VDD - VDD/6), D and Q are high,
each clock device carries half the current, and both halves end in Q_N.

The current is 100 uA at tt. At ss the replica in weft_bias sets the current so that the
swing is VDD/3 over the load, which is 4.3 kohm there (rppd at its worst case and 125 C), so
the hand current is 0.36 V / 4.3 kohm = 84 uA. Every VGS below comes from one ngspice sweep
of single sg13_lv_nmos devices of the latch's sizes with the kit's models. The gate is swept
with the source held at the stated source-bulk voltage and the drain 0.2 V above the source.
The clock_n switch drop comes from a sweep of its drain voltage with the gate at VDD.

.. list-table::
   :header-rows: 1

   * - figure from the sweep
     - tt
     - ss
   * - VGS of in or hold (6 / 0.13) at I/2, source at VSS
     - 0.528 V
     - 0.515 V
   * - VGS of in or hold at I/2, source at 0.61 V (tt) or 0.52 V (ss)
     - 0.591 V
     - 0.572 V
   * - VGS of hold at I, source at 0.56 V (tt) or 0.46 V (ss)
     - 0.637 V
     - 0.619 V
   * - VGS of clock (4 / 0.13) at I/2, source at 0.39 V (tt) or 0.31 V (ss)
     - 0.612 V
     - 0.595 V
   * - saturation voltage (vdss) of clock at I/2
     - 0.176 V
     - 0.190 V
   * - VDS of clock_n at I, gate at VDD, source at 0.47 V (tt) or 0.38 V (ss)
     - 0.090 V
     - 0.116 V
   * - saturation voltage of the tail (4.4 / 0.5) at I
     - 0.245 V
     - 0.303 V

Body effect adds about 0.1 V of VGS per volt of source-bulk voltage. The upper pairs' sources
sit about 0.6 V above the bulk at tt, which costs them 63 mV (0.591 V against 0.528 V), and
the hand figures use the raised values throughout.

Holding one at tt works out as follows. The low output is 1.2 - 100 uA x 4.0 kohm = 0.80 V.
Q is at VDD, so the hold device's source is 1.2 - 0.637 = 0.563 V. clock_n has its gate at
VDD and carries the whole current with a drop of only 90 mV, so it acts as a closed switch
and the tail net sits at 0.563 - 0.090 = 0.473 V. That leaves the tail 0.473 - 0.245 = 0.23 V
above its saturation voltage.

At the crossing at tt, the low output is again 0.80 V. Each upper source is
1.2 - 0.591 = 0.609 V. The clock gates are at 1.0 V, so the tail net is
1.0 - 0.612 = 0.388 V. The clock device's drain-source voltage is the difference,
0.609 - 0.388 = 0.221 V, which is the usual estimate VDD/6 + VGS(clock) - VGS(upper) with
0.2 + 0.612 - 0.591. It lies 45 mV above the clock's saturation voltage of 0.176 V. The tail
keeps 0.388 - 0.245 = 0.14 V.

At ss the same steps give 0.72 V for the low output (VDD - VDD/3, which the replica
enforces), 1.08 - 0.619 = 0.461 V for the hold source and 0.461 - 0.116 = 0.345 V for the
tail net while holding. At the crossing (gates at 0.90 V) they give
1.08 - 0.572 = 0.508 V for the upper sources, 0.90 - 0.595 = 0.305 V for the tail net and
0.18 + 0.595 - 0.572 = 0.203 V across the clock device, 13 mV above its 0.190 V. The tail is
then just at its saturation voltage (0.305 V against 0.303 V).

The bench columns come from ``signoff sim signoff/weft.toml headroom --schematic --corner tt``
and the same with ``--corner ss``.

.. list-table::
   :header-rows: 1

   * - node
     - hand tt
     - bench tt
     - hand ss
     - bench ss
   * - holding, low output (Q_N)
     - 800 mV
     - 798 mV
     - 720 mV
     - 742 mV
   * - holding, common source of the cross-coupled pair (hold)
     - 563 mV
     - 559 mV
     - 461 mV
     - 466 mV
   * - holding, common source of the clock pair and tail drain (tail)
     - 473 mV
     - 468 mV
     - 345 mV
     - 373 mV
   * - crossing, low output (Q_N)
     - 800 mV
     - 808 mV
     - 720 mV
     - 748 mV
   * - crossing, common source of the input pair (data)
     - 609 mV
     - 609 mV
     - 508 mV
     - 519 mV
   * - crossing, common source of the cross-coupled pair (hold)
     - 609 mV
     - 609 mV
     - 508 mV
     - 519 mV
   * - crossing, common source of the clock pair and tail drain (tail)
     - 388 mV
     - 390 mV
     - 305 mV
     - 313 mV
   * - crossing, clock drain-source voltage
     - 221 mV
     - 219 mV
     - 203 mV
     - 206 mV
   * - crossing, clock drain-source voltage less its saturation voltage
     - 45 mV
     - 44 mV
     - 13 mV
     - 19 mV
   * - crossing, tail drain-source voltage less its saturation voltage
     - 143 mV
     - 145 mV
     - 2 mV
     - 20 mV

The hand figures hold within 8 mV at tt. At ss the bench's tail carries 77 to 80 uA and
not 84 uA, because the latch's tail is longer than the replica's (0.5 um against 0.37 um)
and sits at a lower drain voltage. The smaller current lowers every VGS a little, so each
node sits 5 to 28 mV higher than by hand. The largest gap is the tail net while holding,
because the switch drop of clock_n falls quickly with current near the knee (93 mV at
80 uA against 116 mV at 84 uA).

The clock pair at the crossing
------------------------------

The latch decides at the crossing, so the clock pair must keep its gain there. The bench
holds a second copy at the crossing whose clock drains (data and hold) are tied to VDD and
compares the clock devices' gm with the first copy's. The share is 103.8% at tt and 101.3%
at ss for both clock devices. It is a little over 100% because a device with its drain at
VDD needs 37 mV less VGS for the same current (drain-induced barrier lowering), and its gm
is lower there. The clock pair is saturated at the crossing at both corners, by 44 mV at tt
and 19 mV at ss.

With the provisional sizes (upper pairs 2 / 0.13 um, a tail of 125 uA at tt) the upper pairs
needed about 0.70 V of VGS at half the current, so the data and hold nets sat 134 mV lower
at tt and the clock device was 75 mV (tt) and 94 mV (ss) into triode at the crossing. Its gm
share was then 91.5% at tt and 88.8% at ss.

Sizes
-----

We started from the provisional sizes and tried the remedies in the order that the WEFT
architecture sets (Headroom of the clocked latch): a shorter and narrower clock pair
first, then longer or wider upper pairs. The provisional 5.4 um tail gave 125 uA at tt, so
we first brought it to 4.4 um and compared every remedy at that tail. The clock pair is
already at the shortest length (0.13 um), so the first remedy is only narrower. Each row
is the headroom bench at tt and ss on a copy of the schematic with that row's sizes. Each
cell gives tt / ss. "Swing" is the swing held with D against the held value, "clock" and
"tail" are the drain-source voltage less the saturation voltage at the crossing, and "gm"
is the clock pair's gm share at the crossing.

.. list-table::
   :header-rows: 1

   * - remedy
     - clock
     - in, in_n
     - hold, hold_n
     - tail
     - swing (%)
     - tail current (uA)
     - clock (mV)
     - tail (mV)
     - gm (%)
   * - provisional
     - 4 / 0.13
     - 2 / 0.13
     - 2 / 0.13
     - 5.4 / 0.5
     - 111.1 / 70.0
     - 124.6 / 91.9
     - -74.5 / -93.5
     - 107.9 / -19.3
     - 91.5 / 88.8
   * - tail resized
     - 4 / 0.13
     - 2 / 0.13
     - 2 / 0.13
     - 4.4 / 0.5
     - 93.2 / 64.0
     - 99.9 / 75.6
     - -53.5 / -77.2
     - 132.5 / 5.1
     - 96.6 / 92.8
   * - narrower clock pair
     - 3 / 0.13
     - 2 / 0.13
     - 2 / 0.13
     - 4.4 / 0.5
     - 92.5 / 65.2
     - 99.3 / 74.8
     - -38.8 / -60.4
     - 108.1 / -18.2
     - 96.9 / 94.5
   * - narrower clock pair
     - 2 / 0.13
     - 2 / 0.13
     - 2 / 0.13
     - 4.4 / 0.5
     - 90.3 / 60.6
     - 98.1 / 73.0
     - -18.0 / -35.5
     - 70.0 / -54.0
     - 95.6 / 94.4
   * - longer upper pairs
     - 4 / 0.13
     - 2 / 0.25
     - 2 / 0.25
     - 4.4 / 0.5
     - 95.5 / -73.1
     - 101.0 / 77.0
     - -3.3 / -38.5
     - 140.1 / 12.8
     - 101.9 / 98.2
   * - longer and wider upper pairs
     - 4 / 0.13
     - 4 / 0.25
     - 4 / 0.25
     - 4.4 / 0.5
     - 100.4 / 89.8
     - 103.0 / 79.4
     - 66.7 / 35.3
     - 147.0 / 22.2
     - 104.1 / 101.8
   * - wider upper pairs
     - 4 / 0.13
     - 4 / 0.13
     - 4 / 0.13
     - 4.4 / 0.5
     - 99.2 / 90.3
     - 102.1 / 78.7
     - 10.6 / -14.4
     - 141.7 / 16.4
     - 102.6 / 99.9
   * - wider upper pairs (chosen)
     - 4 / 0.13
     - 6 / 0.13
     - 6 / 0.13
     - 4.4 / 0.5
     - 100.3 / 93.0
     - 102.8 / 79.5
     - 43.9 / 18.7
     - 145.0 / 20.4
     - 103.8 / 101.3
   * - wider and longer upper pairs
     - 4 / 0.13
     - 6 / 0.16
     - 6 / 0.16
     - 4.4 / 0.5
     - 100.7 / 93.4
     - 103.2 / 79.8
     - 66.6 / 41.5
     - 147.0 / 22.8
     - 104.1 / 101.9
   * - narrower clock pair on wide upper pairs
     - 2 / 0.13
     - 6 / 0.13
     - 6 / 0.13
     - 4.4 / 0.5
     - 97.2 / 87.7
     - 100.4 / 76.7
     - 80.6 / 62.0
     - 79.9 / -43.1
     - 100.2 / 99.6
   * - narrower input pair
     - 4 / 0.13
     - 4 / 0.13
     - 6 / 0.13
     - 4.4 / 0.5
     - 100.3 / 93.0
     - 102.8 / 79.5
     - 11.4 / -13.7
     - 143.3 / 18.5
     - 101.2 / 98.2

The crossing gm was never the binding figure. The swing while holding was, and the narrower
clock pair made it worse. With 2 um upper pairs the cross-coupled pair needs 0.7 to 0.8 V of
VGS, so its source and with it the tail net sit low. clock_n is then a switch in deep
triode, the tail net follows its large VGS down, and the clock device, whose gate is only
VDD/3 lower, stays on. At ss with the provisional sizes it passed 10 uA into the input pair,
and with D against the held value that current lands on the high output. The weak
cross-coupled pair loses another 6 uA on its off side, and the swing falls to 70%. A
narrower clock pair needs even more VGS, which lowers the tail net further. Longer upper pairs
hold their source higher but have less gm, and at 2 / 0.25 um the latch lost its state at
ss (the negative swing).

Wider upper pairs cure both. At 6 / 0.13 um the cross-coupled pair needs 0.64 V at the full
current. Against the resized provisional latch the hold net rises by 130 to 140 mV and the
tail net by 85 to 90 mV while holding, and at ss the clock device then passes 0.6 uA and the
off side of the cross-coupled pair 0.3 uA. 6 um is the largest width we allow a
device, and 4 um left the clock pair 14 mV into triode at the crossing at ss. Longer upper
pairs on top (6 / 0.16 um) move margin from the input pair to the clock pair for 23% more gate
capacitance, which we did not take. The input pair keeps the cross-coupled pair's size, so
the data and hold nets sit at the same level and the clock pair is balanced at the crossing.
A transparent latch is the holding one with the two upper pairs' roles exchanged and the
leak on the side of the new state, so it reaches the swing of a latch that holds with D
following the state (100.6% at tt and 94.5% at ss, from the dc bench). The clock pair stays at 4 / 0.13 um, which keeps CK's load as
planned.

The tail keeps L = 0.5 um and is 4.4 um wide. It then carries 102.8 uA while holding and
100.1 uA at the crossing at tt, against 100.8 uA in weft_buf_1, and 79.5 uA and 77.1 uA at
ss, against 80.5 uA in weft_buf_1. The latch's swing follows the buffers' (98.1% at tt and
93.9% at ss in the dc bench). Note that no tail can give 100 uA at ss and keep the swing
row. The replica sets about 84 uA there, and 100 uA through 4.3 kohm would swing 430 mV,
120% of VDD/3.

Figures
-------

benches/headroom_schematic.sp instantiates weft_bias on its own supply and four copies of
weft_latch_ms, each on a supply of its own so that its supply current is its tail current.
Two copies hold one and zero with CK low and D against the held value, one sits at the
crossing, and the fourth sits at the crossing with its clock drains tied to VDD. The deck
reaches the nets data and hold of that copy by their flattened names (xreference.data),
which ngspice joins to the top level. A held state has a twin, and an operating point taken
from a nodeset alone fell into it whenever ngspice turned to gmin stepping. The deck
therefore holds each state with .ic through the transient's initial solution, lets it go
for 5 ns and reads every figure at the last step.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
     - tt
     - ss
   * - ``holding_one_swing_pct``
     - V(Q) - V(Q_N) holding one, share of VDD/3
     - 100.3
     - 93.0
   * - ``holding_zero_swing_pct``
     - V(Q_N) - V(Q) holding zero, share of VDD/3
     - 100.3
     - 93.0
   * - ``holding_one_tail_ua``
     - supply current holding one
     - 102.8
     - 79.5
   * - ``holding_zero_tail_ua``
     - supply current holding zero
     - 102.8
     - 79.5
   * - ``crossing_tail_ua``
     - supply current at the crossing
     - 100.1
     - 77.1
   * - ``holding_output_low_mv``
     - Q_N holding one
     - 798.0
     - 741.6
   * - ``holding_hold_source_mv``
     - hold net holding one
     - 558.9
     - 466.0
   * - ``holding_clock_source_mv``
     - tail net holding one
     - 467.6
     - 372.6
   * - ``crossing_output_low_mv``
     - Q_N at the crossing
     - 808.2
     - 748.4
   * - ``crossing_input_source_mv``
     - data net at the crossing
     - 609.1
     - 518.9
   * - ``crossing_hold_source_mv``
     - hold net at the crossing
     - 609.1
     - 518.6
   * - ``crossing_clock_source_mv``
     - tail net at the crossing
     - 390.3
     - 313.2
   * - ``crossing_clock_vds_mv``
     - data less tail at the crossing
     - 218.8
     - 205.7
   * - ``crossing_clock_n_vds_mv``
     - hold less tail at the crossing
     - 218.8
     - 205.4
   * - ``crossing_clock_vdss_v``
     - saturation voltage of clock at the crossing
     - 0.175
     - 0.187
   * - ``holding_tail_headroom_mv``
     - tail, VDS less vdss, holding one
     - 222.3
     - 79.9
   * - ``holding_clock_headroom_mv``
     - clock (off), holding one
     - 262.0
     - 205.8
   * - ``holding_clock_n_headroom_mv``
     - clock_n (closed switch), holding one
     - -145.5
     - -145.8
   * - ``holding_in_headroom_mv``
     - in (off), holding one
     - -68.2
     - -131.4
   * - ``holding_in_n_headroom_mv``
     - in_n (off but for the clock's leak), holding one
     - 221.7
     - 202.9
   * - ``holding_hold_headroom_mv``
     - hold (on), holding one
     - 52.3
     - 81.3
   * - ``holding_hold_n_headroom_mv``
     - hold_n (off), holding one
     - 516.5
     - 463.1
   * - ``crossing_tail_headroom_mv``
     - tail at the crossing
     - 145.0
     - 20.4
   * - ``crossing_clock_headroom_mv``
     - clock at the crossing
     - 43.9
     - 18.7
   * - ``crossing_clock_n_headroom_mv``
     - clock_n at the crossing
     - 43.9
     - 18.4
   * - ``crossing_in_headroom_mv``
     - in (on) at the crossing
     - 37.8
     - 55.7
   * - ``crossing_in_n_headroom_mv``
     - in_n (off) at the crossing
     - 467.0
     - 413.6
   * - ``crossing_hold_headroom_mv``
     - hold (on) at the crossing
     - 37.8
     - 56.0
   * - ``crossing_hold_n_headroom_mv``
     - hold_n (off) at the crossing
     - 467.0
     - 413.8
   * - ``clock_gm_share_pct``
     - gm of clock at the crossing, share of its gm with the drains at VDD
     - 103.8
     - 101.3
   * - ``clock_n_gm_share_pct``
     - the same for clock_n
     - 103.8
     - 101.3

Every device that carries current is saturated at the crossing at both corners. While
holding, clock_n is a closed switch and its negative margin is expected. The margins of the
devices that are off mean nothing.

The dc bench
------------

benches/dc.sp holds four more copies with CK low. The first two hold one and zero with D
against the held value, the other two with D following it. ``latch_swing_pct`` is printed
for Q and for Q_N of each pair, between the copy that holds one and the copy that holds
zero, as the buffers' lines are. From ``signoff sim signoff/weft.toml dc --schematic`` it is
100.3% (D against) and 100.6% (D following) at tt, and 93.0% and 94.5% at ss, within the
row's 85% to 115%. Q and Q_N give the same figure. The dc bench reads them at the end of a
5 ns transient after its operating point, for the reason given above, and the buffers'
lines still come from the operating point.

Extracted latch
---------------

The same deck runs on the extracted latch when ``--schematic`` is left out. The extraction
keeps the schematic's net names, so every figure built from node voltages and supply
currents comes out of it too. The devices are renumbered, so the device probes are not
there. Before the figures that need a probe, the deck measures ``crossing_clock_vdss_v``
from the clock device's probe. On the extracted latch that measure finds nothing, which the
bench's may_fail entry allows, and the deck then skips every figure that needs a probe (the
saturation margins and the gm shares). The drain-source voltages of the clock pair at the
crossing still come from the nets.

The extracted columns come from ``signoff sim signoff/weft.toml headroom --corner tt`` and
``--corner ss`` on the netlist of ``signoff extract`` for the committed layout (43 sites,
run again after the pin-access repair; the 42-site layout before it gave the same figures).
They equal the schematic's to the last digit. That is expected, because the extraction
adds only capacitance to the drawn devices, whose sizes match the schematic's, and every
figure here is read at the end of a settled transient. The latch's parasitics show in its
timing instead, which the Liberty gives from the same extracted netlist (Characterisation,
section Latches). The swing row latch_swing, from the dc bench on the extracted
latch in ``signoff run``, reads 92.95% of VDD/3 at ss and 100.64% at tt.

No figure differs by more than 20% between the hand, schematic and extracted sets. The
largest gap is the tail node while holding at ss (345 mV by hand, 373 mV in ngspice, 8%),
because the hand works from a tail current of 84 uA where the bench's tail carries 79.5 uA.

.. list-table::
   :header-rows: 1

   * - figure
     - schematic tt
     - schematic ss
     - extracted tt
     - extracted ss
   * - holding_one_swing_pct
     - 100.3
     - 93.0
     - 100.3
     - 93.0
   * - holding_zero_swing_pct
     - 100.3
     - 93.0
     - 100.3
     - 93.0
   * - holding_one_tail_ua
     - 102.8
     - 79.5
     - 102.8
     - 79.5
   * - holding_zero_tail_ua
     - 102.8
     - 79.5
     - 102.8
     - 79.5
   * - crossing_tail_ua
     - 100.1
     - 77.1
     - 100.1
     - 77.1
   * - holding_output_low_mv
     - 798.0
     - 741.6
     - 798.0
     - 741.6
   * - holding_hold_source_mv
     - 558.9
     - 466.0
     - 558.9
     - 466.0
   * - holding_clock_source_mv
     - 467.6
     - 372.6
     - 467.6
     - 372.6
   * - crossing_output_low_mv
     - 808.2
     - 748.4
     - 808.2
     - 748.4
   * - crossing_input_source_mv
     - 609.1
     - 518.9
     - 609.1
     - 518.9
   * - crossing_hold_source_mv
     - 609.1
     - 518.6
     - 609.1
     - 518.6
   * - crossing_clock_source_mv
     - 390.3
     - 313.2
     - 390.3
     - 313.2
   * - crossing_clock_vds_mv
     - 218.8
     - 205.7
     - 218.8
     - 205.7
   * - crossing_clock_n_vds_mv
     - 218.8
     - 205.4
     - 218.8
     - 205.4

The dynamic flop weft_dff_dyn
=============================

weft_dff_dyn is the second flop of the study. It is built from two clocked MCML stages, a
master and a slave. A stage that is transparent is an MCML buffer with the latch's levels. A
stage that holds has its tail switch off, so it draws no tail current, and its PMOS load
switches off, so each output node, with the resistor above it, keeps its voltage on its own
capacitance. Only one stage conducts at a time, so the flop draws one tail of 100 uA,
against the 200 uA of weft_dff_ms.

An MCML clock cannot switch such a stage (design review D3), so the flop takes one
full-swing clock CK and makes its phases with three inverters in a row.

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - levels
   * - D, D_N
     - input
     - MCML, VDD - VDD/3 to VDD
   * - CK
     - input
     - CMOS, 0 V to VDD, Q takes D as CK rises
   * - Q, Q_N
     - output
     - MCML
   * - VDD, VSS, VBN
     - supply and bias
     - as every WEFT cell

The schematic is cells/weft_dff_dyn.cdl, written by hand, and the description is
weft/cells/dynamic.py.

Clock phases
------------

.. list-table::
   :header-rows: 1

   * - phase
     - made by
     - drives
   * - CKA = !CK
     - one inverter (8 and 16 um)
     - the slave's load switches
   * - CKB = CK
     - two inverters (8 and 16 um)
     - the master's load switches, the slave's tail switch and compensation
   * - CKC = !CK
     - three inverters (2 and 4 um)
     - the master's tail switch and compensation

So every stage cuts its loads one inverter delay before it cuts its tail, and turns its
loads on one delay before its tail. The order matters. A stage whose tail turns off first
lets its low output charge up through the loads that are still on, and the held swing
shrinks. In exploratory schematic runs that the repository does not keep, an inverter for
CK_N with CK itself as the other phase lagged by about 100 ps and left the held swing at
49%. With the loads cut first, the tail goes on
pulling the low side down for one inverter delay, which adds a few percent to the held
swing instead.

Load switches and compensation
------------------------------

The loads hang from VDD through their switches, because an sg13_lv_pmos with its source on
VDD has the full gate drive, and WEFT's PMOS footprint hangs from the rail. Each switch must
have at most 200 ohm on at ss, so that it adds no more than 5% to the 4 kohm load that the
bias replica does not contain (WEFT architecture, section Cells). That takes 16 um at
L = 0.13 um.

A switch that turns off pushes its channel charge and the charge through its overlap into
the node T between the switch and the load. In the same exploratory runs this lifted both
held outputs by about 0.2 V, so the held low level sat near 1.0 V at tt, above the middle of
the swing.
Each T node therefore carries an NMOS of 5 um whose source and drain are both T and whose
gate is the stage's tail phase, which falls as the switch's gate rises. Its overlap takes
most of the charge back. Its channel never forms, because T stays near VDD. With it, the
held levels of those runs at 1 GHz came within about 40 mV of the transparent ones, and the
swings below are from the committed benches.

.. list-table:: Device sizes, W and L in um
   :header-rows: 1

   * - device
     - kit device
     - size
   * - tail
     - sg13_lv_nmos
     - 4.4 by 0.5, gate on VBN
   * - tail switch
     - sg13_lv_nmos
     - 4 by 0.13
   * - input pair
     - sg13_lv_nmos
     - 6 by 0.13 each
   * - load switches
     - sg13_lv_pmos
     - 16 by 0.13 each
   * - compensation
     - sg13_lv_nmos
     - 5 by 0.13 each, source and drain on T
   * - loads
     - rppd
     - 4 kohm of four segments, 0.5 um wide

Schematic figures
-----------------

The figures in this section are from ``python3 -m pytest tests/test_dff_dyn_schematic.py``
on 2026-12-23, on the tree committed with this document. The benches run the schematic with
weft_bias from its own schematic, at the corners of the locked specification.

benches/dff_dyn_switch_schematic.sp carries 100 uA through one load switch with its gate
at 0 V. Its hand check is a second copy at 50 uA and the model's own output conductance,
which agree within 2%, since the switch drops under 20 mV against a saturation voltage of
about 0.5 V.

.. list-table:: Load switch on-resistance
   :header-rows: 1

   * - corner
     - 100 uA
     - 50 uA
     - 1/gds
     - limit
   * - tt
     - 132.1 ohm
     - 131.5 ohm
     - 133.2 ohm
     - 200 ohm
   * - ss
     - 194.2 ohm
     - 192.6 ohm
     - 197.6 ohm
     - 200 ohm

benches/dff_dyn_schematic.sp clocks eight changes of D through the flop at 1 GHz with
30 ps CK edges and 8 fF on Q and Q_N, and reads each output's swing one cycle after a change
as benches/dc.sp reads swing, between its levels in two copies that hold opposite values.
No sample was wrong at either corner.

.. list-table:: Swing one cycle after a change at 1 GHz, % of VDD/3
   :header-rows: 1

   * - corner
     - slave transparent
     - slave holding, D held
     - slave holding, D changed
     - smallest margin
   * - tt
     - 100.7 to 101.1
     - 103.7 to 103.8
     - 95.7 to 95.9
     - 165 mV
   * - ss
     - 94.5 to 94.8
     - 105.9
     - 99.0 to 99.1
     - 154 mV

Retention and the lowest clock frequency
----------------------------------------

benches/dff_dyn_retention_schematic.sp stops CK low (the slave holds Q) or high (the master
holds M, which the open slave shows at Q), with D either turned against the held value or
left with it, and measures how long Q and Q_N stay within the swing row of 85% to 115%.
The run is limited to 20 us. The hand estimate divides each node's margin by its drift,
its leakage current over its capacitance, both measured on clamped copies in the same deck.

.. list-table:: Time the held state stays within the swing row
   :header-rows: 1

   * - case
     - tt
     - ss
     - hand estimate, tt and ss
   * - CK low, D against
     - 17.6 ns
     - 14.0 ns
     - 1.87 us and 166 ns
   * - CK low, D with
     - over 20 us
     - 3.01 us
     - 67.7 us and 2.47 us
   * - CK high, D against
     - over 20 us
     - 2.10 us
     - 44.7 us and 3.13 us
   * - CK high, D with
     - over 20 us
     - 8.84 us
     - 352 us and 8.28 us

Where D stays with the held value, or where the master holds, the hand estimate agrees
within a factor of 1.5, so those states are limited by leakage. The case that sets the
lowest frequency is not. With CK low the master follows D, and when D turns against the
value the slave holds, the master turns on the slave input device under the held high
node. That node then shares its charge with the slave's floating source node, which takes
about 1.8 fC off Q while the source node rises by 171 mV. The current is 4.3 uA 0.4 ns after
the stop and still 25 nA after 16.5 ns, against 0.17 nA of leakage at tt. The leakage
estimate is 106 times too long at tt and 12 times at ss, so its test is a listed miss.

A held phase lasts half a clock period, so the lowest clock frequency is 1 / (2 x 17.6 ns)
= 28 MHz at tt and 1 / (2 x 14.0 ns) = 36 MHz at ss, from the schematic. The extracted flop
has more capacitance on Q and on the source node, and its figure is still to be measured.

The held tail
-------------

benches/hold.sp stops CK low and high after a capture, with D against the held value, and
prints dff_dyn_tail_ua, the current of the holding stage's tail. The two tails share VDD, so
no supply current separates them, and the extracted cell names no device. Each stage
therefore has a replica tail in the bench, on the same VBN, whose drain a VCVS holds at the
voltage of the stage's tail drain (master_S or slave_S). With the tail switch off, the
replica carries the current that flows through the holding stage. The replica on the
transparent master is printed once as a check of the method, and it comes to VDD/3 over the
load within 20%. A planted stand-in with both tail switches tied to VDD draws 57 to 75 uA in
the holding stage. The planted stage then discharges its own nodes, and its current falls
to nearly zero within about 2 ns, so the figure is the mean over the 500 ps that start
500 ps after the clock stops.

.. list-table:: Held tail current, from tests/test_benches.py on the schematic on 2026-12-23
   :header-rows: 1

   * - corner
     - CK low (slave holds)
     - CK high (master holds)
     - transparent stage
   * - tt
     - 0.0007 uA
     - 0.0006 uA
     - 103.5 uA
   * - ss
     - 0.0013 uA
     - 0.0005 uA
     - 80.0 uA

Characterisation on the schematic
---------------------------------

The characteriser takes a flop with one full-swing clock pin (Characterisation, section
Flops). It was run on the schematic, as a stand-in for the extracted cell that does not
exist yet, with ``python3 -m weft.characterise tt ss --config`` on a configuration that
lists weft_dff_dyn alone, on 2026-12-23. The weft_dff_ms column is lib/weft_tt.lib and
lib/weft_ss.lib, which come from its extracted netlist. Clock-to-Q is at a 5 ps clock
transition and 8 fF, and setup and hold at 20 ps of data and clock.

.. list-table:: weft_dff_dyn on its schematic beside weft_dff_ms extracted
   :header-rows: 1

   * - figure
     - weft_dff_dyn tt
     - weft_dff_dyn ss
     - weft_dff_ms tt
     - weft_dff_ms ss
   * - clock to Q, rise and fall
     - 92.2 and 141.5 ps
     - 117.1 and 199.9 ps
     - 140.7 and 160.5 ps
     - 147.7 and 191.0 ps
   * - setup, D rising and falling
     - 0.8 and 0.8 ps
     - -53.7 and -53.7 ps
     - 221.0 and 189.5 ps
     - 253.8 and 223.2 ps
   * - hold, D rising and falling
     - 95.4 and 95.4 ps
     - 142.5 and 142.5 ps
     - 45.6 and 49.4 ps
     - 53.8 and 61.6 ps
   * - clock pin capacitance
     - CK 47.9 fF
     - CK 45.5 fF
     - CLK 21.3 fF, CLK_N 27.1 fF
     - CLK 21.1 fF, CLK_N 26.9 fF
   * - static current with the clock stopped
     - 102 uA
     - 78.5 uA
     - 205 uA
     - 159 uA

The clock pin loads the gates of the first inverter, 24 um in all, so 47.9 fF is 2.0 fF per
um of gate. Q and Q_N come out equal because the
schematic is exactly symmetric. The slave holds for 4 to 8 ns before each capture in these
decks, well inside the retention above. One point disagrees with the rest: hold at 0.3 ns of
data and clock is -20.2 ps at tt but 263.8 ps at ss, where Q crosses its threshold just at
the 10% push-out of a clock-to-Q that is negative at that clock transition. It has not been
looked into.

Layout
------

weft_dff_dyn is not drawn yet, so it is not in the library's builds, its sign-off or its
block, and signoff/pending holds it. The cell would be composed of three slices: a clock
slice with the three inverters and two copies of a stage slice with the latch's port
contract. The clock slice places and routes in 88 sites. The stage slice places in 89 to
90 sites, the two load switches with their gate pads facing each other and the other
devices under them, but its routing does not close. The maze search moves CK, CK_N and D to
the front of its order in turn and never routes all three, because the true pins of the two
left-edge pairs can only be left by Metal1 round the complement's bar, and with the load
switches' wells across the top of the slice those exits compete for the same tracks. Wider
placements (up to 30 sites more), other device pairings and the CP-SAT model at its limit
gave no routing either. The 16 um switches are drawn as one finger each, which makes both
slices wide, and a PMOS footprint with several fingers would shorten them.

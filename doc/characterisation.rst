Characterisation
================

The Liberty files lib/weft_tt.lib and lib/weft_ss.lib are written by
``python3 -m weft.characterise CORNER``, which ``make library`` runs after
``signoff extract``. Every figure in them comes from ngspice on the netlists that
``signoff extract`` writes to build/extracted, with the kit's models, so the tables are
measured on the same circuits that signoff simulates again in its liberty and arcs checks.

Corners
-------

The corners are those of the locked specification.

.. list-table::
   :header-rows: 1

   * - corner
     - models
     - VDD
     - temperature
     - resistors and capacitors
   * - tt
     - mos_tt
     - 1.2 V
     - 25 C
     - res_typ, cap_typ
   * - ss
     - mos_ss
     - 1.08 V
     - 125 C
     - res_wcs, cap_wcs

How the tables are made
-----------------------

Each run is one ngspice process with one thread in a folder of its own under
build/characterise/CORNER, and the runs go two at a time. A deck holds the extracted cell,
sources on VDD and VSS, and weft_bias on VBN. The bias cell has a supply source of its own,
so the cell's supply current is its tail alone and the bias is still the one that every
block uses. signoff's logic and arcs checks place the same bias cell on VBN through the
``fixture`` of signoff/weft.toml, and a test holds the two to the same lines.

The inputs of a pair are driven together between V0 = VDD - VDD/3 and V1 = VDD, A rising
while A_N falls, on straight ramps placed the way signoff's arcs decks place them. A
full-swing input (weft_c2m's A, a pin whose description gives it the swing "cmos") is
driven alone from rail to rail on the same kind of ramp, its slew taken between the same
shares of its own swing. Every output carries the same load. The tables are 6 by 5:

.. list-table::
   :header-rows: 1

   * - index
     - values
   * - input transition (ns)
     - 0.005, 0.02, 0.05, 0.12, 0.3, 0.75
   * - output load (fF)
     - 1, 3, 8, 20, 50

The 5 ps point was added with the converters. weft_c2m's pair is switched by full-swing
gates, so its falling outputs reach a slew of 10 ps at 1 fF (tt, extracted), under the
20 ps that the index began with. The characteriser stops if an output slew at the fastest
input leaves the index. A full-swing input is timed at 83.33% of its swing like every
other pin, while the inverter behind it trips near VDD/2, so weft_c2m's delays from A turn
negative from about 50 ps of input slew up (down to -1.09 ns at 0.75 ns, tt). Liberty and
OpenSTA accept them, and the Verilog views take their specify delays at 20 ps, where every
delay is positive. A run whose measure fails stops the build and names the cell,
corner and point.

Static power is the DC supply current times VDD in each input state. The pin capacitance
of an input is the charge drawn from its source over its own swing (VDD/3 for an MCML pin,
VDD for a full-swing one). The area comes
from the LEF SIZE. weft_tap and the fill cells get their area and supply pins only, and
weft_bias its area, static power and VBN output.

Thresholds
----------

Liberty allows one set of thresholds a library, and signoff reads them on two scales. An
output is timed at 83.33% of VDD, which is the middle of the VDD/3 swing, with slews
between 73.33% and 93.33% of VDD, its 20% and 80% points (design review, D8). The swing
rows ask for at least 85% of VDD/3, so every output crosses both slew thresholds. An input
is timed at 83.33% of its own swing on a straight ramp, with its slew read between 73.33%
and 93.33% of that swing, over a fifth of the ramp. For an MCML pin that timing point is
V0 + 0.8333 (V1 - V0), 1.133 V at tt and 1.02 V at ss, a third of the swing above the
middle, where a pair driven together turns. The characteriser takes both scales as signoff
does, since that is what arcs compares.

The tables therefore give a cell's delay behind a straight-ramp input, not behind the
edge of a WEFT cell. A delay read from a table at a WEFT driver's output slew is not the
delay that the cell shows behind that driver, even for a single arc: the driver's slew is
read over three fifths of its swing and the table's input slew over one fifth, and the
driver's edge is not a straight ramp. The clock-to-Q tables of the committed Liberty show
the input's timing point most plainly: those of weft_latch_ms and weft_dff_ms turn
negative from 0.3 ns of input transition on at tt and ss, and those of weft_dff_dyn,
whose full-swing CK is timed at 83.33% of VDD like weft_c2m's A, from 0.12 ns at tt and
0.3 ns at ss. Read through a chain of weft_buf_1 at 8 fF, the slew grows at every stage
and leaves the table after about three stages, while the delay stays near 45 ps. The
listed miss miss:liberty:slew-scale covers single arcs and chains alike; the strict xfail
in tests/test_liberty_chain.py holds the chain.

Latches
-------

A cell whose description names a latch (weft_latch_ms, ``latch = {"enable": "CK", "data":
"D"}``) is characterised as a latch. While CK is high it is a buffer from D to Q, and when CK
falls it holds the last value. Its Liberty entry has a ``latch (IQ, IQN)`` group with enable
CK and data_in D, Q and Q_N have the functions IQ and IQN, and CK and CK_N are clock pins.
The entry holds these groups:

.. list-table::
   :header-rows: 1

   * - group
     - pins
     - tables
   * - combinational, positive_unate and negative_unate
     - D and D_N to Q and Q_N, with CK high
     - 6 by 5, input transition by load
   * - rising_edge on CK, falling_edge on CK_N, non_unate
     - the opening clock to Q and Q_N, once with D high and once with D low
     - 6 by 5, clock transition by load
   * - setup_falling and hold_falling on CK, setup_rising and hold_rising on CK_N
     - D and D_N against the closing edge
     - 2 by 2, data transition by clock transition (0.02 and 0.3 ns)
   * - leakage_power
     - CK high with each D, and CK low holding each value with each D
     - six states

The constraints are written against both clock pins, since signoff's liberty check asks for
them, and CK_N carries the same tables as CK. The tables of D_N are those of D with rise and
fall exchanged.

With CK low the operating point has two stable solutions, and ngspice can reach the wrong one
whatever a nodeset says. Every transient therefore starts with the latch open, where the
operating point is unique, and a held state is reached by closing the latch on one value.
The decks still set a nodeset at the middle of the swing on Q and Q_N, because ngspice can
meet a singular matrix on its way to the open latch's operating point without one. An
opening arc closes the latch, turns D over while it holds and opens it at the table's
transition. The held output that D opposes goes on sagging for nanoseconds (14 mV from 0.5
to 2 ns after the turn, extracted at ss), and the opening delay follows its level, so each
step waits 2 ns plus ten time constants of the load before the next. The held leakage
states are read the same way at the end of a transient.

Setup and hold are found by bisection at the lightest load (1 fF), where Q follows D fastest.
A setup trial works while the delay from D to each output stays within 10% of its delay with
D long settled, taken from the transparent table at the same data transition. The output
follows the data, not the closing clock, so it is this delay that a late D pushes out. A slow
data edge can make it negative (Q crosses before D does), and it may then grow by 10% of its
size. A held output has no edge to push out, so a hold trial works while each held output
moves by at most 0.35 VDD/3. That is half the band between the highest 0 and the lowest 1 of
the cell's levels in the signoff configuration, which is how signoff's arcs check judges it. Both
outputs are judged, so the rise and fall constraints of a symmetric latch come out the same.

Each search starts from a hand estimate. A closing clock's complement starts to rise 83% of a
ramp before the timing point and the clock ends its fall 83% of a ramp after it, so the latch
is partly open around the edge and both searches start at 60% of the clock's ramp. A search
steps away from the estimate by a twentieth of both ramps (at least 10 ps), doubling the step,
until one trial works and another fails, then halves that bracket five times and keeps the
side that worked. It may take at most four steps out, and a search that has not bracketed the
limit by then stops the build. The 16 searches of a corner run side by side, with the rise and
fall trials of one point in one deck.

The constraints grow with the clock's transition, because CK_N starts to steer the tail long
before the timing point of a slow edge. The figures below, rise and fall of D against CK with
a 0.02 ns data edge, are read from lib/weft_tt.lib and lib/weft_ss.lib as ``make library``
wrote them for the latch of 43 sites, in the run of the commit that reserved the pin pairs'
via pads (Pin access, section Reserved via pads).

.. list-table::
   :header-rows: 1

   * - constraint
     - clock transition
     - tt
     - ss
   * - setup
     - 0.02 ns
     - 116 to 121 ps
     - 124 to 138 ps
   * - hold
     - 0.02 ns
     - -12 to -2 ps
     - -12 to -5 ps
   * - setup
     - 0.3 ns
     - 0.49 to 0.51 ns
     - 0.59 to 0.68 ns
   * - hold
     - 0.3 ns
     - 0.18 to 0.20 ns
     - 0.22 to 0.24 ns

The latch needs 67 runs a corner besides its searches, which took 69 (tt) and 70 (ss) runs
more in the same run. The whole characterisation took 62 s at tt and 61 s at ss there, on
two workers, against about 28 s a corner before the latch.

Flops
-----

A cell whose description names a flop (weft_dff_ms, ``flop = {"clocked_on": "CLK",
"next_state": "D"}``) is characterised with the latch's code, the clock pair in the
enable's place. Its Liberty entry has an ``ff (IQ, IQN)`` group with clocked_on CLK and
next_state D, Q and Q_N have the functions IQ and IQN, and CLK and CLK_N are clock pins.
The entry holds the clock-to-Q arcs (rising_edge on CLK, falling_edge on CLK_N, 6 by 5),
setup_rising and hold_rising on CLK and setup_falling and hold_falling on CLK_N (2 by 2,
the same tables on both pins), and eight leakage states, each stored value with each D and
with CLK low and high.

The master is open while CLK is low, where the operating point of the flop is unique, so
every transient starts there and the flop first takes a known value on a quick clock edge.
A clock-to-Q deck then reopens the master, turns D over and clocks it through at the
table's transition. Setup and hold both judge the captured value on Q and Q_N, which must
take it within clock-to-Q pushed out by 10% and keep it. A setup trial turns D over before
the edge. A hold trial turns it over early and back again after the edge. The data must
cross the master before it closes, so each setup search starts later than the latch's
estimate by the flop's clock-to-Q at a quick clock edge. The decks also start VBN at
0.55 V, because from the outputs alone the operating point of the extracted flop at ss
meets a singular matrix inside weft_bias.

The flop needs 39 runs a corner besides about 68 runs of its searches. In the library build
of the commit that added the flop, characterisation took 118 s at tt and 121 s at ss on
two workers, against 62 s and 61 s before. Its figures are in The master-slave flop
weft_dff_ms, section Timing and current.

A flop may instead take one full-swing clock pin, as the dynamic flop weft_dff_dyn does
(The dynamic flop weft_dff_dyn). That pin is driven alone from 0 V to VDD, and the entry
then holds rising_edge, setup_rising and hold_rising on it alone. Its phases are made by
inverters inside the cell, which close the master at about the time they open the slave,
so each hold search starts at the faster output's clock-to-Q. The data must still cross
the master before its loads are cut, which on the extracted flop takes longer than the
inverters do, so each setup search starts at the clock edge, and both searches take one
step more away from their start than the latch's. The load resistance of the output
swing is taken from the tail of the slice that drives Q, which is 100 uA in both flops. A stage that holds leaves its nodes
floating, and ngspice's first operating point then meets a singular matrix, so the decks of
a dynamic flop set ``noopiter`` and go straight to gmin stepping, which reaches the same
point. The entry of a dynamic flop also carries ``weft_min_clock_frequency_mhz``, declared
by ``define`` in the library header, from LOWEST_CLOCK_MHZ in weft/characterise/flop.py,
which holds the retention measured on the extracted flop (The dynamic flop weft_dff_dyn,
section Retention and the lowest clock frequency). Its clock pin carries a max_transition
of its own from SLOWEST_CLOCK_EDGE_NS in the same file, the slowest clock edge at which the
flop still meets its swing row (The dynamic flop weft_dff_dyn, section Clock edge), where
every other input pin keeps the last transition of the tables.

Swing and tail current
----------------------

benches/dc.sp places two copies of each drive on one weft_bias, one with A high and one
with A low, and prints the swing of each output between the two states and the supply
current of each copy. The figures below are from ``signoff run signoff/weft.toml`` on
2026-12-22, on the tree committed with this document (build/signoff/weft/spec/dc).

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - limit
   * - weft_buf_1 swing (% of VDD/3)
     - 98.1
     - 93.9
     - 85 to 115
   * - weft_buf_2 swing (% of VDD/3)
     - 99.1
     - 93.3
     - 85 to 115
   * - weft_buf_1 tail current (uA)
     - 100.8
     - 80.5
     - 90 to 110 at tt
   * - weft_buf_2 tail current (uA)
     - 202.7
     - 162.4
     - 180 to 220 at tt

The swing falls by about 6% at ss. The replica tail in weft_bias was sized to match the
buffers' tails at tt, and a narrower device does not track them exactly over the corner
(doc/bias.rst). The tail
current falls by 20% at ss, which is the bias doing its work: the rppd loads are higher at
res_wcs, and the swing is held near VDD/3 instead of the current.

Hand checks
-----------

Each figure that signoff does not simulate again is compared once with a hand figure, each
in a test that fails at a factor of 2.

.. list-table::
   :header-rows: 1

   * - figure
     - hand
     - measured
     - test
   * - weft_buf_1 delay A to Y at 0.02 ns and 20 fF, tt
     - 0.69 x 4 kohm x (20 + 1.86 fF on Y) = 60.3 ps
     - 73.0 ps rise, 69.9 ps fall
     - tests/test_characterise.py
   * - tail current of both drives, tt
     - (VDD/3) / R = 100 uA and 200 uA
     - 100.8 uA and 202.7 uA
     - tests/test_benches.py
   * - static power of weft_buf_1, tt
     - 100.77 uA x 1.2 V = 120.92 uW
     - 120.92 uW
     - tests/test_characterise.py
   * - settle time of benches/bias.sp on a single pole of 100 ns
     - 10 ns + 100 ns x ln(100) - 5 ns = 465.5 ns
     - 465.6 ns
     - tests/test_benches.py

The delay is about 20% above 0.69 R C. The hand figure leaves out the drain capacitance of
the pair and the loads' own capacitance, which the extracted wiring figure does not hold. The static power in Liberty is the
measured supply current times VDD by construction, so that check holds the arithmetic and
the unit (uW) rather than the model.

Run time
--------

In the ``make library`` run that added the converters, on this machine, characterisation
took 27 s at tt and 26 s at ss, 133 ngspice runs at each corner. ``make library`` prints both times on every
run.

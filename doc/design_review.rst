Design review
=============

This page lists the findings against the design of the library, D1 to D10 from
the first review, the cases of two later reviews and those found in use.
For each finding we give the case that fails, its severity, the fix the design
now takes and the test or pending row that covers it. A pending row names
something that is not built yet and stays in signoff/pending until it is.

.. list-table::
   :header-rows: 1
   :widths: 14 30 9 30 17

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1. One VBN net, one VBN strip per row
     - A block of several rows has one VBN strip per row, joined only where
       cells abut. Whether the netlist joins the VBN pins into one net or keeps
       them apart, LVS of the routed block disagrees with the layout.
     - serious
     - A block has one VBN net and one weft_bias. The flow joins the rows' VBN
       tracks with Metal4 straps at both core edges and every 60 um.
     - signoff's routed check on the block of doc/block.rst (three rows, two of
       them with logic, one VBN net in LVS), and tests/test_block.py
   * - D2. Pair-mode copies miss the complement pin
     - In a flipped row the complement pin sits below the true pin, and a cell
       mirrored left to right has it on the left. With the platform's 0.42 um
       Metal2 pitch, a copy moved 0.48 um sits 0.16 um from the next wire,
       which is below M2.b (0.21 um).
     - serious
     - The complement pin covers the true pin's tracks with one to spare at
       both ends, macros declare SYMMETRY X only and pair mode skips
       optimize_mirroring. The blocks use their own track script (Metal2 and
       Metal4 at 0.48 um, Metal3 and Metal5 at 0.42 um).
     - tests/test_template.py (copy of a true-pin via lands on the complement
       in N and FS rows); DRC of the pair-mode block after the copy stays
       pending as review:D2
   * - D3. An MCML clock cannot switch the dynamic flop
     - With its gate at the low level of 0.8 V, an NMOS tail switch still
       passes 124 uA at tt and 96 uA at ss. A PMOS load switch of 4 um has
       38 kohm at tt and 62 kohm at ss.
     - serious
     - weft_dff_dyn takes one full-swing clock CK and makes CK_N inside, and
       its PMOS switches have at most 200 ohm on. The study charges it with an
       eighth of a weft_m2c and the CV2 of its clock pin.
     - the hold bench (benches/hold.sp) in signoff's spec check, on the extracted
       flop, with the dff_dyn_hold_tail row, and in tests/test_benches.py with a
       planted flop whose tail switches are tied on
   * - D4. The NWell policy forbids the PMOS in use
     - NWell was allowed only in the converters, yet weft_bias has a PMOS
       mirror and weft_dff_dyn has PMOS switches. The template check would
       reject both cells.
     - moderate
     - NWell and pSD over PMOS are allowed in the named cells that contain a
       PMOS. The NWell is kept 0.62 um inside both side edges and tied to VDD.
     - tests/test_template_check.py (NWell in weft_buf_1 is a finding, NWell
       0.62 um inside the edges of weft_bias is not, 0.615 um is), and the
       template check of the drawn weft_bias with its two PMOS in every
       make check
   * - D5. Shared rails overload Metal1
     - A rail inside a block serves two rows of weft_buf_2 and collects 66 uA
       per um. With straps 30 um apart it carries 0.99 mA next to a strap,
       while a 0.60 um rail is rated at 0.6 mA.
     - serious
     - Straps of each net are placed 14.4 um apart, which keeps a rail under
       0.50 mA, and each junction has three cuts at every via level.
     - weft.checks.rail_current in make check, with its tests in
       tests/test_rail_current.py and the hand calculation in doc/block.rst
   * - D6. Mirror-image routing puts both nets of a pair on the axis
     - When both nets of a pair must cross the axis (A into Y_N in
       weft_buf_1, the cross-coupled nets of a latch), an exact mirror gives
       them the same grid node. The routing model then has no solution or
       runs to its limit.
     - serious
     - At a crossing one net takes Metal1 and the other GatPoly or Metal2,
       with a second crossover of the opposite sense. An infeasible or unknown
       model stops the build and names the cell and the solver status.
     - tests/test_solver.py on weft_buf_1. The pair nets are mirror images
       outside a zone of 0.5 um around the axis, hold no floating piece and use
       the same Metal2 length and via count, and an infeasible model stops the
       build with the cell and its status. Inside the zone the router crosses
       Y and Y_N on two different Metal1 tracks, not on two layers, because the
       grid has no GatPoly and no horizontal Metal2; that case is a listed
       miss in signoff/pending. tests/test_latch_solver.py holds the latch's
       cross-coupled nets Q and Q_N to the same Metal2 length and via count,
       and fails, because the latch's pairs sit on edge ports and are routed a
       net at a time; it is the listed miss miss:solver:latch-pair-layers.
   * - D7. The rule test passes when DRC did not run
     - A structure drawn on a wrong datatype, or a rule table lost in the
       parallel merge of run_drc.py, leaves the inside file clean. Every past
       structure then counts as a listed miss and the test still passes.
     - moderate
     - Only rules that the table marks as unchecked by the kit's deck may go
       unflagged. run_drc.py must exit 0 on the inside file, both reports must
       parse and a control structure on every layer must be flagged.
     - the rule test (make rule-test, doc/rule_test.rst) and its own tests in
       tests/test_rule_test.py, where a wrong datatype, a missing or garbled
       report, a flagged inside file and a flagged unchecked rule each fail;
       tests/test_rules.py compares the table with the kit's rule values
   * - D8. One threshold set for MCML and CMOS pins
     - Liberty allows one threshold set a library. At 83.3% the CMOS output
       of weft_m2c is measured about 22 ps from where a 50% rule puts it
       (the allowance is 2 ps), and at 50% no MCML output crosses at all.
     - serious
     - Every output is timed at 83.33% of VDD with slews from 73.33% to
       93.33% of VDD, and every input at the same shares of its own swing.
       The swing rows ask for at least 85% of VDD / 3 so that every output has
       a slew.
     - signoff's liberty and arcs checks pass on the buffers and on weft_m2c
       and weft_c2m at tt and ss with these thresholds. A full-swing input timed
       at 83.33% of VDD gives weft_c2m negative delays from about 50 ps of
       input slew up. The bound on the error where kit cells meet the
       converters is not stated yet, so the row review:D8 stays pending, and
       the tables give delays behind a straight-ramp input, not behind a WEFT
       cell's edge, for single arcs and chains alike (listed miss
       miss:liberty:slew-scale)
   * - D9. CI cannot finish in 60 minutes
     - The stage budgets added up to exactly 60 minutes. About 2,500
       characterisation runs, seven place-and-route runs and the fault replays
       need at least 67 minutes on two cores.
     - serious
     - Setup and hold use 2 by 2 slew points with searches seeded by a hand
       estimate, and CI routes one library block while the rival blocks run in
       make study. The stage budgets add up to 50 minutes.
     - .ci/run prints the time of every stage
   * - D10. The crossover hand check has nothing to compare
     - weft_dff_ms draws about 240 uW and sg13g2_dfrbp_1 uses about 45 fJ a
       cycle, which puts the crossover near 5 GHz. That is above the CMOS
       flop's highest toggle rate (about 4.1 GHz at tt, 2.6 GHz at ss), so no
       measured crossover exists to check against.
     - moderate
     - At 1 GHz the MCML energy per cycle must lie within 20% of VDD times the
       per-bit static current over f, bias share included. A crossover above
       the CMOS flop's rate is reported as extrapolated.
     - pending row review:D10 (study not built yet)

Cases from a second review
--------------------------

Pair mode can short a true wire to its complement. Take a true wire that jogs
one Metal2 pitch to the right. Its copy is moved one pitch right and one track
up, and on the track they share it overlaps the true wire, which shorts the
pair. Overlapping metal merges, so DRC sees no spacing error and the length
mismatch is still zero. Nothing is built yet that it could be simulated on, and read against the design the case holds. We take the
rule that every pair-mode block runs LVS after the complement wires are added,
with shorts and opens counted as violations, and that a true route which
overlaps its own shifted copy is refused before the copy is made. Pair mode is
not built yet, and the pending row review2:1 stands for it.

The study would report a crossover for the dynamic flop where none exists.
weft_dff_dyn spends C VDD^2 on its full-swing clock every cycle, and with about
80 fF of PMOS switch gates that is about 115 fJ a cycle at 1.2 V. Its energy per
cycle is then about P0/f + E0 with E0 above the 45 fJ of the CMOS flop, and the
two curves never cross. Nothing is built yet that it could be simulated on, and read against the design the case holds. We take the
rule that each flop's energy is fitted as P0/f + E0 and the crossover is
extrapolated as P0/(E_CMOS - E0), reported as none when E0 is at least E_CMOS.
E0 is also part of the hand check at 1 GHz. The study is not built yet, and the
pending row review2:2 stands for it.

The two-bit flop is charged for its clock driver but the single flop is not.
Two identical circuits then differ by 25% per bit, and the sharing of the
driver counts against weft_dff2_ms instead of for it. Nothing is built yet that
it could be simulated on, and read against the design the case holds. We take the rule that all rivals share one clock-driver
boundary, and weft_dff_ms is charged a stated share of a real MCML clock
buffer sized for its clock load, in both the energy and the current figures.
The flops and the study are not built yet, and the pending row review2:3 stands
for it.

Cases from a third review
-------------------------

The third review read the latch, the composition of larger cells, the clock-driver
boundary, the energy fit and pair mode. Each finding is in the table with what covers it
now.

.. list-table::
   :header-rows: 1
   :widths: 14 30 9 30 17

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3-1. The latch's remedies pointed the wrong way
     - A longer or wider clock pair lowers its VGS and pushes its source up
       against the upper pairs, which costs gain at the crossing. A smaller
       clock swing is never crossed at the library's 83.33% threshold.
     - serious
     - The clock pins stay at V0 and V1. The remedies are a shorter and
       narrower clock pair first, then longer or wider upper pairs, and the
       tail keeps L of at least 0.5 um.
     - doc/headroom.rst with the hand figures, the schematic testbench
       benches/headroom_schematic.sp at tt and ss, the remedy table and the
       same deck on the extracted latch; the latch_swing row of the dc bench
       in signoff run
   * - R3-2. The pair-mode copy runs past the end of its true wire
     - The copy of a horizontal wire runs 0.48 um past its end, where a rule
       that keeps only the neighbouring track free lets another net start
       0.12 um away or overlap it.
     - serious
     - The non-default rule's spacing is the shift plus the layer's spacing,
       at least 0.70 um on Metal2 and Metal4 and 0.73 um on Metal3 and Metal5.
     - pending row review3:2 (pair mode not built yet)
   * - R3-3. The clock driver was charged at a fan-out it cannot serve
     - At ss weft_buf_2 holds the swing for one weft_dff_ms only up to about
       2 GHz, so a share by load alone charges a bit for an unstated fan-out.
     - serious
     - At each frequency the fan-out is the largest that meets the swing row
       at ss, each bit pays the driver's whole current over it, and
       sg13g2_dfrbp_1 is driven by sg13g2_buf_2 at the same fan-out.
     - pending row review3:3 (the study's driver bench is not built yet)
   * - R3-4. Latch slices routed alone leave no room between them
     - In weft_dff_ms both the clock pair and Q to D cross between identical
       slices, and each crossing needs a free Metal1 track over a slice.
     - serious
     - A slice is routed to a port contract with fixed edge ports and free
       through-tracks, and the slave is the master's mirror.
     - weft.checks.slice_contract (make template-check) and
       tests/test_slice_contract.py hold the slices' edge ports, through-track
       and feed, and tests/test_flop_solver.py holds the composed weft_dff_ms,
       whose routing fails when the master's through-track is taken. The
       slave is not mirrored, and CK_N of the slice reaches its edge on a feed
       instead (The master-slave flop weft_dff_ms, section Layout)
   * - R3-5. The placement objective cannot make every spacing bind
     - Placement sees only the spacings of the footprints' outer layers, and
       width moves in whole sites, so dropping most rules changes nothing.
     - moderate
     - The fault drops Gat.b, where it binds in weft_buf_2, and
       doc/solver_spacing.rst lists where each entry binds.
     - the solver_spacing fault, which signoff replays in every run, and its
       test in tests/test_faults.py

Cases found in use
------------------

.. list-table::
   :header-rows: 1
   :widths: 14 30 9 30 17

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B-1. weft_m2c clocked weft_dff_dyn too slowly at ss
     - With its inverter of 0.5 by 1.7 um, weft_m2c turned the flop's 34 fF CK so
       slowly that the held swing reached 124.7% of VDD/3 and Y's duty cycle 59.5%.
     - serious
     - The inverter is 2 by 6.8 um, and CK carries a max_transition at which the
       flop still meets its swing row (The dynamic flop weft_dff_dyn, section Clock
       edge).
     - benches/dc.sp and benches/m2c.sp in signoff's spec check, and
       tests/test_benches.py and tests/test_dyn_characterise.py
   * - B-2. VBN rang after a supply step
     - A 10% VDD step in 100 ps overshot VBN 17% at tt, 10 fF.
     - serious
     - A gate and resistor in series on VBN (The bias cell weft_bias, Circuit).
     - benches/bias.sp, the no_compensation fault

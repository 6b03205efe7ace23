Solver time
===========

Each cell is placed by one CP-SAT model and routed by a second (weft/layout/place.py and
weft/layout/route.py). Both run with one worker, a fixed seed and a limit in the solver's
deterministic time, so a cell comes out the same on every machine, and we aim for under a
minute of processor time a cell. ``python3 -m weft.generate``, which ``make library``
runs, prints the status and time of both models for every cell and then names every cell
over that minute.

Routing
-------

The default search of CP-SAT took about four minutes to find any routing of weft_buf_2,
so the routing model is solved in two passes.

1. A copy of the model in which every object outside the span of its own net's terminals
   is held unused is searched with the LP-guided strategy for 3 units of deterministic
   time. This pass may end with no solution.
2. The whole model is searched from the first pass's routing, given as a hint, with the
   default strategy for 6 units. When the first pass found nothing, this pass is LP-guided
   too. Only this pass stops the build when it ends infeasible or unknown.

A cell whose routed nets hold no differential pair (the converters, where the gate pads
of the input pair land on the pin bars and leave A and A_N nothing to route) is first
routed net by net by the maze search of weft_bias. The first pass then holds every object
as the maze left it and only finds the flows, and the second improves on the result. With
the buffers' two passes alone, the routing of weft_m2c ended unknown.

The drawing bridges any gap narrower than M1.b between two shapes of one net, so two rules
keep those bridges legal. No net may hold a wire that runs beside a fixed shape closer than
M1.b without touching it, and no net may hold a node or via pad that faces a fixed shape
across such a gap over less than M1.a (0.16 um), since the bridge there would be narrower
than M1.a. The second rule came with the pin-access repair: weft_c2m's routing at 21 sites
had put an A_N node 0.145 um above the A_N strip of a device, overlapping it by 0.07 um,
and the kit's deck flagged M1.a on the bridge.

Widths
------

The placement finds the least width at which the footprints fit. Where the routing
model finds no routing at that width, the build places the cell one site wider and routes
again, up to three sites more (weft/layout/build.py). At every width but the last one
tried, a width is given up on as soon as the first pass finds nothing, and the second
pass is not run. In the runs behind Pin access, section Cells that grew, the whole model
never found a routing at a width where the first pass had found none: weft_m2c at 29
sites (both unknown) and 30 (both infeasible), and weft_c2m at 20 (both unknown). Giving
up after the first pass saves the second pass's time at each such width. The time that
``python3 -m weft.generate`` prints for a cell is the sum over every width tried, model
building included, and the line names each width where no routing was found.

Times
-----

From ``python3 -m weft.generate`` in the library build of the commit that added
weft_dff_ms, on this machine with nothing else running, with the first pass at 3 units
and the second at 6:

.. list-table::
   :header-rows: 1

   * - cell
     - sites
     - placement
     - routing
   * - weft_buf_1
     - 13
     - OPTIMAL, 0.0 s
     - OPTIMAL, 13.3 s
   * - weft_buf_2
     - 23
     - OPTIMAL, 0.0 s
     - FEASIBLE, 26.8 s
   * - weft_bias
     - 105
     - OPTIMAL, 1.4 s
     - maze, 1.9 s
   * - weft_tap
     - 4
     - OPTIMAL, 0.0 s
     - OPTIMAL, 0.1 s
   * - weft_m2c
     - 31 (29 and 30 tried)
     - OPTIMAL, 0.2 s
     - FEASIBLE, 38.1 s
   * - weft_c2m
     - 21 (20 tried)
     - OPTIMAL, 0.1 s
     - FEASIBLE, 42.5 s
   * - weft_latch_ms
     - 43 (42 tried)
     - OPTIMAL, 4.1 s
     - maze, 1.9 s
   * - the slice of weft_dff_ms
     - 43 (42 tried)
     - OPTIMAL, 0.9 s
     - maze, 1.9 s
   * - weft_dff_ms, between its slices
     - 86
     - none
     - OPTIMAL, 9.8 s

Each time is the sum over the widths tried, and a routing time includes building the
model. The whole generation took 145 s. The latch has no pair on the axis, so it is
routed by the maze search alone (The CML latch weft_latch_ms, section Layout). The flop is
composed of two copies of one slice, which is built once, and its own model routes only
the four nets between them with the maze search's routing as its hint (The master-slave
flop weft_dff_ms, section Layout). The router files the fixed shapes in buckets and looks
only at those near each grid object. On the same busy machine that took the flop's routing
from 32.3 s to 14.7 s, and every other cell's GDS came out byte for byte the same.
weft_m2c and weft_c2m are the slowest, since each also spends a first pass at every width
that did not route. weft_m2c has since been drawn with an output inverter four times as
wide (The level converters weft_m2c and weft_c2m, section MCML to CMOS). In ``make
library`` on 2026-12-24 it came out 41 sites wide at the first width it tried, placed
OPTIMAL in 0.1 s and routed FEASIBLE in 27.8 s.

Before the repair, weft_c2m (then 19 sites) was the slowest: its first pass ended at a
cost of 4937 and the second improved that to 4433. With the second pass at 10 units,
weft_c2m took between 44 and 60 s in CI runs on a fresh clone, too close to the minute.
The second pass of every cell had found its last solution within 6 units (weft_c2m 4433,
weft_buf_2 2112, weft_m2c 4614, and weft_buf_1 proved optimal at 1560), so the limit was
lowered to 6 units, and every GDS came out byte for byte the same. A unit of deterministic
time took between 1.2 and 6.2 s on this machine, depending on the cell and the load.

With the pin-access repair (Pin access, section Reserved via pads) the first pass was
shortened from 5 to 3 units. A width that does not route now costs a whole first pass
before the build tries a wider one (section Widths), and weft_m2c had spent 31 s in its
first pass at 29 sites. We built weft_buf_1, weft_buf_2, weft_c2m and weft_m2c with the
first pass at 2.5, 3 and 5 units and the second at 4, and with the first at 3 and 5 and
the second at 6. For each second-pass limit every first-pass limit gave the same GDS byte
for byte, and weft_c2m's first pass at 21 sites found its first routing after between 1
and 2 units. The second pass keeps its 6 units: at 4, weft_buf_1 was no longer proved
optimal and weft_c2m's routing cost rose from 4044 to 4102, while the other two cells came
out the same.
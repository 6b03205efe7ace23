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
   is held unused is searched with the LP-guided strategy for 5 units of deterministic
   time. This pass may end with no solution.
2. The whole model is searched from the first pass's routing, given as a hint, with the
   default strategy for 6 units. When the first pass found nothing, this pass is LP-guided
   too. Only this pass stops the build when it ends infeasible or unknown.

A cell whose routed nets hold no differential pair (the converters, where the gate pads
of the input pair land on the pin bars and leave A and A_N nothing to route) is first
routed net by net by the maze search of weft_bias. The first pass then holds every object
as the maze left it and only finds the flows, and the second improves on the result. With
the buffers' two passes alone, the routing of weft_m2c ended unknown.

Times
-----

From ``python3 -m weft.generate`` on this machine, with the second pass at 6 units:

.. list-table::
   :header-rows: 1

   * - cell
     - sites
     - placement
     - routing
   * - weft_buf_1
     - 13
     - OPTIMAL, 0.0 s
     - OPTIMAL, 3.3 s
   * - weft_buf_2
     - 23
     - OPTIMAL, 0.0 s
     - FEASIBLE, 25.3 s
   * - weft_bias
     - 105
     - OPTIMAL, 1.2 s
     - maze, 0.4 s
   * - weft_tap
     - 4
     - OPTIMAL, 0.0 s
     - OPTIMAL, 0.1 s
   * - weft_m2c
     - 29
     - OPTIMAL, 0.0 s
     - FEASIBLE, 16.5 s
   * - weft_c2m
     - 19
     - OPTIMAL, 0.1 s
     - FEASIBLE, 39.3 s
   * - weft_latch_ms
     - 42
     - OPTIMAL, 0.5 s
     - maze, 0.1 s

The latch row is from the CI run on a fresh clone of the commit that added the latch, and
the rest from the run before it. The latch has no pair on the axis, so it is routed by the
maze search alone (The CML latch weft_latch_ms, section Layout). The whole generation took
92 s before the latch. weft_c2m is the slowest: its first pass ends at a cost of
4937 and the second improves that to 4433. With the second pass at 10 units, weft_c2m took
between 44 and 60 s in CI runs on a fresh clone, too close to the minute. The second pass
of every cell had found its last solution within 6 units (weft_c2m 4433, weft_buf_2 2112,
weft_m2c 4614, and weft_buf_1 proved optimal at 1560), so the limit was lowered to 6
units, and every GDS came out byte for byte the same. A unit of deterministic time took
between 1.2 and 3.6 s on this machine, depending on the cell and the load.

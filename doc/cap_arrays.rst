Integration capacitor arrays
============================

C1 and C2 are built from sky130_fd_pr__cap_mim_m3_1 units of 8 x 8 um, drawn by the kit's
Magic generator. The + and - units of one capacitor are interleaved about a common centroid
and surrounded by one ring of dummy units whose plates are both on vss, as in the third
layout iteration of the FM receiver thesis (section 3.5.6). The unit counts are the
synthesis's, 8 per side for C1 and 31 per side for C2 since the synthesis took the extracted
transconductor cells (doc/layout.rst), which the sizing step writes into the design file. The
first cut had 8 and 28, and the extraction figures further down were made on those arrays unless
they say otherwise.

.. list-table::
   :header-rows: 1

   * - cell
     - ports
     - grid with ring
     - signal units
     - dummies
     - area (um2)
   * - cap_array_c1
     - x_p, x_n, vss
     - 6 x 6
     - 16
     - 20
     - 7371
   * - cap_array_c2
     - out_p, out_n, d_p, d_n, vss
     - 9 x 11
     - 62
     - 37
     - 19492

The areas are the figures line of ``signoff run signoff/image_filter.toml`` on 2026-12-21 at
commit 5853853, with the pitch of 13.74 x 13.48 um written below. The first-cut arrays took 7371
and 17770 um2.

Pattern
-------

Every signal unit is paired with its image under a half turn about the array centre, and
each side takes whole pairs, so the centroids of the + and - units fall on the centre.
Within that rule the pairs follow a checkerboard. Where the grid has an odd side and an even
side the checkerboard is not symmetric under the half turn, so it is flipped in one half of
the array (C2 has two like units side by side along its middle column). An odd count per
side needs a free centre cell and one zero-sum triple of units per side, so the grid becomes
odd in both directions and the cells left over are interior dummies. Interior dummies reach
vss on met5 because every met3 and met4 track around them carries a signal.

Routing
-------

Top plates are routed on met4 through the row channels and bottom plates on met3 through the
column channels. A + unit reaches up for its top plate and left for its bottom plate, a - unit
down and right, so both sides have the same stubs. Every track runs the full width or height
of the array to its spine, so both sides also have the same track lengths. The + top spine is
on the right, the - top spine on the left, the + bottom spine at the top and the - bottom
spine at the bottom. The vss ring is met4 at top and bottom and met3 at the sides, joined by
via3 at the corners, and each dummy ties its top plate to its bottom plate with a met4 bridge.

Two rules set the channels. Magic asks 1.34 um from the capm to met3 of another plate, and
the generator leaves only 0.2 um of plate on one side of the capm, so met3 keeps 1.14 um
from every plate on both sides. The row channels hold the + and - top-plate tracks 1.6 um
apart and 1.2 um from the units, which halves the coupling between the two top-plate nets.
The contact between the capm and met4 covers a fifth of the plate width, because Magic
extracts met4 over the capm as coupling to the met3 plate below, which the capm screens in
silicon.

Capacitance
-----------

The kit's law is C = Ca (W + dw)(L + dw), with Ca and dw read from the kit's parameter files
at each capacitor corner. One unit simulated in ngspice equals the law at the three corners
(``tests/test_capacitance.py``, run of 2026-12-20).

.. list-table::
   :header-rows: 1

   * - corner
     - Ca (fF/um2)
     - dw (um)
     - unit (fF)
     - against nominal
   * - nominal
     - 2.00
     - 0.150
     - 132.84
     -
   * - cap_high
     - 2.23
     - 0.245
     - 151.60
     - +14.1 %
   * - cap_low
     - 1.78
     - 0.055
     - 115.49
     - -13.1 %

The extracted netlist of ``signoff extract`` holds 8 units of 8 x 8 um on each side of C1 and
28 on each side of C2. The wiring adds the following capacitance (extraction of 2026-12-20,
with the channels above).

.. list-table::
   :header-rows: 1

   * - cell
     - net pair
     - extracted (fF)
   * - cap_array_c1
     - x_p to vss, x_n to vss
     - 37.2, 37.0
   * - cap_array_c1
     - x_p to x_n
     - 11.4
   * - cap_array_c1
     - x_p to substrate, x_n to substrate
     - 14.3, 14.3
   * - cap_array_c2
     - out_p to d_p, out_n to d_n
     - 78.0, 77.9
   * - cap_array_c2
     - out_p to out_n
     - 38.7
   * - cap_array_c2
     - out_p to d_n, out_n to d_p
     - 16.3, 16.4
   * - cap_array_c2
     - d_p to d_n
     - 107.9
   * - cap_array_c2
     - d_p to substrate, d_n to substrate
     - 86.9, 86.7

Seen from x_p with x_n and vss at AC ground, the extracted first-cut cap_array_c1 is 1125.7 fF
in ngspice at tt, 5.9 % above the 1062.8 fF of 8 units by the law. The array of 4 units gives
561.2 fF against 531.4 fF, 5.6 % above (test run of 2026-12-20). The test asks for 2 % and is a
listed miss. The attempts so far, each measured the same way on 2026-12-20 on the first cut:

.. list-table::
   :header-rows: 1

   * - attempt
     - C1 from x_p (fF)
     - above the law
   * - row-channel tracks 0.4 um apart and from the units, contact over the whole plate
       (sum of the extracted capacitances on x_p)
     - 1180.5
     - 11.1 %
   * - contact over a fifth of the plate
     - 1142.8
     - 7.5 %
   * - row-channel tracks 1.6 um apart and 1.2 um from the units
     - 1124.2
     - 5.8 %
   * - contact over 5 % of the plate (not kept, a single via3 column)
     - 1117.8
     - 5.2 %
   * - column-channel tracks 1.14 um from the plates on both sides (kept for symmetry)
     - 1125.7
     - 5.9 %
   * - tracks 0.4 um wide and stubs 0.6 um wide (not kept, half again the track resistance)
     - 1122.2
     - 5.6 %
   * - C1 plates joined along the rows, so no met3 track runs under the top-plate tracks
       (not kept, a special case for 0.3 %)
     - 1121.8
     - 5.6 %

About 17 fF of what remains is the met4 contact strip over the capm of the 8 units, and most
of the rest is the fringe of the full-width met4 tracks onto the met3 plate edges and the
substrate. For the filter, the wiring on x_p and x_n is capacitance to ground at node X and
adds to C1, and the tool's prediction reads it from the extracted netlist.

Odd counts
----------

A design file with 7 units per side for C1 and 9 for C2 was built and run through
``signoff run --only drc,lvs`` once outside CI on 2026-12-20. Both cells passed DRC and LVS
with their interior dummies on met5. The tests build the same odd design in Magic and check
its rings and centroids on every run.

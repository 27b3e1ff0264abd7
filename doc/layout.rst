Transconductor layout
=====================

``badger-sizer layout`` draws gm_unit, integrator_x and integrator_out from the design file,
apart from the netlister. The transistors are rows of fingers that the project's own code paints
in Magic (badger_sizer/rows.py), placed and routed by badger_sizer/placer.py. The MiM capacitors
come from the kit's generator, as in the arrays. Every device has the design file's W, L and
finger count. The step refuses a design that it cannot place and names the device, for example
a length off the 5 nm grid, an odd finger count where the layout splits a device in two, or a
width below the kit's least. signoff passes DRC (the kit's KLayout deck and Magic's full rules),
LVS with pins and device sizes, and extraction for all three cells. The drive cell is drawn by
badger_sizer/drive_layout.py and the bias cell by badger_sizer/bias_layout.py with the same rows;
doc/drive.rst and doc/bias.rst give their layout notes. The whole filter, image_filter, is placed
and routed from these cells and the arrays (section image_filter below).

.. list-table::
   :header-rows: 1

   * - cell
     - drawn (um)
     - area (um2)
   * - gm_unit
     - 21.845 x 19.060
     - 416.37
   * - integrator_x
     - 383.175 x 39.590
     - 15170
   * - integrator_out
     - 317.490 x 43.400
     - 13779
   * - drive
     - 171.640 x 98.105
     - 16839
   * - bias
     - 113.630 x 142.960
     - 16245

The areas are the figures line of ``signoff run signoff/image_filter.toml`` on 2026-12-21 at
commit 7213c41 (doc/bias.rst). The drawn sizes are the bounding boxes of the same GDS. The gm_unit
grew with its 2 um tail, which the bias cell's master copies (doc/bias.rst). The
pictures are drawn from the GDS by ``make pictures`` (badger_sizer/pictures.py, KLayout with
the kit's layer properties).

gm_unit
-------

.. image:: layout/gm_unit.png
   :width: 400px

The pair and the cascodes share one row of diffusion. Each pair finger sits beside its own
cascode finger, and the stripe between their two gates is left bare at the least width of
0.21 um, so each cascode node is one small diffusion with no contact and no metal. The row reads

    dummy | outn M3A M1A tail M2A M4A outp | outp M4B M2B tail M1B M3B outn | dummy

so the pair fingers run M1 M2 M2 M1 and the cascode fingers M3 M4 M4 M3 about a common
centroid. The diffusion breaks at the middle so that outp ends two islands as outn does, and
both outputs see the same drain area. Each end has a dummy island whose gate and both stripes
are on the tail, which LVS drops. The netlister writes the pair and the cascodes a finger per
instance (XM1A, XM3A, ...), each pair finger with its own cascode node (a_nA, ...), because that
is the drawn circuit, and LVS then matches it device for device.

The tail folds below the row into an odd number of rows of at most eight fingers, each row
mirrored on the one below so that neighbours share their vss and tail bars. Substrate taps
surround the cell. inp leaves from the top of the pair and inn from the bottom on second metal,
both pins equally long. The outputs rise on first metal to two second-metal bars, and every
column and bar of outn is as long as its outp twin. Third-metal lines of vcasn and vtail cross
the cell above and below the pair, where they shield an integrator's input buses.

Compensation after extraction
-----------------------------

The floorplan of the issue put the cascodes in a row above the pair, joined by second-metal bars
of a_n and a_p. That layout was drawn first, with a continuous A B B A pair between dummy
islands. Its cascode nodes carried about 2 fF of wiring each, and 0.3 fF from one node to the
other, and the transconductors lagged 1.10 to 1.55 degrees at the notch where the schematic had
0.86 to 1.23. Four passes of sizing, benches and synthesis in a copy of the tree (2026-12-21,
the lead centred on the integrator bench's effective zero Q, as it then was) left the core notch
at 27.8 dB at worst (ff_high 85 C), under the goal of 30 dB. The stacked row above takes the lag
back to 0.80 to 1.09 degrees on the extracted cells, a little below the schematic of the
earlier design (the lags of the final design are in doc/sizing.rst).

On the extracted cells of the final design the core bench fits a zero 1.05 to 1.64 (in 1000/Qz)
further into the left half-plane than the integrator bench's formula gives. On the schematic the
two differ by 0.9 at most, the other way (``signoff sim`` of both benches, with and without
``--schematic``, 2026-12-21 at commit 8f410e6). The integrator bench drives each
transconductor's input from its own source, so it does not see the coupling between wires of
node X and wires of node out. Two such couplings
were found and removed: the gm3 inputs of integrator_out ran beside its gm4 inputs, and the
outer input buses ran over the units' output bars. The vcasn and vtail lines now shield the
buses from each other, and the output bars keep 0.6 um clear of the outer bus. The rest remains:
at ss_low 0 C, where tests/test_core.py holds the effective zero Q within 20 % of the core's fit,
the two differ by 19 %. The sizing therefore centres the lead on the core's fitted zero Q, the
figure that the notch follows, and design/measured.toml records that zero Q at every corner.

The sizing's junction capacitances follow the drawing. With the bare cascode node the tables'
estimate of the cascode lag falls, and the sizing's limit of 1.1 degrees at 100 MHz would have
taken a 0.35 um cascode. The limit became 0.8 degree, which keeps the 0.25 um cascodes of the
compensation study. A longer cascode would give back lag and its spread over the corners.

Five passes of sizing, benches and synthesis on the extracted cells brought the design to a
fixed point. Each pass sized the cells, built and extracted them, ran the integrator and core
benches, sized again on those figures so that the lead was centred, ran the benches again, and
synthesized.

.. list-table::
   :header-rows: 1

   * - pass
     - gm1, gm2, gm3, gm4
     - C1, C2 units
     - lead (fF)
     - worst core notch (dB)
     - counts after synthesis
   * - 1
     - 4, 6, 6, 3
     - 4, 21
     - 36.5
     - 0, the notch at the window's edge
     - changed
   * - 2
     - 9, 13, 13, 4
     - 16, 31
     - 84.2
     - 31.7 (ss_low 0 C)
     - changed
   * - 3
     - 7, 10, 10, 4
     - 8, 31
     - 64.5
     - 31.3 (ss_low 0 C)
     - unchanged
   * - 4
     - 7, 10, 10, 4
     - 8, 31
     - 64.5
     - 31.3 (ss_low 0 C)
     - unchanged
   * - 5
     - 7, 10, 10, 4
     - 8, 31
     - 64.5
     - 31.3 (ss_low 0 C)
     - unchanged

In pass 1 the design notch still came from the schematic's figures. Extraction adds about 9 %
to node X, the notch fell to 58.6 MHz at tt and left the window of 6 % about 62.38 MHz. The
synthesis then took the extracted node capacitances, and from pass 3 the counts held. Pass 4
moved the design notch from 61.39 to 62.53 MHz with the counts unchanged, and pass 5 changed
nothing in the design file, design/measured.toml or design/synthesized.toml.

The whole run of ``signoff run signoff/image_filter.toml`` at commit 5853853, with the pending
list of 8f410e6, gives on the extracted cells at every corner and both temperatures:

.. list-table::
   :header-rows: 1

   * - figure
     - worst
     - where
     - goal or limit
   * - core notch depth
     - 31.3 dB
     - ss_low 0 C
     - at least 30 dB (goal)
   * - core notch
     - 60.42 to 62.34 MHz
     - ss_high 85 C to ff_low 85 C
     - within 6 % of 62.53 MHz
   * - core flatness
     - 0.40 dB
     - ss_high 0 C
     - at most 1.5 dB (goal)
   * - effective Qz, magnitude
     - 123
     - ss_low 0 C
     - at least 80 (goal)
   * - CMFB phase margin
     - 68.1 degrees
     - node out, ff_low 85 C
     - at least 60 degrees (cmfb_margin)
   * - saturation margin
     - 89 mV
     - ss_high 0 C
     - at least 50 mV (saturation_margin)
   * - integrator_x supply current
     - 538 uA
     - ss_high 85 C
     -
   * - integrator_out supply current
     - 444 uA
     - ss_high 85 C
     -

The goals and the planted faults passed in that run, and the lock's cmfb_margin and
saturation_margin rows left signoff/pending.

integrator_x and integrator_out
-------------------------------

.. image:: layout/integrator_x.png

.. image:: layout/integrator_out.png

The gm_unit instances stand in a row, the second transconductor of the cell split about the
first (gm2 on both sides of gm1 in integrator_x, gm4 about gm3 in integrator_out), 0.3 um apart
so that the tap contacts of two instances never meet. The first transconductor's input buses
run on third metal at the height of the unit's input pins, the second's two pitches further out,
past the vcasn and vtail lines. Each + bus and its - bus span the same length, and each pair of
stubs is equally long.

The output buses run above the units, node_p below node_n. Every stub that reaches them, from a
unit, from a load block or from a capacitor, runs past both buses and drops its via only on its
own, so that each + stub is as long as its - twin. The loads stand above in one n-well with its
taps along the top: the cascodes in four blocks MCP MCN MCN MCP, and the sources in four blocks
below the same centres. The CMFB stands beside the loads, its sense pairs and tails over the
substrate taps and its PMOS mirror in the loads' band, joined by second-metal risers. The
capacitors stand in a row above the well, each + one at the height of its - twin, and drop to
their nodes on fourth metal: the Miller capacitors to node_p and node_n and to the control line,
and in integrator_x the lead capacitors to node X and to the inputs from node D.

The length of each differential net on the GDS (metal area over drawn width, badger_sizer/wires.py,
on the layout built from commit 8f410e6):

.. list-table::
   :header-rows: 1

   * - cell
     - nets
     - length each (um)
     - mismatch
   * - gm_unit
     - outp, outn
     - 16.54
     - 0.000 %
   * - gm_unit
     - inp, inn
     - 6.63
     - 0.000 %
   * - integrator_x
     - x_p, x_n
     - 958.57
     - 0.000 %
   * - integrator_x
     - d_p, d_n
     - 310.76
     - 0.000 %
   * - integrator_out
     - out_p, out_n
     - 921.32
     - 0.000 %
   * - integrator_out
     - x_p, x_n
     - 213.53
     - 0.000 %

Node capacitances
-----------------

Per side, at the design notch, from the integrator bench. The schematic column is ``signoff sim
signoff/image_filter.toml integrator --schematic`` (cells and arrays on their schematic), the
extracted column the signoff run above, both on 2026-12-21 at commit 8f410e6.

.. list-table::
   :header-rows: 1

   * - corner
     - node X, schematic (fF)
     - node X, extracted (fF)
     - node out, schematic (fF)
     - node out, extracted (fF)
   * - tt 0 C
     - 1465.7
     - 1687.4
     - 4806.9
     - 5193.8
   * - tt 85 C
     - 1475.2
     - 1697.3
     - 4816.6
     - 5203.9
   * - ss_high 0 C
     - 1656.4
     - 1878.2
     - 5441.3
     - 5828.2
   * - ss_low 0 C
     - 1296.4
     - 1518.0
     - 4225.8
     - 4612.7
   * - ff_low 85 C
     - 1299.6
     - 1521.7
     - 4230.1
     - 4617.5
   * - ff_high 85 C
     - 1658.9
     - 1881.1
     - 5444.7
     - 5832.1

Extraction adds 222 fF to node X and 387 fF to node out at every corner. The arrays take part of
it (the C1 array of 8 units per side and its wiring, the C2 array of 31). With the arrays
extracted in both, the transconductor cells alone add 148 fF to node X at tt 27 C (1541.7 fF on
the schematic cells, 1689.3 fF extracted), against a hand estimate of 110 fF from the area and
outline of every metal shape of x_p and of the CMFB input tied to it, with the kit's Magic
coefficients, and the coupling of the two output buses counted twice in antiphase
(tests/test_extraction.py, run of 2026-12-21 at commit 8f410e6).

image_filter
------------

``badger-sizer layout`` draws the whole filter from the six cells of the same run
(badger_sizer/block_layout.py), so ``make layout`` writes build/layout/image_filter.tcl, .mag
and .gds after the cells. The capacitor arrays stand in the middle, C2 on the left and C1 on the
right with their bottoms in line. integrator_out stands above them and integrator_x below,
turned upside down, so that both rows of gm_units face the arrays. The drive cell stands at the
input edge on the left, mirrored so that its coupling capacitors are outermost and its
transistors face the block, and the bias cell stands above it. Between the drive and
integrator_x a bundle of five trunks carries vtail, vcasn, vcasp, vcm and vcmfb.

.. image:: layout/image_filter.png
   :width: 100%

Long wires run on fifth metal across and on fourth metal up and down, so two nets never cross on
one layer. The cells use neither metal except over their MiM capacitors (and C2's strap to its
inner dummy, on fifth metal). A wire reaches a cell's pin through a stack of vias at a point of
the pin's own net where every layer it passes is clear. The builder finds that point on the
cell's metal as read back from its GDS with KLayout, and checks every block wire against the
flattened cells and against the other block wires: 0.14 um on first and second metal, 0.3 um on
third and fourth, 0.4 um beside metal wider than 3 um, 1.6 um on fifth, and 1.34 um from third
metal to a MiM top plate. It writes no block with a wire closer than that.

- Node D runs on two fifth-metal straps 3.2 um wide from the drive's spines, d_n below d_p. Each
  drops on fourth metal onto integrator_x's gm1 input bus and climbs into the bottom unit row of
  C2 onto a bottom-plate track. The d_n climb stands right of every d_p wire, so the straps
  never cross, and as far left as the d_p bus allows, so node D stays short.
- The top-plate spines of each array join fourth-metal trunks 1 um beside the array, which run
  from integrator_out's buses down to integrator_x's. Both trunks of a pair span the same
  levels. A grounded line runs 1 um outside every trunk: between the arrays it shields the out_p
  trunk from the x_n trunk, and outside the outer trunks it gives them the same neighbours.
- At each integrator's right end the CMFB's sense inputs join their node's buses, and vcm and
  vcmfb leave on fifth-metal lines for the bundle. The drive's bias inputs rise on nested
  fourth-metal wires to fifth-metal lines from the bias cell's spines.
- The vss ring lies outside the vdd ring, each 5 um wide, on fifth metal along the top and bottom
  and on fourth metal up the sides, so a wire crosses a side on the other metal. Each
  integrator's vss edge lies under a fifth-metal strap out to the vss ring, with vias down every
  20 um and jumpers onto the arrays' ground straps. Its vdd strip reaches the vdd ring past its
  capacitors on second-metal drops every 25 um. The bias cell's supplies run on 3.2 um lines to
  the left sides. No block wire crosses the drive's capacitors, which would load their gate
  plates: the drive's vss and vrp run down past its bottom to the vss ring, its vdd rises to the
  bias cell's vdd line, and vrn joins its own vdd spine.
- The ports are labelled in the order of the .subckt line: inp and inn on pads over the drive's
  input spines, outp and outn on the out trunks, iref and the trim code on pads over the bias
  cell's spines, vdd and vss on the rings. The inner nets (d_p, d_n, x_p, x_n and the biases)
  carry plain labels, so that extraction names them as the schematic does.

.. list-table::
   :header-rows: 1

   * - block
     - figure
   * - drawn
     - 596.815 x 274.065 um
   * - area
     - 0.1636 mm2
   * - the cells alone
     - 0.0889 mm2

The area is the figures line of ``signoff run signoff/image_filter.toml --only drc,lvs,pex`` on
2026-12-21, on the working tree of commit f078600 with the block added; DRC, LVS and extraction
passed there for all eight cells. The drive and the bias cell stacked set the height and
integrator_x the width. The block stays under the stretch row of 0.3 mm2, but not under the
plan's 0.06 mm2, which the cells alone exceed.

The length of each differential pair on the GDS of the same build, as metal area over drawn
width (block_layout.wire_lengths, with the cells' own labels left out). The whole nets include
the cells' wiring and the MiM plates, and the CMFB sense wires make the rest of the difference.

.. list-table::
   :header-rows: 1

   * - nets
     - whole nets (um)
     - mismatch
     - block wiring (um)
     - mismatch
   * - d_p, d_n
     - 13073, 13069
     - 0.03 %
     - 413.5, 416.6
     - 0.75 %
   * - x_p, x_n
     - 2837, 2854
     - 0.61 %
     - 232.9, 232.9
     - 0.00 %
   * - outp, outn
     - 5769, 5796
     - 0.46 %
     - 235.1, 235.1
     - 0.00 %
   * - inp, inn
     - 8496, 8496
     - 0.00 %
     - 1.1, 1.1
     - 0.00 %

The wiring capacitance that the block adds to each node over the cells' own, from the extracted
netlist of that run (fF):

.. list-table::
   :header-rows: 1

   * - node
     - plus
     - minus
   * - X
     - 24.6
     - 26.5
   * - out
     - 20.8
     - 22.6
   * - D
     - 48.4
     - 52.0
   * - input
     - 0.3
     - 0.9

Not done
--------

- The block's ports are labelled over the cells' pins inside the rings and not brought out to its
  edge.
- Each supply joins a cell through single vias of each kind, and wire resistance is not extracted,
  so no IR drop is estimated. The drive's vdd current runs through the bias cell's vdd line.
- ``make pictures`` does not draw the block.
- The loads and the CMFB devices are not interdigitated finger by finger. Each load device is
  two blocks about the middle of its row.
- The cells have no guard rings beyond the substrate taps around gm_unit, the tap strips of the
  integrators and the well taps along the top of the n-well.
- Wire resistance is not extracted (signoff's parasitics are "c").
- The effective zero Q of the integrator bench misses part of the coupling between nodes X and
  out on the extracted cells, as written above. The core's fitted zero Q stands in for it.

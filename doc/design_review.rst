Design review of the first plan
===============================

The first plan of the image-rejection filter used differential-pair
transconductors, a PMOS source follower as drive cell, C1 of 3 pF, C2 of
11 pF and a noise factor of 1.75. Three reviewers who had no part in it each
hunted one kind of failure (ordinary operation, limits and mode changes,
budgets) with numpy nodal models and ngspice runs of the kit's devices. Every
finding was accepted and the plan was changed as the architecture notes now
describe it, and no requirement was eased.

Findings
--------

The status gives the state of the project today. So far the behavioural model
and the synthesis (doc/model.rst), the gm/ID tables (doc/gmid.rst), the sizing
of the transconductors and the drive (doc/sizing.rst), the integration capacitor
arrays (cap_array_c1 and cap_array_c2), gm_unit, the two integrator cells and the
drive cell (doc/drive.rst) are built. Every one has its netlist, its layout and
sign-off DRC, LVS and extraction (doc/cap_arrays.rst, doc/layout.rst). The
integrator, core, cmfb, op, drive and front benches run on the extracted cells
and arrays at every corner of the specification at 0 and 85 C. The figures
below of those benches come from the signoff run of 2026-12-21 at commit
8f410e6 (``--only spec,goals``). The signoff run named in doc/drive.rst, with
the drive in place, gives the same integrator and core figures, and its own
are marked. Most covering tests of the whole filter wait for parts that do not
exist yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 20 12

   * - #
     - Failing case
     - Severity
     - Fix in the design
     - Test or run that covers it
     - Status
   * - 1
     - The follower's 125 ohm drives C2, which loads node D as sC2(1 - H), a conductance of 4 to 6 mS in the band. At tt 85 C node D sits 3.2 to 4.7 dB below the input, band noise rises to 13.4 to 18.3 nV/sqrt(Hz) and flatness reaches 2.3 to 2.7 dB at +6 % gm.
     - high
     - The drive becomes a gain stage of about 10 dB with current reuse, a load gL near 2 wC2 and its own CMFB at node D. Node D, with gmd, gL and its parasitic, is part of the synthesis, noise and flatness models.
     - Row noise and noise_agreement at every corner. A test holds the three-node model against an ngspice behavioural deck of the same network.
     - partly covered: the three-node model agrees with a fully differential ngspice deck of the same network, the drive's gate capacitance and coupling capacitor included (``tests/test_spice_agreement.py``), and the synthesis closes noise and flatness with it. The drive cell is built: its gain into the extracted core is 9.09 to 10.68 dB, and the front's flatness 0.12 dB and noise 7.11 nV/sqrt(Hz) at worst (doc/drive.rst). The rows wait for the whole filter
   * - 2
     - The kit's noise factor is 2.3 for the pair at 100 MHz and 85 C (flicker included) plus 0.9 for the shared PMOS load, not 1.75. The first plan's transconductor noise becomes 14.8 nV/sqrt(Hz).
     - high
     - The budget is redone with 3.2, and the tool reads the factor from its own tables at 85 C and band frequencies.
     - A test compares the tables' noise factor with a direct ngspice .noise of one device at one point.
     - covered for the tables and the sizing: the noise factor of one nfet at 100 MHz and 85 C from the gm/ID tables agrees within 5 % with a direct ngspice noise run of that device (``tests/test_gmid.py``). The sizing reads 2.42 for the pair at its operating point and 0.79 for its share of the PMOS load, at 100 MHz, 85 C and tt, 3.21 in all (doc/sizing.rst). The noise rows wait for the whole filter
   * - 3
     - The MiM unit is Ca (W + dw)(L + dw), so an 8 x 8 um unit moves +14.2 % and -13.0 %, not 11 %. At cap_low and 85 C the trim lowers gm by 12.4 % and noise reaches 12.2 to 12.4 nV/sqrt(Hz).
     - high
     - The tool and every budget use the kit's full MiM law, and noise is closed at cap_low and 85 C.
     - The unit-capacitance test (``tests/test_capacitance.py``) takes Ca and dw from the kit's parameter files and holds one unit simulated at the nominal, cap_high and cap_low corners within 1 % of the law, and the extracted units of cap_array_c1 within 2 %. Row noise at ss_low and ff_low, 85 C.
     - partly covered: the unit test passes. The extracted cap_array_c1 with its wiring is 5.9 % above the law and stays a listed miss. The noise rows wait for the whole filter
   * - 4
     - Every current is PTAT, so 3.45 mA at 27 C is 4.12 mA at 85 C, and the trim for cap_high (current x1.22 to x1.32) takes ss_high to 4.4 to 5.2 mA.
     - high
     - Only the filter transconductors follow the trim. Currents are budgeted at ss_high and 85 C on that corner's code, where the gain-stage drive of finding 1 brings the total to 3.2 mA.
     - Row supply_current at ss_high and ff_high, 85 C.
     - open: needs the trim on the extracted netlist and the whole filter. The sizing picks the inversion level where gm drifts least from 0 to 85 C at a PTAT current (doc/sizing.rst), and on the extracted cells integrator_x draws 257 to 538 uA and integrator_out 213 to 444 uA, the most at ss_high 85 C
   * - 5
     - With node conductance gX the zero Q is wz C1/gX. An A0 of 100 per transconductor gives a Qz of 25.6 and a notch of 24.7 dB. Uncascoded pairs at L 0.3 to 0.5 um give A0 of 62 to 108 and notches of 20.8 to 25.3 dB.
     - high
     - The pairs get NMOS cascodes as well as cascoded loads. gX, summed over every device on node X, stays below wz C1/50.
     - The integrator bench prints gX and Qz, checked against the formula for Qz at one point. Row notch_depth.
     - partly covered: the pairs and loads are cascoded, the sizing holds node X below wz C1/50 from the tables at every corner and both temperatures, and the integrator bench prints gX and Qz at the design notch. On the extracted cells the smallest loss-only Qz is 228 and the largest gX 2.09 uS, both at ff_high 85 C, and a goal holds each. Against the hand formula from the operating-point conductances the bench's gX is within 5 % at tt 27 C since the netlist takes the drawn junctions (``tests/test_benches.py``). The lag of the transconductors outweighs this loss, which the second review below takes up. notch_depth waits for the whole filter
   * - 6
     - With the body effect the pair VGS is 0.82 to 0.85 V, which leaves the tail 27 mV of margin at ff 85 C. Nothing held the gm1 input common mode. The follower VSG spans 0.62 to 0.95 V, so at ff 85 C gm1 drops 23 % and the notch leaves the image band.
     - medium
     - Node D has its own CMFB at Vcm, which is near 1.15 V. Tails are sized for a Vdsat of 0.15 V or less at 85 C on the top code, and the operating-point table is corrected.
     - Row saturation_margin at every corner and temperature. The op bench prints the gm1 tail margin.
     - partly covered: the tails are sized for a Vdsat of 0.15 V or less at 85 C on the top code at ss and ff. The op bench prints the gm1 tail margin, 92.5 mV at least (ss_high 85 C), and the saturation margin of every device of the integrator cells, 89 mV at least (ss_high 0 C), on the extracted cells. Node D's CMFB holds it with the drive in place, and the drive's own devices keep 69 mV at least (ss_high 85 C)
   * - 7
     - The trim is a current trim and gm follows I^0.52 to I^0.6. The +30 % current range gives +14.6 % gm, while ss_high alone needs +13.3 %.
     - medium
     - The trim range is stated in gm as plus or minus 25 % in 6 bits, with a step of 1 % of gm. No corner may settle on an end code.
     - A test of the trim search fails when the needed gm lies outside the range. The trim table prints each corner's code.
     - partly covered: the sizing states the trim in gm, 0.75 to 1.25 of the unit in 64 equal current steps, and its search fails naming a corner whose gm lies outside the range or on an end code (``tests/test_sizing.py``). The codes from the tables are 12 to 49. The gm step is 0.79 % on average and at most 1 % from code 4 up, but 1.04 % at code 0, as equal current steps give. The trim on the extracted netlist waits for ``badger-sizer trim``
   * - 8
     - A CMFB loop oscillating at 100 mV leaves the differential output still and the final common-mode error under 1 mV, so both start-up rows pass.
     - high
     - The start-up bench prints the common-mode peak-to-peak of X, out and D and the largest common-mode error over the window. The new binding rows are startup_cm_ring and cmfb_margin (60 degrees). A planted unstable-CMFB fault comes with the CMFB cells.
     - Rows startup_cm_ring, startup_settled and cmfb_margin. Fault unstable_cmfb.
     - partly covered: each integration node and node D has its CMFB with Miller compensation, and the cmfb bench breaks each loop at its sense inputs with the real node load. On the extracted cells the smallest phase margin of the integrator loops is 68.1 degrees (node out, ff_low 85 C), and node D's loop keeps 64.1 degrees (ss_low 85 C) in the run named in doc/drive.rst. The planted unstable_cmfb, which leaves the Miller capacitors of node X out of the netlist and the layout, fails cmfb_margin on the extracted cells with -10.0 degrees at ss_low 0 C (``signoff run --only faults -v`` on 2026-12-21 at commit 8f410e6). The start-up bench and the startup rows wait for the whole filter
   * - 9
     - The input is AC-coupled, so a notch taken as the minimum below 87.5 MHz lands on the sweep start. With a start at 1 to 15 kHz the half-C1 array still prints 24 to 48 dB and the planted fault passes.
     - high
     - The notch is the minimum inside a window. The plan first set it at 40 to 87.5 MHz, and the second review (finding 1) narrowed it to 6 % either side of the design notch. A minimum on either edge prints a depth of 0 dB.
     - Tests of the notch finder on analytic AC-coupled responses, the half-C1 response among them. Fault half_units.
     - partly covered: the notch finder passes its tests on analytic AC-coupled responses, the half-C1 response among them (``tests/test_measure.py``), and the core bench and the synthesis measure with it. The fault half_units waits for the whole filter
   * - 10
     - The headroom check pointed at ss 0 C, but at ss_high 85 C on the top code the tail keeps only 7 mV over Vdsat.
     - medium
     - Headroom is checked at every corner and both temperatures with each corner's trim code, and a binding row holds it.
     - Row saturation_margin.
     - partly covered: the sizing checks the headroom from its tables at every corner of the specification at 0 and 85 C on the corner's code, and the op bench holds saturation_margin on the extracted integrator cells at the same conditions (89 mV at least, ss_high 0 C; with the drive in place 69 mV, its PMOS tail at ss_high 85 C, in the run named in doc/drive.rst). The row on the whole filter waits for it and the trim of ``badger-sizer trim``

Second review: integrator quality
---------------------------------

The sized integrator cells, joined as the filter core with both extracted arrays and an ideal drive
at node D, gave notch depths of 16.1 to 20.1 dB at every corner and temperature. The cause is the
excess phase of the transconductors, which outweighs the loss of node X. One reviewer with no part
in the rewritten plan was given the requirements and the plan, and each finding was accepted.
The status below comes from the signoff run named in doc/integrator_phase.rst and the runs of the
compensation study recorded there.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 20 12

   * - #
     - Failing case
     - Severity
     - Fix in the design
     - Test or run that covers it
     - Status
   * - 0
     - The core of the first sized cells gives 16.1 to 20.1 dB of notch at all ten points, and the integrator bench's loss-only Qz (185 to 430) flags nothing.
     - high
     - The lag is compensated without trim: NMOS cascodes of 0.25 um and a MiM lead capacitor from node D to node X beside gm1. The integrator bench prints the effective zero Q, and the core bench holds the notch ahead of the drive cell.
     - Core bench rows at every corner and temperature with goals of 30 dB notch and 1.5 dB flatness. ``tests/test_core.py`` holds the effective Qz against the core's fitted Qz at ss_low 0 C.
     - covered on the extracted cells and arrays: core notch 31.3 dB at worst (ss_low 0 C), flatness 0.40 dB at worst (ss_high 0 C), effective Qz at least 123 in magnitude. The lead is centred on the core's fitted zero Q, which the formula misses by 1.05 to 1.64 in 1000/Qz after extraction (doc/layout.rst)
   * - 1
     - With a lead that does not scale with C1, the core with half the C1 units keeps a 38 to 62 dB notch at 65.9 to 67.4 MHz, and a window of 40 to 87.5 MHz lets the half_units fault pass.
     - high
     - The notch rows take the minimum within 6 % either side of the design notch (``measure.notch_window``), in the benches and the synthesis.
     - ``tests/test_measure.py``: a notch inside the window, just outside each edge, and a notch moved up 1.22 times, which reads 0 dB. A core run with 2 C1 units per side. Fault half_units on the whole filter.
     - partly covered: the tests pass, and the core with half the C1 units reads 0 dB at all ten points (fitted zero 74.4 to 76.7 MHz, flatness up to 1.42 dB). The fault half_units waits for the whole filter
   * - 2
     - Adding gX to the phase of an integrator into its node counts the loss twice: with 350 ohm in series with C1 the formula gave Qz 12.4 where the fit gave +754.
     - medium
     - Each lag is taken into an AC short, and the loss enters once as Re(Y_X)/(wz C_X) with C_X the whole node.
     - ``tests/test_measure.py`` and ``tests/test_core.py``: the lag of a transconductor with a 2 GHz second pole within 0.05 degree, in numpy and in ngspice, and a lead reading negative. The effective Qz against the fitted Qz.
     - covered on the extracted cells: at ss_low 0 C the effective Qz is -123 and the fitted -152, 19 % apart; the fit reads 1.05 to 1.64 higher in 1000/Qz over the corners, and the sizing centres the lead on the fit (doc/layout.rst)
   * - 3
     - A triode nfet with its gate at vdd as the series resistor rises 24 to 30 % from 0 to 85 C and is highest at ss, paired with cap_high. Its best width leaves 25.0 dB.
     - medium
     - The gate-at-vdd triode is not used.
     - The compensation study's record of each candidate (doc/integrator_phase.rst).
     - covered: the study records the candidates it ran. The triode was not run again, for the reason the finding gives
   * - 4
     - Only the array sits behind a series resistor, so its lead is wz R Ca^2/C_X, and sizing R from wz R C1 gives 23.2 dB at ss_low 0 C.
     - low
     - Candidates are chosen by simulation, and the lead is stated as wz R Ca^2/C_X.
     - The compensation study.
     - covered: an ideal series resistor of 150 to 400 ohm on the cells with the shorter cascodes leaves 26.9 dB at best at the worst point (200 ohm), below the lead capacitor's 31.3 dB
   * - 5
     - A zero Q of 50 in magnitude gives only 26.0 to 27.4 dB, about 1 dB for mismatch and extraction.
     - low
     - The goal on the effective Qz is 80 in magnitude.
     - Goal on integrator_qz (the magnitude of the effective Qz) at every corner and temperature.
     - covered on the extracted cells: 123 at least (ss_low 0 C)

Third review: drive cell, node D, bias and trim
-----------------------------------------------

The plan gained its sections on the drive and node D and on the bias cell and trim. One reviewer
with no part in them was given the requirements and the plan, and each finding was accepted. The
drive cell, the bias cell and the whole filter are built. The figures of findings 1, 2 and 5 come
from the signoff run named in doc/block.rst, on the extracted block, that of finding 3 from the
signoff run named in doc/drive.rst, on the extracted cells, all at every corner of the
specification at 0 and 85 C, each corner on its code of design/trim.toml.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 20 12

   * - #
     - Failing case
     - Severity
     - Fix in the design
     - Test or run that covers it
     - Status
   * - 1
     - A self-connected current-reuse load has its PMOS gates at node D, so its PMOS starves its tail at ss_high 0 C when sized at tt, and sized at ss_high 0 C it puts about 8 pF on node D.
     - high
     - The load is a self-connected NMOS pair on its own tail, fed through the PMOS input pair, which costs no current of its own. The comparison with the triode loads and with an NMOS pair on its own PMOS sources is in doc/drive.rst.
     - The op bench's saturation margin on the whole filter, and the drive bench's gL and node D capacitance, at every corner and temperature. ``tests/test_benches.py`` holds the drive's margins against the tables at tt 27 C.
     - covered on the extracted block: saturation margin 57.3 mV at least (ss_high 85 C); on the extracted cells gL 3.39 to 4.42 mS, the drive's own capacitance at node D 619 to 685 fF per side
   * - 2
     - A fixed 0.6 V PMOS gate leaves the PMOS pair in triode at ff_low 85 C, and a longer device starves the PMOS tail at ss_high 0 C.
     - medium
     - The bias cell makes the PMOS gates from a PMOS diode of the pair's length that puts the pair's source near 1.47 V, and the NMOS gates from a long NMOS diode at 1.2 V. The sizing sizes each tail for 70 mV of margin with the source held at 1.47 V.
     - The op bench's saturation margin on the whole filter at every corner and temperature. ``tests/test_drive.py`` refuses a tail or a PMOS source just past the margin and takes one just inside, naming the device. ``tests/test_benches.py`` holds the op bench's margins against the tables at the bias cell's simulated outputs at tt 27 C.
     - covered on the extracted block: saturation margin 57.3 mV at least (ss_high 85 C), 73.9 mV at ff_low 85 C and 90.3 mV at ss_high 0 C
   * - 3
     - The synthesis set no gate capacitance and Cc did not follow the MiM corner, so the noise at cap_low 85 C was 9.0 to 10.3 nV/sqrt(Hz), not about 6.2.
     - medium
     - The synthesis models Cin and Cc on its MiM corner behind every noise source. Cc is at least 8 times Cin at nominal, with the gate wiring that the extraction measured.
     - ``tests/test_spice_agreement.py``: the three-node model with Cin and Cc against an ngspice deck of the same network. ``tests/test_core.py``: the drive gain against gm from the tables times Cc/(Cc + Cin) over node D's admittance, and the drive's noise against 4kT gamma gm of its devices. Front noise at every corner and temperature.
     - covered on the extracted cells: Cc/Cin 8.37 to 8.44 at tt, 7.21 at ss_low 0 C where Cc is 13 % low; front noise 7.11 nV/sqrt(Hz) at worst (ff_low 85 C). open on the whole filter, which has no noise bench yet
   * - 4
     - The CI estimate left out the trim search, the drive and trim benches, and the start-up step at 0.1 ns.
     - low
     - The trim search runs outside CI, the start-up bench takes steps of 0.5 ns, and every issue that adds a bench gives the CI time on two cores.
     - CI time on two cores with each bench's share, in the closing note.
     - partly covered: the trim search runs outside CI (``make trim``, one ngspice process per corner, 4 min for five corners on eight cores); CI on two cores with the whole filter's benches is timed in doc/block.rst; the start-up bench waits for its issue
   * - 5
     - One bias copy sets vtail for every gm_unit, so its mismatch moves every gm together: the notch spread 1 % at one sigma.
     - medium
     - The bias cell's master tail copies the gm_unit tail, now 2 um long, at 3.5 tails, and the DAC copies a long strong-inversion reference.
     - The whole filter's notch frequency over the ac bench's 30 mismatch samples (row notch_spread); the trim bench's tail current over 12 samples (row trim_tail_spread).
     - open: the block's notch spreads 1.46 % at three sigma against 1 %, mostly from the vcasn and vcm replicas (doc/bias.rst)

After the reviews
-----------------

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Failing case
     - Status
   * - The fingers as drawn see more of the kit's corner threshold shift than the merged netlist, and leave the drive's load tail and its bias copy under 50 mV at ss_high and ss_low 85 C.
     - open, stated in doc/block.rst

Flow time
---------

The CI time was estimated by one reviewer from 9 s of model loading per
ngspice run and 40 s for a 2 us transient of 121 devices, and the estimate
was not shown to fail. The architecture notes (section Flow time) state the
budget from those figures. The flow time itself will be measured once the
benches exist.

Drive cell
==========

The drive is the gain stage ahead of the biquad. It sets node D, where C2, the lead capacitors
and the gm1 gates sit, and it divides the biquad's noise by its gain. Each input side reaches the
gates of an NMOS pair and of a PMOS pair through its own MiM coupling capacitors. The two pairs
carry one current from the PMOS tail at the top to the NMOS tail at the bottom (current reuse),
so gmd is the sum of both pairs' gm. The p-side inputs drive d_n through both pairs, so node D
follows the input.

.. list-table::
   :header-rows: 1

   * - part
     - devices
     - what sets it
   * - coupling
     - MiM units from inp and inn to each gate, top plate on the gate
     - Cc at least 8 times the gate it feeds
   * - gate bias
     - a PMOS in triode from vbn to each NMOS gate, an NMOS in triode from vbp to each PMOS gate
     - a corner near 1 MHz
   * - pairs
     - NMOS pair from node D to its tail, PMOS pair from its tail to node D
     - gmd from the synthesis
   * - load
     - self-connected NMOS pair from node D to its own tail
     - gL from the synthesis
   * - CMFB
     - the integrators' amplifier: two NMOS sense pairs against vcm, a PMOS mirror
     - holds node D at vcm through the NMOS tail

The NMOS gates sit at vbn (1.2 V). The PMOS gates come from a diode-connected copy of a pair
device whose source is held at vsp (1.47 V), so that the PMOS pair's source stays near 1.47 V at
every corner (design review 3, finding 2). The sizing and the figures of this note were made with
these copies, the tail copies and vbn in benches/bias.inc. The bias cell now makes them from
replicas (doc/bias.rst), whose figures with the drive are in that note.

The load
--------

The architecture notes leave two loads open: a self-connected NMOS pair with PMOS current
sources, or a differential triode load between D+ and D- with its gate from a bias input. We
compared them with the gm/ID tables for the synthesis's gL of 3.8 mS per side, node D at 1.105 V:

.. list-table::
   :header-rows: 1

   * - load
     - current at 85 C
     - noise source
     - remark
   * - NMOS in triode, gate at vdd
     - none
     - 4kT gL
     - VGS is 0.70 V with the source 1.1 V above the substrate. It takes 1781 um at tt 27 C and 11785 um at ss 0 C (L 0.15 um), so it cannot be built
   * - PMOS in triode, gate at vss
     - none
     - 4kT gL
     - 27 um at tt 27 C, 49 um at ss 0 C and 16 um at ff 85 C (L 0.15 um). Its gL spreads from 0.55 to 1.7 times the typical with a fixed gate, so it needs a replica that follows the corner, which the bias cell does not have yet
   * - NMOS pair with its own PMOS sources
     - 0.37 mA at gm/ID 14 for the 2.2 mS that the load adds to the pairs' outputs, 0.84 mA for the whole 3.8 mS as the architecture notes give it
     - about 2.9 x 4kT gm
     - the block reaches 3.4 to 3.9 mA at ss_high 85 C, over the 3.2 mA budget
   * - NMOS pair fed through the PMOS input pair
     - none
     - about 2.9 x 4kT gm
     - the PMOS pair carries the NMOS pair's current and the load's, so its own gm rises

We build the last one. The PMOS input pair devices are the load's PMOS current sources. The load
sits on its own tail, so it sets gL differentially and leaves the common mode to the CMFB. From
the tables at tt 85 C the load gives about 15 % of the drive's noise power. A triode load of the
same conductance would give about a third of that, which would take about 5 % off the drive's own
noise of 2.7 nV/sqrt(Hz) and about 1 % off the front's.

Sizing
------

``badger-sizer size`` sizes the drive from the synthesis's gmd and gL (badger_sizer/drive.py):

- Both pairs run at gm/ID 12 and L 0.15 um, and the load at gm/ID 14. The load's gm is gL less
  the output conductances of the pairs and the load, so the pair currents follow from gmd in
  current reuse.
- Each tail is the fewest even fingers that keep 70 mV over Vdsat at every corner and both
  temperatures: the saturation margin and 20 mV more.
- The PMOS pair's source is found as the benches set it. The gate replica runs at the pair's
  current density with its drain on its gate, so the pair, whose VSD is smaller, sits 33 mV above
  vsp at ss_high 85 C. The first sizing took the source at vsp and left the PMOS tail 36 mV of
  margin there on the extracted cell.
- Each coupling capacitor is 8.4 times its gate: the synthesis's ratio of 8 and 5 % more. The
  gate is the tables' gate capacitance, its gate-drain part multiplied by the drain's swing, and
  the wiring that the extraction of the last drive measured (design/measured.toml).
- The triode bias devices take the shortest length from 0.5 to 2 um that puts the coupling corner
  at 1 MHz or below at tt 27 C, with the resistance at rest from the tables.
- The CMFB's Miller capacitor puts the loop's second pole 2.5 times its crossing, as for the
  integrators.

The sizing refuses a drive in which a pair, tail or load keeps less than 50 mV over Vdsat at a
corner, naming the device, the corner and the temperature. It also adds the block's current at
ss_high 85 C: the integrators on their code, the drive and the 0.30 mA held for the bias cell,
and refuses it above the 3.2 mA budget.

The synthesis now models the gates behind the coupling capacitors. Cin is the measured gate
capacitance per mS of gmd, Cc is the coupling ratio times Cin at nominal and follows the MiM
corner, and gmd is chosen so that node D over the input is 10 dB at 98 MHz with the divider in.
Every noise source sits behind the divider in the three-node network, so the divider divides the
whole gain (design review 3, finding 3). The measured drive gives the synthesis its gate and
output capacitance, its current and a noise factor per mS of gmd.

Passes
------

Each pass ran ``make measured`` (the integrator, core and drive benches on the extracted cells),
``badger-sizer synthesize``, ``badger-sizer size`` and ``make netlist layout``.

.. list-table::
   :header-rows: 1

   * - pass
     - what changed
   * - 1
     - first drive from the tables: the extraction put 43 fF on each NMOS gate and 215 fF on each PMOS gate beyond the tables, so Cc was 5.5 times Cin and the drive gain 8.5 to 10.0 dB
   * - 2
     - Cc sized on the measured wiring (PMOS gate 4.3 pF), the gate replica modelled; the PMOS tail grew from 314 to 430 fingers. The layout's gate wiring was cut to 22 and 128 fF
   * - 3
     - Cc sized on the new wiring: 2 units of 15.30 um on the NMOS gates, 5 of 18.76 um on the PMOS gates
   * - 4
     - no change in design/image_filter.toml
   * - 5
     - the triode devices' resistance taken at rest rather than at 50 mV, after a test of the coupling corner missed by a factor of 1.50 at tt 85 C: the NMOS triode device went from 1.5 to 2 um
   * - 6
     - the longer device added 0.5 fF to each PMOS gate, and its coupling units grew from 18.76 to 18.77 um
   * - 7
     - no change in design/image_filter.toml

The synthesis kept the unit counts of the integrators (gm1 7, gm2 10, gm3 10, gm4 4, C1 8, C2
31) and moved gmd from 14.0 to 15.9 mS for the divider. Its block current is 2.97 mA.

After extraction
----------------

The figures below come from ``signoff run signoff/image_filter.toml`` of 2026-12-21 at commit
f347de0, on the extracted drive, integrator cells and arrays at every corner of the
specification at 0 and 85 C. doc/sizing.rst tabulates them per corner.

.. list-table::
   :header-rows: 1

   * - figure
     - worst
     - where
     - goal
   * - front notch depth
     - 30.97 dB
     - ss_low 0 C
     - 30 dB or more
   * - front notch frequency
     - 60.42 to 62.34 MHz
     -
     - within 6 % of 62.53 MHz
   * - front flatness
     - 0.12 dB
     - ff_high 0 C
     - 1.6 dB or less
   * - front noise, band average
     - 7.11 nV/sqrt(Hz)
     - ff_low 85 C
     - 9.6 nV/sqrt(Hz) or less
   * - drive gain into the core at 98 MHz
     - 9.09 to 10.68 dB
     - ff_high 85 C to ss_low 0 C
     -
   * - Cc over Cin
     - 8.37 and 8.44 at tt, 7.21 at worst
     - ss_low 0 C, Cc 13 % low
     - 8 at nominal
   * - input coupling corner
     - 0.74 to 1.33 MHz
     -
     - near 1 MHz
   * - node D CMFB phase margin
     - 64.1 degrees
     - ss_low 85 C
     - 60 degrees or more
   * - saturation margin, drive and integrators
     - 69 mV
     - the drive's PMOS tail, ss_high 85 C
     - 50 mV or more
   * - drive current
     - 1.76 mA
     - ss_high 85 C and ss_low 85 C
     -

At ss_high 85 C the drive draws 1.76 mA and the two integrator cells 0.98 mA. With the 0.30 mA
held for the bias cell the block comes to 3.05 mA, under the 3.2 mA budget. The drive's own
noise referred to the input is 2.55 to 2.91 nV/sqrt(Hz), and its gL 3.39 to 4.42 mS per side. The
front's notch and flatness follow the core's, which gives 31.3 dB and 0.40 dB at worst with an
ideal drive, because C2 and gm1 share node D.

Layout
------

doc/layout/drive.png shows the cell, 16699 um2 by signoff's figure of the same run. The NMOS
devices sit below the PMOS devices' n-well on the left, and the coupling and Miller capacitors
stand in rows on the right, each row holding one side. Each pair is drawn ABBA in every row with
a dummy at each end on the pair's source, and the + and - wires of the input, the gates and node
D are equally long on the GDS.

The gates divide the gain, so their wiring is kept short. A gate leaves its pair on one metal-2
run, the plus gate above the block and the minus gate below it, so that the twins never run side
by side, and each coupling capacitor's top plate track is short. On the first drawing the
extraction put 54 fF on each NMOS gate and 163 fF on each PMOS gate beyond the devices, mostly
shield bars beside the gate wires. The drawing now puts 31 and 95 fF there. In each capacitor
row node D's track runs between the NMOS and PMOS gate tracks. It swings in phase with those
gates, so its coupling takes a little off their load. About 32 fF per PMOS gate goes to vdd
through the poly straps over the n-well, which the shared row code draws.

Checks against hand figures
---------------------------

- The drive gain at tt 0 C against gm of both pairs from the tables, each times Cc/(Cc + Cin) of
  its gate, over the admittance of node D that the bench measures: within 0.4 dB
  (tests/test_core.py). A lost divider moves it by about 1 dB and a factor of 2 by 6 dB.
- The drive's noise at tt 85 C against 4kT gamma gm of the two pairs and the load, with gamma from
  the tables at 100 MHz, over the same transconductance: within 15 %.
- The coupling corner against the triode device's resistance from the tables and Cc: within a
  factor of 1.5. The tables start at 50 mV, so the conductance at rest is taken as 2 I/V less gds
  there.
- Node D's loop gain, phase margin and crossing against Middlebrook's voltage injection at tt
  27 C on the schematic (tests/test_benches.py).
- The drive's margins in the op bench against the tables at tt 27 C, within 25 mV.
- The three-node model with the gate capacitance and the coupling capacitor against an ngspice
  deck of the same network (tests/test_spice_agreement.py).

Not done
--------

- The drive's figures above were taken with the bench copies of benches/bias.inc. doc/bias.rst
  gives the drive's margins and the front with the bias cell's replicas. The triode devices' gates
  are tied to vdd and vss.
- The PMOS triode load, which would save about 5 % of the drive's noise, was not built, because
  its gL needs a gate that follows the corner.
- Mismatch of the drive was not run. The front bench runs at the corners only.
- The crossings (slow and cold, fast and hot, the MiM corner against the transistor corner) are
  the lock's corners ss_high, ff_low, ss_low and ff_high at 0 and 85 C, so the signoff run above
  covers them for the drive and front benches and no separate run was made.

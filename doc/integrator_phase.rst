Integrator phase and its compensation
=====================================

The notch of the filter is as deep as its zero Q is high. Two effects set the zero Q, with opposite
signs. The real part of the admittance of node X adds loss, and the excess phase of gm1 and gm3
adds the opposite term. With phi the lag of a transconductor's own output current behind its ideal
phase, measured into an AC short at the notch, and C_X the whole capacitance of node X,

    1/Qz = Re(Y_X)/(wz C_X) - (phi1 + phi3)

and a negative Qz is a zero in the right half-plane. The first sized cells lagged 1.4 to 1.8
degrees per transconductor at the notch, against a loss term near 0.2 degrees, so the zero sat in
the right half-plane with |Qz| of 16 to 22 and the core notch near 20 dB.

We compensate the lag without trim, in two steps. The NMOS cascodes of gm_unit are shortened from
0.5 to 0.25 um, which takes the lag to 0.86 to 1.23 degrees. A MiM capacitor from each side of
node D to the same side of node X, beside gm1, then adds a lead of w Cf/gm1. Its bottom plate
faces node D, which is driven, so its substrate parasitic stays off node X. The sizing chooses Cf
so that the effective 1/Qz measured over every corner and temperature sits midway between its
extremes. That gives 42.5 fF per side (4.46 um squares), a lead of 1.9 degrees at the notch.

Benches
-------

The integrator bench measures each transconductor into an AC short. Copies of both cells are
placed with their outputs held at vcm by voltage sources, and the lag is the phase of the
difference of the two source currents against the differential drive, positive for a lag. The
short takes the node's own admittance out, so the lag holds only the cascode nodes, the gate-drain
coupling and, for gm1, the lead capacitor. Re(Y_X) and C_X come from the bench's third run, one
ampere into each side of node X in antiphase. The bench prints the lags at the design notch and at
70 and 100 MHz, the effective zero Q with its sign and its magnitude, and the loss-only zero Q
(wz C1/gX) under a name of its own.

The core bench (``benches/core.sp``) joins integrator_x, integrator_out, cap_array_c1 and
cap_array_c2 with 150 fF of mixer load per side, and drives node D from an ideal differential
source at vcm. Both CMFB loops are closed on their nodes, as in the filter. It prints the notch as
the notch row measures it (the gain at 98 MHz minus the gain minimum within 6 % either side of the
design notch, 0 dB on an edge), the notch frequency, the flatness from 87.5 to 108 MHz, and the
zero and pole fitted from the complex response from 40 to 120 MHz with their Q.

.. list-table::
   :header-rows: 1

   * - test
     - what it holds
   * - tests/test_measure.py, tests/test_core.py
     - the lag of an analytic transconductor with a 2 GHz second pole within 0.05 degree, in numpy and
       in an ngspice deck, and a lead capacitor reading negative
   * - tests/test_core.py
     - the effective zero Q of the integrator bench against the zero Q fitted by the core bench at
       ss_low 0 C, within 20 % and of the same sign
   * - tests/test_model.py
     - the fit on analytic biquads with a zero Q of +150 and -150, the sweep given rising and falling
   * - tests/test_measure.py
     - the notch finder with a notch inside the window, just outside each edge, and the half-C1
       response moved up 1.22 times

Candidates
----------

Each candidate ran the core and integrator benches through ``signoff sim signoff/image_filter.toml
core`` and ``integrator`` on 2026-12-21, on the schematic cells with the extracted arrays, at the
five corners of the specification (which pair ss and ff with both MiM corners) at 0 and 85 C, each
on its trim code from the tables. The effective Qz is the integrator bench's and the depth the
core bench's.

.. list-table::
   :header-rows: 1

   * - attempt
     - cells
     - lag per transconductor (deg)
     - effective Qz
     - core notch depth (dB)
     - core notch (MHz)
   * - baseline
     - cells of 9886291: cascodes 0.5 um, no lead
     - 1.40 to 1.84
     - -16.0 to -22.0
     - 0 at all ten points (the notch at 57 to 59 MHz lies below the window around 62.68 MHz)
     - 58.92 (window edge)
   * - 1, shorter cascodes
     - cascodes 0.25 um, no lead, the counts and codes of the chosen design
     - 0.86 to 1.23
     - -24.5 to -38.6
     - 17.2 to 22.5
     - 62.68 to 64.86
   * - 2, lead alone
     - cells of 9886291 with a lead of 68.4 fF, sized from the baseline's measured Qz
     - gm1 -1.18 to -1.83, gm3 1.40 to 1.84
     - 94 to 46540 and -225 to -292
     - 0 at all ten points (the notch, 57 to 59 MHz, lies below the window)
     - 58.92 (window edge)
   * - 3, series resistor
     - attempt 1 with an ideal resistor in series with each side of C1, 150 to 400 ohm
     - 0.86 to 1.23
     - not measured (the bench has no resistor)
     - best worst case 26.9 at 200 ohm (150: 23.5, 250: 26.6, 300: 23.3, 350: 21.1, 400: 19.3)
     - 62.78 to 65.06
   * - 4, chosen
     - cascodes 0.25 um and a lead of 42.5 fF, after the passes below
     - 0.86 to 1.23, gm1 -0.63 to -1.12 with its lead
     - at least 117 in magnitude, -119 to -1370 and 118 to 551
     - 31.3 (ss_low 0 C) to 53.4 (tt 0 C)
     - 61.14 to 63.44 (window 58.64 to 66.12)

Attempt 2 was also carried through nine passes of synthesis, sizing and benches with the 0.5 um
cascodes, in a copy of the tree on 2026-12-21. In the first four the synthesis knew only the
typical lags, and it put the pole within 3 MHz of the zero with a pole Q near 7 (counts 6, 8, 8
and 3, C1 of 6 and C2 of 26 units, a lead of 100 fF), where the core notch was 23.2 dB at worst
although the effective Qz stayed above 84 in magnitude. The synthesis then learnt to run every
corner with the effective 1/Qz moved to the extremes that the bench measured, and passes 5 to 9
ran with it. The counts settled at 5, 7, 7 and 4 with C1 of 4 and C2 of 27 units, and the worst
core notch was 31.7 dB at pass 7 (with other counts) and 28.6 and 26.6 dB at passes 8 and 9, with
the lead still moving by about 4 fF a pass (85.5 and 81.9 fF). It was not carried to a fixed point.
It needs 23 gm units against 19 and twice the lead of attempt 4.

The gate-at-vdd triode in series with C1 was not run. Its resistance rises 24 to 30 % from 0 to
85 C and is highest at ss, which is paired with cap_high, where the least resistance is needed
(second review, finding 3). A deliberate loss that balances the lag tracks nothing and was not run.

Why the lead capacitor
----------------------

The lead of Cf is w Cf/gm1. The trim sets gm1 in proportion to the node capacitances, and Cf is a
MiM capacitor like C1, so the lead stays nearly constant over the MiM corners and temperature. The
lag does not. At cap_high the trim raises the tail currents by about a quarter, the cascodes get
faster and the lag falls, and at cap_low it rises. The effective 1/Qz therefore spreads from
-8.4e-3 at ss_low 0 C to +8.5e-3 at ff_high 85 C, and the sizing centres Cf on that spread. A
series resistor gives a lead of wz R Ca^2/C_X, which grows with the square of the MiM corner where
the lag falls, so it spreads further (attempt 3), and a real resistor adds its own corner on top.
The shorter cascodes take the spread of the lag from 0.98 to 0.82 degree in the probe of the
cascode lengths below, and halve the lead that must be added.

The cascode lengths were probed on the schematic arrays before the lead was added (``signoff sim
signoff/image_filter.toml integrator --schematic``, 2026-12-21). The residual below is the spread
of -1/Qz over the ten points, in degrees.

.. list-table::
   :header-rows: 1

   * - cascode L (um)
     - lag at the notch (deg)
     - effective Qz
     - residual spread (deg)
     - largest gX (uS)
   * - 0.5
     - 1.40 to 1.84
     - -16.0 to -22.1
     - 0.98
     - 1.29
   * - 0.35
     - 1.06 to 1.44
     - -20.6 to -30.1
     - 0.88
     - 1.37
   * - 0.25
     - 0.87 to 1.22
     - -24.8 to -38.4
     - 0.82
     - 1.48
   * - 0.18
     - 0.76 to 1.08
     - -29.4 to -50.5
     - 0.81
     - 2.31
   * - 0.15
     - 0.71 to 1.03
     - -32.3 to -64.5
     - 0.88
     - 3.11

Below 0.25 um the loss of the shorter cascodes grows as fast as the lag falls, and gX approaches
the 4.18 uS goal, so 0.25 um is kept.

Passes of synthesis, sizing and benches
---------------------------------------

``badger-sizer measured`` writes design/measured.toml from the integrator bench: the lags of gm1
to gm4 at the design notch, Re(Y_X), C_X, Re(Y_out) and C_out at tt (the mean of 0 and 85 C), the
effective 1/Qz at every corner and temperature, and the cells' own MiM capacitors. The synthesis
takes the lags as a second pole for each transconductor (negative for the lead of gm1), the node
conductances and the node capacitances per gm_unit on each node, with the MiM part following the
MiM corner. It also runs every corner with the effective 1/Qz moved to the lowest and highest that
the bench measured. The sizing takes the lead from the same file.

The unit counts first moved from pass to pass, because the worst-case margins of many candidates
lie within 0.1 dB of each other and the measured figures hold exactly only for the counts measured.
The synthesis therefore keeps the measured counts unless another candidate is better by more than
0.1 dB, and the sizing keeps the measured lead when the new one differs by less than 1 fF. Each
pass below ran ``badger-sizer size``, the netlist, the array layout, the integrator and core
benches (arrays extracted), ``badger-sizer measured`` and ``badger-sizer synthesize``, on
2026-12-21.

.. list-table::
   :header-rows: 1

   * - pass
     - counts gm1, gm2 = gm3, gm4, C1, C2
     - cascode (um), lead (fF)
     - codes tt, ss_high, ss_low, ff_low, ff_high
     - core notch depth (dB)
     - effective Qz, least magnitude
   * - 1
     - 4, 6, 4, 4, 26
     - 0.25, 68.4
     - 28, 47, 19, 13, 37
     - 0 (notch below the window)
     - 34
   * - 2
     - 4, 6, 4, 4, 26
     - 0.25, 42.3
     - 28, 47, 20, 14, 36
     - 0 (notch below the window)
     - 120
   * - 3
     - 4, 6, 3, 4, 21
     - 0.25, 42.5
     - 28, 46, 20, 14, 36
     - 31.4 to 54.3
     - 119
   * - 4 to 6
     - the counts moved (5, 7, 4, 4, 31, then 7, 10, 4, 10, 30, then 6, 8, 4, 4, 36)
     - 0.25, 53.7 to 72.5
     - 28, 50, 17, 11 or 12, 39
     - 28.2 to 30.4 at worst
     - 107 to 109
   * - 7 to 9
     - 4, 6, 3, 4, 21, held
     - 0.25, 42.1 to 42.5
     - 28, 50, 17, 12, 39
     - 31.0 to 31.3 at worst
     - 115 to 117
   * - 10, 11
     - 4, 6, 3, 4, 21, held
     - 0.25, 42.5, held
     - 28, 50, 17, 12, 39
     - 31.3 to 53.4
     - 117

The first bench run of pass 3 used array layouts of the earlier count and was run again after
the layout was rebuilt, and the table gives the second run. Pass 11 changed nothing: the design
file, design/measured.toml and the unit counts came out as the pass before. The synthesis that runs
the zero Q spread was added after pass 11. It kept the same counts, and the sizing wrote the same
design file from it.

The chosen design was run again in ``signoff run signoff/image_filter.toml --only spec,goals`` at
commit 078f9f2 on 2026-12-21, and its figures are those of pass 11 (doc/sizing.rst tabulates them).
The cells draw 321 uA (integrator_x) and 290 uA (integrator_out) at ss_high 85 C, 0.61 mA against
the 0.76 mA that the current budget gives gm1 to gm4. The synthesis puts the band noise at
8.64 nV/sqrt(Hz) at cap_low and 85 C, within its budget of 9. The lead capacitor adds no noise of its
own, and no noise bench of the cells was run. The notch of the cells lies at 61.14 to 63.44 MHz, inside the window of 58.64 to
66.12 MHz around the design notch of 62.38 MHz.

Open points
-----------

- The compensation above is checked on the schematic cells. Wiring adds to Cf and to the cascode
  nodes, as it did in the thesis (section 3.4.4.e), so the core bench on the extracted cells is the
  figure that counts. doc/layout.rst gives the layout that keeps the cascode nodes bare and the
  passes that brought the design to a fixed point on the extracted cells.
- The spread of 1/Qz comes from the trim, which raises the tail currents at cap_high and lowers
  them at cap_low, so the lag follows the MiM corner and the lead does not. A lead that falls with
  the trim current would halve the spread, which no candidate here gives.
- The trim codes are the sizing's, from the tables. The trim on the simulated filter waits for
  ``badger-sizer trim``.
- The MiM corners are run only as the specification pairs them with ss and ff. tt with cap_high
  and cap_low was not run.

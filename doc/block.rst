Whole filter
============

image_filter is the block that the specification judges: the drive, both integrator cells, both
capacitor arrays and the bias cell, laid out whole inside supply and ground rings
(doc/layout.rst, section image_filter). Its netlist is written by ``badger-sizer netlist`` from
the same design file as the cells, and signoff extracts the layout as one flat netlist.

.. list-table::
   :header-rows: 1

   * - port
     - use
   * - inp, inn
     - differential input, AC-coupled inside the drive
   * - outp, outn
     - node out, loaded by the mixer's 150 fF per side in the benches
   * - iref
     - the PTAT reference, drawn out of the bias cell's diode-connected PMOS. The pin sits one PMOS
       source-gate voltage below vdd, and the receiver's sink must keep its current there
   * - trim0 to trim5
     - the corner's trim code, static levels of 0 or 1.8 V
   * - vdd, vss
     - supply and ground

Inside the block node D joins the drive's output and its CMFB sense, the gm1 inputs, the lead
capacitors and C2's bottom plates. Node X joins integrator_x, its CMFB sense, C1 and the gm3
inputs. Node out joins integrator_out, its gm4 and CMFB inputs, the gm2 inputs, C2's top plates
and the outputs. The drive's triode gate biases take vdd (vrn) and vss (vrp).

Benches
-------

Three benches run on the extracted block at the five corners of the specification, each at 0 and
85 C on the corner's code from design/trim.toml:

- ac: a differential input of 1 V into the mixer's load. A sweep from 50 to 120 MHz every 100 kHz
  gives the flatness from 87.5 to 108 MHz and the gains at 98 and 68.2 MHz, and a sweep every
  20 kHz across the notch window (6 % either side of the design notch, 61.96 MHz) gives the
  notch. A minimum on the window's edge prints a depth of 0 dB. The bench also runs at tt with
  30 mismatch samples. Its figures are small-signal. The notch fills in as the input level rises,
  so with tones of 10 mV (peak, differential) at the input the notch is less than 25 dB below the
  gain at 98 MHz.
- op: the supply current from vdd, iref included, and the smallest Vds minus Vdsat over every
  device meant to be saturated. The extracted block names no device, so the bench finds the
  triode devices by their gates: the drive's gate biases on the rails and the DAC's switches on
  vdd and the trim inputs. There must be as many as the design's triode list names. A switch that
  the code turns off marks its branch, whose PMOS copy is left out too, and shorted dummies are
  left out.
- cmfb: each common-mode loop broken at its sense pair, with the other two closed. The bench
  flattens the block and moves the gates of each sense pair onto nets of their own, found as the
  NMOS on the loop's node whose drain feeds the CMFB's diode-connected PMOS mirror. A 1 GH
  inductor closes each loop at DC and 1 F injects the test signal above it.

The X and out loops of the whole filter couple through the common-mode gain of gm2 and gm3. Broken
one at a time with the other closed, each has a right-half-plane pole of a few kHz, so its phase
sits near 180 degrees below it (-147 degrees at 1 kHz for node X at ss_high 85 C) and comes up to
-90 above it. The cells' own bench, with its inputs held at vcm, did not show this. The closed loops
are stable, and the margin at the crossing (8 to 18 MHz) is what the row asks, so the sweep starts
at 10 kHz, where all three loops integrate, and the measurement takes the phase there within 90
degrees of -90. The loop gain is printed at 10 kHz.

Figures
-------

The figures below are from ``signoff run signoff/image_filter.toml`` on 2026-12-21, on the working
tree of commit f078600 with the changes of the commit that adds the whole filter. Verdict SIGNOFF OPEN: lock, DRC, LVS, extraction, goals and the three faults pass, and the
specification is open only on the rows of signoff/pending. Each point is the worst of the block at
that corner and temperature; the CMFB margin is the least of the three loops.

.. list-table::
   :header-rows: 1

   * - corner
     - flatness (dB)
     - notch depth (dB)
     - notch (MHz)
     - image rejection (dB)
     - gain at 98 MHz (dB)
     - current (mA)
     - saturation margin (mV)
     - CMFB margin (deg)
   * - tt 0 C
     - 0.074
     - 48.2
     - 61.62
     - 3.0
     - 8.67
     - 2.24
     - 104.8
     - 68.9
   * - tt 85 C
     - 0.055
     - 46.8
     - 62.58
     - 4.0
     - 7.95
     - 2.86
     - 67.7
     - 68.0
   * - ss_high 0 C
     - 0.067
     - 39.2
     - 62.84
     - 4.8
     - 9.45
     - 2.54
     - 90.3
     - 69.9
   * - ss_high 85 C
     - 0.065
     - 34.6
     - 62.58
     - 4.4
     - 8.49
     - 3.23
     - 57.3
     - 69.1
   * - ss_low 0 C
     - 0.063
     - 30.6
     - 61.32
     - 2.6
     - 9.05
     - 2.22
     - 94.0
     - 67.7
   * - ss_low 85 C
     - 0.049
     - 34.0
     - 62.46
     - 3.6
     - 8.03
     - 2.81
     - 57.5
     - 66.9
   * - ff_low 0 C
     - 0.056
     - 33.2
     - 60.86
     - 2.2
     - 7.61
     - 2.02
     - 112.4
     - 67.8
   * - ff_low 85 C
     - 0.049
     - 38.3
     - 62.80
     - 3.9
     - 7.05
     - 2.58
     - 73.9
     - 67.0
   * - ff_high 0 C
     - 0.075
     - 35.4
     - 62.10
     - 3.7
     - 8.06
     - 2.29
     - 59.6
     - 70.0
   * - ff_high 85 C
     - 0.061
     - 32.1
     - 62.88
     - 4.6
     - 7.54
     - 2.93
     - 69.0
     - 69.1

- Flatness is 0.075 dB at worst (ff_high 0 C) against 2 dB, and the notch 30.6 dB at worst (ss_low
  0 C) against 25 dB. The project's goals of 30 dB and 1.6 dB, taken from the front, hold on the
  block.
- The supply current is 3.23 mA at worst (ss_high 85 C) against 4 mA, and the saturation margin
  57.3 mV at worst (ss_high 85 C) against 50 mV. The tails under the gm1 pairs keep 58.9 mV there.
  These margins are of the merged netlist that the op bench runs, in which each device's fingers
  are one instance. With every finger its own instance, as Magic extracts it, the drive's load tail
  and its copy in the bias cell fail the 50 mV row at ss_high and ss_low 85 C (the README gives the
  kit's reason).
- The least CMFB margin is 66.9 degrees (node D, ss_low 85 C) against 60. Node X keeps 70.5 and
  node out 68.1 at worst, both at ff_low 85 C.
- Over the ac bench's 30 mismatch samples at tt 27 C the flatness is 0.084 dB at worst and the notch
  56.0 dB at worst. The notch frequency moves by -0.20 % of the design notch on average with 1.46 %
  at three sigma, which puts its bounds at -1.66 and +1.26 % (row notch_spread, a stretch row
  against 1 %, listed in tests/misses.md).
- The notch lies at 60.86 to 62.88 MHz. It leaves the first image band (60.9 to 75.1 MHz, a stretch
  row) by 0.04 MHz at ff_low 0 C, and the image rejection at 68.2 MHz is 2 to 5 dB, because the
  notch is placed by the synthesis at 61.96 MHz, not on the image. Both rows bind once the tuning
  loop exists.
- The layout is 596.8 x 274.1 um, 0.1636 mm2, under the 0.3 mm2 stretch row.

The front bench joins the same extracted cells with ideal wires. At ss_low 0 C, the corner of the
shallowest notch, the block reads 30.6 dB at 61.32 MHz and the front 31.1 dB at 61.84 MHz, so the
block's wiring and the bias cell's place move the notch down by 0.8 % and take 0.5 dB of its depth
(tests/test_front.py holds the two benches together at that point).

CI time
-------

CI ran on a clean clone of commit 857ef83 pinned to two cores (taskset -c 0,1) with an empty HOME,
on 2026-12-21: exit 0 in 44 min 2 s. It builds the netlists and layouts, runs signoff, and then
runs the tests with BADGER_SIGNOFF_RUN, so that the tests of the integrator, core, drive, front and
ac benches read signoff's runs instead of simulating them again.

.. list-table::
   :header-rows: 1

   * - part
     - time
   * - environment, netlists, layouts, ring check
     - about 2 min
   * - signoff: DRC, LVS and extraction of the eight cells
     - 79 to 99 s each, side by side
   * - signoff: the specification's benches
     - 972 s
   * - signoff: the three faults
     - 311 s
   * - gm/ID sweep and extraction for the tests
     - about 6 min
   * - pytest (944 passed, 26 expected failures)
     - 1014 s

The benches' share of the specification, from the run folders' times on the two cores:

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - seconds
     - share
   * - ac (block; 10 points, 5 corner points for the agreement rows, 30 samples)
     - 45
     - 612
     - 32 %
   * - trim (10 points, the code sweep, 12 samples)
     - 23
     - 306
     - 16 %
   * - front
     - 10
     - 243
     - 13 %
   * - integrator
     - 10
     - 188
     - 10 %
   * - core
     - 10
     - 167
     - 9 %
   * - cmfb (block)
     - 10
     - 162
     - 9 %
   * - drive
     - 10
     - 156
     - 8 %
   * - op (block)
     - 10
     - 53
     - 3 %

Two cuts made room for the block's benches. The trim bench's spread row takes 12 mismatch samples
instead of 30, and the front's notch spread over 12 samples left, because the block's ac bench
prints the notch spread over its 30. The tests' every-finger comparison of the front sweeps 21
frequencies within 1 % of the merged notch instead of 401 across the window, with both corners side
by side, and the ac bench's coarse sweep covers 50 to 120 MHz instead of 30 to 150 MHz.

Not done
--------

- The noise row has no bench on the block yet. The front bench prints the noise of the extracted
  cells joined without the block's wiring (row front_noise).
- The start-up bench, the tool's prediction and the agreement rows wait for their issues.
- The ports are labelled over the cells' pins inside the rings, not at the block's edge, and no
  wire resistance is extracted, so there is no estimate of the drop on the supply rails.

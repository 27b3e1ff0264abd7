Bias cell and trim
==================

The bias cell takes the PTAT reference at iref and makes every bias of the block. The receiver's
bias block draws 10 uA at 27 C out of iref, proportional to absolute temperature, through a
diode-connected PMOS in the cell. Every other current of the cell is a copy of that one, so every
bias current is PTAT. Only the gm_unit tails are trimmed: a 6-bit binary-weighted DAC of copies of
the reference, switched by trim[5:0], feeds the master tail, and every gm_unit tail mirrors the
master through vtail.

.. list-table::
   :header-rows: 1

   * - port
     - what the cell does with it
   * - iref
     - the reference, drawn out of the cell's diode-connected PMOS by the receiver's bias block. The
       pin sits one PMOS source-gate voltage below vdd, and the receiver's sink must keep its current
       there
   * - trim0 to trim5
     - static levels of 0 or 1.8 V; bit k switches 2^k DAC units into the master tail
   * - vtail
     - gate of the master tail, a copy of the gm_unit tail, which the DAC feeds
   * - vcmfb
     - gate of the CMFB tails, from a copy of a CMFB tail under a copy of its sense pair
   * - vtl, vtp
     - gates of the drive's load tail and PMOS tail, from copies of two fingers of each
   * - vbn, vbp
     - the drive's NMOS and PMOS pair gates
   * - vcasn, vcasp
     - the NMOS and PMOS cascode gates
   * - vcm
     - the common-mode reference of every CMFB
   * - vdd, vss
     - supply and ground

The drive's triode gate bias devices take vdd (vrn) and vss (vrp) directly, so they are not
outputs of the cell.

Lines and the DAC
-----------------

Every line of the cell carries 1 uA at 27 C per finger of its reference. The reference and every copy that feeds the
DAC or a current-defined stack are one long PMOS finger each (L 8 um, W 1.5 um), in strong
inversion, so that their mismatch is small. An NMOS line (L 2 um) fed from the reference sinks the
currents of the PMOS replicas, and a weak PMOS line in moderate inversion (L 1 um, 2 um fingers)
feeds the NMOS replicas whose outputs sit high, where a long strong PMOS would leave its saturation.

The DAC adds whole units of one reference finger into the master tail: the base units are always
on through a switch whose gate is at vdd, and bit k adds 2^k units through an NMOS switch whose
gate is trim k. The master tail is the gm_unit tail's finger at a larger count, under a copy of the
pair at twice the pair's width per tail, whose gate is at vcm. That copy holds the master's drain at
the gm_unit tail's own VDS, so every gm_unit tail carries the master's current times the ratio of
the fingers. A code sets each gm_unit tail to

    I_tail = (base + code) x 1 uA x (tail fingers / master fingers) x T / 300.15 K

The sizing makes the straight ladder of tail currents that spans its gm range from the tables, and
then takes the whole base count and the master's finger count that come nearest it. The design
file's [trim] table is that ladder.

A binary DAC is linear in current, but gm follows about the current to the power 0.5 to 0.7, so its
step in gm falls from the bottom code to the top. With steps of 0.5 to 1.5 % of gm the ladder can
only span about plus or minus 25 % in gm at 27 C. The sizing's gm range (TRIM_GM) is set so that the
base comes out at 46 units, where both held on the schematic at tt 27 C (steps 0.50 to 1.48 %, range
-25.2 to +27.0 %). On the extracted cells the smallest step falls a hair under 0.5 % (figures below).

Replicas
--------

.. list-table::
   :header-rows: 1

   * - output
     - replica
     - set at tt 27 C from the tables
   * - vtail
     - the master tail under its pair copy, fed by the DAC
     - the trim
   * - vcmfb
     - a CMFB tail under a copy of its sense pair at twice its width, fed 2 uA
     - as the bench copies were
   * - vtl
     - two fingers of the drive's load tail under a load copy at the load's density
     - as the bench copies were
   * - vtp
     - two fingers of the drive's PMOS tail under a copy of the PMOS pair whose gate is vbp
     - as the bench copies were
   * - vbp
     - a PMOS diode of the pair's length, at a density whose source-gate voltage is that of the pair plus the drop that the PMOS tail must keep
     - the pair's source at the drive's vsp (1.47 V)
   * - vbn
     - a long NMOS diode (L 2 um) at the drive's vbn
     - 1.2 V
   * - vcasn
     - a PMOS diode from vdd and a long NMOS diode above it, vcasn = vdd - VSG(p) + VGS(n), as vcm
     - the design's vcasn
   * - vcasp
     - a PMOS diode of the load cascode's length at the source-gate voltage vdd - vcasp
     - the design's vcasp
   * - vcm
     - a PMOS diode from vdd and an NMOS diode above it, vcm = vdd - VSG(p) + VGS(n), so that the shifts of both thresholds cancel
     - 1.105 V

The vbp and vcasp diodes run at a higher density than the devices they bias, so their
source-gate voltage exceeds the device's by about the drop that the device under it must keep,
and that drop follows the overdrive at every corner (the wide-swing cascode bias).

The pairs' gm follows vcasn through their VDS, about 1.8 % for 85 mV on the extracted gm_unit at
ff 85 C. A first vcasn replica, a cascode copy on a diode of the pair's length, followed the NMOS
threshold and fell 0.12 V at ff 85 C, where the gm fell 4.6 % from 0 C. The replica of vdd - VSG(p)
+ VGS(n) holds vcasn within 10 mV over the process corners, but rises about 0.1 V from 0 to 85 C
(1.48 to 1.58 V), which gives the gm a rise of about 2 % over that range. The weak line's feed must
keep its margin under vcasn, so the sizing keeps vcasn at 1.55 V or less.

Mismatch of the master
----------------------

One master sets vtail for every gm_unit, so its mismatch moves every gm together. The bench's
copies of the second review (a tail copy of 21 um2) moved the core's notch 1 % at one sigma
(design review 3, finding 5). The mismatch of a mirror falls with the square root of the gate
area, and the master must copy the gm_unit tail at its W/L. We therefore made the gm_unit tail
twice as long and twice as wide (L 2 um, 40 fingers of 1 um, Vdsat unchanged), and the master is
141 such fingers, 3.5 tails. A probe of 60 mirror copies in one ngspice run with the kit's mismatch
models (tt, 27 C, not part of the repository) gave the current of a copy of 8 tails 0.77 % at one
sigma from a master of 42 fingers of the 2 um tail and 0.34 % from 174 fingers, and a reference of
9 long PMOS fingers (L 8 um) against 76 fingers 0.25 %. With gm following the current to the power
0.55 that puts the common shift of the notch near 0.2 % at one sigma.

The cost is the master's current, 3.5 tails at its code, and the tail's area: the gm_unit is
416 um2 in the figures below. The schematic and the extracted common-mode loops were run with the
1 um and the 2 um tail at ff_low and tt, and their margins differ by less than a degree, so the
longer tail costs no stability.

Trim
----

The trim bench (benches/trim.sp) puts eight gm_units on the cell's vtail, their inputs and outputs
at vcm, and prints at the corner's code the tail current, gm, the cell's outputs and its supply
current. Without a mismatch seed it then sets every code in turn with alterparam and prints each
code's tail current and gm, from which it prints the smallest and largest step of gm, whether the
steps rise, and the range of gm at codes 0 and 63 against the design's nominal code. The step and
range rows hold at tt 27 C, where the plan states them.

`badger-sizer trim` chooses each corner's code on the extracted front (the drive, both integrators,
both arrays and the bias cell) by the worst margin of flatness and notch depth against the goals
(30 dB and 1.6 dB) over 0 and 85 C. A notch more than 2.5 % from the design notch at either
temperature counts as none: the notch row's window is 6 %, and mismatch (1.5 %) and the model's
error (2 %) come after the trim. Without that rule the flatness, which eases as the notch rises,
put the notch at the window's upper edge (65.1 MHz at ss_low 85 C against an edge of 65.7 MHz). It runs one ngspice process per corner, changes the code with
alterparam and reset and the temperature in the same process, and writes design/trim.toml with the
run that made it and each corner's figures. A corner whose best code is 0 or 63 fails. The benches
take their codes from design/trim.toml. `make trim` runs it. CI does not.

The code must follow the MiM corner as well as the transistor corner, because the MiM capacitance
sets the notch as much as gm does. The codes of design/trim.toml therefore serve the five corners of
the specification only, each of which pairs one transistor corner with one MiM and resistor
corner. A die whose MiM corner differs from those needs a code of its own.

Layout
------

badger_sizer/bias_layout.py draws the cell with the project's rows, stacked as in the drive: the
NMOS rows over substrate strips, the PMOS rows in one n-well, bars to third-metal spines beside
them. The reference and its copies share rows of long fingers with a dummy at each end. The
reference sits in the middle, the DAC branches about it and the feeds outside, and each slot and
its image through the centre take the same device. The master tail is folded into islands as the
gm_unit's tail is. Every inner net carries a label, so the extraction keeps the names that the op
bench uses to find the DAC's branches. signoff passes DRC, LVS and extraction for the cell, whose
area is 16245 um2 in the run below (113 x 143 um drawn). About a third of it is empty beside short
rows, because every finger width needs its own row.

.. image:: layout/bias.png
   :width: 500px

Figures
-------

From ``signoff run signoff/image_filter.toml`` of 2026-12-21 at commit 7213c41 with this note and
signoff/pending uncommitted, on the extracted cells at every corner of the specification at 0 and
85 C, each corner on its code of design/trim.toml. The run ended with spec open on the rows of
signoff/pending; drc, lvs, pex, lock and goals passed.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - trim codes
     - tt 32, ss_high 57, ss_low 21, ff_low 15, ff_high 45
   * - front notch depth
     - 31.10 dB at worst (ss_low 0 C)
   * - front notch frequency
     - 61.38 to 63.34 MHz, against the design's 61.96 MHz
   * - front flatness
     - 0.071 dB at worst (ff_high 0 C)
   * - front noise, referred to the input
     - 7.36 nV/sqrt(Hz) at worst (ff_low 85 C)
   * - saturation margin, every cell in the op bench
     - 57.5 mV at worst (ss_high 85 C, the bias cell's copy of the drive's load tail; the gm_unit tails keep 57.6 mV there), on the merged netlist. With every finger its own instance, the drive's load tail and this copy fail the 50 mV row at ss_high and ss_low 85 C (doc/block.rst)
   * - CMFB phase margin
     - 63.9 degrees at worst (node D, ff_low 85 C); node X 70.2 and node out 67.3 at worst
   * - current at ss_high 85 C
     - drive 1.90 mA, both integrators 1.09 mA, bias cell 0.24 mA, 3.23 mA in all
   * - trim steps at tt 27 C
     - 0.4998 to 1.478 % of gm, monotonic
   * - trim range at tt 27 C
     - -25.2 to +27.0 % of gm about the nominal code
   * - vcasn, vcasp, vcm
     - 1.476 to 1.584 V, 0.345 to 0.492 V, 1.079 to 1.128 V
   * - tail current over 30 mismatch samples, tt 27 C
     - 0.45 % at one sigma (eight gm_units on the cell)
   * - front notch frequency over 30 mismatch samples, tt 27 C
     - 1.72 % of the design notch at three sigma (the row now takes 12 samples, to keep CI within its time)

Three figures miss their targets:

- The notch frequency spreads 1.72 % at three sigma over the mismatch samples, against 1 %. The
  master and the DAC now move the tail current 0.45 % at one sigma with eight gm_units averaged,
  about 0.25 % of notch frequency. The rest comes mostly from the replicas of vcasn and vcm: over
  the trim bench's 30 samples of the run below vcasn spreads 16.6 mV and vcm 12.3 mV at one sigma, and on the extracted
  gm_unit at ff 85 C the gm rises 1.8 % from a vcasn of 1.50 V to 1.585 V (a probe with the trim
  bench's gm_units and an ideal vcasn). Larger replica devices, or a vcasn that the pairs' gm does
  not follow, are the next step. The whole filter's row notch_spread prints it (doc/block.rst).
- The smallest trim step is 0.4998 %, 0.0002 % under 0.5 %. A binary DAC's step in gm falls from
  the bottom code to the top, and the two ends of the window fit only in a narrow band of base
  counts.
- The block draws 3.23 mA at ss_high 85 C, over the 3.2 mA that the sizing aims for (the
  specification's limit is 4 mA). The sizing counted 2.97 mA: the trim puts ss_high on code 57
  where the tables put it on 47, which gives the integrators 1.09 mA, and the drive draws 1.90 mA
  against its sizing's 1.76 mA with its tail gates from two-finger copies.

Hand checks
-----------

- The DAC's tail current at codes 0, 1, 26 and 63 against the reference over its fingers times the
  units switched in times the tail's share of the master, within 1 % (tests/test_bias.py, from the
  trim bench at tt 27 C).
- The tail current from 0 to 85 C against the reference's PTAT ratio, within 1 %.
- The CMFB tails' copy against one CMFB tail's current, and the drive's tail copies against their
  tails' density, from the design file.
- The op bench's list of saturated devices at codes 0, 1, 38 and 63: the branches a code switches
  off are left out, the switches are triode, and a switch missing from the triode list fails.
- The front bench with the merged extraction against every finger at ss_low 0 C and ff_high 85 C:
  the notch frequency within 0.5 % (tests/test_front.py).
- The trim search: the margin just past each goal and the window, the better of two codes in both
  orders, an end code failing, a missing or garbled trim table failing, and the search at tt
  finding the committed code (tests/test_trim.py).

Not done
--------

- The drive's triode gate bias devices take vdd and vss, not replicas that follow the corner.
- The bias cell's own start-up is not simulated: every current comes from iref, and no loop in the
  cell needs one. The start-up bench of the whole filter is the next issue's.
- The crossings were not run on the bias cell apart from the lock's corners, which this run covers.

# badger-sizer

badger-sizer sizes and builds the first image-rejection filter of a single-chip FM receiver on
sky130 1.8 V devices. The filter is a fully differential Gm-C high-pass with a notch below the
FM band, one biquad section after a drive stage of about 10 dB. The tool goes from the
behavioural model and gm/ID tables to sizing, its own netlister and tiler, Magic layout and
sign-off.

So far the tool has its behavioural model and synthesis, its gm/ID tables and the sizing of the
transconductors, the drive and the bias cell. The two integration capacitor arrays, the
transconductor gm_unit, the two integrator cells, the drive cell and the bias cell are built from
source, signed off for DRC, LVS and extraction, and characterised on their extracted netlists over
the corners of the specification. benches/bias.inc holds only the supply, the PTAT reference
current and the trim levels; the bias cell makes every other bias. The whole filter is not joined
yet.

The behavioural model reproduces the biquad of the FM receiver thesis from its gm/C ratios and
models our filter as the three-node half circuit of the drive node D and the integration nodes X
and out, with noise. The synthesis chooses the number of sections, the unit counts of gm1 to gm4,
C1 and C2, and gmd and gL by the worst-case margin of the flatness and notch rows over the
capacitor corners and a gm/C tolerance of 6 %. doc/model.rst gives the reproduction table and the
choice.

The gm/ID tables hold nfet_01v8 and pfet_01v8 at tt, ss and ff and at 0, 27 and 85 C, swept in
batch ngspice on a pool of workers (one per core) into build/gmid/, and looked up with
`badger_sizer.gmid.Tables` at any L, VGS or gm/ID, VDS, VSB and temperature inside the grid.
doc/gmid.rst gives the study made from them: fT and gm/gds, the noise factor at 100 MHz and 85 C,
the gm drift at a PTAT current and the exponent of gm against drain current. Each table device is
one finger of 1 um, the finger width of every sized transistor, because the kit's models bin by
finger width.

The sizing step writes design/image_filter.toml from the synthesis and the tables: the pair's
inversion level where its gm drifts least from 0 to 85 C at a PTAT current, every W, L and finger
count, the biases, the trim table of tail currents and a trim code per corner. doc/sizing.rst
gives the sizes, the operating points and the bench results per corner and temperature.

Each transconductor lags its ideal phase by about a degree at the notch, which would put the zero
in the right half-plane and leave the notch near 20 dB. The integrator bench measures each
transconductor's lag into an AC short and the admittance of node X, and prints the effective zero
Q from both. The core bench joins the two integrator cells and both arrays, driven at node D by an
ideal source, and prints the notch as the notch row measures it (within 6 % either side of the
design notch) with the zero and pole fitted from its response. The cells compensate the lag with
shorter NMOS cascodes and a MiM lead capacitor from node D to node X beside gm1.
`badger-sizer measured` writes the lags, node conductances and node capacitances that the
integrator bench measured on the extracted cells, and the zero Q that the core bench fitted, into
design/measured.toml, which the synthesis and the sizing read in place of assumed figures. The
synthesis, sizing and benches were run again until the unit counts, the trim codes and the lead
stopped changing. doc/integrator_phase.rst gives the study and doc/layout.rst the passes after
extraction.

The drive takes the input through MiM coupling capacitors into NMOS and PMOS pairs in current
reuse. The PMOS pair carries the NMOS pair's current and that of a self-connected NMOS load, so
the load costs no current of its own, and a CMFB holds node D at vcm through the NMOS tail. The
synthesis models the gate capacitance Cin behind the coupling capacitor Cc on its MiM corner, and
the sizing makes Cc at least 8 times Cin with the gate wiring that the extraction of the drive
measured. The drive bench measures the drive with the core as its load and on its own, and the
front bench joins the drive, both integrator cells and both arrays from a differential input.
doc/drive.rst gives the choice of the load, the passes and the figures per corner.

The bias cell copies the PTAT reference at iref into a 6-bit binary-weighted DAC that feeds the
master tail, which every gm_unit tail copies through vtail, and into replicas that make the
cascode gates, vcm, the CMFB tail gates and the drive's biases. `badger-sizer trim` chooses one
code per process corner on the extracted front by the worst margin of flatness and notch depth at
0 and 85 C, and writes design/trim.toml, from which every bench takes its code. The trim bench
measures the DAC at every code. doc/bias.rst gives the cell, the sizing of its master tail by
area, the trim and the figures per corner.

`badger-sizer layout` draws gm_unit, the integrator cells, the drive and the bias cell from the design file. Its own rows
of fingers are painted in Magic, and its placer puts them together with the kit's MiM
capacitors: the pair in common-centroid order with a dummy finger at each end, each pair finger
beside its own cascode finger in one diffusion, the tail folded below, substrate taps around the
cell, and in the integrators a row of gm_unit instances, buses whose + and - wires are equally
long, the loads in an n-well, the CMFB beside them and the capacitors above. It then places the
cells as the whole filter and routes it on fourth and fifth metal inside supply and ground rings.
doc/layout.rst gives pictures of the cells, their areas, the extracted node capacitances and the
block's floorplan.

| cell | ports | contents |
| --- | --- | --- |
| cap_array_c1 | x_p, x_n, vss | C1+ and C1-, 8 units each, bottom plates on vss |
| cap_array_c2 | out_p, out_n, d_p, d_n, vss | C2+ and C2-, 31 units each, bottom plates on d_p and d_n |
| gm_unit | inp, inn, outp, outn, vtail, vcasn, vss | NMOS pair with NMOS cascodes and tail, each pair finger over its own cascode finger; a rise of inp over inn draws current from outn |
| integrator_x | d_p, d_n, out_p, out_n, x_p, x_n, sense_p, sense_n, vtail, vcasn, vcasp, vcm, vcmfb, vdd, vss | gm1 from node D and gm2 from node out into node X, a MiM lead capacitor from each side of node D to node X, cascoded PMOS loads, CMFB of node X |
| integrator_out | x_p, x_n, fb_p, fb_n, out_p, out_n, sense_p, sense_n, vtail, vcasn, vcasp, vcm, vcmfb, vdd, vss | gm3 from node X and gm4 from fb into node out, loads and CMFB of node out |
| drive | inp, inn, d_p, d_n, sense_p, sense_n, vbn, vbp, vrn, vrp, vtp, vtl, vcm, vcmfb, vdd, vss | MiM coupling to the NMOS and PMOS gates, triode gate bias devices, NMOS and PMOS pairs in current reuse with their own tails, self-connected NMOS load on its tail, CMFB of node D on the NMOS tail; a rise of inp over inn raises d_p over d_n |
| bias | iref, trim0 to trim5, vtail, vcasn, vcasp, vcm, vcmfb, vbn, vbp, vtp, vtl, vdd, vss | PMOS reference diode for iref (drawn out of the cell), the trim DAC of reference copies switched into the master tail, untrimmed PTAT copies, and replicas of every other bias |
| image_filter | inp, inn, outp, outn, iref, trim0 to trim5, vdd, vss | the whole filter: the drive into node D, integrator_x and C1 at node X, integrator_out and C2 at node out, the bias cell, supply and ground rings |

The integrator cells and the drive bring out the CMFB sense inputs (sense_p, sense_n) and, on
integrator_out, the gm4 inputs (fb_p, fb_n). The filter ties them to their node. The benches break
the common-mode loop at the sense inputs and drive gm4 on its own. The drive's bias inputs are
the NMOS pair gates (vbn), the PMOS pair gates (vbp), the gates of the triode bias devices (vrn for
the NMOS devices on the PMOS gates, vrp for the PMOS devices on the NMOS gates) and the gates of
the PMOS tail (vtp) and the load tail (vtl). The bias cell makes all of them but vrn and vrp,
which the filter ties to vdd and vss.

image_filter joins the cells as the specification judges them: node D between the drive, the gm1
inputs, the lead capacitors and C2's bottom plates, node X on C1, node out at the outputs. The ac,
op and cmfb benches run on the block as signoff extracts it whole: the ac bench from a
differential input into the mixer's 150 fF per side, the op bench for the supply current and the
saturation margin of every device meant to be saturated, and the cmfb bench with each
common-mode loop broken at its sense pair while the other two stay closed. doc/block.rst gives the
floorplan's figures, the benches and the results per corner.

Magic extracts every finger as a transistor of its own, and every bench merges the fingers of one
device into one instance with W summed and nf fingers, as the netlister writes it. To the kit's
models the merged instance is not the same device as its fingers. The kit's corner threshold shift
(delvto) scales with the instance's width, so at ss and ff the merged netlist sees less of it than
the fingers as drawn. In nfet_01v8 the mismatch term is scaled in the same way. Every bench figure
is that of the merged netlist, and doc/block.rst gives the margins that the drawn fingers miss.

Each array is made of sky130_fd_pr__cap_mim_m3_1 units of 8 x 8 um drawn by the kit's Magic
generator. The + and - units are interleaved about a common centroid inside one ring of dummy
units whose plates are both on vss. Top plates are routed on met4 through the row channels and
bottom plates on met3 through the column channels, with the same stubs and track lengths for
both sides. The unit counts are the synthesis's, carried into design/image_filter.toml by the
sizing step.

## Commands

    make         # sweeps the gm/ID tables, builds every netlist and layout from source,
                 # checks the dummy rings, runs signoff
    make test    # runs the tests (builds the tables, netlists, layouts and extraction they read first)

Both create a Python environment in .venv and install what the package imports (numpy, scipy,
matplotlib, klayout, pytest) from PyPI. `badger-sizer` is the package's command in that
environment. CI runs signoff first and then `BADGER_SIGNOFF_RUN=build/signoff/image_filter make
test`: the tests that check the integrator, core, drive, front and ac benches then read that run's
bench runs instead of simulating them again. Without the variable they run their own.

| command | writes |
| --- | --- |
| `badger-sizer model` | doc/model/reproduction.rst and the thesis plots, from tests/cases/thesis.toml |
| `badger-sizer synthesize` | design/synthesized.toml, doc/model/synthesis.rst and its plots, from design/synthesis.toml |
| `badger-sizer sweep [--workers N]` | build/gmid/DEVICE_CORNER_TEMPERATURE.npz, from the kit's models |
| `badger-sizer study gmid` | doc/gmid.rst and its plots, from the tables |
| `badger-sizer size [--report doc/sizing.rst --benches values.csv --run WORDS]` | design/image_filter.toml from design/synthesized.toml and the tables, and the sizing notes |
| `badger-sizer netlist [CELL ...]` | build/netlist/CELL.spice |
| `badger-sizer bench ac\|op\|cmfb\|integrator\|core\|drive\|front\|trim` | the figures of one bench, run by signoff with its SIGNOFF_ variables |
| `badger-sizer trim [--corner ...] [--first-guess]` | design/trim.toml from signoff's last runs of the front bench, one ngspice process per corner; `make trim` runs the front bench and the search, outside CI. --first-guess writes the design file's codes with no search |
| `badger-sizer measured [VALUES] [--core VALUES] [--drive VALUES]` | design/measured.toml from the values.csv of `signoff sim signoff/image_filter.toml integrator`, of `... core` and of `... drive`; `make measured` runs all four |
| `badger-sizer layout [CELL ...]` | build/layout/CELL.tcl, .mag and .gds of the arrays, gm_unit, the integrator cells, the drive, the bias cell and image_filter, which is drawn from all of them |
| `python -m badger_sizer.pictures GDS CELL PNG` | a picture of a cell; `make pictures` draws those of doc/layout.rst |
| `badger-sizer check-rings GDS ...` | a pass or the first place where the dummy ring fails; in the whole filter it checks the plates of the arrays' unit size and leaves the other MiM capacitors out |

The generated files that are committed (the design file, design/measured.toml,
design/synthesized.toml, design/trim.toml, doc/gmid.rst, doc/sizing.rst and the reports under doc/model/) print every
figure through
badger_sizer/printing.py. It rounds to the printed precision and prints a figure that rounds to
zero without a sign, because a result that is zero on one host can be -1e-15 on another. The tests
compare each of these files with a fresh run. Words and integers must match exactly, and a number
with a decimal point or an exponent may differ by one unit of its last printed digit. The bench
table of doc/sizing.rst comes from a signoff run that no test repeats, so the comparison stops at
that table. The test of design/measured.toml takes the integrator, core and drive benches of the
signoff run or runs them through `signoff sim`, and writes the file again. It prints 1000/Qz rather than Qz, because a zero Q near its change of sign
is a large number whose last digits move between hosts.

## Tools the project needs

- `signoff`, the team's sign-off command. It judges DRC (the kit's KLayout deck and Magic's full
  rules), LVS with netgen, extraction with Magic, the specification rows and the planted faults.
  Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
  that failed is listed in signoff/pending.
- Magic, netgen and ngspice on PATH, and the sky130A kit under PDK_ROOT.
- Python 3.11 or later.

## Open items

signoff/pending lists every row of the specification that is not met and every cell, fault and
step not built yet. tests/misses.md lists the test cases that fail today. CI prints both.

signoff measures the rows of the specification on the extracted block. The project's own rows for
the cells, the core and the front (lags, zero Qs, gX, the gains and phases of thesis table 3.4.7,
the core's and the front's notch and flatness, the drive's gain, divider and noise) are stretch
rows, because a project row that fails would need a pending row that the locked list does not
hold. Goals in signoff/image_filter.toml hold them on the extracted cells: the magnitude of the
effective zero Q at 80 or more, the loss-only zero Q at 50 or more, gX at 4.18 uS or less, the
core notch depth at 30 dB or more, the core flatness at 1.5 dB or less, the front notch depth at
30 dB or more, the front flatness at 1.6 dB or less and the front noise at 9.6 nV/sqrt(Hz) or less.
Two goals hold the block itself to the same margins: its notch depth at 30 dB or more and its
flatness at 1.6 dB or less.

## Repository

| path | contents |
| --- | --- |
| badger_sizer/ | the package: behavioural model, network solver, measurements, synthesis, gm/ID sweep, lookup and study, design file, kit data, sizing (shared devices, transconductors, drive, report), netlister, tiler, transistor rows, the finger geometry that the netlister and the placers share, the placers of the transconductor cells and of the drive, Magic driver, ring check, reader of extracted netlists, wire lengths and pictures of layouts, ngspice runner, printing of generated files |
| design/ | the design file, the synthesis assumptions, the cells' measured figures, the synthesis result and the trim table (the last three generated) |
| signoff/ | the sign-off configuration, the locked limits copy and the open items |
| benches/ | the ngspice decks of the block's ac, op and cmfb benches, of the cells' integrator, core, drive, front and trim benches, and bias.inc with the supply, the PTAT reference and the trim levels, filled in by `badger-sizer bench` |
| tests/ | pytest; cases/ holds inputs written here (thesis values, an ngspice deck), faults/ the planted fault patches |
| doc/ | design notes and the project's review table |

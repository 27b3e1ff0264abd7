# badger-sizer

badger-sizer sizes and builds the first image-rejection filter of a single-chip FM receiver on
sky130 1.8 V devices. The filter is a fully differential Gm-C high-pass with a notch below the
FM band, one biquad section after a drive stage of about 10 dB. The tool goes from the
behavioural model and gm/ID tables to sizing, its own netlister and tiler, Magic layout and
sign-off.

So far the tool has its behavioural model and synthesis and its gm/ID tables, and the two
integration capacitor arrays are built from source and signed off for DRC, LVS and extraction.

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
the gm drift at a PTAT current and the exponent of gm against drain current.

| cell | ports | contents |
| --- | --- | --- |
| cap_array_c1 | x_p, x_n, vss | C1+ and C1-, 8 units each, bottom plates on vss |
| cap_array_c2 | out_p, out_n, d_p, d_n, vss | C2+ and C2-, 28 units each, bottom plates on d_p and d_n |

Each array is made of sky130_fd_pr__cap_mim_m3_1 units of 8 x 8 um drawn by the kit's Magic
generator. The + and - units are interleaved about a common centroid inside one ring of dummy
units whose plates are both on vss. Top plates are routed on met4 through the row channels and
bottom plates on met3 through the column channels, with the same stubs and track lengths for
both sides. The unit counts are the first-cut values of design/image_filter.toml (8 and 28 per
side) until the sizing step writes that file from the synthesis, which chose 4 and 26.

## Commands

    make         # sweeps the gm/ID tables, builds every netlist and layout from source,
                 # checks the dummy rings, runs signoff
    make test    # runs the tests (builds the tables, netlists, layouts and extraction they read first)

Both create a Python environment in .venv and install what the package imports (numpy, scipy,
matplotlib, klayout, pytest) from PyPI. `badger-sizer` is the package's command in that
environment.

| command | writes |
| --- | --- |
| `badger-sizer model` | doc/model/reproduction.rst and the thesis plots, from tests/cases/thesis.toml |
| `badger-sizer synthesize` | design/synthesized.toml, doc/model/synthesis.rst and its plots, from design/synthesis.toml |
| `badger-sizer sweep [--workers N]` | build/gmid/DEVICE_CORNER_TEMPERATURE.npz, from the kit's models |
| `badger-sizer study gmid` | doc/gmid.rst and its plots, from the tables |
| `badger-sizer netlist [CELL ...]` | build/netlist/CELL.spice |
| `badger-sizer layout [CELL ...]` | build/layout/CELL.tcl, .mag and .gds |
| `badger-sizer check-rings GDS ...` | a pass or the first place where the dummy ring fails |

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

## Repository

| path | contents |
| --- | --- |
| badger_sizer/ | the package: behavioural model, network solver, measurements, synthesis, gm/ID sweep, lookup and study, design file, kit data, netlister, tiler, Magic driver, ring check, ngspice runner |
| design/ | the design file, the synthesis assumptions and the synthesis result (generated) |
| signoff/ | the sign-off configuration, the locked limits copy and the open items |
| tests/ | pytest; cases/ holds inputs written here (thesis values, an ngspice deck), faults/ the planted fault patches |
| doc/ | design notes and the project's review table |

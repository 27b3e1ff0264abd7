# Listed misses

Test cases that fail today. Each stays in the suite, marked as an expected failure so that
it does not fail CI, and is dropped from this list when it passes.

| test | what it asks | what we measure | why it misses |
| --- | --- | --- | --- |
| tests/test_capacitance.py::test_extracted_c1_with_wiring_against_kit_law | cap_array_c1 seen from x_p after Magic's extraction, within 2 % of 8 units by the kit's law (1062.8 fF at nominal) | 1125.7 fF, 5.9 % high (ngspice on `signoff extract` of the first-cut layout, test run of 2026-12-20) | Magic counts met4 over the capm as coupling to the met3 plate, about 2 fF per unit with the contact over a fifth of the plate, and the full-width met4 tracks fringe onto the met3 plate edges and the substrate. The device part alone agrees exactly. Seven attempts are recorded in doc/cap_arrays.rst, section Capacitance. |

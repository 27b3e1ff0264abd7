# Listed misses

Test cases that fail today. Each stays in the suite, marked as an expected failure so that
it does not fail CI, and is dropped from this list when it passes.

| test | what it asks | what we measure | why it misses |
| --- | --- | --- | --- |
| tests/test_capacitance.py::test_extracted_c1_with_wiring_against_kit_law | cap_array_c1 seen from x_p after Magic's extraction, within 2 % of its units by the kit's law (8 units, 1062.8 fF at nominal) | 1125.7 fF, 5.9 % high (ngspice on `signoff extract` of the 8-unit layout, test run of 2026-12-21 at commit 8f410e6; the 4-unit layout gave 561.2 fF, 5.6 % high) | Magic counts met4 over the capm as coupling to the met3 plate, about 2 fF per unit with the contact over a fifth of the plate, and the full-width met4 tracks fringe onto the met3 plate edges and the substrate. The device part alone agrees exactly. Seven attempts are recorded in doc/cap_arrays.rst, section Capacitance. |
| tests/test_core.py::test_effective_zero_q_against_the_core_fit | the integrator bench's effective zero Q against the zero Q fitted to the core bench's response at ss_low 0 C, same sign and within 20 % | -103.7 against -157.5 (1000/Qz -9.64 against -6.35), test run of 2026-12-21 at commit 7213c41 with the bias cell in both benches | Both benches now take vcm, vcasn, vcasp, vtail and vcmfb from the bias cell. With the ideal biases of the drive's issue they agreed within 20 %. The cause is not found yet: overriding the bias cell's outputs with ideal sources moved the common-mode loops by under a degree, but was not tried on these two benches. |
| tests/test_extraction.py::test_differential_nodes_carry_equal_wiring[integrator_x-out_p-out_n] | the capacitance that Magic's extraction hangs on integrator_x's out_p and out_n (the gm2 input buses), within 5 % of each other | 85.1 fF on out_p against 95.0 fF on out_n, 10.4 % apart (test run of 2026-12-21 on the cells of commit e8def5b) | Found while the whole filter was laid out; the cause lies in the integrator's placer and is not looked for yet. The other pairs of both integrator cells agree within 5 %. |

Two cases asked by the bias cell's and the whole filter's issues are signoff stretch rows rather than
pytest cases, because they take mismatch samples or every code of benches that signoff already runs,
and the tests must not repeat a signoff simulation. notch_spread misses in the signoff run named in
doc/block.rst, trim_step_least in the signoff run of 2026-12-21 at commit 7213c41 named in doc/bias.rst.

| row | what it asks | what we measure | why it misses |
| --- | --- | --- | --- |
| notch_spread (signoff/image_filter.toml) | the whole filter's notch frequency over the ac bench's 30 mismatch samples at tt 27 C, three sigma within 1 % of the design notch | 1.46 % about a mean of -0.20 % (bounds -1.66 and +1.26 %), signoff run named in doc/block.rst | The master tail and the DAC move the tail current 0.36 % at one sigma (row trim_tail_spread, eight gm_units, 12 samples), about 0.2 % of notch frequency. The vcasn and vcm replicas spread 16.6 and 12.3 mV at one sigma, and the pairs' gm follows vcasn by about 1.8 % per 85 mV. doc/bias.rst, section Figures. The front's notch spread over 30 samples was 1.72 % at three sigma. |
| trim_step_least (signoff/image_filter.toml) | the smallest step of gm between codes at tt 27 C, at least 0.5 % | 0.4998 % | A binary DAC's step in gm falls from the bottom code to the top, and steps of 0.5 to 1.5 % with a range of plus or minus 25 % fit only in a narrow band of base counts. The largest step is 1.478 %. |

The thesis misses below are cases of `tests/test_thesis.py::test_thesis_value`, named by their id
in tests/cases/thesis.toml, which gives each case's source and tolerance. The model values are
from `badger-sizer model` (doc/model/reproduction.rst, run of 2026-12-20).

| case | what it asks | what we measure | why it misses |
| --- | --- | --- | --- |
| table_3_4_3.unity_gm1 | gm1 unity-gain frequency on 1 pF from table 3.4.2 by equation 3.4.17, 50 MHz within 0.5 (table 3.4.3) | 49.0 MHz | Equation 3.4.17 gives 0.49 Gm23. The thesis rounds gm1 to half of Gm23 so that it shares the 0.5 cells of gm2 (section 3.4.3, annex A.3.4.4), which moves the zero to 70.7 MHz. |
| table_3_4_3.unity_gm5 | gm5 unity-gain frequency by equation 3.4.19, 7.3 MHz within 0.05 | 7.0 MHz | 100 MHz x 0.7 / 10 is 7.0 MHz. The printed 7.3 MHz would need a zero Q of 9.6, and annex A.3.4.4 sizes gm5 for 7.3 MHz. |
| table_3_4_3.gain_gm5 | gm5 integrator gain at 100 MHz on 1 pF, -22.75 dB within 0.005 | -23.10 dB | 0.070 is -23.10 dB. The printed value belongs to 0.073, which is itself -22.73 dB. |
| table_3_4_3.reverse_zero_frequency | zero from the table 3.4.3 transconductances, 70 MHz within 1 % (table 3.4.2) | 70.71 MHz | gm1 of Gm23/2 gives 100 MHz x sqrt(0.5), 1.0 % high. |
| table_3_4_3.reverse_zero_q | zero Q from the table 3.4.3 transconductances, 10 within 1 % | 9.69 | 70.71 / 7.3. |
| equation_3_4_14 | pole ratio for C3 of 5 % of C2, 0.975 within 0.0005 | 0.97590 | 1/sqrt(1.05) rounds to 0.976. The thesis truncates. |
| equation_3_4_15 | pole Q ratio for the same C3, 1.024 within 0.0005 | 1.02470 | sqrt(1.05) rounds to 1.025. The thesis truncates. |
| annex_a_3_4_7 | Gm1 for 50 MHz on 1 pF, 314.15 uA/V within 0.005 | 314.159 uA/V | Rounds to 314.16. The thesis truncates. |
| annex_a_3_4_9 | Gm5 for 7.3 MHz on 1 pF, 45.86 uA/V within 0.005 | 45.867 uA/V | Rounds to 45.87. The thesis truncates. |
| table_3_4_4.lag_min | Gm23 integrator lag at 100 MHz by equation 3.4.3 with the table 3.4.4 minimum, within the 2 degrees of the compensated cells (tables 3.4.8 and 3.4.10) | 6.3 degrees | The 800 MHz second pole lags 7.1 degrees and the DC gain of 70 gives back 0.8. Section 3.4.4.d calls such lags unacceptable and compensates them with the capacitors of table 3.4.5, which the text gives no model for. |
| table_3_4_4.lag_typical | same with the typical values | 5.2 degrees | The 1 GHz second pole lags 5.7 degrees, less 0.5 from the DC gain of 120. Same remark. |
| table_3_4_4.section_pole_q_min | fitted section pole Q with the table 3.4.4 minimum, within 4 to 6 (20 % of table 3.4.2, remark under it) | -153 | The lag outweighs the damping of gm4 and the section is unstable. |
| table_3_4_4.section_pole_q_typical | same with the typical values | 40.7 | 5.7 degrees of lag take the pole Q from 5 to about 43 by equations 3.4.4 and 3.4.5, and each section peaks at +26.7 dB at 100 MHz. |
| table_3_4_4.section_pole_q_max | same with the maximum values | 7.5 | The 2.5 GHz pole still lags 2.3 degrees. |
| table_3_4_4.section_zero_q_min | fitted section zero Q with the minimum, within 8 to 12 | 4.2 | Excess phase lowers the zero Q, and the section is unstable. |
| table_3_4_4.section_zero_q_typical | same with the typical values | 4.6 | Excess phase of the 1 GHz poles. |
| table_3_4_4.section_zero_q_max | same with the maximum values | 6.9 | Excess phase of the 2.5 GHz poles. |
| table_3_4_5.section_zero_q_min | fitted zero Q with a DC gain of 70 and the lag compensated (no second pole), within 8 to 12 | 14.3 | The output conductance of gm1 and gm2 at node X opposes the -s gm5/C2 term of equation 3.4.9. The compensated case is our model of table 3.4.5, not a thesis simulation. |
| table_3_4_5.section_zero_q_typical | same with a DC gain of 120 | 12.2 | Same reason. |
| figure_3_4_7.notch_min | notch of three sections with the minimum, 70 MHz within 1 % | no response | The section is unstable. |
| figure_3_4_7.notch_typical | same with the typical values | 66.9 MHz | The fitted zero moves to 69.2 MHz with a Q of 4.6, and beside the sharp pole at 99.6 MHz the gain minimum falls at 66.9 MHz. |
| figure_3_4_7.notch_max | same with the maximum values | 68.8 MHz | The zero Q falls to 6.9 and the minimum sits 1.8 % low. |
| figure_3_4_7.image_rejection_min | carrier at 100 MHz over its image at 69.6 MHz, three sections, at least 60 dB (table 3.3.3) | no response | The section is unstable. |
| table_3_5_2.zero_frequency | zero from tables 3.5.1 and 3.5.3, 70 MHz within 0.5 | 69.17 MHz | The ratio to the pole agrees (case table_3_5_2.zero_to_pole). Table 3.5.1 prints 14 dB to the dB, and 14.10 dB would give 70 MHz with the pole at 96.8 MHz. |

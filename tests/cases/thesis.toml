# Values of the FM receiver thesis that the behavioural model computes. A tolerance is 1 % where
# the thesis value is an exact design value and half a unit of the last printed digit where the
# thesis prints a rounded result. The rounding of a printed input is never added to it.

# TABLE 3.4.3 FROM TABLE 3.4.2

[[case]]
id = "table_3_4_3.unity_gm23"
source = "FM receiver thesis, section 3.4.2, table 3.4.3"
what = "unity-gain frequency of the Gm23 integrator on 1 pF, table 3.4.2 through equation 3.4.16"
quantity = "integrator_unity"
inputs = { design = { pole_hz = 100e6, zero_hz = 70e6, pole_q = 5.0, zero_q = 10.0, c = 1e-12 }, transconductor = "gm2", load_c = 1e-12 }
thesis = 100.0
unit = "MHz"
tolerance = 0.5
basis = "printed to 1 MHz"

[[case]]
id = "table_3_4_3.unity_gm1"
source = "FM receiver thesis, section 3.4.2, table 3.4.3"
what = "unity-gain frequency of the gm1 integrator on 1 pF, table 3.4.2 through equation 3.4.17"
quantity = "integrator_unity"
inputs = { design = { pole_hz = 100e6, zero_hz = 70e6, pole_q = 5.0, zero_q = 10.0, c = 1e-12 }, transconductor = "gm1", load_c = 1e-12 }
thesis = 50.0
unit = "MHz"
tolerance = 0.5
basis = "printed to 1 MHz"
miss = """Equation 3.4.17 gives Gm23 (70/100)^2 = 0.49 Gm23, which is 49.0 MHz. The thesis rounds gm1 to half
of Gm23 so that gm1 and gm2 are built from the same 0.5 cells (section 3.4.3 and annex A.3.4.4), and
that moves the zero to 70.7 MHz."""

[[case]]
id = "table_3_4_3.unity_gm4"
source = "FM receiver thesis, section 3.4.2, table 3.4.3"
what = "unity-gain frequency of the gm4 integrator on 1 pF, table 3.4.2 through equation 3.4.18"
quantity = "integrator_unity"
inputs = { design = { pole_hz = 100e6, zero_hz = 70e6, pole_q = 5.0, zero_q = 10.0, c = 1e-12 }, transconductor = "gm4", load_c = 1e-12 }
thesis = 20.0
unit = "MHz"
tolerance = 0.5
basis = "printed to 1 MHz"

[[case]]
id = "table_3_4_3.unity_gm5"
source = "FM receiver thesis, section 3.4.2, table 3.4.3"
what = "unity-gain frequency of the gm5 integrator on 1 pF, table 3.4.2 through equation 3.4.19"
quantity = "integrator_unity"
inputs = { design = { pole_hz = 100e6, zero_hz = 70e6, pole_q = 5.0, zero_q = 10.0, c = 1e-12 }, transconductor = "gm5", load_c = 1e-12 }
thesis = 7.3
unit = "MHz"
tolerance = 0.05
basis = "printed to 0.1 MHz"
miss = """Equation 3.4.19 gives 100 MHz x 0.7 / 10 = 7.0 MHz. The printed 7.3 MHz (gain 0.073) would need
Qz 9.6 with fz 70 MHz, and annex A.3.4.4 sizes gm5 for 7.3 MHz (equation A.3.4.9)."""

[[case]]
id = "table_3_4_3.gain_gm23"
source = "FM receiver thesis, section 3.4.2, table 3.4.3"
what = "gain of the Gm23 integrator on 1 pF at 100 MHz"
quantity = "integrator_gain"
inputs = { design = { pole_hz = 100e6, zero_hz = 70e6, pole_q = 5.0, zero_q = 10.0, c = 1e-12 }, transconductor = "gm2", load_c = 1e-12, at_hz = 100e6 }
thesis = 0.0
unit = "dB"
tolerance = 0.5
basis = "printed to 1 dB"

[[case]]
id = "table_3_4_3.gain_gm1"
source = "FM receiver thesis, section 3.4.2, table 3.4.3"
what = "gain of the gm1 integrator on 1 pF at 100 MHz"
quantity = "integrator_gain"
inputs = { design = { pole_hz = 100e6, zero_hz = 70e6, pole_q = 5.0, zero_q = 10.0, c = 1e-12 }, transconductor = "gm1", load_c = 1e-12, at_hz = 100e6 }
thesis = -6.0
unit = "dB"
tolerance = 0.5
basis = "printed to 1 dB"

[[case]]
id = "table_3_4_3.gain_gm4"
source = "FM receiver thesis, section 3.4.2, table 3.4.3"
what = "gain of the gm4 integrator on 1 pF at 100 MHz"
quantity = "integrator_gain"
inputs = { design = { pole_hz = 100e6, zero_hz = 70e6, pole_q = 5.0, zero_q = 10.0, c = 1e-12 }, transconductor = "gm4", load_c = 1e-12, at_hz = 100e6 }
thesis = -14.0
unit = "dB"
tolerance = 0.5
basis = "printed to 1 dB"

[[case]]
id = "table_3_4_3.gain_gm5"
source = "FM receiver thesis, section 3.4.2, table 3.4.3"
what = "gain of the gm5 integrator on 1 pF at 100 MHz"
quantity = "integrator_gain"
inputs = { design = { pole_hz = 100e6, zero_hz = 70e6, pole_q = 5.0, zero_q = 10.0, c = 1e-12 }, transconductor = "gm5", load_c = 1e-12, at_hz = 100e6 }
thesis = -22.75
unit = "dB"
tolerance = 0.005
basis = "printed to 0.01 dB"
miss = """The gm5 of equation 3.4.19 has a gain of 0.070 at 100 MHz, which is -23.10 dB. The printed -22.75 dB
belongs to the printed 0.073, which is itself -22.73 dB."""

# TABLE 3.4.2 FROM TABLE 3.4.3

[[case]]
id = "table_3_4_3.reverse_pole_frequency"
source = "FM receiver thesis, section 3.4.2, tables 3.4.2 and 3.4.3"
what = "pole frequency of equation 3.4.10 from the table 3.4.3 transconductances and C1 = C2 = 1 pF"
quantity = "pole_frequency"
inputs = { transconductors = { unity_hz = 100e6, load_c = 1e-12, gm1 = 0.5, gm2 = 1.0, gm3 = 1.0, gm4 = 0.2, gm5 = 0.073 }, c1 = 1e-12, c2 = 1e-12 }
thesis = 100.0
unit = "MHz"
tolerance = 1.0
basis = "1 % of the design value of table 3.4.2"

[[case]]
id = "table_3_4_3.reverse_pole_q"
source = "FM receiver thesis, section 3.4.2, tables 3.4.2 and 3.4.3"
what = "pole Q of equation 3.4.12 from the table 3.4.3 transconductances"
quantity = "pole_q"
inputs = { transconductors = { unity_hz = 100e6, load_c = 1e-12, gm1 = 0.5, gm2 = 1.0, gm3 = 1.0, gm4 = 0.2, gm5 = 0.073 }, c1 = 1e-12, c2 = 1e-12 }
thesis = 5.0
unit = "1"
tolerance = 0.05
basis = "1 % of the design value of table 3.4.2"

[[case]]
id = "table_3_4_3.reverse_zero_frequency"
source = "FM receiver thesis, section 3.4.2, tables 3.4.2 and 3.4.3"
what = "zero frequency of equation 3.4.11 from the table 3.4.3 transconductances"
quantity = "zero_frequency"
inputs = { transconductors = { unity_hz = 100e6, load_c = 1e-12, gm1 = 0.5, gm2 = 1.0, gm3 = 1.0, gm4 = 0.2, gm5 = 0.073 }, c1 = 1e-12, c2 = 1e-12 }
thesis = 70.0
unit = "MHz"
tolerance = 0.7
basis = "1 % of the design value of table 3.4.2"
miss = """With gm1 at half of Gm23 as printed, equation 3.4.11 gives 100 MHz x sqrt(0.5) = 70.71 MHz, 1.0 %
above the 70 MHz of table 3.4.2."""

[[case]]
id = "table_3_4_3.reverse_zero_q"
source = "FM receiver thesis, section 3.4.2, tables 3.4.2 and 3.4.3"
what = "zero Q of equation 3.4.13 from the table 3.4.3 transconductances"
quantity = "zero_q"
inputs = { transconductors = { unity_hz = 100e6, load_c = 1e-12, gm1 = 0.5, gm2 = 1.0, gm3 = 1.0, gm4 = 0.2, gm5 = 0.073 }, c1 = 1e-12, c2 = 1e-12 }
thesis = 10.0
unit = "1"
tolerance = 0.1
basis = "1 % of the design value of table 3.4.2"
miss = """With gm5 at 7.3 MHz and gm1 at 50 MHz as printed, equation 3.4.13 gives 70.71 / 7.3 = 9.69 against
the 10 of table 3.4.2."""

# C3 OF SECTION 3.4.2

[[case]]
id = "equation_3_4_14"
source = "FM receiver thesis, section 3.4.2, equation 3.4.14"
what = "pole frequency with C3 = 5 % of C2 over the pole frequency with C3 = 0, C1 = C2"
quantity = "c3_pole_shift"
inputs = { design = { pole_hz = 100e6, zero_hz = 70e6, pole_q = 5.0, zero_q = 10.0, c = 1e-12 }, c3_fraction = 0.05 }
thesis = 0.975
unit = "1"
tolerance = 0.0005
basis = "printed to 0.001"
miss = "1/sqrt(1.05) is 0.97590, which rounds to 0.976. The thesis truncates it to 0.975."

[[case]]
id = "equation_3_4_15"
source = "FM receiver thesis, section 3.4.2, equation 3.4.15"
what = "pole Q with C3 = 5 % of C2 over the pole Q with C3 = 0, C1 = C2"
quantity = "c3_q_shift"
inputs = { design = { pole_hz = 100e6, zero_hz = 70e6, pole_q = 5.0, zero_q = 10.0, c = 1e-12 }, c3_fraction = 0.05 }
thesis = 1.024
unit = "1"
tolerance = 0.0005
basis = "printed to 0.001"
miss = "sqrt(1.05) is 1.02470, which rounds to 1.025. The thesis truncates it to 1.024."

# ANNEX A.3.4.4

[[case]]
id = "annex_a_3_4_1"
source = "FM receiver thesis, annex A.3.4.4, equation A.3.4.1"
what = "Gm23 for unity gain at 100 MHz on 1 pF"
quantity = "integrator_transconductance"
inputs = { unity_hz = 100e6, load_c = 1e-12 }
thesis = 628.3
unit = "uA/V"
tolerance = 0.05
basis = "printed to 0.1 uA/V"

[[case]]
id = "annex_a_3_4_7"
source = "FM receiver thesis, annex A.3.4.4, equation A.3.4.7"
what = "Gm1 for unity gain at 50 MHz on 1 pF"
quantity = "integrator_transconductance"
inputs = { unity_hz = 50e6, load_c = 1e-12 }
thesis = 314.15
unit = "uA/V"
tolerance = 0.005
basis = "printed to 0.01 uA/V"
miss = "2 pi x 1 pF x 50 MHz is 314.159 uA/V, which rounds to 314.16. The thesis truncates it to 314.15."

[[case]]
id = "annex_a_3_4_8"
source = "FM receiver thesis, annex A.3.4.4, equation A.3.4.8"
what = "Gm4 for unity gain at 20 MHz on 1 pF"
quantity = "integrator_transconductance"
inputs = { unity_hz = 20e6, load_c = 1e-12 }
thesis = 125.66
unit = "uA/V"
tolerance = 0.005
basis = "printed to 0.01 uA/V"

[[case]]
id = "annex_a_3_4_9"
source = "FM receiver thesis, annex A.3.4.4, equation A.3.4.9"
what = "Gm5 for unity gain at 7.3 MHz on 1 pF"
quantity = "integrator_transconductance"
inputs = { unity_hz = 7.3e6, load_c = 1e-12 }
thesis = 45.86
unit = "uA/V"
tolerance = 0.005
basis = "printed to 0.01 uA/V"
miss = "2 pi x 1 pF x 7.3 MHz is 45.867 uA/V, which rounds to 45.87. The thesis truncates it to 45.86."

[[case]]
id = "annex_a_3_4_4.gm5_fraction"
source = "FM receiver thesis, annex A.3.4.4, text under equation A.3.4.9"
what = "Gm23 over Gm5, the 1/13.7 by which the Gm5 cell is scaled"
quantity = "transconductance_ratio"
inputs = { unity_hz = 7.3e6, reference_hz = 100e6, load_c = 1e-12 }
thesis = 13.7
unit = "1"
tolerance = 0.05
basis = "printed to 0.1"

# NOISE OF ANNEX A.3.4.4.d

[[case]]
id = "table_a_3_4_8.lna_gain_a"
source = "FM receiver thesis, annex A.3.4.4.d, equation A.3.4.11 and table A.3.4.8"
what = "LNA power gain that equation A.3.4.11 needs for row A, against the 20 dB of the high-gain mode (section 3.3.1.a)"
quantity = "lna_power_gain"
inputs = { lna_nf_db = 2.12, biquad_nf_db = 28.3, front_end_nf_db = 13.39, sections = 3 }
thesis = 20.0
unit = "dB"
tolerance = 0.043
basis = "1 % of the power gain of 100 that the gain of 10 of section 3.3.1.a gives"

[[case]]
id = "table_a_3_4_8.lna_gain_b"
source = "FM receiver thesis, annex A.3.4.4.d, equation A.3.4.11 and table A.3.4.8"
what = "LNA power gain that equation A.3.4.11 needs for row B, against the 20 dB of the high-gain mode (section 3.3.1.a)"
quantity = "lna_power_gain"
inputs = { lna_nf_db = 2.14, biquad_nf_db = 28.49, front_end_nf_db = 13.58, sections = 3 }
thesis = 20.0
unit = "dB"
tolerance = 0.043
basis = "1 % of the power gain of 100 that the gain of 10 of section 3.3.1.a gives"

[[case]]
id = "table_a_3_4_8.lna_gain_c"
source = "FM receiver thesis, annex A.3.4.4.d, equation A.3.4.11 and table A.3.4.8"
what = "LNA power gain that equation A.3.4.11 needs for row C, against the 20 dB of the high-gain mode (section 3.3.1.a)"
quantity = "lna_power_gain"
inputs = { lna_nf_db = 2.89, biquad_nf_db = 26.08, front_end_nf_db = 11.49, sections = 3 }
thesis = 20.0
unit = "dB"
tolerance = 0.043
basis = "1 % of the power gain of 100 that the gain of 10 of section 3.3.1.a gives"

[[case]]
id = "table_a_3_4_8.lna_gain_d"
source = "FM receiver thesis, annex A.3.4.4.d, equation A.3.4.11 and table A.3.4.8"
what = "LNA power gain that equation A.3.4.11 needs for row D, against the 20 dB of the high-gain mode (section 3.3.1.a)"
quantity = "lna_power_gain"
inputs = { lna_nf_db = 1.15, biquad_nf_db = 31.98, front_end_nf_db = 16.87, sections = 3 }
thesis = 20.0
unit = "dB"
tolerance = 0.043
basis = "1 % of the power gain of 100 that the gain of 10 of section 3.3.1.a gives"

[[case]]
id = "table_a_3_4_8.lna_gain_e"
source = "FM receiver thesis, annex A.3.4.4.d, equation A.3.4.11 and table A.3.4.8"
what = "LNA power gain that equation A.3.4.11 needs for row E, against the 20 dB of the high-gain mode (section 3.3.1.a)"
quantity = "lna_power_gain"
inputs = { lna_nf_db = 0.97, biquad_nf_db = 30.04, front_end_nf_db = 15.0, sections = 3 }
thesis = 20.0
unit = "dB"
tolerance = 0.043
basis = "1 % of the power gain of 100 that the gain of 10 of section 3.3.1.a gives"

# INTEGRATOR PHASE, SECTIONS 3.4.1 AND 3.4.4.d

[[case]]
id = "equation_3_4_6.allowed_lag"
source = "FM receiver thesis, section 3.4.1, equation 3.4.6, against tables 3.4.8 and 3.4.10"
what = "integrator lag that equation 3.4.6 allows for Qp 5 within 20 %, against the 88 to 92 degrees of the compensated cells"
quantity = "allowed_lag"
inputs = { pole_q = 5.0, relative_error = 0.2 }
thesis = [-2.0, 2.0]
compare = "within"
unit = "deg"
tolerance = 0.5
basis = "phases printed to 1 degree"

[[case]]
id = "table_3_4_4.lag_min"
source = "FM receiver thesis, section 3.4.4.d, tables 3.4.7, 3.4.8 and 3.4.10"
what = "lag of the Gm23 integrator at 100 MHz by equation 3.4.3 with the table 3.4.4 minimum, against the compensated cells"
quantity = "integrator_lag"
inputs = { unity_hz = 100e6, load_c = 1e-12, at_hz = 100e6, a0 = 70.0, second_pole_hz = 800e6 }
thesis = [-2.0, 2.0]
compare = "within"
unit = "deg"
tolerance = 0.5
basis = "phases printed to 1 degree"
miss = """The 800 MHz second pole lags 7.1 degrees at 100 MHz and the DC gain of 70 gives back 0.8, which
leaves 6.3 degrees. Section 3.4.4.d calls lags of up to 6 degrees unacceptable and compensates them to
within 2 degrees (tables 3.4.8 and 3.4.10) with the capacitors of table 3.4.5."""

[[case]]
id = "table_3_4_4.lag_typical"
source = "FM receiver thesis, section 3.4.4.d, tables 3.4.7, 3.4.8 and 3.4.10"
what = "lag of the Gm23 integrator at 100 MHz by equation 3.4.3 with the table 3.4.4 typical values, against the compensated cells"
quantity = "integrator_lag"
inputs = { unity_hz = 100e6, load_c = 1e-12, at_hz = 100e6, a0 = 120.0, second_pole_hz = 1e9 }
thesis = [-2.0, 2.0]
compare = "within"
unit = "deg"
tolerance = 0.5
basis = "phases printed to 1 degree"
miss = """The 1 GHz second pole lags 5.7 degrees at 100 MHz and the DC gain of 120 gives back 0.5, which
leaves 5.2 degrees. Section 3.4.4.d calls lags of up to 6 degrees unacceptable and compensates them to
within 2 degrees (tables 3.4.8 and 3.4.10) with the capacitors of table 3.4.5."""

[[case]]
id = "table_3_4_4.lag_max"
source = "FM receiver thesis, section 3.4.4.d, tables 3.4.7, 3.4.8 and 3.4.10"
what = "lag of the Gm23 integrator at 100 MHz by equation 3.4.3 with the table 3.4.4 maximum, against the compensated cells"
quantity = "integrator_lag"
inputs = { unity_hz = 100e6, load_c = 1e-12, at_hz = 100e6, a0 = 200.0, second_pole_hz = 2.5e9 }
thesis = [-2.0, 2.0]
compare = "within"
unit = "deg"
tolerance = 0.5
basis = "phases printed to 1 degree"

# ONE SECTION OF THE FIRST VERSION

[[case]]
id = "table_3_4_2.section_pole_frequency"
source = "FM receiver thesis, section 3.4.2, table 3.4.2"
what = "pole frequency fitted to one section built by equations 3.4.16 to 3.4.19, ideal integrators"
quantity = "section_pole_frequency"
inputs = { design = { pole_hz = 100e6, zero_hz = 70e6, pole_q = 5.0, zero_q = 10.0, c = 1e-12 } }
thesis = 100.0
unit = "MHz"
tolerance = 1.0
basis = "1 % of the design value"

[[case]]
id = "table_3_4_2.section_zero_frequency"
source = "FM receiver thesis, section 3.4.2, table 3.4.2"
what = "zero frequency fitted to one section built by equations 3.4.16 to 3.4.19, ideal integrators"
quantity = "section_zero_frequency"
inputs = { design = { pole_hz = 100e6, zero_hz = 70e6, pole_q = 5.0, zero_q = 10.0, c = 1e-12 } }
thesis = 70.0
unit = "MHz"
tolerance = 0.7
basis = "1 % of the design value"

[[case]]
id = "table_3_4_2.section_pole_q_ideal"
source = "FM receiver thesis, section 3.4.2, table 3.4.2"
what = "pole Q fitted to one section built by equations 3.4.16 to 3.4.19, ideal integrators"
quantity = "section_pole_q"
inputs = { design = { pole_hz = 100e6, zero_hz = 70e6, pole_q = 5.0, zero_q = 10.0, c = 1e-12 } }
thesis = 5.0
unit = "1"
tolerance = 0.05
basis = "1 % of the design value"

[[case]]
id = "table_3_4_2.section_zero_q_ideal"
source = "FM receiver thesis, section 3.4.2, table 3.4.2"
what = "zero Q fitted to one section built by equations 3.4.16 to 3.4.19, ideal integrators"
quantity = "section_zero_q"
inputs = { design = { pole_hz = 100e6, zero_hz = 70e6, pole_q = 5.0, zero_q = 10.0, c = 1e-12 } }
thesis = 10.0
unit = "1"
tolerance = 0.1
basis = "1 % of the design value"

[[case]]
id = "table_3_4_4.section_pole_q_min"
source = "FM receiver thesis, section 3.4.2, remark under table 3.4.2 and table 3.4.4"
what = "pole Q fitted to one section with the table 3.4.4 minimum, against the 20 % the remark allows"
quantity = "section_pole_q"
inputs = { design = { pole_hz = 100e6, zero_hz = 70e6, pole_q = 5.0, zero_q = 10.0, c = 1e-12 }, a0 = 70.0, second_pole_hz = 800e6 }
thesis = [4.0, 6.0]
compare = "within"
unit = "1"
tolerance = 0.0
basis = "the 20 % of the remark, taken as printed"
miss = """With the table 3.4.4 minimum (second pole 800 MHz, DC gain 70) the integrator lag outweighs the
damping of gm4. The fitted pole Q is -153, so the section is unstable."""

[[case]]
id = "table_3_4_4.section_pole_q_typical"
source = "FM receiver thesis, section 3.4.2, remark under table 3.4.2 and table 3.4.4"
what = "pole Q fitted to one section with the table 3.4.4 typical values, against the 20 % the remark allows"
quantity = "section_pole_q"
inputs = { design = { pole_hz = 100e6, zero_hz = 70e6, pole_q = 5.0, zero_q = 10.0, c = 1e-12 }, a0 = 120.0, second_pole_hz = 1e9 }
thesis = [4.0, 6.0]
compare = "within"
unit = "1"
tolerance = 0.0
basis = "the 20 % of the remark, taken as printed"
miss = """The 1 GHz second pole lags 5.7 degrees at 100 MHz. By equations 3.4.4 and 3.4.5 this takes Qp from
5 to about 43 (the fit gives 40.7) and each section to +26.7 dB at 100 MHz, where the remark under
table 3.4.2 keeps the Q values within 20 %. The thesis calls such lags unacceptable (section 3.4.4.d)
and compensates them with the capacitors of table 3.4.5."""

[[case]]
id = "table_3_4_4.section_pole_q_max"
source = "FM receiver thesis, section 3.4.2, remark under table 3.4.2 and table 3.4.4"
what = "pole Q fitted to one section with the table 3.4.4 maximum, against the 20 % the remark allows"
quantity = "section_pole_q"
inputs = { design = { pole_hz = 100e6, zero_hz = 70e6, pole_q = 5.0, zero_q = 10.0, c = 1e-12 }, a0 = 200.0, second_pole_hz = 2.5e9 }
thesis = [4.0, 6.0]
compare = "within"
unit = "1"
tolerance = 0.0
basis = "the 20 % of the remark, taken as printed"
miss = """The 2.5 GHz second pole still lags 2.3 degrees at 100 MHz, and with the DC gain of 200 the fitted
pole Q is 7.5, 50 % above the 5 of table 3.4.2."""

[[case]]
id = "table_3_4_4.section_zero_q_min"
source = "FM receiver thesis, section 3.4.2, remark under table 3.4.2 and table 3.4.4"
what = "zero Q fitted to one section with the table 3.4.4 minimum, against the 20 % the remark allows"
quantity = "section_zero_q"
inputs = { design = { pole_hz = 100e6, zero_hz = 70e6, pole_q = 5.0, zero_q = 10.0, c = 1e-12 }, a0 = 70.0, second_pole_hz = 800e6 }
thesis = [8.0, 12.0]
compare = "within"
unit = "1"
tolerance = 0.0
basis = "the 20 % of the remark, taken as printed"
miss = """The excess phase of the 800 MHz second poles lowers the fitted zero Q from 10 to 4.2, and the
section is unstable (pole Q -153)."""

[[case]]
id = "table_3_4_4.section_zero_q_typical"
source = "FM receiver thesis, section 3.4.2, remark under table 3.4.2 and table 3.4.4"
what = "zero Q fitted to one section with the table 3.4.4 typical values, against the 20 % the remark allows"
quantity = "section_zero_q"
inputs = { design = { pole_hz = 100e6, zero_hz = 70e6, pole_q = 5.0, zero_q = 10.0, c = 1e-12 }, a0 = 120.0, second_pole_hz = 1e9 }
thesis = [8.0, 12.0]
compare = "within"
unit = "1"
tolerance = 0.0
basis = "the 20 % of the remark, taken as printed"
miss = "The excess phase of the 1 GHz second poles lowers the fitted zero Q from 10 to 4.6."

[[case]]
id = "table_3_4_4.section_zero_q_max"
source = "FM receiver thesis, section 3.4.2, remark under table 3.4.2 and table 3.4.4"
what = "zero Q fitted to one section with the table 3.4.4 maximum, against the 20 % the remark allows"
quantity = "section_zero_q"
inputs = { design = { pole_hz = 100e6, zero_hz = 70e6, pole_q = 5.0, zero_q = 10.0, c = 1e-12 }, a0 = 200.0, second_pole_hz = 2.5e9 }
thesis = [8.0, 12.0]
compare = "within"
unit = "1"
tolerance = 0.0
basis = "the 20 % of the remark, taken as printed"
miss = "The excess phase of the 2.5 GHz second poles lowers the fitted zero Q from 10 to 6.9."

[[case]]
id = "table_3_4_5.section_pole_q_min"
source = "FM receiver thesis, section 3.4.2, remark under table 3.4.2, with the lag compensated as by table 3.4.5"
what = "pole Q fitted to one section with the DC gain of the table 3.4.4 minimum and no excess phase"
quantity = "section_pole_q"
inputs = { design = { pole_hz = 100e6, zero_hz = 70e6, pole_q = 5.0, zero_q = 10.0, c = 1e-12 }, a0 = 70.0 }
thesis = [4.0, 6.0]
compare = "within"
unit = "1"
tolerance = 0.0
basis = "the 20 % of the remark, taken as printed"

[[case]]
id = "table_3_4_5.section_pole_q_typical"
source = "FM receiver thesis, section 3.4.2, remark under table 3.4.2, with the lag compensated as by table 3.4.5"
what = "pole Q fitted to one section with the DC gain of the table 3.4.4 typical values and no excess phase"
quantity = "section_pole_q"
inputs = { design = { pole_hz = 100e6, zero_hz = 70e6, pole_q = 5.0, zero_q = 10.0, c = 1e-12 }, a0 = 120.0 }
thesis = [4.0, 6.0]
compare = "within"
unit = "1"
tolerance = 0.0
basis = "the 20 % of the remark, taken as printed"

[[case]]
id = "table_3_4_5.section_pole_q_max"
source = "FM receiver thesis, section 3.4.2, remark under table 3.4.2, with the lag compensated as by table 3.4.5"
what = "pole Q fitted to one section with the DC gain of the table 3.4.4 maximum and no excess phase"
quantity = "section_pole_q"
inputs = { design = { pole_hz = 100e6, zero_hz = 70e6, pole_q = 5.0, zero_q = 10.0, c = 1e-12 }, a0 = 200.0 }
thesis = [4.0, 6.0]
compare = "within"
unit = "1"
tolerance = 0.0
basis = "the 20 % of the remark, taken as printed"

[[case]]
id = "table_3_4_5.section_zero_q_min"
source = "FM receiver thesis, section 3.4.2, remark under table 3.4.2, with the lag compensated as by table 3.4.5"
what = "zero Q fitted to one section with the DC gain of the table 3.4.4 minimum and no excess phase"
quantity = "section_zero_q"
inputs = { design = { pole_hz = 100e6, zero_hz = 70e6, pole_q = 5.0, zero_q = 10.0, c = 1e-12 }, a0 = 70.0 }
thesis = [8.0, 12.0]
compare = "within"
unit = "1"
tolerance = 0.0
basis = "the 20 % of the remark, taken as printed"
miss = """The output conductance of gm1 and gm2 at DC gain 70 loads node X. Its loss term opposes the
-s gm5/C2 term of equation 3.4.9, which raises the zero Q from 10 to 14.3."""

[[case]]
id = "table_3_4_5.section_zero_q_typical"
source = "FM receiver thesis, section 3.4.2, remark under table 3.4.2, with the lag compensated as by table 3.4.5"
what = "zero Q fitted to one section with the DC gain of the table 3.4.4 typical values and no excess phase"
quantity = "section_zero_q"
inputs = { design = { pole_hz = 100e6, zero_hz = 70e6, pole_q = 5.0, zero_q = 10.0, c = 1e-12 }, a0 = 120.0 }
thesis = [8.0, 12.0]
compare = "within"
unit = "1"
tolerance = 0.0
basis = "the 20 % of the remark, taken as printed"
miss = """The output conductance of gm1 and gm2 at DC gain 120 loads node X. Its loss term opposes the
-s gm5/C2 term of equation 3.4.9, which raises the zero Q from 10 to 12.2."""

[[case]]
id = "table_3_4_5.section_zero_q_max"
source = "FM receiver thesis, section 3.4.2, remark under table 3.4.2, with the lag compensated as by table 3.4.5"
what = "zero Q fitted to one section with the DC gain of the table 3.4.4 maximum and no excess phase"
quantity = "section_zero_q"
inputs = { design = { pole_hz = 100e6, zero_hz = 70e6, pole_q = 5.0, zero_q = 10.0, c = 1e-12 }, a0 = 200.0 }
thesis = [8.0, 12.0]
compare = "within"
unit = "1"
tolerance = 0.0
basis = "the 20 % of the remark, taken as printed"

# FIGURE 3.4.7, THREE SECTIONS, CARRIER 100 MHz

[[case]]
id = "figure_3_4_7.notch_ideal"
source = "FM receiver thesis, section 3.4.2, figure 3.4.7 and table 3.4.2"
what = "gain minimum of three sections with ideal integrators"
quantity = "notch_frequency"
inputs = { design = { pole_hz = 100e6, zero_hz = 70e6, pole_q = 5.0, zero_q = 10.0, c = 1e-12 }, sections = 3, carrier_hz = 100e6 }
thesis = 70.0
unit = "MHz"
tolerance = 0.7
basis = "1 % of the design zero of table 3.4.2"
figure = "first_version"

[[case]]
id = "figure_3_4_7.notch_min"
source = "FM receiver thesis, section 3.4.2, figure 3.4.7 and tables 3.4.2 and 3.4.4"
what = "gain minimum of three sections with the table 3.4.4 minimum"
quantity = "notch_frequency"
inputs = { design = { pole_hz = 100e6, zero_hz = 70e6, pole_q = 5.0, zero_q = 10.0, c = 1e-12 }, sections = 3, carrier_hz = 100e6, a0 = 70.0, second_pole_hz = 800e6 }
thesis = 70.0
unit = "MHz"
tolerance = 0.7
basis = "1 % of the design zero of table 3.4.2"
figure = "first_version"
miss = """The section is unstable with the table 3.4.4 minimum (fitted pole Q -153), so it has no frequency
response to measure."""

[[case]]
id = "figure_3_4_7.notch_typical"
source = "FM receiver thesis, section 3.4.2, figure 3.4.7 and tables 3.4.2 and 3.4.4"
what = "gain minimum of three sections with the table 3.4.4 typical values"
quantity = "notch_frequency"
inputs = { design = { pole_hz = 100e6, zero_hz = 70e6, pole_q = 5.0, zero_q = 10.0, c = 1e-12 }, sections = 3, carrier_hz = 100e6, a0 = 120.0, second_pole_hz = 1e9 }
thesis = 70.0
unit = "MHz"
tolerance = 0.7
basis = "1 % of the design zero of table 3.4.2"
figure = "first_version"
miss = """The excess phase of the 1 GHz second poles moves the fitted zero to 69.2 MHz with a Q of 4.6, and
beside the sharp pole at 99.6 MHz the gain minimum falls at 66.9 MHz."""

[[case]]
id = "figure_3_4_7.notch_max"
source = "FM receiver thesis, section 3.4.2, figure 3.4.7 and tables 3.4.2 and 3.4.4"
what = "gain minimum of three sections with the table 3.4.4 maximum"
quantity = "notch_frequency"
inputs = { design = { pole_hz = 100e6, zero_hz = 70e6, pole_q = 5.0, zero_q = 10.0, c = 1e-12 }, sections = 3, carrier_hz = 100e6, a0 = 200.0, second_pole_hz = 2.5e9 }
thesis = 70.0
unit = "MHz"
tolerance = 0.7
basis = "1 % of the design zero of table 3.4.2"
figure = "first_version"
miss = """With the 2.5 GHz second poles the zero Q falls to 6.9 and the gain minimum moves to 68.8 MHz, 1.8 %
below the 70 MHz of table 3.4.2."""

[[case]]
id = "figure_3_4_7.image_rejection_ideal"
source = "FM receiver thesis, section 3.3.1.b, table 3.3.3, for figure 3.4.7"
what = "gain at the 100 MHz carrier over the gain at its image 69.6 MHz, three sections, ideal integrators"
quantity = "image_rejection"
inputs = { design = { pole_hz = 100e6, zero_hz = 70e6, pole_q = 5.0, zero_q = 10.0, c = 1e-12 }, sections = 3, carrier_hz = 100e6, image_hz = 69.6e6 }
thesis = 60.0
compare = "at_least"
unit = "dB"
tolerance = 0.0
basis = "a limit of the template"

[[case]]
id = "figure_3_4_7.image_rejection_min"
source = "FM receiver thesis, section 3.3.1.b, table 3.3.3, for figure 3.4.7"
what = "gain at the 100 MHz carrier over the gain at its image 69.6 MHz, three sections, table 3.4.4 minimum"
quantity = "image_rejection"
inputs = { design = { pole_hz = 100e6, zero_hz = 70e6, pole_q = 5.0, zero_q = 10.0, c = 1e-12 }, sections = 3, carrier_hz = 100e6, image_hz = 69.6e6, a0 = 70.0, second_pole_hz = 800e6 }
thesis = 60.0
compare = "at_least"
unit = "dB"
tolerance = 0.0
basis = "a limit of the template"
miss = """The section is unstable with the table 3.4.4 minimum (fitted pole Q -153), so it has no frequency
response to measure."""

[[case]]
id = "figure_3_4_7.image_rejection_typical"
source = "FM receiver thesis, section 3.3.1.b, table 3.3.3, for figure 3.4.7"
what = "gain at the 100 MHz carrier over the gain at its image 69.6 MHz, three sections, table 3.4.4 typical values"
quantity = "image_rejection"
inputs = { design = { pole_hz = 100e6, zero_hz = 70e6, pole_q = 5.0, zero_q = 10.0, c = 1e-12 }, sections = 3, carrier_hz = 100e6, image_hz = 69.6e6, a0 = 120.0, second_pole_hz = 1e9 }
thesis = 60.0
compare = "at_least"
unit = "dB"
tolerance = 0.0
basis = "a limit of the template"

[[case]]
id = "figure_3_4_7.image_rejection_max"
source = "FM receiver thesis, section 3.3.1.b, table 3.3.3, for figure 3.4.7"
what = "gain at the 100 MHz carrier over the gain at its image 69.6 MHz, three sections, table 3.4.4 maximum"
quantity = "image_rejection"
inputs = { design = { pole_hz = 100e6, zero_hz = 70e6, pole_q = 5.0, zero_q = 10.0, c = 1e-12 }, sections = 3, carrier_hz = 100e6, image_hz = 69.6e6, a0 = 200.0, second_pole_hz = 2.5e9 }
thesis = 60.0
compare = "at_least"
unit = "dB"
tolerance = 0.0
basis = "a limit of the template"

# SECOND VERSION, TABLES 3.5.1 TO 3.5.3

[[case]]
id = "table_3_5_1.gain_gm1"
source = "FM receiver thesis, section 3.5.1, table 3.5.1"
what = "gain of Gm1 = Gm/2 on 1 pF at 100 MHz, with Gm at 14 dB"
quantity = "integrator_gain"
inputs = { transconductors = { gain_db = 14.0, at_hz = 100e6, load_c = 1e-12, gm1 = 0.5, gm2 = 1.0, gm3 = 1.0, gm4 = 1.0, gm5 = 0.0 }, c1 = 3.5e-12, c2 = 7.5e-12, c3 = 337.5e-15, transconductor = "gm1", load_c = 1e-12, at_hz = 100e6 }
thesis = 8.0
unit = "dB"
tolerance = 0.5
basis = "printed to 1 dB"

[[case]]
id = "table_3_5_2.pole_frequency"
source = "FM receiver thesis, section 3.5.1, tables 3.5.1 to 3.5.3"
what = "pole frequency of equation 3.4.10 from the table 3.5.1 transconductances and the table 3.5.3 capacitors"
quantity = "pole_frequency"
inputs = { transconductors = { gain_db = 14.0, at_hz = 100e6, load_c = 1e-12, gm1 = 0.5, gm2 = 1.0, gm3 = 1.0, gm4 = 1.0, gm5 = 0.0 }, c1 = 3.5e-12, c2 = 7.5e-12, c3 = 337.5e-15 }
thesis = [95.0, 100.0]
compare = "within"
unit = "MHz"
tolerance = 0.5
basis = "range ends printed to 1 MHz"
figure = "second_version"

[[case]]
id = "table_3_5_2.pole_q"
source = "FM receiver thesis, section 3.5.1, tables 3.5.1 to 3.5.3"
what = "pole Q of equation 3.4.12 from the table 3.5.1 transconductances and the table 3.5.3 capacitors"
quantity = "pole_q"
inputs = { transconductors = { gain_db = 14.0, at_hz = 100e6, load_c = 1e-12, gm1 = 0.5, gm2 = 1.0, gm3 = 1.0, gm4 = 1.0, gm5 = 0.0 }, c1 = 3.5e-12, c2 = 7.5e-12, c3 = 337.5e-15 }
thesis = 1.5
unit = "1"
tolerance = 0.05
basis = "printed to 0.1"

[[case]]
id = "table_3_5_2.zero_frequency"
source = "FM receiver thesis, section 3.5.1, tables 3.5.1 to 3.5.3"
what = "zero frequency of equation 3.4.11 from the table 3.5.1 transconductances and the table 3.5.3 capacitors"
quantity = "zero_frequency"
inputs = { transconductors = { gain_db = 14.0, at_hz = 100e6, load_c = 1e-12, gm1 = 0.5, gm2 = 1.0, gm3 = 1.0, gm4 = 1.0, gm5 = 0.0 }, c1 = 3.5e-12, c2 = 7.5e-12, c3 = 337.5e-15 }
thesis = 70.0
unit = "MHz"
tolerance = 0.5
basis = "printed to 1 MHz"
miss = """Tables 3.5.1 and 3.5.3 put the zero at 69.17 MHz. The ratio to the pole agrees with table 3.5.2
(case table_3_5_2.zero_to_pole), and the 14 dB of table 3.5.1 is printed to the dB. A Gm of 14.10 dB
would give 70 MHz with the pole at 96.8 MHz."""

[[case]]
id = "table_3_5_2.zero_to_pole"
source = "FM receiver thesis, section 3.5.1, tables 3.5.1 to 3.5.3"
what = "zero over pole frequency, Gm1 = Gm/2 and the table 3.5.3 capacitors, against 70 MHz over 95 to 100 MHz"
quantity = "zero_to_pole"
inputs = { transconductors = { gain_db = 14.0, at_hz = 100e6, load_c = 1e-12, gm1 = 0.5, gm2 = 1.0, gm3 = 1.0, gm4 = 1.0, gm5 = 0.0 }, c1 = 3.5e-12, c2 = 7.5e-12, c3 = 337.5e-15 }
thesis = [0.7, 0.7368]
compare = "within"
unit = "1"
tolerance = 0.0
basis = "range 70/100 to 70/95 as printed, without the rounding of its ends"

[[case]]
id = "table_3_5_2.zero_q"
source = "FM receiver thesis, section 3.5.1, equation 3.5.1 and table 3.5.2"
what = "zero Q without gm5"
quantity = "zero_q"
inputs = { transconductors = { gain_db = 14.0, at_hz = 100e6, load_c = 1e-12, gm1 = 0.5, gm2 = 1.0, gm3 = 1.0, gm4 = 1.0, gm5 = 0.0 }, c1 = 3.5e-12, c2 = 7.5e-12, c3 = 337.5e-15 }
thesis = inf
unit = "1"
tolerance = 0.0
basis = "exact"

import dataclasses
import math
import random
import struct

import numpy as np
import pytest

from badger_sizer import measure, model, study
from conftest import ROOT, matches_committed

CASES_PATH = ROOT / study.DEFAULT_CASES
CASES = study.load_cases(CASES_PATH)
FIRST_VERSION = model.thesis_values(100e6, 70e6, 5.0, 10.0, 1e-12)
TYPICAL = (120.0, 1e9)      # table 3.4.4, DC gain and second pole
MINIMUM = (70.0, 800e6)


def listed(case):
    marks = []
    if case.miss:
        reason = "listed miss in tests/misses.md: " + " ".join(case.miss.split())
        marks.append(pytest.mark.xfail(strict=True, reason=reason))
    return pytest.param(case, id=case.id, marks=marks)


@pytest.mark.parametrize("case", [listed(case) for case in CASES])
def test_thesis_value(case):
    result = study.evaluate(case)
    assert result.passed, (f"{case.id}: the model gives {study._number_text(result.value)} {case.unit}, "
                           f"the thesis {study.thesis_text(case)}")


# CASES FILE

GOOD = """[[case]]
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
id = "notch"
source = "FM receiver thesis, section 3.4.2, figure 3.4.7"
what = "gain minimum of three sections"
quantity = "notch_frequency"
inputs = { design = { pole_hz = 100e6, zero_hz = 70e6, pole_q = 5.0, zero_q = 10.0, c = 1e-12 }, sections = 3, carrier_hz = 100e6 }
thesis = 70.0
unit = "MHz"
tolerance = 0.7
basis = "1 % of the design zero"
figure = "first_version"
"""


def write(tmp_path, text):
    path = tmp_path / "thesis.toml"
    path.write_text(text)
    return path


def test_good_cases_load(tmp_path):
    loaded = study.load_cases(write(tmp_path, GOOD))
    assert [case.id for case in loaded] == ["annex_a_3_4_1", "notch"]
    assert loaded[1].inputs["sections"] == 3


@pytest.mark.parametrize("old, new, message", [
    ("[[case]]\nid = \"notch\"", "[[case]\nid = \"notch\"", "not valid TOML"),
    (GOOD, "", "no [[case]] tables"),
    ("thesis = 628.3\n", "", "missing key thesis"),
    ("tolerance = 0.05\n", "", "missing key tolerance"),
    ("tolerance = 0.05", "tolerance = -0.05", "tolerance must be a number of at least 0"),
    ('basis = "printed', 'basiss = "printed', "unknown key basiss"),
    ('quantity = "integrator_transconductance"', 'quantity = "integrator_gm"', "unknown quantity"),
    ('unit = "uA/V"', 'unit = "mA/V"', "is in 'uA/V', not 'mA/V'"),
    ("unity_hz = 100e6, load_c = 1e-12 }", "unity_hz = 100e6 }", "missing input load_c"),
    ("unity_hz = 100e6, load_c = 1e-12 }", 'unity_hz = 100e6, load_c = "1 pF" }', "load_c must be a number"),
    ("zero_q = 10.0, c = 1e-12 }", "zero_q = 10.0 }", "missing input c"),
    ("carrier_hz = 100e6 }", "carrier_hz = 100e6, image = 1 }", "unknown input image"),
    ("sections = 3", "sections = 0", "sections must be a whole number"),
    ("thesis = 70.0", "thesis = [60.0, 80.0]", "thesis must be a number"),
    ('id = "notch"', 'id = "annex_a_3_4_1"', "given twice"),
    ('source = "FM receiver thesis, annex', 'source = "thesis.txt, annex', "must cite the FM receiver thesis"),
    ('figure = "first_version"', 'figure = "third_version"', "figure must be one of"),
])
def test_bad_cases_file_fails_clearly(tmp_path, old, new, message):
    assert old in GOOD
    path = write(tmp_path, GOOD.replace(old, new))
    with pytest.raises(study.CaseError) as error:
        study.load_cases(path)
    assert str(path) in str(error.value)
    assert message in str(error.value)


def test_missing_cases_file_fails(tmp_path):
    with pytest.raises(study.CaseError, match="cannot read"):
        study.load_cases(tmp_path / "absent.toml")


def test_command_reports_a_garbled_file(tmp_path, capsys):
    path = write(tmp_path, GOOD.replace("thesis = 628.3\n", ""))
    assert study.main(["--cases", str(path), "--out", str(tmp_path / "out")]) == 2
    assert "missing key thesis" in capsys.readouterr().err


# COMPARISON AT ITS LIMITS

def case_of(thesis, compare="equal", tolerance=0.0):
    return study.Case("limit", "FM receiver thesis", "limit", "pole_q", {}, thesis, compare, "1", tolerance, "test")


@pytest.mark.parametrize("thesis, compare, tolerance, value, passed", [
    (10.0, "equal", 0.5, 10.49, True),
    (10.0, "equal", 0.5, 10.51, False),
    (10.0, "equal", 0.5, 9.51, True),
    (10.0, "equal", 0.5, 9.49, False),
    (60.0, "at_least", 0.0, 60.0, True),
    (60.0, "at_least", 0.0, 59.99, False),
    (6.0, "at_most", 0.0, 6.0, True),
    (6.0, "at_most", 0.0, 6.01, False),
    ([4.0, 6.0], "within", 0.0, 3.99, False),
    ([4.0, 6.0], "within", 0.0, 4.0, True),
    ([4.0, 6.0], "within", 0.0, 6.0, True),
    ([4.0, 6.0], "within", 0.0, 6.01, False),
    ([4.0, 6.0], "within", 0.5, 6.49, True),
    ([4.0, 6.0], "within", 0.5, 6.51, False),
    ([4.0, 6.0], "within", 0.5, 3.51, True),
    ([4.0, 6.0], "within", 0.5, 3.49, False),
    (math.inf, "equal", 0.0, math.inf, True),
    (math.inf, "equal", 0.0, 1e6, False),
    (10.0, "equal", 0.5, math.inf, False),
    (10.0, "equal", 0.5, math.nan, False),
])
def test_comparison_limits(thesis, compare, tolerance, value, passed):
    assert study.check(case_of(thesis, compare, tolerance), value)[1] is passed


def test_difference_sign_outside_a_range():
    assert study.check(case_of([4.0, 6.0], "within"), 7.0)[0] == pytest.approx(1.0)
    assert study.check(case_of([4.0, 6.0], "within"), 3.0)[0] == pytest.approx(-1.0)
    assert study.check(case_of([4.0, 6.0], "within"), 5.0)[0] == 0.0


# FIGURE 3.4.7 AND THE HAND FORMULAS

def per_section_db_at_pole(biquad):
    """|H| at the pole of equation 3.4.9: Qp times the numerator at s = j wp over wp^2."""
    ratio = biquad.zero_hz / biquad.pole_hz
    return 20 * math.log10(biquad.pole_q * math.hypot(1 - ratio ** 2, ratio / biquad.zero_q))


def test_three_ideal_sections_against_equation_3_4_9():
    # High-pass with a notch. The gain has its minimum just under the 70 MHz zero, climbs through the
    # carrier with the peaking of Qp 5 and settles towards 0 dB above the band.
    freq = study.SWEEP_HZ
    gain = measure.db(study.cascade_response(FIRST_VERSION, 3))
    closed_form = 3 * measure.db(FIRST_VERSION.response(freq))

    assert measure.gain_at(freq, gain, 100e6) == pytest.approx(3 * per_section_db_at_pole(FIRST_VERSION), abs=0.01)
    assert measure.gain_at(freq, gain, 100e6) == pytest.approx(24.64, abs=0.01)
    found = measure.notch(freq, gain, study.THESIS_WINDOW_HZ, 100e6)
    assert 69.0e6 < found.freq_hz < 70.0e6
    assert found.gain_db < -60
    assert measure.image_rejection(freq, gain, 100e6, 69.6e6) == pytest.approx(
        measure.image_rejection(freq, closed_form, 100e6, 69.6e6), abs=0.01)
    assert gain.max() == pytest.approx(closed_form.max(), abs=0.01)
    assert freq[gain.argmax()] == pytest.approx(102.9e6, abs=0.1e6)
    assert gain[-1] < gain.max() - 5


@pytest.mark.parametrize("parasitics", [(None, None), TYPICAL])
def test_cascade_is_the_section_cubed(parasitics):
    freq = np.linspace(40e6, 160e6, 121)
    network, out = FIRST_VERSION.network(1, *parasitics)
    section = network.solve(freq).response(out)
    # The 1 kS buffers between the sections load each C2 by a few parts per million, and the pole Q
    # of 41 with the typical parasitics turns that into 3e-5 at 100 MHz.
    assert np.allclose(study.cascade_response(FIRST_VERSION, 3, *parasitics, freq), section ** 3, rtol=1e-4)


def hand_pole_q(a0, pole_hz, biquad=FIRST_VERSION, freq=100e6):
    """Equations 3.4.4 and 3.4.5 with each integrator loaded by the outputs on its node."""
    tau2 = 1 / (2 * math.pi * pole_hz)
    inverse = 1 / biquad.pole_q
    # output conductances at node X (gm1, gm2) and at node out (gm3, gm4, gm5)
    for load in (biquad.gm1 + biquad.gm2, biquad.gm3 + biquad.gm4 + biquad.gm5):
        inverse += 1 / model.integrator_q(freq, biquad.c1 * a0 / load, tau2)
    return 1 / inverse


def test_typical_parasitics_against_equations_3_4_4_and_3_4_5():
    # The 1 GHz second poles sharpen the pole to a peak of about 80 dB just under 100 MHz over three
    # sections, and pull the gain minimum down to 66.9 MHz.
    fitted = study.section_fit(FIRST_VERSION, *TYPICAL)
    assert hand_pole_q(*TYPICAL) == pytest.approx(43.5, abs=0.1)
    assert fitted[1] == pytest.approx(hand_pole_q(*TYPICAL), rel=0.1)
    assert fitted[0] == pytest.approx(99.6e6, rel=0.002)

    freq = study.SWEEP_HZ
    gain = measure.db(study.cascade_response(FIRST_VERSION, 3, *TYPICAL))
    assert gain.max() == pytest.approx(80.8, abs=0.1)
    assert 99e6 < freq[gain.argmax()] < 100e6
    assert measure.notch(freq, gain, study.THESIS_WINDOW_HZ, 100e6).freq_hz == pytest.approx(66.86e6, abs=20e3)


def test_minimum_parasitics_make_the_section_unstable():
    assert hand_pole_q(*MINIMUM) < 0
    assert study.section_fit(FIRST_VERSION, *MINIMUM)[1] < 0
    assert not study.stable(FIRST_VERSION, *MINIMUM)
    assert study.stable(FIRST_VERSION, *TYPICAL)


def test_lag_of_equation_3_4_3_against_hand_formula():
    lag = study.integrator_lag_deg(100e6, 1e-12, 100e6, *TYPICAL)
    assert lag == pytest.approx(math.degrees(math.atan(0.1) - math.atan(1 / 120)), abs=1e-6)
    assert study.integrator_lag_deg(100e6, 1e-12, 100e6, *MINIMUM) > lag


def test_second_version_shape():
    # One section of tables 3.5.1 to 3.5.3. A notch at 69.2 MHz, the band 2 dB under the 0.38 dB
    # loss of C2 / (C2 + C3) at 100 MHz and a peak of only 0.3 dB near 146 MHz. Section 3.5.1
    # expects a few dB of gain in the band from Qp 1.5, which the ideal integrators do not give.
    case = next(case for case in CASES if case.id == "table_3_5_2.pole_q")
    biquad = study._biquad(case.inputs, case.id)
    freq = study.SWEEP_HZ
    gain = measure.db(study.cascade_response(biquad, 1))
    assert measure.db(biquad.hf_gain) == pytest.approx(20 * math.log10(7.5 / 7.8375), abs=1e-9)
    assert measure.notch(freq, gain, study.THESIS_WINDOW_HZ, 100e6).freq_hz == pytest.approx(69.17e6, abs=10e3)
    assert measure.gain_at(freq, gain, 100e6) == pytest.approx(-2.23, abs=0.01)
    assert gain.max() == pytest.approx(0.27, abs=0.01)
    assert freq[gain.argmax()] == pytest.approx(146.3e6, abs=1e6)


def front_end_nf_db(lna_nf_db, lna_gain_db, biquad_nf_db, sections):
    """Equation A.3.4.11 in dB, the hand formula."""
    factor = 10 ** (lna_nf_db / 10) + sections * (10 ** (biquad_nf_db / 10) - 1) / 10 ** (lna_gain_db / 10)
    return 10 * math.log10(factor)


def test_lna_gain_inverts_equation_a_3_4_11():
    # row A of table A.3.4.8 with the 20 dB LNA, and with one section instead of three
    assert front_end_nf_db(2.12, 20.0, 28.3, 3) == pytest.approx(13.39, abs=0.015)
    assert study.lna_gain_db(2.12, 28.3, front_end_nf_db(2.12, 20.0, 28.3, 3), 3) == pytest.approx(20.0, abs=1e-9)
    assert study.lna_gain_db(2.12, 28.3, front_end_nf_db(2.12, 17.0, 28.3, 3), 3) == pytest.approx(17.0, abs=1e-9)
    assert study.lna_gain_db(2.12, 28.3, 13.39, 1) == pytest.approx(20.0 - 10 * math.log10(3), abs=0.02)


# THE COMMAND

def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def test_command_writes_every_case(tmp_path):
    first, second = tmp_path / "first", tmp_path / "second"
    assert study.main(["--cases", str(CASES_PATH), "--out", str(first)]) == 0
    table = (first / study.TABLE_NAME).read_text()
    assert table.startswith(".. Generated by badger-sizer model. Do not edit")
    for case in CASES:
        assert f"``{case.id}``" in table
    assert table.count("   * - ``") == len(CASES)

    pictures = sorted(first.glob("*.png"))
    assert [path.name for path in pictures] == ["first_version.png", "second_version.png"]
    for path in pictures:
        assert png_size(path) == (800, 500)
        assert path.stat().st_size < 100_000
        assert f"- {path.name}: " in table

    assert study.main(["--cases", str(CASES_PATH), "--out", str(second)]) == 0
    for path in first.iterdir():
        assert (second / path.name).read_bytes() == path.read_bytes(), path.name

    # the committed table is the one the command makes
    matches_committed(f"doc/model/{study.TABLE_NAME}", table, study.COMMAND)


def test_committed_table_survives_other_last_digits():
    # another host's last digits, as a few ulps and 1e-15 added to every model value
    results = [study.evaluate(case) for case in CASES]
    figures = {name: ROOT / "doc/model" / f"{name}.png" for name in study.FIGURES}
    for seed in range(5):
        draw = random.Random(seed)
        moved = []
        for result in results:
            if not math.isfinite(result.value):
                moved.append(result)
                continue
            value = result.value * (1 + draw.choice((-1, 1)) * draw.randint(1, 8) * 2.2e-16)
            value += draw.choice((-1, 1)) * 1e-15
            difference, passed = study.check(result.case, value)
            moved.append(dataclasses.replace(result, value=value, difference=difference, passed=passed))
        matches_committed(f"doc/model/{study.TABLE_NAME}", study.table_text(moved, figures), study.COMMAND)

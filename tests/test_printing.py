import math

import pytest

from badger_sizer.printing import difference_text, differences, fixed, significant


# FORMATTER

@pytest.mark.parametrize("value", [-1e-15, -0.0, 0.0, 1e-15, -0.004])
def test_a_figure_that_rounds_to_zero_has_no_sign(value):
    assert fixed(value, 2) == "0.00"
    assert fixed(value, 0) == "0"
    assert fixed(value, 2, sign=True) == "0.00"
    assert significant(value, 5, 2) == "0"


def test_thesis_difference_of_minus_zero():
    # the figure that printed -0 MHz on the other host
    assert significant(-1e-15, digits=5, decimals=6) == "0"
    assert significant(-0.0, digits=5, decimals=6) == "0"
    assert significant(-4e-7, digits=5, decimals=6) == "0"
    assert significant(-6e-7, digits=5, decimals=6) == "-0.000001"


@pytest.mark.parametrize("value, decimals, text", [
    (0.125, 2, "0.12"),     # exact half, to the even digit
    (0.375, 2, "0.38"),
    (2.5, 0, "2"),
    (3.5, 0, "4"),
    (-2.5, 0, "-2"),
    (2.675, 2, "2.67"),     # stored just below 2.675
    (1.005, 2, "1.00"),     # stored just below 1.005
    (0.1251, 2, "0.13"),
])
def test_halves_round_as_documented(value, decimals, text):
    assert fixed(value, decimals) == text


def test_signs_and_places():
    assert fixed(6.0, 0, sign=True) == "+6"
    assert fixed(-6.0, 0, sign=True) == "-6"
    assert fixed(-0.006, 2, sign=True) == "-0.01"
    assert fixed(93.4999, 0) == "93"


@pytest.mark.parametrize("value, digits, text", [
    (70.710678, 5, "70.711"),
    (0.975900, 5, "0.9759"),
    (125.0, 6, "125"),
    (6.000000000000001, 6, "6"),
    (12.3456, 3, "12.3"),
    (0.025000000000000001, 6, "0.025"),
    (-153.04, 5, "-153.04"),
    (9.99996, 5, "10"),
    (1234.5, 3, "1234"),
])
def test_significant_digits(value, digits, text):
    assert significant(value, digits) == text


def test_significant_never_finer_than_its_places():
    assert significant(1.23456789e-4, 6, 6) == "0.000123"
    assert significant(1.23456789e-4, 6, 4) == "0.0001"


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_significant_refuses_what_is_no_figure(value):
    with pytest.raises(ValueError):
        significant(value)


# COMPARISON

COMMITTED = """\
notch, nominal
   * - 62.68 MHz, 31.4 dB deep
gm1 = 4
current_ua = 10.226    # each pair device
margin = 1.25e-03 at code 28
"""


def test_identical_files_match():
    assert differences(COMMITTED, COMMITTED) == []
    assert difference_text(COMMITTED, COMMITTED) == ""


@pytest.mark.parametrize("old, new", [
    ("62.68", "62.69"), ("62.68", "62.67"), ("31.4", "31.5"), ("10.226", "10.225"), ("1.25e-03", "1.26e-03"),
])
def test_one_unit_off_in_a_last_digit_passes_both_ways(old, new):
    assert differences(COMMITTED, COMMITTED.replace(old, new)) == []
    assert differences(COMMITTED.replace(old, new), COMMITTED) == []


@pytest.mark.parametrize("old, new", [
    ("62.68", "62.70"), ("62.68", "62.66"), ("31.4", "31.6"), ("10.226", "10.228"), ("1.25e-03", "1.27e-03"),
])
def test_two_units_off_fails_both_ways(old, new):
    found = differences(COMMITTED, COMMITTED.replace(old, new))
    assert [(before, after) for _, before, after in found] == [(old, new)]
    assert [(before, after) for _, before, after in differences(COMMITTED.replace(old, new), COMMITTED)] == \
        [(new, old)]


def test_a_changed_word_fails():
    found = differences(COMMITTED, COMMITTED.replace("deep", "wide"))
    assert len(found) == 1 and found[0][0] == 2


@pytest.mark.parametrize("old, new", [("gm1 = 4", "gm1 = 5"), ("code 28", "code 29")])
def test_a_changed_integer_fails(old, new):
    assert len(differences(COMMITTED, COMMITTED.replace(old, new))) == 1
    assert len(differences(COMMITTED.replace(old, new), COMMITTED)) == 1


def test_minus_zero_against_zero_fails_as_an_integer():
    assert differences("- -0 MHz\n", "- 0 MHz\n") == [(1, "-0", "0")]


def test_signed_zero_with_places_is_one_figure():
    assert differences("drift +0.00 %\n", "drift 0.00 %\n") == []
    assert differences("drift -0.01 %\n", "drift 0.00 %\n") == []


def test_zeros_dropped_by_the_formatter_still_compare():
    # 70.709996 prints 70.71, and 70.70949 prints 70.709
    assert differences("70.71 MHz\n", "70.709 MHz\n") == []
    assert differences("1.2\n", "1.25\n") == [(1, "1.2", "1.25")]
    assert differences("10\n", "9.9999\n") == []


def test_section_numbers_and_names_are_words():
    assert len(differences("section 3.4.2\n", "section 3.4.3\n")) == 1
    assert len(differences("table_3_4_3 and x1.6\n", "table_3_4_3 and x1.7\n")) == 1
    assert len(differences("commit 7e52969\n", "commit 7e52970\n")) == 1


def test_a_number_at_the_end_of_a_sentence():
    assert differences("margin of 1.25.\n", "margin of 1.26.\n") == []
    assert len(differences("code 12.\n", "code 13.\n")) == 1


def test_a_missing_or_added_line_fails():
    assert differences(COMMITTED, COMMITTED + "extra\n")
    assert differences(COMMITTED, "\n".join(COMMITTED.splitlines()[:-1]) + "\n")
    assert differences(COMMITTED, "")
    assert differences(COMMITTED, COMMITTED.rstrip("\n"))


def test_a_garbled_line_fails():
    garbled = COMMITTED.replace("62.68 MHz, 31.4 dB deep", "62.68 MHz 31.4dB deep")
    assert differences(COMMITTED, garbled)


def test_the_message_names_each_line():
    message = difference_text(COMMITTED, COMMITTED.replace("31.4", "33.4").replace("gm1 = 4", "gm1 = 6"))
    assert message.splitlines() == ["line 2: '31.4' against '33.4'", "line 3: '4' against '6'"]

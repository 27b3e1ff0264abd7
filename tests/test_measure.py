import math

import numpy as np
import pytest

from badger_sizer import measure
from badger_sizer.measure import MeasureError

PER_DECADE = 1000


def decade_sweep(start, stop, per_decade):
    """Points of ngspice's ac dec sweep."""
    count = int(math.floor(per_decade * math.log10(stop / start) + 1e-9)) + 1
    return start * 10 ** (np.arange(count) / per_decade)


def notch_response(freq, zero_hz=62e6, pole_hz=80e6, pole_q=3.5, zero_q=math.inf):
    s = 2j * math.pi * np.asarray(freq)
    zero, pole = 2 * math.pi * zero_hz, 2 * math.pi * pole_hz
    return (s ** 2 + s * zero / zero_q + zero ** 2) / (s ** 2 + s * pole / pole_q + pole ** 2)


def gm_c_response(freq, gm1, gm2, gm3, gm4, c1, c2):
    """Equation 3.5.1 of the FM receiver thesis without C3."""
    s = 2j * math.pi * np.asarray(freq)
    return (s ** 2 + gm1 * gm3 / (c1 * c2)) / (s ** 2 + s * gm4 / c2 + gm2 * gm3 / (c1 * c2))


def coupling_response(freq, corner_hz):
    s = 2j * math.pi * np.asarray(freq)
    return s / (s + 2 * math.pi * corner_hz)


def linear_sweep(start_mhz, stop_mhz, step_mhz):
    return np.arange(round((stop_mhz - start_mhz) / step_mhz) + 1) * step_mhz * 1e6 + start_mhz * 1e6


# NOTCH FINDER

DESIGN_HZ = 62e6
WINDOW = measure.notch_window(DESIGN_HZ)      # 58.28 to 65.72 MHz
WIDE = (40e6, 87.5e6)                          # for the finder's edge and sample-count logic


def test_window_is_six_percent_either_side_of_the_design_notch():
    assert WINDOW == pytest.approx((58.28e6, 65.72e6), abs=1.0)
    low, high = measure.notch_window(np.array([50e6, 70e6]))
    assert low == pytest.approx([47e6, 65.8e6]) and high == pytest.approx([53e6, 74.2e6])


@pytest.mark.parametrize("bad", [0.0, -62e6, math.nan, math.inf])
def test_window_of_a_garbled_design_notch_fails(bad):
    with pytest.raises(MeasureError, match="design notch"):
        measure.notch_window(bad)


def test_window_upside_down_fails():
    freq = linear_sweep(30, 120, 0.1)
    with pytest.raises(MeasureError, match="low end"):
        measure.notch(freq, measure.db(notch_response(freq, zero_q=300)), (65e6, 60e6))


def test_ideal_notch_found_at_62_mhz():
    freq = decade_sweep(10e6, 200e6, PER_DECADE)
    gain = measure.db(notch_response(freq))
    found = measure.notch(freq, gain, WINDOW)

    step = 10 ** (1 / PER_DECADE) - 1
    assert abs(found.freq_hz / 62e6 - 1) <= step
    assert not found.on_edge
    assert found.depth_db > 40
    assert found.depth_db == pytest.approx(measure.gain_at(freq, gain, 98e6) - found.gain_db, abs=1e-12)


def test_coupled_notch_ignores_the_low_frequency_roll_off():
    per_decade = 100
    freq = decade_sweep(1e3, 200e6, per_decade)
    gain = measure.db(notch_response(freq) * coupling_response(freq, 1e6))
    found = measure.notch(freq, gain, WINDOW)

    # the roll-off at 1 kHz is far below the sampled notch
    assert np.argmin(gain) == 0
    assert gain[0] < found.gain_db - 10
    step = 10 ** (1 / per_decade) - 1
    assert abs(found.freq_hz / 62e6 - 1) <= step
    assert not found.on_edge
    assert found.depth_db > 25


def test_half_c1_without_node_parasitics_leaves_the_window():
    gm23 = 2 * math.pi * 1e-12 * 80e6
    values = dict(gm1=gm23 * (62 / 80) ** 2, gm2=gm23, gm3=gm23, gm4=gm23 / 3.5, c2=1e-12)
    freq = decade_sweep(10e6, 200e6, PER_DECADE)
    full = measure.notch(freq, measure.db(gm_c_response(freq, c1=1e-12, **values)), WINDOW)
    half = measure.notch(freq, measure.db(gm_c_response(freq, c1=0.5e-12, **values)), WINDOW)

    assert full.freq_hz == pytest.approx(62e6, rel=3e-3)
    assert not full.on_edge and full.depth_db > 40
    assert half.on_edge
    assert half.depth_db == 0.0
    assert WINDOW[1] / 10 ** (1 / PER_DECADE) < half.freq_hz <= WINDOW[1]


def test_half_c1_with_the_array_as_70_percent_of_node_x_reads_no_notch():
    # Half the C1 units take node X from 797 to 514.5 fF (the array is 565 fF of it), so the
    # notch moves up about 1.22 times and stays as deep as the healthy one.
    freq = linear_sweep(30, 150, 0.02)
    healthy = measure.notch(freq, measure.db(notch_response(freq, zero_hz=62e6, pole_hz=72e6, zero_q=300)), WINDOW)
    moved = notch_response(freq, zero_hz=62e6 * 1.22, pole_hz=72e6 * 1.22, zero_q=300)
    half = measure.notch(freq, measure.db(moved), WINDOW)
    wide = measure.notch(freq, measure.db(moved), WIDE)

    assert not healthy.on_edge and healthy.depth_db > 30
    assert not wide.on_edge and wide.depth_db > 30     # the old wide window passes the fault
    assert half.on_edge and half.depth_db == 0.0
    assert half.freq_hz == pytest.approx(WINDOW[1], abs=0.02e6)


@pytest.mark.parametrize("edge, factor", [(0, 0.99), (1, 1.01)])
def test_notch_just_outside_each_edge_reads_zero(edge, factor):
    zero = WINDOW[edge] * factor
    freq = linear_sweep(30, 150, 0.02)
    found = measure.notch(freq, measure.db(notch_response(freq, zero_hz=zero, pole_hz=75e6, zero_q=300)), WINDOW)
    assert found.on_edge
    assert found.depth_db == 0.0
    assert found.freq_hz == pytest.approx(WINDOW[edge], abs=0.02e6)


@pytest.mark.parametrize("edge, factor", [(0, 1.01), (1, 0.99)])
def test_notch_just_inside_each_edge_is_a_notch(edge, factor):
    zero = WINDOW[edge] * factor
    freq = linear_sweep(30, 150, 0.02)
    found = measure.notch(freq, measure.db(notch_response(freq, zero_hz=zero, pole_hz=75e6, zero_q=300)), WINDOW)
    assert not found.on_edge
    assert found.freq_hz == pytest.approx(zero, abs=0.02e6)
    assert found.depth_db > 30


def test_zero_just_inside_the_upper_edge_is_a_notch():
    freq = linear_sweep(30, 120, 0.05)
    found = measure.notch(freq, measure.db(notch_response(freq, zero_hz=87.3e6, pole_hz=113e6, zero_q=100)), WIDE)
    assert not found.on_edge
    assert found.freq_hz == pytest.approx(87.3e6, abs=0.1e6)
    assert found.depth_db > 20


@pytest.mark.parametrize("low_q, high_q", [(100, 4), (4, 100)])
def test_deeper_of_two_notches_is_found(low_q, high_q):
    freq = linear_sweep(30, 120, 0.05)
    response = notch_response(freq, zero_hz=50e6, zero_q=low_q) * notch_response(freq, zero_hz=75e6, zero_q=high_q)
    gain = measure.db(response)
    found = measure.notch(freq, gain, WIDE)

    deeper = 50e6 if low_q > high_q else 75e6
    other = 75e6 if deeper == 50e6 else 50e6
    assert found.freq_hz == pytest.approx(deeper, abs=0.5e6)
    near_other = np.abs(freq - other) < 2e6
    assert found.gain_db < gain[near_other].min() - 5
    assert not found.on_edge


def test_minimum_exactly_on_the_lower_edge_is_no_notch():
    freq = linear_sweep(30, 120, 0.1)
    assert 40e6 in freq
    found = measure.notch(freq, measure.db(notch_response(freq, zero_hz=40e6, zero_q=20)), WIDE)
    assert found.on_edge
    assert found.freq_hz == 40e6
    assert found.depth_db == 0.0


def test_minimum_one_sample_inside_the_lower_edge_is_a_notch():
    freq = linear_sweep(30, 120, 0.1)
    found = measure.notch(freq, measure.db(notch_response(freq, zero_hz=40.2e6, zero_q=20)), WIDE)
    assert not found.on_edge
    assert 40e6 < found.freq_hz <= 40.2e6
    assert found.depth_db > 20


def test_depth_of_a_finite_q_notch_against_hand_calculation():
    # 62 and 98 MHz are samples, and the 1 MHz neighbours of 62 MHz are higher
    freq = linear_sweep(30, 120, 1.0)
    gain = measure.db(notch_response(freq, zero_hz=62e6, pole_hz=80e6, pole_q=3.5, zero_q=20))
    found = measure.notch(freq, gain, WINDOW)

    # |H| in MHz units, numerator over denominator
    at_notch = (62 ** 2 / 20) / math.hypot(80 ** 2 - 62 ** 2, 62 * 80 / 3.5)
    at_carrier = math.hypot(98 ** 2 - 62 ** 2, 98 * 62 / 20) / math.hypot(80 ** 2 - 98 ** 2, 98 * 80 / 3.5)
    assert found.freq_hz == 62e6
    assert found.gain_db == pytest.approx(20 * math.log10(at_notch), abs=1e-9)
    assert found.depth_db == pytest.approx(20 * math.log10(at_carrier / at_notch), abs=1e-9)
    assert found.depth_db == pytest.approx(27.02, abs=0.01)


def test_notch_window_limits_sample_count():
    three = np.array([30, 45, 55, 65, 100]) * 1e6
    assert measure.notch(three, np.array([0, -3, -9, -4, 0.0]), WIDE).freq_hz == 55e6

    two = np.array([30, 39, 50, 60, 90, 100]) * 1e6
    with pytest.raises(MeasureError, match="only 2 samples"):
        measure.notch(two, np.zeros(6), WIDE)


def test_sweep_from_window_edge_to_carrier_is_enough():
    freq = linear_sweep(58.28, 98, 0.01)
    found = measure.notch(freq, measure.db(notch_response(freq, zero_q=50)), WINDOW)
    assert found.freq_hz == pytest.approx(62e6, abs=0.05e6)


def test_sweep_that_stops_short_of_the_window_fails():
    freq = linear_sweep(59, 98, 0.01)
    with pytest.raises(MeasureError, match="does not cover"):
        measure.notch(freq, measure.db(notch_response(freq, zero_q=50)), WINDOW)


# LAG INTO AN AC SHORT AND THE EFFECTIVE ZERO Q

UNIT_GM = 500e-6


def lagging_current(freq, pole_hz, gm=UNIT_GM):
    return gm / (1 + 1j * np.asarray(freq) / pole_hz)


@pytest.mark.parametrize("at_hz", [62.38e6, 70e6, 100e6])
def test_lag_of_a_2_ghz_second_pole(at_hz):
    freq = linear_sweep(10, 200, 0.5)
    drive = np.full(freq.shape, 1 + 0j)
    lag = measure.lag_deg(freq, lagging_current(freq, 2e9), drive, at_hz)
    assert lag == pytest.approx(math.degrees(math.atan(at_hz / 2e9)), abs=0.05)
    assert lag == pytest.approx(2.0, abs=0.9)


def test_lead_capacitor_beside_the_transconductor_reads_negative():
    freq = linear_sweep(10, 200, 0.5)
    current = UNIT_GM + 2j * math.pi * freq * 42.5e-15
    lag = measure.lag_deg(freq, current, np.ones(freq.shape, complex), 62.38e6)
    assert lag == pytest.approx(-math.degrees(math.atan(2 * math.pi * 62.38e6 * 42.5e-15 / UNIT_GM)), abs=1e-3)
    assert lag < -1.5


def test_lag_of_crossed_outputs_and_antiphase_drive():
    freq = linear_sweep(10, 200, 0.5)
    drive = np.full(freq.shape, 0.5 + 0j) - np.full(freq.shape, -0.5 + 0j)
    crossed = -lagging_current(freq, 2e9)
    assert measure.lag_deg(freq, crossed, drive, 70e6, sign=-1) == pytest.approx(
        math.degrees(math.atan(70e6 / 2e9)), abs=0.05)


def test_lag_with_the_wrong_sign_fails():
    freq = linear_sweep(10, 200, 0.5)
    with pytest.raises(MeasureError, match="sign or the short"):
        measure.lag_deg(freq, -lagging_current(freq, 2e9), np.ones(freq.shape, complex), 70e6)


def test_lag_outside_the_sweep_fails():
    freq = linear_sweep(80, 200, 0.5)
    with pytest.raises(MeasureError, match="does not cover"):
        measure.lag_deg(freq, lagging_current(freq, 2e9), np.ones(freq.shape, complex), 70e6)


def test_lag_of_a_garbled_sweep_fails():
    freq = linear_sweep(10, 200, 0.5)
    current = lagging_current(freq, 2e9)
    current[40] = np.nan
    with pytest.raises(MeasureError, match="finite"):
        measure.lag_deg(freq, current, np.ones(freq.shape, complex), 70e6)
    with pytest.raises(MeasureError, match="frequencies against"):
        measure.lag_deg(freq, current[:-1], np.ones(freq.shape, complex), 70e6)


def test_effective_zero_q_against_hand_calculation():
    # 1 uS and 800 fF at 62.38 MHz is a loss of 0.003189; two lags of 1 degree are 0.034907
    found = measure.effective_zero_q(1e-6, 800e-15, 62.38e6, (1.0, 1.0))
    assert found == pytest.approx(1 / (1e-6 / (2 * math.pi * 62.38e6 * 800e-15) - math.radians(2)), rel=1e-12)
    assert found == pytest.approx(-31.5, abs=0.1)


def test_effective_zero_q_of_the_loss_alone_is_wz_c_over_g():
    assert measure.effective_zero_q(1e-6, 800e-15, 62.38e6, (0.0, 0.0)) == pytest.approx(
        2 * math.pi * 62.38e6 * 800e-15 / 1e-6, rel=1e-12)


@pytest.mark.parametrize("lags", [(1.0, -0.5), (-0.5, 1.0)])
def test_effective_zero_q_takes_the_sum_of_both_lags(lags):
    assert measure.effective_zero_q(0.0, 800e-15, 62.38e6, lags) == pytest.approx(-1 / math.radians(0.5), rel=1e-12)


def test_lead_that_balances_the_lag_and_loss_gives_an_infinite_zero_q():
    loss = 1e-6 / (2 * math.pi * 62.38e6 * 800e-15)
    assert math.isinf(measure.effective_zero_q(1e-6, 800e-15, 62.38e6, (math.degrees(loss), 0.0)))


@pytest.mark.parametrize("conductance, capacitance, notch_hz, lags", [
    (1e-6, 0.0, 62.38e6, (1.0, 1.0)),
    (1e-6, 800e-15, 0.0, (1.0, 1.0)),
    (math.nan, 800e-15, 62.38e6, (1.0, 1.0)),
    (1e-6, 800e-15, 62.38e6, (1.0, math.inf)),
])
def test_effective_zero_q_of_garbled_figures_fails(conductance, capacitance, notch_hz, lags):
    with pytest.raises(MeasureError, match="effective zero Q"):
        measure.effective_zero_q(conductance, capacitance, notch_hz, lags)


# FLATNESS AND IMAGE REJECTION

def peaked_gain(freq):
    """Peak of 1 dB at 95 MHz, 0.2 dB/MHz down below it and 0.5 dB/MHz above."""
    offset = (np.asarray(freq) - 95e6) / 1e6
    return 1 - np.where(offset < 0, -0.2 * offset, 0.5 * offset)


def off_grid_sweep():
    # 0.35 MHz steps from 95 MHz put no sample on 87.5, 108, 98 or 68.2 MHz
    return 95e6 + 0.35e6 * np.arange(-90, 80)


def test_off_grid_sweep_misses_every_edge():
    freq = off_grid_sweep()
    for edge in (87.5e6, 108e6, 98e6, 68.2e6):
        assert np.min(np.abs(freq - edge)) > 0.04e6


def test_flatness_against_hand_value():
    freq = off_grid_sweep()
    # 1 dB at the peak, -0.5 dB at 87.5 MHz and -5.5 dB at 108 MHz
    assert measure.flatness(freq, peaked_gain(freq)) == pytest.approx(6.5, abs=1e-9)


def test_flatness_ignores_gain_outside_the_band():
    freq = off_grid_sweep()
    gain = peaked_gain(freq)
    gain[np.argmin(np.abs(freq - 110e6))] += 20
    gain[np.argmin(np.abs(freq - 85e6))] -= 20
    assert measure.flatness(freq, gain) == pytest.approx(6.5, abs=1e-9)


def test_flatness_counts_a_dip_one_sample_inside_the_edge():
    freq = off_grid_sweep()
    gain = peaked_gain(freq)
    first = np.flatnonzero(freq > 87.5e6)[0]
    gain[first] = -10
    assert measure.flatness(freq, gain) == pytest.approx(11, abs=1e-9)


def test_image_rejection_against_hand_value():
    freq = off_grid_sweep()
    # -0.5 dB at 98 MHz against 1 - 0.2 * 26.8 = -4.36 dB at 68.2 MHz
    assert measure.image_rejection(freq, peaked_gain(freq)) == pytest.approx(3.86, abs=1e-9)
    assert measure.image_rejection(freq, -peaked_gain(freq)) == pytest.approx(-3.86, abs=1e-9)


def test_gain_at_interpolates_between_samples():
    freq = off_grid_sweep()
    assert measure.gain_at(freq, peaked_gain(freq), 100e6) == pytest.approx(-1.5, abs=1e-9)


# BAND AVERAGE

def test_band_rms_of_a_constant_density():
    freq = off_grid_sweep()
    assert measure.band_rms(freq, np.full(freq.size, 5e-9)) == pytest.approx(5e-9, rel=1e-12)


def test_band_rms_of_a_linear_power_density_is_the_midpoint():
    freq = off_grid_sweep()
    power = 1e-18 * (freq - 60e6) / 1e6
    midpoint = 1e-18 * (97.75 - 60)
    assert measure.band_rms(freq, np.sqrt(power)) == pytest.approx(math.sqrt(midpoint), rel=1e-9)


def test_band_rms_of_a_flicker_density_against_closed_form():
    freq = np.geomspace(80e6, 120e6, 2001)
    assert not np.isin([87.5e6, 108e6], freq).any()
    corner = 1e-8  # density^2 times frequency, 10 nV/sqrt(Hz) at 100 MHz
    average = corner * math.log(108 / 87.5) / 20.5e6
    assert measure.band_rms(freq, np.sqrt(corner / freq)) == pytest.approx(math.sqrt(average), rel=1e-6)


# BATCHES

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_batch_matches_single_sweeps(order):
    freq = decade_sweep(10e6, 200e6, PER_DECADE)
    gains = [measure.db(notch_response(freq)), measure.db(notch_response(freq, zero_hz=87.7e6, pole_hz=113e6))]
    batch = np.stack([gains[index] for index in order])

    found = measure.notch(freq, batch, WIDE)
    for row, index in enumerate(order):
        single = measure.notch(freq, gains[index], WIDE)
        assert (found.freq_hz[row], found.gain_db[row], found.depth_db[row], found.on_edge[row]) == (
            single.freq_hz, single.gain_db, single.depth_db, single.on_edge)
        assert measure.flatness(freq, batch)[row] == measure.flatness(freq, gains[index])
        assert measure.image_rejection(freq, batch)[row] == measure.image_rejection(freq, gains[index])
        density = 10 ** (batch / 20) * 1e-9
        assert measure.band_rms(freq, density)[row] == pytest.approx(
            measure.band_rms(freq, density[row]), rel=1e-12)
    assert list(found.on_edge) == [index == 1 for index in order]


def test_batch_with_one_short_window_fails():
    wide = np.array([30, 45, 55, 65, 100]) * 1e6
    short = np.array([30, 50, 60, 88, 100]) * 1e6
    with pytest.raises(MeasureError, match="only 2 samples"):
        measure.notch(np.stack([wide, short]), np.zeros((2, 5)), WIDE)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_batch_with_a_window_per_sweep_matches_single_sweeps(order):
    freq = linear_sweep(30, 150, 0.02)
    designs = np.array([62e6, 70e6])
    gains = [measure.db(notch_response(freq, zero_q=300)), measure.db(notch_response(freq, zero_q=300))]
    windows = [measure.notch_window(value) for value in designs]
    found = measure.notch(freq, np.stack([gains[index] for index in order]),
                          measure.notch_window(designs[list(order)]))
    for row, index in enumerate(order):
        single = measure.notch(freq, gains[index], windows[index])
        assert (found.freq_hz[row], found.depth_db[row], found.on_edge[row]) == (
            single.freq_hz, single.depth_db, single.on_edge)
    # the notch at 62 MHz lies below the window about 70 MHz
    assert list(found.on_edge) == [index == 1 for index in order]


# GARBLED INPUT

def good_sweep():
    freq = linear_sweep(30, 120, 0.5)
    return freq, measure.db(notch_response(freq, zero_q=50))


MEASURES = {
    "notch": lambda freq, values: measure.notch(freq, values, WINDOW),
    "flatness": lambda freq, values: measure.flatness(freq, values),
    "image_rejection": lambda freq, values: measure.image_rejection(freq, values),
    "gain_at": lambda freq, values: measure.gain_at(freq, values, 98e6),
    "band_rms": lambda freq, values: measure.band_rms(freq, np.abs(values) * 1e-9),
}


def nan_gain(freq, gain):
    gain = gain.copy()
    gain[100] = np.nan
    return freq, gain


def nan_freq(freq, gain):
    freq = freq.copy()
    freq[100] = np.nan
    return freq, gain


def infinite_gain(freq, gain):
    gain = gain.copy()
    gain[100] = -np.inf
    return freq, gain


def swapped_samples(freq, gain):
    freq = freq.copy()
    freq[[100, 101]] = freq[[101, 100]]
    return freq, gain


def repeated_sample(freq, gain):
    freq = freq.copy()
    freq[101] = freq[100]
    return freq, gain


def falling_sweep(freq, gain):
    return freq[::-1], gain[::-1]


def short_gain(freq, gain):
    return freq, gain[:-1]


def scalar_gain(freq, gain):
    return freq, gain[0]


def unequal_batches(freq, gain):
    return np.stack([freq, freq]), np.stack([gain, gain, gain])


GARBLES = [nan_gain, nan_freq, infinite_gain, swapped_samples, repeated_sample, falling_sweep, short_gain,
           scalar_gain, unequal_batches]


@pytest.mark.parametrize("garble", GARBLES, ids=lambda garble: garble.__name__)
@pytest.mark.parametrize("name", MEASURES)
def test_garbled_sweep_fails(name, garble):
    freq, gain = garble(*good_sweep())
    with pytest.raises(MeasureError):
        MEASURES[name](freq, gain)


def test_single_sample_fails():
    with pytest.raises(MeasureError, match="fewer than two"):
        measure.gain_at([98e6], [0.0], 98e6)


@pytest.mark.parametrize("name, start_mhz, stop_mhz", [
    ("notch", 58.5, 120),               # window low edge
    ("notch", 30, 97.5),                # carrier
    ("flatness", 88, 120),
    ("flatness", 30, 107.5),
    ("image_rejection", 68.5, 120),     # image
    ("image_rejection", 30, 97.5),      # carrier
    ("gain_at", 30, 97.5),
    ("band_rms", 30, 107.5),
    ("band_rms", 88, 120),
])
def test_short_sweep_fails(name, start_mhz, stop_mhz):
    freq = linear_sweep(start_mhz, stop_mhz, 0.5)
    with pytest.raises(MeasureError, match="does not cover"):
        MEASURES[name](freq, np.zeros(freq.size))


@pytest.mark.parametrize("name, start_mhz, stop_mhz", [
    ("notch", 40, 98),
    ("flatness", 87.5, 108),
    ("image_rejection", 68.2, 98),
    ("band_rms", 87.5, 108),
])
def test_sweep_ending_on_the_edges_is_accepted(name, start_mhz, stop_mhz):
    freq = np.linspace(start_mhz * 1e6, stop_mhz * 1e6, 101)
    assert MEASURES[name](freq, np.zeros(freq.size)) is not None


def test_negative_density_fails():
    freq = off_grid_sweep()
    density = np.full(freq.size, 5e-9)
    density[freq.size // 2] = -1e-12
    with pytest.raises(MeasureError, match="negative"):
        measure.band_rms(freq, density)

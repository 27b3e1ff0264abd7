import math

import numpy as np
import pytest
from scipy.optimize import brentq

from badger_sizer import measure
from badger_sizer.measure import MeasureError

GAIN = 1000
FIRST_POLE_HZ = 100e3


def decade_sweep(start, stop, per_decade):
    """Points of ngspice's ac dec sweep."""
    count = int(math.floor(per_decade * math.log10(stop / start) + 1e-9)) + 1
    return start * 10 ** (np.arange(count) / per_decade)


SWEEP = decade_sweep(1e3, 10e9, 100)
DENSE = decade_sweep(1e3, 10e9, 1000)


def factors(freq, poles_hz, resonance=None, gain=GAIN):
    """Factors of an analytic loop gain. Each has a continuous phase inside (-180, 180) degrees."""
    ratio = [1j * np.asarray(freq, dtype=float) / pole for pole in poles_hz]
    found = [np.full(np.shape(freq), gain, dtype=complex)] + [1 / (1 + each) for each in ratio]
    if resonance:
        # zero pair over pole pair, a peak of pole_q / zero_q at the centre
        centre_hz, zero_q, pole_q = resonance
        ratio = 1j * np.asarray(freq, dtype=float) / centre_hz
        found.append((ratio ** 2 + ratio / zero_q + 1) / (ratio ** 2 + ratio / pole_q + 1))
    return found


def loop_gain(freq, **loop):
    return np.prod(factors(freq, **loop), axis=0)


def exact_margins(**loop):
    """Margin and frequency of every unity crossing, each root of |T| bracketed on a 1000 per decade sweep."""
    level = np.log10(np.abs(loop_gain(DENSE, **loop)))
    found = []
    for index in np.flatnonzero((level[:-1] > 0) != (level[1:] > 0)):
        crossing = brentq(lambda freq: math.log10(abs(loop_gain(freq, **loop))), DENSE[index], DENSE[index + 1],
                          xtol=1e-6, rtol=1e-13)
        phase = sum(np.angle(factor, deg=True) for factor in factors(crossing, **loop))
        found.append((180 + float(phase), crossing))
    return found


def second_pole_hz(margin_deg):
    """Second pole and crossing of the two-pole loop with this margin.

    With a = atan(fc / p1) and b = atan(fc / p2), unity gain is cos a cos b = 1 / GAIN and a + b = theta = 180 - margin,
    so cos(2a - theta) = 2 / GAIN - cos theta. The larger root of a keeps p1 the lower pole.
    """
    theta = math.radians(180 - margin_deg)
    first = (theta + math.acos(2 / GAIN - math.cos(theta))) / 2
    crossing = FIRST_POLE_HZ * math.tan(first)
    return crossing / math.tan(theta - first), crossing


def two_pole(margin_deg):
    return dict(poles_hz=(FIRST_POLE_HZ, second_pole_hz(margin_deg)[0]))


# PHASE MARGIN

@pytest.mark.parametrize("target", [45, 70])
def test_two_pole_margin_against_closed_form(target):
    crossing = second_pole_hz(target)[1]
    loop = two_pole(target)
    assert abs(loop_gain(crossing, **loop)) == pytest.approx(1, rel=1e-9)
    assert exact_margins(**loop) == [(pytest.approx(target, abs=1e-6), pytest.approx(crossing, rel=1e-6))]

    margin, at = measure.phase_margin(SWEEP, loop_gain(SWEEP, **loop))
    assert margin == pytest.approx(target, abs=1)
    assert at == pytest.approx(crossing, rel=0.02)


def test_three_pole_loop_has_a_negative_margin():
    loop = dict(poles_hz=(FIRST_POLE_HZ, 10e6, 10e6))
    [(expected, crossing)] = exact_margins(**loop)
    assert expected < -30

    margin, at = measure.phase_margin(SWEEP, loop_gain(SWEEP, **loop))
    assert margin < 0
    assert margin == pytest.approx(expected, abs=1)
    assert at == pytest.approx(crossing, rel=0.02)


# a peak above the first crossing lifts |T| back over unity and lags behind it, a dip below the
# crossing pulls |T| under unity early with the lag ahead of it
@pytest.mark.parametrize("resonance, least", [((300e6, 1, 10), 2), ((30e6, 10, 1), 0)], ids=["peak", "dip"])
def test_smallest_of_three_crossings(resonance, least):
    loop = dict(poles_hz=(FIRST_POLE_HZ,), resonance=resonance)
    crossings = exact_margins(**loop)
    assert len(crossings) == 3
    assert min(crossings) == crossings[least]
    assert sorted(margin for margin, _ in crossings)[1] - crossings[least][0] > 50

    margin, at = measure.phase_margin(SWEEP, loop_gain(SWEEP, **loop))
    assert margin == pytest.approx(crossings[least][0], abs=1)
    assert at == pytest.approx(crossings[least][1], rel=0.02)


def polar(magnitude, phase_deg):
    return np.asarray(magnitude) * np.exp(1j * np.radians(phase_deg))


def test_two_samples_against_hand_calculation():
    # log|T| falls from 1 to -2, a third of the way at 10^(6 + 2/3) Hz, where the phase is -60 degrees
    margin, at = measure.phase_margin([1e6, 1e8], polar([10, 0.01], [-30, -120]))
    assert margin == pytest.approx(120, abs=1e-9)
    assert at == pytest.approx(10 ** (6 + 2 / 3), rel=1e-12)


def test_least_margin_on_a_rising_crossing():
    # crossings at 10^(6 + 1/3), 10^7.5 and 10^(8 + 2/3) Hz with margins of 120, 30 and 80 degrees
    margin, at = measure.phase_margin([1e6, 1e7, 1e8, 1e9], polar([10, 0.01, 100, 0.1], [-30, -120, -180, -60]))
    assert margin == pytest.approx(30, abs=1e-9)
    assert at == pytest.approx(10 ** 7.5, rel=1e-12)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_smallest_margin_of_two_loops_in_both_orders(order):
    results = [measure.phase_margin(SWEEP, loop_gain(SWEEP, **two_pole(target))) for target in (45, 70)]
    assert measure.smallest([results[index] for index in order]) == results[0]
    assert results[0][0] == pytest.approx(45, abs=1)


# The loop starts at -0.57 degrees.
@pytest.mark.parametrize("start, rotation, passes", [(0, 89, True), (0, -89, True), (0, 91, False), (0, -91, False),
                                                      (-90, -1, True), (-90, -178, True), (-90, 2, False),
                                                      (-90, -181, False)])
def test_first_phase_limit(start, rotation, passes):
    loop = loop_gain(SWEEP, **two_pole(45))
    rotated = loop * np.exp(1j * math.radians(rotation))
    if passes:
        margin = measure.phase_margin(SWEEP, rotated, start_deg=start)[0]
        assert margin == pytest.approx(measure.phase_margin(SWEEP, loop)[0] + rotation, abs=1e-9)
    else:
        with pytest.raises(MeasureError, match="more than 90 degrees"):
            measure.phase_margin(SWEEP, rotated, start_deg=start)


def test_inverted_loop_fails():
    with pytest.raises(MeasureError, match="inverted"):
        measure.phase_margin(SWEEP, -loop_gain(SWEEP, **two_pole(45)))


def test_crossing_one_sample_inside_either_end():
    # a low gain keeps the phase at the crossing inside 90 degrees for a sweep that starts there
    loop = loop_gain(SWEEP, poles_hz=(10e6,), gain=10)
    first_below = np.flatnonzero(np.abs(loop) < 1)[0]
    inside = measure.phase_margin(SWEEP[:first_below + 1], loop[:first_below + 1])
    # the phase is placed at each sweep's start, which rounds in the last digits
    assert inside == pytest.approx(measure.phase_margin(SWEEP[first_below - 1:], loop[first_below - 1:]), rel=1e-12)
    assert inside == pytest.approx(measure.phase_margin(SWEEP, loop), rel=1e-12)

    with pytest.raises(MeasureError, match="does not fall through unity"):
        measure.phase_margin(SWEEP[:first_below], loop[:first_below])
    with pytest.raises(MeasureError, match="does not fall through unity"):
        measure.phase_margin(SWEEP[first_below:], loop[first_below:])


@pytest.mark.parametrize("loop", [dict(poles_hz=(100e6,)), dict(poles_hz=(FIRST_POLE_HZ,), gain=0.5)],
                         ids=["never_reaches_unity", "starts_below_unity"])
def test_no_crossing_inside_the_sweep_fails(loop):
    with pytest.raises(MeasureError, match="does not fall through unity"):
        measure.phase_margin(SWEEP, loop_gain(SWEEP, **loop))


def nan_loop(freq, loop):
    loop = loop.copy()
    loop[500] = complex(np.nan, 0)
    return freq, loop


def infinite_freq(freq, loop):
    freq = freq.copy()
    freq[500] = np.inf
    return freq, loop


def swapped_samples(freq, loop):
    freq = freq.copy()
    freq[[500, 501]] = freq[[501, 500]]
    return freq, loop


def short_loop(freq, loop):
    return freq, loop[:-1]


def single_sample(freq, loop):
    return freq[:1], loop[:1]


def batch_of_loops(freq, loop):
    return freq, np.stack([loop, loop])


@pytest.mark.parametrize("garble", [nan_loop, infinite_freq, swapped_samples, short_loop, single_sample,
                                    batch_of_loops], ids=lambda garble: garble.__name__)
def test_garbled_loop_fails(garble):
    freq, loop = garble(SWEEP, loop_gain(SWEEP, **two_pole(45)))
    with pytest.raises(MeasureError):
        measure.phase_margin(freq, loop)


def test_smallest_of_nothing_fails():
    with pytest.raises(MeasureError, match="no results"):
        measure.smallest([])


# SATURATION MARGIN

def operating_point_file(folder, lines):
    path = folder / "op.txt"
    path.write_text("".join(line + "\n" for line in lines))
    return path


@pytest.mark.parametrize("vds, passes", [(0.249, False), (0.251, True)])
def test_saturation_limit(tmp_path, vds, passes):
    path = operating_point_file(tmp_path, ["# name vds vdsat", "", f"xm1.m0 {vds} 0.200"])
    operating_point = measure.read_operating_point(path)
    assert operating_point == {"xm1.m0": (vds, 0.2)}
    if passes:
        assert measure.check_saturation(operating_point, ["xm1.m0"]) == (pytest.approx(0.051, abs=1e-12), "xm1.m0")
    else:
        with pytest.raises(MeasureError, match=r"xm1\.m0 is 49\.0 mV above its VDSAT, under the 50 mV limit"):
            measure.check_saturation(operating_point, ["xm1.m0"])


@pytest.mark.parametrize("list_order", [(0, 1), (1, 0)])
@pytest.mark.parametrize("file_order", [(0, 1), (1, 0)])
def test_least_margin_in_every_order(tmp_path, file_order, list_order):
    lines = ["xm1.m0 0.400 0.200", "xm2.m0 0.300 0.220"]
    names = ["xm1.m0", "xm2.m0"]
    path = operating_point_file(tmp_path, [lines[index] for index in file_order])
    operating_point = measure.read_operating_point(path)
    devices = [names[index] for index in list_order]
    assert measure.saturation_margin(operating_point, devices) == (pytest.approx(0.080, abs=1e-12), "xm2.m0")
    assert measure.saturation_margin(operating_point, ["xm1.m0"]) == (pytest.approx(0.200, abs=1e-12), "xm1.m0")


def test_missing_device_fails(tmp_path):
    operating_point = measure.read_operating_point(operating_point_file(tmp_path, ["xm1.m0 0.400 0.200"]))
    with pytest.raises(MeasureError, match=r"xm2\.m0 not in the operating point"):
        measure.saturation_margin(operating_point, ["xm1.m0", "xm2.m0"])
    with pytest.raises(MeasureError, match="no devices listed"):
        measure.saturation_margin(operating_point, [])


@pytest.mark.parametrize("garbled", ["xm2.m0 0.300", "xm2.m0 0.300 0.220 0.1", "xm2.m0 0.300 0,220", "xm2.m0 nan 0.220",
                                     "xm2.m0 0.300 inf", "0.300 0.220"])
def test_garbled_line_fails(tmp_path, garbled):
    path = operating_point_file(tmp_path, ["xm1.m0 0.400 0.200", "", garbled])
    with pytest.raises(MeasureError, match=r"op\.txt, line 3: expected NAME VDS VDSAT"):
        measure.read_operating_point(path)


def test_negative_vdsat_fails(tmp_path):
    path = operating_point_file(tmp_path, ["xm1.m0 0.400 0.200", "xm2.m0 0.300 -0.220"])
    with pytest.raises(MeasureError, match=r"line 2: xm2\.m0 has a negative VDSAT"):
        measure.read_operating_point(path)


def test_repeated_device_fails(tmp_path):
    path = operating_point_file(tmp_path, ["xm1.m0 0.400 0.200", "xm2.m0 0.300 0.220", "xm1.m0 0.400 0.200"])
    with pytest.raises(MeasureError, match=r"line 3: xm1\.m0 is given again, first on line 1"):
        measure.read_operating_point(path)


@pytest.mark.parametrize("lines", [[], ["# name vds vdsat", ""]], ids=["empty", "comments_only"])
def test_file_without_devices_fails(tmp_path, lines):
    with pytest.raises(MeasureError, match="no devices"):
        measure.read_operating_point(operating_point_file(tmp_path, lines))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="op.txt: No such file"):
        measure.read_operating_point(tmp_path / "op.txt")


# A loop with a right-half-plane pole below the sweep's start, as the block's X and out loops have when each
# is broken with the other closed: T = K p1 / (s - p1) / (1 + s / p2). At the crossing its phase is
# -180 + atan(fc / p1) - atan(fc / p2).
def test_margin_of_a_loop_with_a_low_right_half_plane_pole():
    right_hz, second_hz, crossing_hz = 300.0, 30e6, 10e6
    gain = crossing_hz / right_hz

    def loop(freq):
        s = 1j * np.asarray(freq, dtype=float)
        return gain * right_hz / (s - right_hz) / (1 + s / second_hz)

    exact = brentq(lambda freq: abs(loop(freq)) - 1, 1e6, 1e8, xtol=1e-3, rtol=1e-13)
    expected = math.degrees(math.atan(exact / right_hz) - math.atan(exact / second_hz))
    assert -135 < math.degrees(np.angle(loop(SWEEP[0]))) < -90
    margin, at = measure.phase_margin(SWEEP, loop(SWEEP), start_deg=-90)
    assert margin == pytest.approx(expected, abs=0.05)
    assert at == pytest.approx(exact, rel=1e-3)


# Without its Miller capacitors a common-mode loop has two poles below the sweep: it starts near -180 degrees,
# and taken as an integrator its margin must come out small, not as an inverted loop.
@pytest.mark.parametrize("sign, inverted", [(1, False), (-1, True)])
def test_two_poles_below_the_sweep_give_a_small_margin(sign, inverted):
    loop = dict(poles_hz=(100.0, 200.0), gain=1e7)
    gain = sign * loop_gain(SWEEP, **loop)
    if inverted:
        with pytest.raises(MeasureError, match="inverted"):
            measure.phase_margin(SWEEP, gain, start_deg=-90)
        return
    (expected, at_hz), = exact_margins(**loop)
    margin, at = measure.phase_margin(SWEEP, gain, start_deg=-90)
    assert margin == pytest.approx(expected, abs=0.05)
    assert 0 < margin < 10
    assert at == pytest.approx(at_hz, rel=1e-3)

import math
from dataclasses import replace

import numpy as np
import pytest

from badger_sizer import model
from badger_sizer.network import GROUND, INPUT, Network, NetworkError

TWO_PI = 2 * math.pi
SWEEP = np.geomspace(10e6, 300e6, 301)

# wp = 1e9 rad/s, Qp = 4, wz = 5e8 rad/s, Qz = 8, high-frequency gain 0.8
ROUND = model.Biquad(gm1=0.2e-3, gm2=1e-3, gm3=1e-3, gm4=0.25e-3, gm5=0.05e-3, c1=1e-12, c2=0.8e-12, c3=0.2e-12)

FIRST_CUT = dict(gm1=0.6e-3, gm2=1e-3, gm3=1e-3, gm4=0.5e-3, c1=1e-12, c2=3.7e-12, cx=0.1e-12, c3=0.3e-12,
                 cd=0.5e-12, gmd=15e-3, gl=4.5e-3)


def analytic_biquad(freq, pole_hz, pole_q, zero_hz, zero_q, gain):
    s = TWO_PI * 1j * np.asarray(freq)
    pole, zero = TWO_PI * pole_hz, TWO_PI * zero_hz
    return gain * (s ** 2 + s * zero / zero_q + zero ** 2) / (s ** 2 + s * pole / pole_q + pole ** 2)


def network_response(network, out, freq):
    return network.solve(freq).response(out)


# THESIS BIQUAD

def test_round_biquad_against_hand_values():
    assert ROUND.pole_hz == pytest.approx(159.155e6, rel=1e-5)     # 1 mS on 1 pF
    assert ROUND.pole_q == pytest.approx(4, rel=1e-12)
    assert ROUND.zero_hz == pytest.approx(79.577e6, rel=1e-5)
    assert ROUND.zero_q == pytest.approx(8, rel=1e-12)
    assert ROUND.hf_gain == pytest.approx(0.8, rel=1e-12)


def test_zero_q_is_equation_3_4_13_when_c1_equals_c2():
    biquad = replace(ROUND, c2=1e-12, c3=0.0)
    assert biquad.zero_q == pytest.approx(math.sqrt(biquad.gm1 * biquad.gm3) / biquad.gm5, rel=1e-12)
    assert replace(ROUND, gm5=0.0).zero_q == math.inf


def test_response_at_the_zero_against_hand_calculation():
    # numerator -j wz gm5 / C2, denominator wp^2 - wz^2 + j wz gm4 / (C2 + C3)
    expected = 0.8 * (-5e8j * 6.25e7) / (1e18 - 2.5e17 + 5e8j * 2.5e8)
    assert ROUND.response(5e8 / TWO_PI) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("biquad", [ROUND, replace(ROUND, gm5=0.0, c3=0.0)], ids=["gm5 and c3", "ideal notch"])
def test_network_matches_equation_3_4_9(biquad):
    network, out = biquad.network()
    assert network_response(network, out, SWEEP) == pytest.approx(biquad.response(SWEEP), rel=1e-9)


def test_two_buffered_sections_are_the_square():
    network, out = ROUND.network(sections=2)
    # the buffer's 1 milliohm output against the second section's C2 leaves a few parts in a million
    assert network_response(network, out, SWEEP) == pytest.approx(ROUND.response(SWEEP) ** 2, rel=1e-5)


def test_thesis_values_give_back_their_targets():
    biquad = model.thesis_values(pole_hz=80e6, zero_hz=62e6, pole_q=3.5, zero_q=50, c=1e-12)
    assert (biquad.pole_hz, biquad.zero_hz, biquad.pole_q, biquad.zero_q) == pytest.approx(
        (80e6, 62e6, 3.5, 50), rel=1e-12)
    assert biquad.gm2 == pytest.approx(502.65e-6, rel=1e-5)


# NODE LOSS AND THE ZERO Q

def test_zero_q_of_the_filter_follows_the_x_node_loss():
    dc_gain = 200
    solution, out = model.Filter(**FIRST_CUT, a0=dc_gain).solve(SWEEP)
    # node D is loaded by C2, so the biquad is fitted from D
    section = solution.response(out) / solution.response("d")
    _, _, fit_zero_hz, fit_zero_q, gain = model.fitted_biquad(SWEEP, section)

    # gm1 and gm2 load node X, gm3 and gm4 load node out only
    node_x_c = 1.1e-12
    node_x_g = (0.6e-3 + 1e-3) / dc_gain
    zero = math.sqrt(0.6e-3 * 1e-3 / (node_x_c * 3.7e-12))
    assert fit_zero_hz == pytest.approx(zero / TWO_PI, rel=1e-6)
    assert fit_zero_q == pytest.approx(zero * node_x_c / node_x_g, rel=1e-6)
    assert fit_zero_q == pytest.approx(52.8, rel=0.01)
    assert gain == pytest.approx(3.7 / 4.0, rel=1e-6)


@pytest.mark.parametrize("node_x_g", [4e-6, 8e-6])
def test_zero_q_against_hand_formula(node_x_g):
    biquad = replace(ROUND, gm5=0.0)
    network, out = biquad.network()
    network.conductance("x0", GROUND, node_x_g)
    *_, fit_zero_q, _ = model.fitted_biquad(SWEEP, network_response(network, out, SWEEP))
    assert fit_zero_q == pytest.approx(5e8 * 1e-12 / node_x_g, rel=1e-6)


# INTEGRATOR QUALITY

def test_annex_integrator_transconductance():
    assert model.integrator_gm(100e6, 1e-12) == pytest.approx(628.3e-6, rel=1e-4)
    assert model.integrator_unity_hz(628.3e-6, 1e-12) == pytest.approx(100e6, rel=1e-4)
    assert model.integrator_gain(628.3e-6, 1e-12, 50e6) == pytest.approx(2, rel=1e-4)


def test_integrator_q_against_the_phase_of_equation_3_4_3():
    gm, c, dc_gain = model.integrator_gm(100e6, 1e-12), 1e-12, 200
    tau1, tau2 = model.integrator_taus(gm, c, dc_gain, pole_hz=40e9)
    assert (TWO_PI * 100e6 * tau1, TWO_PI * 100e6 * tau2) == pytest.approx((200, 0.0025), rel=1e-12)

    # 1 / Q = 1 / 200 - 0.0025, and the phase lead over -90 degrees is atan(1 / Q)
    response = model.integrator_response(100e6, dc_gain, tau1, tau2)
    lead = math.pi / 2 + np.angle(response)
    assert model.integrator_q(100e6, tau1, tau2) == pytest.approx(400, rel=1e-9)
    assert model.integrator_q(100e6, tau1, tau2) == pytest.approx(1 / math.tan(lead), rel=1e-3)


def test_lossless_integrator_has_infinite_q():
    assert model.integrator_q(100e6, math.inf, 0.0) == math.inf


def test_equation_3_4_5_against_fitted_pole_q():
    # C1 = C2, Qp 5 and integrator Q 50 at the pole, the same loss on X and out
    c, pole_hz, pole_q, integrator_quality = 1e-12, 80e6, 5, 50
    gm23 = TWO_PI * pole_hz * c
    biquad = model.Biquad(gm1=gm23 * (62 / 80) ** 2, gm2=gm23, gm3=gm23, gm4=gm23 / pole_q, gm5=0.0, c1=c, c2=c)
    loss = gm23 / integrator_quality
    network, out = biquad.network()
    network.conductance("x0", GROUND, loss)
    network.conductance("out0", GROUND, loss)
    _, fit_pole_q, *_ = model.fitted_biquad(SWEEP, network_response(network, out, SWEEP))

    tau1, tau2 = model.integrator_taus(gm23, c, integrator_quality)
    quality = model.integrator_q(pole_hz, tau1, tau2)
    assert quality == pytest.approx(50, rel=1e-12)
    assert model.degraded_pole_q(pole_q, quality) == pytest.approx(1 / (0.2 + 0.04), rel=1e-12)
    assert fit_pole_q == pytest.approx(model.degraded_pole_q(pole_q, quality), rel=0.01)


def test_equation_3_4_6():
    assert model.required_integrator_q(4, 0.05) == pytest.approx(160, rel=1e-12)


# FIT

@pytest.mark.parametrize("zero_q", [50, math.inf])
def test_fit_recovers_an_analytic_biquad(zero_q):
    response = analytic_biquad(SWEEP, 80e6, 3.5, 62e6, zero_q, 2.5)
    pole_hz, pole_q, zero_hz, fit_zero_q, gain = model.fitted_biquad(SWEEP, response)
    assert (pole_hz, pole_q, zero_hz, gain) == pytest.approx((80e6, 3.5, 62e6, 2.5), rel=1e-6)
    if math.isinf(zero_q):
        assert abs(fit_zero_q) > 1e6
    else:
        assert fit_zero_q == pytest.approx(zero_q, rel=1e-6)


@pytest.mark.parametrize("zero_q", [150, -150])
@pytest.mark.parametrize("order", ["rising", "falling"])
def test_fit_recovers_a_zero_on_either_side_of_the_axis(zero_q, order):
    # the core bench's figures: a zero near 62 MHz with a high Q of either sign, the pole near 68 MHz
    sweep = np.linspace(40e6, 120e6, 4001)
    if order == "falling":
        sweep = sweep[::-1]
    response = analytic_biquad(sweep, 68e6, 4.8, 62.4e6, zero_q, 0.84)
    pole_hz, pole_q, zero_hz, fit_zero_q, gain = model.fitted_biquad(sweep, response)
    assert (pole_hz, pole_q, zero_hz, fit_zero_q, gain) == pytest.approx((68e6, 4.8, 62.4e6, zero_q, 0.84), rel=1e-6)


def test_inverted_response_changes_only_the_gain():
    response = analytic_biquad(SWEEP, 80e6, 3.5, 62e6, 50, 2.5)
    *upright, gain = model.fitted_biquad(SWEEP, response)
    *inverted, inverted_gain = model.fitted_biquad(SWEEP, -response)
    assert inverted_gain == pytest.approx(-gain, rel=1e-9)
    assert inverted == pytest.approx(upright, rel=1e-6)


def test_fit_of_the_thesis_biquad_gives_its_own_figures():
    # the minus sign of gm5 in equation 3.4.9 puts the zeros in the right half-plane
    pole_hz, pole_q, zero_hz, zero_q, gain = model.fitted_biquad(SWEEP, ROUND.response(SWEEP))
    assert (pole_hz, pole_q, zero_hz, -zero_q, gain) == pytest.approx(
        (ROUND.pole_hz, ROUND.pole_q, ROUND.zero_hz, ROUND.zero_q, ROUND.hf_gain), rel=1e-6)


# THE FILTER

def test_own_second_pole_of_one_transconductor_replaces_the_common_one():
    values = dict(FIRST_CUT, gm4=0.3e-3)
    common = model.Filter(**values, pole_hz=2e9)
    own = model.Filter(**values, pole_hz=2e9, poles_hz={"gm1": 2e9, "gm2": 2e9, "gm3": 2e9, "gm4": 2e9})
    assert own.response(SWEEP) == pytest.approx(common.response(SWEEP), rel=1e-12)

    # a lead on gm1 as large as the lag of gm3 leaves no zero loss; the lag alone puts the zero on the right
    balanced = section_fit(model.Filter(**values, poles_hz={"gm1": -2e9, "gm3": 2e9}))
    lagging = section_fit(model.Filter(**values, poles_hz={"gm3": 2e9}))
    assert abs(balanced[3]) > 1e3
    assert lagging[3] < 0


def section_fit(chosen):
    """The biquad fitted from node D to out."""
    return model.fitted_biquad(SWEEP, chosen.response(SWEEP) / chosen.drive_response(SWEEP))


def test_node_conductance_gives_the_loss_zero_q():
    values = dict(FIRST_CUT, gm4=0.3e-3)
    chosen = model.Filter(**values, gx=1e-6)
    _, _, zero_hz, zero_q, _ = section_fit(chosen)
    capacitance = values["c1"] + values["cx"]
    assert zero_q == pytest.approx(TWO_PI * zero_hz * capacitance / 1e-6, rel=1e-6)
    assert chosen.frequency_scaled(1.06).gx == pytest.approx(1.06e-6)


def test_frequency_scaling_moves_the_response_up_six_percent():
    design = model.Filter(**FIRST_CUT, a0=150, pole_hz=3e9, coupling_hz=1e6, gate_c=0.3e-12)
    scaled = design.frequency_scaled(1.06)
    freq = np.geomspace(1e3, 200e6, 301)
    assert scaled.response(1.06 * freq) == pytest.approx(design.response(freq), rel=1e-9)
    assert np.max(np.abs(scaled.response(freq) / design.response(freq) - 1)) > 0.1


def test_two_sections_are_one_section_times_the_ideal_biquad():
    design = model.Filter(**FIRST_CUT, coupling_hz=1e6, gate_c=0.3e-12)
    freq = np.geomspace(1e3, 200e6, 301)
    single = design.response(freq)
    double = replace(design, sections=2).response(freq)
    # the buffer's 1 milliohm output against the second section's input leaves about 3e-6
    assert double == pytest.approx(single * design.ideal_biquad.response(freq), rel=1e-5)


def test_ideal_biquad_seen_from_the_drive_node():
    design = model.Filter(**FIRST_CUT)
    solution, out = design.solve(SWEEP)
    assert solution.response(out) / solution.response("d") == pytest.approx(
        design.ideal_biquad.response(SWEEP), rel=1e-9)


# NETWORK ERRORS

def small_network():
    network = Network(["a", "b"])
    network.conductance(INPUT, "a", 1e-3)
    network.conductance("a", GROUND, 1e-3)
    network.vccs("b", "a", 1e-3)
    network.conductance("b", GROUND, 2e-3)
    return network


def test_small_network_against_hand_values():
    solution = small_network().solve([1e6])
    assert solution.response("a") == pytest.approx(0.5, rel=1e-12)
    assert solution.response("b") == pytest.approx(0.25, rel=1e-12)


@pytest.mark.parametrize("add", [
    lambda network: network.capacitor("a", "c", 1e-12),
    lambda network: network.conductance("c", GROUND, 1e-3),
    lambda network: network.vccs("a", "c", 1e-3),
    lambda network: network.vccs("c", "a", 1e-3),
    lambda network: network.noise_current("noise", "c", 1e-3),
    lambda network: network.transconductor("gm", "b", "x0", 1e-3),
], ids=["capacitor", "conductance", "control", "output", "noise", "transconductor"])
def test_unknown_node_fails(add):
    with pytest.raises(NetworkError, match="unknown node"):
        add(small_network())


def test_reading_an_unknown_node_fails():
    solution = small_network().solve([1e6])
    with pytest.raises(NetworkError):
        solution.response("c")


@pytest.mark.parametrize("nodes", [["a", "a"], ["a", GROUND], [INPUT, "b"]])
def test_bad_node_names_fail(nodes):
    with pytest.raises(NetworkError):
        Network(nodes)


@pytest.mark.parametrize("node", [GROUND, INPUT])
def test_transconductor_cannot_drive_a_source(node):
    with pytest.raises(NetworkError):
        small_network().vccs(node, "a", 1e-3)


def test_node_with_nothing_attached_is_singular():
    network = Network(["a", "b", "lost"])
    network.conductance(INPUT, "a", 1e-3)
    network.conductance("a", GROUND, 1e-3)
    network.vccs("b", "a", 1e-3)
    network.conductance("b", GROUND, 2e-3)
    with pytest.raises(NetworkError, match="singular"):
        network.solve([1e6])


def test_floating_pair_is_singular():
    network = Network(["a", "b", "left", "right"])
    network.conductance(INPUT, "a", 1e-3)
    network.conductance("a", GROUND, 1e-3)
    network.vccs("left", "a", 1e-3)
    network.capacitor("left", "right", 1.3e-12)
    network.conductance("left", "right", 7e-6)
    network.vccs("b", "right", 1e-3)
    network.conductance("b", GROUND, 2e-3)
    with pytest.raises(NetworkError, match="singular"):
        network.solve([1e6, 62e6])


def test_capacitor_only_node_is_singular_at_dc():
    network = Network(["a"])
    network.capacitor(INPUT, "a", 1e-12)
    network.capacitor("a", GROUND, 1e-12)
    assert network.solve([1e6]).response("a") == pytest.approx(0.5, rel=1e-12)
    with pytest.raises(NetworkError, match="singular"):
        network.solve([0.0])


def test_output_noise_without_a_source_fails():
    solution = small_network().solve([1e6])
    with pytest.raises(NetworkError, match="no noise source"):
        solution.output_noise("b", 27)


def test_noise_of_one_source_against_hand_value():
    network = small_network()
    network.noise_current("load", "b", 2e-3)
    solution = network.solve([1e6])
    # 4kT G into 500 ohm at 27 C, over the gain of 0.25
    four_kt = 4 * 1.380649e-23 * 300.15
    assert solution.output_noise("b", 27) == pytest.approx(four_kt * 2e-3 * 500 ** 2, rel=1e-12, abs=0)
    assert solution.input_noise("b", 27) == pytest.approx(four_kt * 2e-3 * 500 ** 2 / 0.25 ** 2, rel=1e-12, abs=0)


def test_general_form_gives_the_three_filter_types():
    freq = np.array([1e3, 1e13])
    low = ROUND.general_response(freq, 1, 0, 0)
    high = ROUND.general_response(freq, 0, 0, 1)
    band = ROUND.general_response(freq, 0, 1, 0)
    dc = ROUND.hf_gain * (ROUND.gm1 * ROUND.gm3 / (ROUND.c1 * ROUND.c2)) / (
        ROUND.gm2 * ROUND.gm3 / (ROUND.c1 * (ROUND.c2 + ROUND.c3)))
    assert abs(low[0]) == pytest.approx(dc, rel=1e-6) and abs(low[1]) < 1e-6
    assert abs(high[0]) < 1e-6 and abs(high[1]) == pytest.approx(ROUND.hf_gain, rel=1e-6)
    assert abs(band[0]) < 1e-3 and abs(band[1]) < 1e-3
    peak = ROUND.general_response(np.array([ROUND.pole_hz]), 0, 1, 0)[0]
    assert abs(peak) == pytest.approx(ROUND.hf_gain * ROUND.gm5 / ROUND.c2 * (ROUND.c2 + ROUND.c3) / ROUND.gm4,
                                      rel=1e-9)

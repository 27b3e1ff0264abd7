import math
from dataclasses import replace

import numpy as np
import pytest

from badger_sizer import cli, measure, measured, synthesis
from conftest import ROOT, matches_committed

# the kit's MiM law for 8 x 8 um units, as tests/test_capacitance.py holds it against the kit
UNIT_FF = {"nom": 132.84, "low": 115.49, "high": 151.60}


@pytest.fixture(scope="module")
def inputs():
    return synthesis.load(ROOT / "design/synthesis.toml", root=ROOT, unit_ff=UNIT_FF)


def narrowed(inputs, c1, c2, gm23):
    return replace(inputs, c1_units=(c1, c1), c2_units=(c2, c2), gm23_units=(gm23, gm23))


def around_measured(inputs):
    """The search cut down to the counts of the measured cells, which lie inside its windows."""
    units = inputs.measured_units
    return narrowed(inputs, units["c1"], units["c2"], units["gm2"])


def one(gm1=4, gm23=6, gm4=4, c1=4, c2=26, gl_ms=4.3, gmd_ms=16.7):
    return synthesis.Counts(*(np.array([value]) for value in (gm1, gm23, gm4, c1, c2, gl_ms, gmd_ms)))


def join(*batches):
    return synthesis.Counts(*(np.concatenate([getattr(batch, name) for batch in batches])
                              for name in synthesis.Counts.__dataclass_fields__))


# CHOICE

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_larger_margin_wins_in_both_orders(order):
    margins = np.array([1.5, 1.6])[list(order)]
    assert margins[synthesis.pick(margins, [3.0, 3.0], [7.0, 7.0])] == 1.6


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_margins_within_the_resolution_go_to_the_lower_current(order):
    margins = np.array([1.503, 1.501])[list(order)]
    currents = np.array([3.1, 3.0])[list(order)]
    assert currents[synthesis.pick(margins, currents, [7.0, 7.0])] == 3.0


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_a_tie_in_everything_else_goes_to_the_exact_margin(order):
    margins = np.array([1.501, 1.503])[list(order)]
    assert margins[synthesis.pick(margins, [3.0, 3.0], [7.0, 7.0])] == 1.503


def test_nothing_to_choose_from_fails():
    with pytest.raises(synthesis.SynthesisError, match="no candidate"):
        synthesis.pick([], [], [])


def test_no_candidate_meeting_the_rows_fails_with_the_rows_named(inputs):
    strict = replace(around_measured(inputs), flatness_max_db=0.01)
    with pytest.raises(synthesis.SynthesisError, match=r"no candidate meets the flatness \(0.01 dB\)"):
        synthesis.synthesize(strict)


def test_no_candidate_within_the_budgets_fails(inputs):
    with pytest.raises(synthesis.SynthesisError, match="within 9 nV/sqrt"):
        synthesis.synthesize(replace(around_measured(inputs), current_budget_ma=1.0))


# MARGINS

def test_margin_just_past_the_flatness_limit(inputs):
    found = synthesis.margins(inputs, one())
    flat = float(found.flatness_db[0])
    loose = replace(inputs, notch_min_db=0.0)
    above = synthesis.margins(replace(loose, flatness_max_db=flat + 0.01), one())
    below = synthesis.margins(replace(loose, flatness_max_db=flat - 0.01), one())
    assert above.margin_db[0] == pytest.approx(0.01, abs=1e-9)
    assert below.margin_db[0] == pytest.approx(-0.01, abs=1e-9)


def test_margin_just_past_the_notch_limit(inputs):
    found = synthesis.margins(inputs, one())
    depth = float(found.depth_db[0])
    loose = replace(inputs, flatness_max_db=100.0)
    assert synthesis.margins(replace(loose, notch_min_db=depth - 0.01), one()).margin_db[0] == pytest.approx(0.01)
    assert synthesis.margins(replace(loose, notch_min_db=depth + 0.01), one()).margin_db[0] == pytest.approx(-0.01)


def test_worst_case_is_kept_per_candidate_in_both_orders(inputs):
    first, second = one(), one(gm4=6, c2=20, gl_ms=3.3, gmd_ms=13.0)
    alone = [synthesis.margins(inputs, batch) for batch in (first, second)]
    for batch, expected in ((join(first, second), alone), (join(second, first), alone[::-1])):
        found = synthesis.margins(inputs, batch)
        assert found.margin_db == pytest.approx([single.margin_db[0] for single in expected])
        assert found.worst_at == [single.worst_at[0] for single in expected]
    assert alone[0].margin_db[0] != pytest.approx(alone[1].margin_db[0], abs=0.05)


def test_worst_case_matches_the_finder_at_its_corner_and_step(inputs):
    found = synthesis.margins(inputs, one())
    corner, delta, spread = found.worst_at[0]
    chosen = synthesis.build(inputs, one(), corner, spread=spread).frequency_scaled(1 + delta)
    freq = np.linspace(30e6, 120e6, 9001)
    gain = measure.db(chosen.response(freq))[0]
    window = measure.notch_window(synthesis._ideal(inputs, one())[2][0] * (1 + delta))
    direct = min(inputs.flatness_max_db - measure.flatness(freq, gain),
                 measure.notch(freq, gain, window).depth_db - inputs.notch_min_db)
    assert found.margin_db[0] == pytest.approx(direct, abs=0.05)


# FIGURES AGAINST HAND CALCULATIONS

def bare(inputs):
    """No wiring and no transistor capacitance, so the trim is the ratio of the MiM units."""
    nothing = {node: {corner: 0.0 for corner in synthesis.CAP_CORNERS} for node in ("x", "out")}
    return replace(inputs, input_ff=0.0, rest_x_ff=0.0, rest_out_ff=0.0, mim_ff=nothing, c1_ground_ff=0.0,
                   c2_series_ff=0.0, c2_out_ff=0.0, c2_drive_ff=0.0, load_ff=0.0, drive_output_ff_per_ms=0.0,
                   load_ff_per_ms=0.0)


def measured_counts_of(inputs):
    units = inputs.measured_units
    return one(gm1=units["gm1"], gm23=units["gm2"], gm4=units["gm4"], c1=units["c1"], c2=units["c2"])


def test_measured_counts_give_back_the_measured_nodes(inputs):
    cells = measured.load(ROOT / "design/measured.toml")
    c1, c2, cx, c3, _ = (float(value[0]) * 1e15 for value in synthesis.capacitances(inputs, measured_counts_of(inputs)))
    assert c1 + cx == pytest.approx(cells.cx_ff, rel=1e-9)
    # the integrator bench holds node D still, so C2 counts whole at node out
    assert c2 + c3 == pytest.approx(cells.cout_ff, rel=1e-9)


def test_cells_mim_capacitors_follow_the_cap_corner(inputs):
    counts = measured_counts_of(inputs)
    nominal = synthesis.capacitances(inputs, counts)[2][0]
    high = synthesis.capacitances(inputs, counts, "high")[2][0]
    moved = (inputs.mim_ff["x"]["high"] - inputs.mim_ff["x"]["nom"]) * 1e-15
    assert high - nominal == pytest.approx(moved, rel=1e-9, abs=0)


def test_measured_lags_become_second_poles(inputs):
    cells = measured.load(ROOT / "design/measured.toml")
    for name, lag in cells.lags_deg.items():
        assert inputs.poles_hz[name] == pytest.approx(cells.notch_mhz * 1e6 / math.tan(math.radians(lag)))
    assert inputs.poles_hz["gm1"] < 0 < inputs.poles_hz["gm3"]     # the lead of gm1, the lag of gm3
    counts = measured_counts_of(inputs)
    built = synthesis.build(inputs, counts)
    assert float(built.gx[0]) == pytest.approx(cells.gx_us * 1e-6, rel=1e-9, abs=0)
    assert float(built.gout[0]) == pytest.approx(cells.gout_us * 1e-6, rel=1e-9, abs=0)


def test_zero_spread_is_the_measured_corners_about_tt(inputs):
    inverse = measured.load(ROOT / "design/measured.toml").inverse_zero_q
    typical = (inverse["tt 0"] + inverse["tt 85"]) / 2
    assert inputs.zero_spreads == pytest.approx((0.0, min(inverse.values()) - typical,
                                                 max(inverse.values()) - typical), abs=1e-12)


@pytest.mark.parametrize("spread", [-0.005, 0.005])
def test_spread_moves_the_fitted_inverse_zero_q_by_itself(inputs, spread):
    from badger_sizer.model import fitted_biquad

    freq = np.linspace(40e6, 120e6, 801)

    def inverse_q(chosen):
        solution, out = chosen.solve(freq)
        return 1 / fitted_biquad(freq, (solution.response(out) / solution.response("d"))[0])[3]

    counts = measured_counts_of(inputs)
    moved = inverse_q(synthesis.build(inputs, counts, spread=spread)) - inverse_q(synthesis.build(inputs, counts))
    assert moved == pytest.approx(spread, rel=0.1)


def test_spread_only_lowers_the_margin(inputs):
    counts = measured_counts_of(inputs)
    alone = synthesis.margins(inputs, counts, spreads=(0.0,))
    spread = synthesis.margins(inputs, counts)
    assert spread.depth_db[0] < alone.depth_db[0]
    assert spread.margin_db[0] <= alone.margin_db[0]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
@pytest.mark.parametrize("below, held", [(0.09, True), (0.11, False)])
def test_measured_counts_hold_within_a_tenth_of_a_decibel(order, below, held):
    margins = np.array([1.9, 1.9 - below])[list(order)]
    measured_mask = np.array([False, True])[list(order)]
    chosen = synthesis.choose(margins, [3.0, 3.0], [7.0, 7.0], measured_mask)
    assert bool(measured_mask[chosen]) is held


def test_current_against_a_hand_calculation(inputs):
    flat = bare(inputs)
    trim_factor = (151.60 / 132.84) ** (1 / 0.55)
    filter_ma = 2 * (4 + 6 + 6 + 4) * 0.125 / 12.0 * trim_factor
    # the measured drive's current per mS of gmd, its load inside it
    drive = measured.load(ROOT / "design/measured.toml").drive
    hand = filter_ma + 16.7 * drive.current_ua / 1e3 / drive.gmd_ms + 0.12 + 0.30
    assert synthesis.current_ma(flat, one())[0] == pytest.approx(hand, rel=1e-6)
    assert synthesis.trim(flat, one(), "low")[0] == pytest.approx(115.49 / 132.84)


def test_current_counts_the_bias_cell_once(inputs):
    total = float(synthesis.current_ma(inputs, one())[0])
    more = float(synthesis.current_ma(replace(inputs, bias_ma=inputs.bias_ma + 1.0), one())[0])
    assert more - total == pytest.approx(1.0, abs=1e-9)
    result = synthesis.Result(inputs, 1, one(), None, 0.0, total, 0, 0, 0, [])
    shares = synthesis.current_shares(result)
    assert sum(shares.values()) == pytest.approx(total, rel=1e-12)
    assert shares["bias"] == inputs.bias_ma


def test_drive_gain_at_the_carrier(inputs):
    counts = synthesis.enumerate_counts(around_measured(inputs))
    gain = measure.db(synthesis.build(inputs, counts).drive_response([measure.CARRIER_HZ]))[:, 0]
    assert gain == pytest.approx(np.full(len(counts), inputs.drive_gain_db), abs=0.05)


def chosen_drive(inputs, corner="nom"):
    counts = measured_counts_of(inputs)
    counts = replace(counts, gmd_ms=synthesis._drive_gm(inputs, counts))
    return synthesis.build(inputs, counts, corner)


def test_doubled_gate_capacitance_drops_the_drive_gain_by_the_divider(inputs):
    chosen = chosen_drive(inputs)
    gate, coupling = float(chosen.gate_c[0]), float(chosen.coupling_c[0])
    assert coupling == pytest.approx(inputs.coupling_ratio * gate, rel=1e-9, abs=0)
    doubled = replace(chosen, gate_c=2 * chosen.gate_c)
    drop = measure.db(doubled.drive_response([measure.CARRIER_HZ]) / chosen.drive_response([measure.CARRIER_HZ]))
    assert float(drop.ravel()[0]) == pytest.approx(20 * math.log10((coupling + gate) / (coupling + 2 * gate)),
                                                   abs=0.01)


def test_gate_capacitance_raises_the_noise_by_the_divider(inputs):
    chosen = chosen_drive(inputs, "low")
    gate, coupling = float(chosen.gate_c[0]), float(chosen.coupling_c[0])
    noise = [measure.band_rms(synthesis.BAND_POINTS, built.input_noise(synthesis.BAND_POINTS, 85.0)[0])
             for built in (chosen, replace(chosen, gate_c=0.0))]
    assert noise[0] / noise[1] == pytest.approx((coupling + gate) / coupling, rel=0.01)


def test_coupling_capacitor_follows_the_mim_corner_and_the_gate_does_not(inputs):
    gate, coupling = (float(value[0]) for value in synthesis.coupling(inputs, one()))
    low_gate, low_coupling = (float(value[0]) for value in synthesis.coupling(inputs, one(), "low"))
    assert gate == pytest.approx(16.7 * inputs.drive_input_ff_per_ms * 1e-15, rel=1e-9, abs=0)
    assert low_gate == gate
    assert low_coupling == pytest.approx(coupling * 115.49 / 132.84, rel=1e-9, abs=0)
    # the bias conductance stays that of the nominal Cc
    nominal, low = (synthesis.build(inputs, one(), corner) for corner in ("nom", "low"))
    bias = nominal.coupling_hz * nominal.coupling_c
    assert low.coupling_hz * low.coupling_c == pytest.approx(bias, rel=1e-9, abs=0)


def test_drive_gain_against_a_hand_calculation():
    # with no filter current, node D is gmd into gL and its capacitance alone
    from badger_sizer.model import Filter

    lone = Filter(gm1=1e-9, gm2=1e-3, gm3=1e-3, gm4=1e-3, c1=1e-12, c2=1e-18, cx=0.0, c3=1e-12, cd=0.5e-12,
                  gmd=15e-3, gl=4.5e-3)
    hand = 15e-3 / abs(4.5e-3 + 2j * math.pi * 98e6 * 0.5e-12)
    assert abs(lone.drive_response([98e6])[0]) == pytest.approx(hand, rel=1e-4)


def test_noise_shares_add_up_and_cap_low_is_the_larger(inputs):
    counts = one()
    nominal = synthesis.noise_nv(inputs, counts, corners=("nom",))[0]
    low = synthesis.noise_nv(inputs, counts, corners=("low",))[0]
    assert low > nominal
    assert synthesis.noise_nv(inputs, counts)[0] == pytest.approx(low)
    chosen = synthesis.build(inputs, counts, "low")
    total = chosen.input_noise(synthesis.BAND_POINTS, inputs.temperature_c) ** 2
    shares = chosen.noise_contributions(synthesis.BAND_POINTS, inputs.temperature_c)
    assert sum(shares.values()) == pytest.approx(total, rel=1e-9)


# INPUTS

def write(tmp_path, root, old, new):
    text = (root / "design/synthesis.toml").read_text()
    assert old in text
    path = tmp_path / "design" / "synthesis.toml"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text.replace(old, new))
    (tmp_path / "signoff").mkdir(exist_ok=True)
    (tmp_path / "signoff" / "image_filter.limits.toml").write_text(
        (root / "signoff/image_filter.limits.toml").read_text())
    (tmp_path / "design" / "measured.toml").write_text((root / "design/measured.toml").read_text())
    return path


@pytest.mark.parametrize("old, new, message", [
    ("gm_id = 12.0", "", "missing key transconductor.gm_id"),
    ("gm_id = 12.0", 'gm_id = "high"', "transconductor.gm_id must be a number"),
    ('measured = "design/measured.toml"', "", "missing key measured"),
    ('measured = "design/measured.toml"', 'measured = "design/absent.toml"', "cannot read the measured figures"),
    ("c1_units = [4, 16]", "c1_units = [16, 4]", "search.c1_units must be [low, high]"),
    ("c1_units = [4, 16]", "c1_units = [0, 16]", "search.c1_units must be whole numbers from 1"),
    ("sections = [1, 2, 3]", "sections = [1.5]", "search.sections must hold whole numbers"),
    ("shortlist = 300", "shortlist = 0", "search.shortlist must be a whole number from 1"),
    ("coupling_ratio = 8.0", "coupling_ratio = 7.9", "drive.coupling_ratio must be at least 8"),
    ("coupling_ratio = 8.0", "", "missing key drive.coupling_ratio"),
    ("bias_ma = 0.30", "", "missing key block.bias_ma"),
    ("[block]", "[blocks]", "missing table [block]"),
    ("tolerance = 0.06", "tolerance = 0.06 0.07", "not valid TOML"),
    ('limits = "signoff/image_filter.limits.toml"', 'limits = "signoff/absent.toml"', "cannot read the limits"),
])
def test_bad_inputs_fail_with_the_key_named(tmp_path, root, old, new, message):
    path = write(tmp_path, root, old, new)
    with pytest.raises(synthesis.SynthesisError, match=message.replace("[", r"\[").replace("]", r"\]")):
        synthesis.load(path, root=tmp_path, unit_ff=UNIT_FF)


def test_a_coupling_ratio_of_8_is_taken(tmp_path, root):
    path = write(tmp_path, root, "coupling_ratio = 8.0", "coupling_ratio = 8.0")
    assert synthesis.load(path, root=tmp_path, unit_ff=UNIT_FF).coupling_ratio == 8.0


def test_a_limits_file_without_the_flatness_row_fails(tmp_path, root):
    path = write(tmp_path, root, "tolerance = 0.06", "tolerance = 0.06")
    limits = tmp_path / "signoff" / "image_filter.limits.toml"
    limits.write_text(limits.read_text().replace('name = "flatness"\n', 'name = "flat"\n'))
    with pytest.raises(synthesis.SynthesisError, match="no row flatness"):
        synthesis.load(path, root=tmp_path, unit_ff=UNIT_FF)


def test_a_tolerance_past_the_sweep_fails(inputs):
    with pytest.raises(synthesis.SynthesisError, match="reaches past the synthesis sweep"):
        synthesis.margins(replace(inputs, tolerance=0.2), one())


def test_command_reports_a_missing_inputs_file(tmp_path, capsys):
    assert cli.main(["synthesize", "--inputs", str(tmp_path / "absent.toml")]) == 2
    assert "cannot read the synthesis assumptions" in capsys.readouterr().out


# COMMITTED RESULT

def test_committed_synthesis_is_the_one_the_command_makes(root, tmp_path, monkeypatch):
    monkeypatch.chdir(root)
    out = tmp_path / "synthesized.toml"
    assert synthesis.main(["--out", str(out), "--report", str(tmp_path)]) == 0
    matches_committed("design/synthesized.toml", out.read_text(), "badger-sizer synthesize")
    matches_committed("doc/model/synthesis.rst", (tmp_path / "synthesis.rst").read_text(), "badger-sizer synthesize")


def test_drive_noise_share_against_a_hand_calculation(inputs):
    # the drive's own noise meets the signal at node D, so gmd and the divider refer it to the input
    chosen = synthesis.build(inputs, one(), "low")
    shares = chosen.noise_contributions(synthesis.BAND_POINTS, inputs.temperature_c)
    four_kt = 4 * 1.380649e-23 * (85 + 273.15)
    gate = 16.7 * inputs.drive_input_ff_per_ms * 1e-15
    coupling = gate * inputs.coupling_ratio * 115.49 / 132.84
    omega = 2 * math.pi * synthesis.BAND_POINTS
    bias = 2 * math.pi * 1e6 * gate * inputs.coupling_ratio
    divider = omega * coupling / np.abs(1j * omega * (coupling + gate) + bias)
    hand = 2 * four_kt * inputs.drive_noise_factor / 16.7e-3 / divider ** 2
    assert shares["drive"][0] == pytest.approx(hand, rel=1e-9, abs=0)


# MEASURED DRIVE

DRIVE = measured.Drive(gmd_ms=15.0, gl_ms=3.6, cd_ff=240.0, cin_ff=690.0, cin_n_ff=150.0, cin_p_ff=540.0, noise_nv=3.3,
                       current_ua=1650.0)


@pytest.fixture(scope="module")
def measured_inputs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("drive")
    path = write(folder, ROOT, "tolerance = 0.06", "tolerance = 0.06")
    cells = measured.load(ROOT / "design/measured.toml")
    (folder / "design" / "measured.toml").write_text(measured.toml_text(replace(cells, drive=DRIVE)))
    return synthesis.load(path, root=folder, unit_ff=UNIT_FF)


def test_measured_drive_replaces_the_assumptions(measured_inputs):
    assert measured_inputs.drive_input_ff_per_ms == pytest.approx(690.0 / 15.0)
    assert (measured_inputs.drive_output_ff_per_ms, measured_inputs.load_ff_per_ms) == pytest.approx((16.0, 0.0))
    counts = one(gmd_ms=15.0, gl_ms=3.6)
    drive, load = (float(value[0]) for value in synthesis.drive_current_ma(measured_inputs, counts))
    assert (drive, load) == pytest.approx((1.65, 0.0))


def test_measured_drive_noise_comes_back_through_the_model(measured_inputs):
    chosen = synthesis.build(measured_inputs, one(gmd_ms=15.0, gl_ms=3.6))
    shares = chosen.noise_contributions(synthesis.BAND_POINTS, measured_inputs.temperature_c)
    own = np.sqrt(shares["drive"][0] + shares["load"][0])
    assert measure.band_rms(synthesis.BAND_POINTS, own) * 1e9 == pytest.approx(3.3, rel=1e-6)
    assert measured_inputs.drive_noise_factor == measured_inputs.load_noise_factor


def test_pruning_biquad_matches_the_model_biquad(inputs):
    pole, pole_q, zero = (float(value[0]) for value in synthesis._ideal(inputs, one()))
    biquad = synthesis.build(inputs, one()).ideal_biquad
    scalar = type(biquad)(*(float(np.asarray(value).ravel()[0]) for value in
                            (biquad.gm1, biquad.gm2, biquad.gm3, biquad.gm4, biquad.gm5, biquad.c1, biquad.c2,
                             biquad.c3)))
    assert (pole, pole_q, zero) == pytest.approx((scalar.pole_hz, scalar.pole_q, scalar.zero_hz), rel=1e-12)

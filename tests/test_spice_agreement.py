import re
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from badger_sizer import measure, model, spice

DECK = Path(__file__).resolve().parent / "cases" / "three_node.sp"
TEMP_C = 85
GAIN_MHZ = (40, 60, 68, 88, 110)    # 68 MHz is 150 kHz below the ideal notch
NOISE_HZ = np.linspace(87.5e6, 108e6, 11)

GAIN_LIMIT_DB = 0.1
PHASE_LIMIT_DEG = 1.0
NOISE_LIMIT_DB = 0.2

FILTER = model.Filter(gm1=0.735e-3, gm2=1.1e-3, gm3=1.2e-3, gm4=0.5e-3, c1=1.0e-12, c2=3.7e-12, cx=0.3e-12,
                      c3=0.25e-12, cd=0.4e-12, gmd=15e-3, gl=4.5e-3, noise_factor=3.2, drive_noise_factor=3.0,
                      load_noise_factor=3.0, coupling_hz=1e6, coupling_c=2e-12)
CASES = {"ideal": FILTER, "finite": replace(FILTER, a0=40, pole_hz=1.5e9),
         "gated": replace(FILTER, gate_c=0.6e-12, coupling_c=4.8e-12)}


# FIGURE NAMES

def gain_names(case):
    return [(f"{case}_gain_db_{mhz}", f"{case}_phase_deg_{mhz}") for mhz in GAIN_MHZ]


def noise_names(case):
    return [f"{case}_noise_{hz / 1e3:.0f}" for hz in NOISE_HZ]


def every_name():
    names = []
    for case in CASES:
        names += [name for pair in gain_names(case) for name in pair] + noise_names(case)
    return names


# COMPARISON

def model_figures(filter, case):
    response = filter.response(np.array(GAIN_MHZ) * 1e6)
    figures = {}
    for (gain, phase), value in zip(gain_names(case), response):
        figures[gain] = float(measure.db(value))
        figures[phase] = float(np.degrees(np.angle(value)))
    figures.update(zip(noise_names(case), filter.input_noise(NOISE_HZ, TEMP_C)))
    return figures


def phase_error(simulated, modelled):
    return (simulated - modelled + 180) % 360 - 180


def band_noise_db(figures, case):
    return float(measure.db(measure.band_rms(NOISE_HZ, [figures[name] for name in noise_names(case)])))


def differences(simulated, modelled, case):
    """Simulated minus modelled for every figure of the case, noise as its band RMS."""
    found = {}
    for gain, phase in gain_names(case):
        found[gain] = simulated[gain] - modelled[gain]
        found[phase] = phase_error(simulated[phase], modelled[phase])
    found[f"{case}_band_noise_db"] = band_noise_db(simulated, case) - band_noise_db(modelled, case)
    return found


def misses(simulated, modelled, case):
    limits = {"gain_db": GAIN_LIMIT_DB, "phase_deg": PHASE_LIMIT_DEG, "band_noise_db": NOISE_LIMIT_DB}
    found = {}
    for name, error in differences(simulated, modelled, case).items():
        limit = next(value for kind, value in limits.items() if f"_{kind}" in name)
        if abs(error) > limit:
            found[name] = error
    return found


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    return spice.run(DECK.read_text(), tmp_path_factory.mktemp("three_node"), name="three_node",
                     expect=every_name())


# DECK AGAINST MODEL

def test_deck_values_are_the_model_values():
    text = DECK.read_text()
    values = {name: float(value) for name, value in re.findall(r"^\.param (\w+) = (\S+)$", text, re.M)}
    names = ["gm1", "gm2", "gm3", "gm4", "c1", "c2", "cx", "c3", "cd", "gmd", "gl", "noise_factor",
             "drive_noise_factor", "load_noise_factor", "coupling_hz", "coupling_c", "gate_c"]
    assert {name: values.get(name) for name in names} == {name: getattr(FILTER, name) for name in names}
    assert (values["finite_a0"], values["finite_pole_hz"]) == (CASES["finite"].a0, CASES["finite"].pole_hz)
    assert (values["gated_gate_c"], values["gated_coupling_c"]) == (CASES["gated"].gate_c, CASES["gated"].coupling_c)
    assert (values["inverse_a0"], values["pole_tau"]) == (0, 0)
    assert float(re.search(r"^\.temp (\S+)$", text, re.M).group(1)) == TEMP_C


@pytest.mark.parametrize("case", CASES)
def test_deck_agrees_with_model(simulated, case):
    assert misses(simulated, model_figures(CASES[case], case), case) == {}


@pytest.mark.parametrize("case", CASES)
def test_doubled_gm3_is_caught(simulated, case):
    found = misses(simulated, model_figures(CASES[case].scaled(gm3=2), case), case)
    assert any("_gain_db_" in name for name in found)
    assert any("_phase_deg_" in name for name in found)


@pytest.mark.parametrize("case", CASES)
def test_half_circuit_noise_is_caught(simulated, case):
    # without the factor of 2 for the two independent halves
    solution, out = CASES[case].solve(NOISE_HZ)
    modelled = model_figures(CASES[case], case)
    modelled.update(zip(noise_names(case), np.sqrt(solution.input_noise(out, TEMP_C))))

    found = misses(simulated, modelled, case)
    assert list(found) == [f"{case}_band_noise_db"]
    assert found[f"{case}_band_noise_db"] == pytest.approx(3.01, abs=0.01)


def test_deck_at_27_c_is_caught(tmp_path):
    patched = DECK.read_text().replace(".temp 85\n", ".temp 27\n")
    figures = spice.run(patched, tmp_path, name="three_node", expect=every_name())
    for case in CASES:
        assert list(misses(figures, model_figures(CASES[case], case), case)) == [f"{case}_band_noise_db"]


def test_finite_gain_and_second_pole_are_both_seen(simulated):
    finite = CASES["finite"]
    assert misses(simulated, model_figures(replace(finite, a0=None), "finite"), "finite")
    assert misses(simulated, model_figures(replace(finite, pole_hz=None), "finite"), "finite")


def test_gate_capacitance_is_seen(simulated):
    # the divider of 4.8 pF over 5.4 pF takes 1.02 dB from the gain and adds as much to the referred noise
    found = misses(simulated, model_figures(replace(CASES["gated"], gate_c=0.0), "gated"), "gated")
    gains = [name for name, _ in gain_names("gated")]
    assert sorted(found) == sorted(gains + ["gated_band_noise_db"])
    assert [found[name] for name in gains] == pytest.approx([-1.02] * len(gains), abs=0.01)
    assert found["gated_band_noise_db"] == pytest.approx(1.02, abs=0.02)


# LIMITS

def shifted(figures, name, change):
    figures = dict(figures)
    figures[name] += change
    return figures


@pytest.mark.parametrize("sign", [1, -1])
def test_gain_limit(sign):
    modelled = model_figures(FILTER, "ideal")
    name = "ideal_gain_db_88"
    assert misses(shifted(modelled, name, sign * 0.09), modelled, "ideal") == {}
    assert list(misses(shifted(modelled, name, sign * 0.11), modelled, "ideal")) == [name]


@pytest.mark.parametrize("sign", [1, -1])
def test_phase_limit_across_the_wrap(sign):
    name = "ideal_phase_deg_88"
    modelled = dict(model_figures(FILTER, "ideal"), **{name: sign * 179.6})
    assert misses(dict(modelled, **{name: sign * -179.5}), modelled, "ideal") == {}
    assert list(misses(dict(modelled, **{name: sign * -179.3}), modelled, "ideal")) == [name]
    assert phase_error(sign * -179.5, sign * 179.6) == pytest.approx(sign * 0.9)


@pytest.mark.parametrize("sign", [1, -1])
def test_noise_limit(sign):
    modelled = model_figures(FILTER, "ideal")
    for step, expected in ((0.19, []), (0.21, ["ideal_band_noise_db"])):
        simulated = dict(modelled)
        for name in noise_names("ideal"):
            simulated[name] *= 10 ** (sign * step / 20)
        assert list(misses(simulated, modelled, "ideal")) == expected


# BROKEN DECKS

def test_deck_ngspice_cannot_run_fails(tmp_path):
    garbled = DECK.read_text().replace("Xgm3 xp xn outp outn transconductor", "Xgm3 xp xn outp transconductor")
    with pytest.raises(spice.SpiceError, match="ngspice exit"):
        spice.run(garbled, tmp_path, name="three_node", expect=every_name())


def test_missing_figure_fails(tmp_path):
    garbled = DECK.read_text().replace("{$case}_noise_", "{$case}_density_")
    with pytest.raises(spice.SpiceError, match="printed no ideal_noise_87500"):
        spice.run(garbled, tmp_path, name="three_node", expect=every_name())

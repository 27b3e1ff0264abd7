import math
import subprocess

import numpy as np
import pytest

from badger_sizer import design, measure, measured, spice
from conftest import ROOT, built, matches_committed

CONFIG = "signoff/image_filter.toml"
COMPARED = ("ss_low", 0.0)      # the point where the effective zero Q is held against the core's fit


def simulated(bench, *options):
    """Every corner and temperature of one bench, on the extracted cells unless told --schematic."""
    for path in ("build/netlist/integrator_x.spice", "build/layout/integrator_x.gds", "build/layout/cap_array_c1.gds"):
        built(path)
    result = subprocess.run(["signoff", "sim", CONFIG, bench, *options], cwd=ROOT, capture_output=True, text=True,
                            timeout=1200)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    path = ROOT / f"build/signoff/image_filter.sim.{bench}/spec/values.csv"
    return path, measured.read_values(path)


@pytest.fixture(scope="module")
def integrator():
    return simulated("integrator")


@pytest.fixture(scope="module")
def core():
    return simulated("core")


@pytest.fixture(scope="module")
def schematic(integrator, core):
    """Both benches on the cells' schematic; after the extracted runs, whose folders these take over."""
    return simulated("integrator", "--schematic"), simulated("core", "--schematic")


@pytest.fixture(scope="module")
def filter_design():
    return design.load(ROOT / "design/image_filter.toml")


def test_measured_file_is_what_a_fresh_run_writes(integrator, core, filter_design):
    (path, values), (core_path, core_values) = integrator, core
    fresh = measured.toml_text(measured.from_values(values, core_values, filter_design, path, core_path))
    matches_committed("design/measured.toml", fresh, "make measured")


def single(values, row, key):
    found = values[row][key]
    assert len(found) == 1, (row, key)
    return found[0]


def test_effective_zero_q_against_the_core_fit_on_the_schematic(schematic):
    (_, integrator_values), (_, core_values) = schematic
    effective = single(integrator_values, "integrator_qz_effective", COMPARED)
    fitted = single(core_values, "core_zero_q", COMPARED)
    assert math.copysign(1, effective) == math.copysign(1, fitted)
    assert effective == pytest.approx(fitted, rel=0.2)


def test_effective_zero_q_against_the_core_fit(integrator, core):
    effective = single(integrator[1], "integrator_qz_effective", COMPARED)
    fitted = single(core[1], "core_zero_q", COMPARED)
    print(f"1000/Qz at {COMPARED[0]} {COMPARED[1]:g} C: effective {1e3 / effective:.2f}, core {1e3 / fitted:.2f}")
    assert math.copysign(1, effective) == math.copysign(1, fitted)
    assert effective == pytest.approx(fitted, rel=0.2)


def test_every_core_notch_lies_inside_its_window_at_the_fitted_zero(core, filter_design):
    _, values = core
    low, high = measure.notch_window(filter_design.circuit.notch_mhz * 1e6)
    notches = values["core_notch_frequency"]
    assert len(notches) == 10
    for where in notches:
        notch_mhz = single(values, "core_notch_frequency", where)
        assert low / 1e6 < notch_mhz < high / 1e6, where
        assert single(values, "core_zero", where) == pytest.approx(notch_mhz, rel=0.01), where
        assert single(values, "core_notch_depth", where) > 0, where


# LAG OF AN NGSPICE TRANSCONDUCTOR WITH A KNOWN SECOND POLE

LAG_DECK = """* transconductor of 500 uS with a second pole at 2 GHz into an AC short, and a lead of 42.5 fF
vdp d_p 0 dc 0 ac 0.5
vdn d_n 0 dc 0 ac 0.5 180
* first stage: 1 mS into 1 kohm and 79.577 fF, a pole at 2 GHz
g1p a_p 0 d_p 0 -1m
r1p a_p 0 1k
c1p a_p 0 79.577f
g1n a_n 0 d_n 0 -1m
r1n a_n 0 1k
c1n a_n 0 79.577f
* second stage: 0.5 mS from the first into the short
g2p 0 x_p a_p 0 0.5m
g2n 0 x_n a_n 0 0.5m
vxp x_p 0 0
vxn x_n 0 0
* the same with a lead capacitor from each side of the drive to the short
g3p 0 y_p a_p 0 0.5m
g3n 0 y_n a_n 0 0.5m
cfp d_p y_p 42.5f
cfn d_n y_n 42.5f
vyp y_p 0 0
vyn y_n 0 0
.control
ac lin 381 10meg 200meg
write lag.raw v(d_p) v(d_n) i(vxp) i(vxn) i(vyp) i(vyn)
.endc
.end
"""


@pytest.fixture(scope="module")
def lag_raw(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lag")
    spice.run(LAG_DECK, folder, "lag")
    return spice.read_raw(folder / "lag.raw")[-1][1]


def test_lag_of_a_2_ghz_pole_simulated_in_ngspice(lag_raw):
    freq = np.real(lag_raw["frequency"])
    drive = lag_raw["v(d_p)"] - lag_raw["v(d_n)"]
    current = lag_raw["i(vxp)"] - lag_raw["i(vxn)"]
    for at_hz in (62.38e6, 70e6, 100e6):
        assert measure.lag_deg(freq, current, drive, at_hz) == pytest.approx(
            math.degrees(math.atan(at_hz / 2e9)), abs=0.05)


def test_lead_simulated_in_ngspice_reads_negative(lag_raw):
    freq = np.real(lag_raw["frequency"])
    drive = lag_raw["v(d_p)"] - lag_raw["v(d_n)"]
    current = lag_raw["i(vyp)"] - lag_raw["i(vyn)"]
    at_hz = 62.38e6
    lead = math.atan(2 * math.pi * at_hz * 42.5e-15 / 0.5e-3)
    assert measure.lag_deg(freq, current, drive, at_hz) == pytest.approx(
        math.degrees(math.atan(at_hz / 2e9) - lead), abs=0.05)
    assert measure.lag_deg(freq, current, drive, at_hz) < 0

import numpy as np
import pytest

from badger_sizer import gmid, gmid_study, kit, spice
from conftest import ROOT, matches_committed

TABLES = ROOT / "build" / "gmid"
WIDTH = gmid.Grid().width
AREA = gmid.DIFFUSION_UM * WIDTH
PERIMETER = 2 * (WIDTH + gmid.DIFFUSION_UM)


@pytest.fixture(scope="module")
def tables():
    if not any(TABLES.glob("*.npz")):
        pytest.fail(f"{TABLES} holds no tables; run make sweep first")
    return gmid.Tables(TABLES)


# SECOND SIMULATION OF THE DRIFT AND THE TRIM RANGE
# One nfet at the pair's operating point, swept finely in VGS at 0, 27 and 85 C with the kit's
# whole tt section. The figures are read off the sweeps without the tables.

STEP = 0.0005


@pytest.fixture(scope="module")
def sweeps(tmp_path_factory):
    sweeps = {}
    folder = tmp_path_factory.mktemp("pair")
    for temperature in (gmid_study.COLD, gmid_study.ROOM, gmid_study.HOT):
        deck = "\n".join([
            "pair device over temperature", f".lib {kit.model_library()} tt", f".temp {temperature:g}",
            f"vd d 0 {gmid_study.PAIR_VDS}", "vg g 0 0.8", f"vb b 0 {-gmid_study.PAIR_VSB}",
            f"x1 d g 0 b sky130_fd_pr__nfet_01v8 l={gmid_study.PAIR_L} w={WIDTH:g} nf=1 ad={AREA:g} as={AREA:g} "
            f"pd={PERIMETER:g} ps={PERIMETER:g}",
            ".control", "save @m.x1.msky130_fd_pr__nfet_01v8[id] @m.x1.msky130_fd_pr__nfet_01v8[gm]",
            f"dc vg 0.4 1.2 {STEP}", "wrdata sweep.txt @m.x1.msky130_fd_pr__nfet_01v8[id] "
            "@m.x1.msky130_fd_pr__nfet_01v8[gm]", ".endc", ".end"]) + "\n"
        where = folder / f"{temperature:g}"
        spice.run(deck, where, "pair")
        data = np.loadtxt(where / "sweep.txt")
        sweeps[temperature] = {"vgs": data[:, 0], "id": np.abs(data[:, 1]), "gm": data[:, 3]}
    return sweeps


def at_gm_id(sweep, gm_id):
    ratio = sweep["gm"] / sweep["id"]
    index = int(np.flatnonzero(ratio >= gm_id)[-1])
    return np.interp(gm_id, ratio[index:index + 2][::-1], sweep["id"][index:index + 2][::-1])


def gm_at_current(sweep, current):
    return float(np.interp(current, sweep["id"], sweep["gm"]))


def test_ptat_drift_against_direct_sweeps(tables, sweeps):
    gm_id = 12.0
    current = at_gm_id(sweeps[gmid_study.ROOM], gm_id)
    gm = {temperature: gm_at_current(sweep, current * gmid_study._kelvin(temperature) / gmid_study._kelvin(27.0))
          for temperature, sweep in sweeps.items()}
    direct = 100 * (gm[gmid_study.HOT] - gm[gmid_study.COLD]) / gm[gmid_study.ROOM]
    study = gmid_study.ptat_drift(tables, "tt")
    table = float(np.interp(gm_id, gmid_study.GM_ID, study["span"]))
    assert table == pytest.approx(direct, abs=0.3), (table, direct)


def test_trim_range_in_gm_against_direct_sweep(tables, sweeps):
    sweep = sweeps[gmid_study.ROOM]
    current = at_gm_id(sweep, gmid_study.TRIM_GM_ID)
    base = gm_at_current(sweep, current)
    direct = [100 * (gm_at_current(sweep, current * factor) / base - 1) for factor in gmid_study.TRIM_CURRENT]
    table = gmid_study.gm_exponent(tables, "tt")["trim_gm"]
    assert table == pytest.approx(direct, abs=0.5), (table, direct)


def test_gm_exponent_against_direct_sweep(tables, sweeps):
    sweep = sweeps[gmid_study.ROOM]
    current = at_gm_id(sweep, gmid_study.TRIM_GM_ID)
    slope = np.gradient(np.log(sweep["gm"]), np.log(sweep["id"]))
    direct = float(np.interp(current, sweep["id"], slope))
    row = gmid_study.gm_exponent(tables, "tt")
    order = np.argsort(row["gm_id"])
    table = float(np.interp(gmid_study.TRIM_GM_ID, row["gm_id"][order], row["exponent"][order]))
    assert table == pytest.approx(direct, abs=0.02), (table, direct)


# COMMITTED REPORT

def test_committed_report_matches_a_fresh_study(tables):
    matches_committed("doc/gmid.rst", gmid_study.report(gmid_study.run(TABLES)), "badger-sizer study gmid")

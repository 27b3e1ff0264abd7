import math
from dataclasses import asdict

import pytest

from badger_sizer import design, measured, transconductors
from badger_sizer.measured import MeasuredError
from conftest import ROOT

ROWS = ("gm1_lag_notch", "gm2_lag_notch", "gm3_lag_notch", "gm4_lag_notch", "integrator_gx", "integrator_cx",
        "integrator_gout", "integrator_cout", "core_zero_q")


@pytest.fixture(scope="module")
def filter_design():
    return design.load(ROOT / "design/image_filter.toml")


def values_csv(path, rows):
    lines = ["row,where,value,unit,netlist"]
    lines += [f"{row},{where},{value},,schematic" for row, where, value in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def from_rows(folder, rows, filter_design):
    """The figures from one values.csv that holds the rows of both benches."""
    values = measured.read_values(values_csv(folder / "values.csv", rows))
    return measured.from_values(values, values, filter_design)


def bench_rows(zero_q=None, skip=()):
    """Every row of the integrator and core benches that the file takes, at tt 0 and 85 C and one corner more."""
    rows = []
    for index, row in enumerate(ROWS):
        if row in skip:
            continue
        for where, offset in (("tt temp=0", 0.0), ("tt temp=85", 1.0), ("ss_low temp=0", 2.0)):
            rows.append((row, where, 10.0 * (index + 1) + offset))
    if zero_q is not None:
        rows = [row for row in rows if row[0] != "core_zero_q"]
        rows += [("core_zero_q", where, value) for where, value in zero_q.items()]
    return rows


def test_typical_figures_are_the_mean_of_both_temperatures(filter_design, tmp_path):
    found = from_rows(tmp_path, bench_rows(), filter_design)
    assert found.lags_deg == {"gm1": 10.5, "gm2": 20.5, "gm3": 30.5, "gm4": 40.5}
    assert (found.gx_us, found.cx_ff, found.gout_us, found.cout_ff) == (50.5, 60.5, 70.5, 80.5)
    assert found.inverse_zero_q == pytest.approx({"tt 0": 1 / 90, "tt 85": 1 / 91, "ss_low 0": 1 / 92})
    assert found.lead_ff == pytest.approx(filter_design.circuit.lead_ff)
    assert found.units["gm1"] == filter_design.circuit.integrators["gm1"]


def test_file_round_trip_to_its_printed_digits(filter_design, tmp_path):
    found = from_rows(tmp_path, bench_rows(), filter_design)
    path = tmp_path / "measured.toml"
    path.write_text(measured.toml_text(found))
    again = measured.load(path)
    assert again.lags_deg == found.lags_deg
    assert again.inverse_zero_q == pytest.approx(found.inverse_zero_q, abs=0.5e-6)
    assert again.mim_ff["x"]["nom"] == pytest.approx(found.mim_ff["x"]["nom"], abs=0.05)


def test_cell_mim_counts_the_lead_and_the_miller_capacitors(filter_design):
    circuit = filter_design.circuit
    law = measured.kits.mim_law("nom")
    miller_x, miller_out = circuit.cmfb["compensation_x"], circuit.cmfb["compensation_out"]
    found = measured.cell_mim_ff(circuit)
    assert found["x"]["nom"] == pytest.approx(law.unit_ff(miller_x.w_um, miller_x.l_um) + circuit.lead_ff)
    assert found["out"]["nom"] == pytest.approx(law.unit_ff(miller_out.w_um, miller_out.l_um))
    assert found["x"]["low"] < found["x"]["nom"] < found["x"]["high"]


@pytest.mark.parametrize("row", ["gm3_lag_notch", "integrator_cx", "core_zero_q"])
def test_missing_row_is_named(filter_design, tmp_path, row):
    path = values_csv(tmp_path / "values.csv", bench_rows(skip=(row,)))
    with pytest.raises(MeasuredError, match=row):
        measured.from_values(measured.read_values(path), measured.read_values(path), filter_design, path, path)


def test_missing_temperature_is_named(filter_design, tmp_path):
    rows = [row for row in bench_rows() if not (row[0] == "integrator_gx" and row[1] == "tt temp=85")]
    path = values_csv(tmp_path / "values.csv", rows)
    with pytest.raises(MeasuredError, match="integrator_gx at tt"):
        measured.from_values(measured.read_values(path), measured.read_values(path), filter_design, path, path)


@pytest.mark.parametrize("line, says", [
    ("integrator_gx,tt temp=0,abc,,schematic", "garbled"),
    ("integrator_gx,tt temp=0,nan,,schematic", "is nan"),
    ("integrator_gx,tt temp=0", "garbled"),
])
def test_garbled_values_fail(tmp_path, line, says):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + line + "\n")
    with pytest.raises(MeasuredError, match=says):
        measured.read_values(path)


def test_zero_q_with_no_temperature_fails(filter_design, tmp_path):
    rows = bench_rows() + [("core_zero_q", "tt", 95.0)]
    path = values_csv(tmp_path / "values.csv", rows)
    with pytest.raises(MeasuredError, match="names no temperature"):
        measured.from_values(measured.read_values(path), measured.read_values(path), filter_design, path, path)


def test_a_row_printed_twice_at_one_point_fails(filter_design, tmp_path):
    rows = bench_rows() + [("integrator_cx", "tt temp=0", 61.0)]
    path = values_csv(tmp_path / "values.csv", rows)
    with pytest.raises(MeasuredError, match="integrator_cx is printed 2 times at tt 0 C"):
        measured.from_values(measured.read_values(path), measured.read_values(path), filter_design, path, path)


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(MeasuredError, match="cannot read"):
        measured.read_values(tmp_path / "none.csv")


@pytest.mark.parametrize("old, new, says", [
    ("[typical]", "[typical_figures]", r"missing table \[typical\]"),
    ("gm2 = ", "gm2 = 0.5 #", "units.gm2 must be a whole number"),
    ("cx_ff = ", "cx_ff = -", "cx_ff must be above zero"),
    ('"tt 0" = ', '"tt 0" = "x" #', "inverse_zero_q.tt 0 must be a number"),
])
def test_garbled_file_fails(tmp_path, old, new, says):
    text = (ROOT / "design/measured.toml").read_text()
    assert old in text
    path = tmp_path / "measured.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(MeasuredError, match=says):
        measured.load(path)


# THE DRIVE

DRIVE_FIGURES = {"drive_gmd": 15.0, "drive_gl": 3.6, "drive_cd": 240.0, "drive_cin": 690.0, "drive_cin_n": 150.0,
                 "drive_cin_p": 540.0, "drive_noise": 3.3}


def drive_rows(skip=()):
    """The drive bench's rows at tt 0 and 85 C and one corner more, the current at ss_high 85 C and tt."""
    rows = []
    for row, value in DRIVE_FIGURES.items():
        if row not in skip:
            rows += [(row, "tt temp=0", 0.9 * value), (row, "tt temp=85", 1.1 * value), (row, "ss_low temp=0", 2 * value)]
    if "drive_current" not in skip:
        rows += [("drive_current", "ss_high temp=85", 1650.0), ("drive_current", "tt temp=85", 1400.0)]
    return rows


def with_drive(folder, filter_design, rows):
    values = measured.read_values(values_csv(folder / "values.csv", bench_rows()))
    drive_path = values_csv(folder / "drive.csv", rows)
    return measured.from_values(values, values, filter_design, drive=measured.read_values(drive_path),
                                drive_path=drive_path)


def test_drive_figures_round_trip(filter_design, tmp_path):
    found = with_drive(tmp_path, filter_design, drive_rows())
    assert asdict(found.drive) == pytest.approx(dict(gmd_ms=15.0, gl_ms=3.6, cd_ff=240.0, cin_ff=690.0, cin_n_ff=150.0,
                                                     cin_p_ff=540.0, noise_nv=3.3, current_ua=1650.0))
    path = tmp_path / "measured.toml"
    path.write_text(measured.toml_text(found))
    assert asdict(measured.load(path).drive) == pytest.approx(asdict(found.drive), abs=0.05)


def test_no_drive_leaves_no_drive_table(filter_design, tmp_path):
    found = from_rows(tmp_path, bench_rows(), filter_design)
    assert found.drive is None
    assert "[drive]" not in measured.toml_text(found)


def test_command_writes_the_drive_table(tmp_path, capsys):
    values = values_csv(tmp_path / "values.csv", bench_rows())
    drive = values_csv(tmp_path / "drive.csv", drive_rows())
    out = tmp_path / "measured.toml"
    assert measured.main([str(values), "--core", str(values), "--drive", str(drive),
                          "--design", str(ROOT / "design/image_filter.toml"), "--out", str(out)]) == 0
    assert measured.load(out).drive.current_ua == 1650.0


@pytest.mark.parametrize("row, says", [
    ("drive_cin", "no drive_cin at tt"),
    ("drive_noise", "no drive_noise at tt"),
    ("drive_current", "no drive_current at ss_high 85 C"),
])
def test_drive_values_missing_a_row_fail(filter_design, tmp_path, row, says):
    with pytest.raises(MeasuredError, match=says):
        with_drive(tmp_path, filter_design, drive_rows(skip=(row,)))


def test_drive_figure_of_zero_fails(filter_design, tmp_path):
    rows = [row if row[0] != "drive_gl" else (row[0], row[1], 0.0) for row in drive_rows()]
    with pytest.raises(MeasuredError, match="drive figure gl_ms must be above zero"):
        with_drive(tmp_path, filter_design, rows)


@pytest.mark.parametrize("old, new, says", [
    ("cin_ff = 690.0\n", "", "drive.cin_ff must be a number, not None"),
    ("gmd_ms = 15.000", 'gmd_ms = "15"', "drive.gmd_ms must be a number"),
    ("current_ua = 1650.0", "current_ua = -1650.0", "current_ua must be above zero"),
    ("[drive]", "[[drive]]", "key drive must be a table"),
])
def test_garbled_drive_table_fails(filter_design, tmp_path, old, new, says):
    text = measured.toml_text(with_drive(tmp_path, filter_design, drive_rows()))
    assert old in text
    path = tmp_path / "measured.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(MeasuredError, match=says):
        measured.load(path)


# THE LEAD OF THE SIZING

def cells(inverse, lead_ff=40.0, gm1=4, notch_mhz=62.0):
    return measured.Measured(path=ROOT, notch_mhz=notch_mhz, units={"gm1": gm1}, lead_ff=lead_ff, input_ff=5.0,
                             mim_ff={}, lags_deg={}, gx_us=1.0, cx_ff=800.0, gout_us=1.0, cout_ff=3600.0,
                             inverse_zero_q=inverse)


def lead_angle(lead_ff, gm1, notch_mhz=62.0, unit_s=125e-6):
    return 2 * math.pi * notch_mhz * 1e6 * lead_ff * 1e-15 / (gm1 * unit_s)


@pytest.mark.parametrize("inverse", [{"a": -0.004, "b": 0.010}, {"a": 0.010, "b": -0.004}])
def test_lead_centres_the_inverse_zero_q_in_both_orders(inverse):
    found = transconductors.lead_ff(cells(inverse), 125e-6, 4, 62e6)
    # the middle of -0.004 and 0.010 is +0.003: too much lead by that angle
    assert found == pytest.approx((lead_angle(40.0, 4) - 0.003) * 4 * 125e-6 / (2 * math.pi * 62e6) * 1e15)
    assert found < 40.0


def test_lead_follows_a_new_gm1_count():
    found = transconductors.lead_ff(cells({"a": -0.002, "b": 0.002}), 125e-6, 6, 62e6)
    assert found == pytest.approx(60.0)


def test_lead_never_goes_below_zero():
    assert transconductors.lead_ff(cells({"a": 0.5, "b": 0.6}), 125e-6, 4, 62e6) == 0.0


@pytest.mark.parametrize("shift, held", [(0.99, True), (1.01, False)])
def test_lead_within_one_femtofarad_is_kept(shift, held):
    # an inverse zero Q of this middle asks for a lead of 40 fF less shift
    middle = lead_angle(shift, 4)
    found = transconductors.lead_ff(cells({"a": middle - 0.001, "b": middle + 0.001}), 125e-6, 4, 62e6)
    assert (found == 40.0) is held
    if not held:
        assert found == pytest.approx(40.0 - shift)


def test_bench_names_the_rows_the_file_takes():
    text = (ROOT / "signoff/image_filter.toml").read_text()
    for row in ROWS:
        assert f'name = "{row}"' in text

import tomllib

import pytest

from badger_sizer import cli, design

GOOD = """kit = "sky130"
[mim_unit]
w_um = 8.0
l_um = 8.0
[cap_array_c1]
units_per_side = 8
[cap_array_c2]
units_per_side = 28
"""


def write(tmp_path, text):
    path = tmp_path / "image_filter.toml"
    path.write_text(text)
    return path


def test_design_loads_with_the_synthesized_counts(root):
    loaded = design.load(root / "design/image_filter.toml")
    units = tomllib.loads((root / "design/synthesized.toml").read_text())["units"]
    assert loaded.kit == "sky130"
    assert (loaded.mim_unit.w_um, loaded.mim_unit.l_um) == (8.0, 8.0)
    assert loaded.units_per_side == {"cap_array_c1": units["c1"], "cap_array_c2": units["c2"]}


@pytest.mark.parametrize("old, new, key", [
    ('kit = "sky130"', 'kit = "nokit"', "kit"),
    ("units_per_side = 8", 'units_per_side = "eight"', "cap_array_c1.units_per_side"),
    ("units_per_side = 28", "units_per_side = 1", "cap_array_c2.units_per_side"),
    ("units_per_side = 28", "units_per_side = 2.5", "cap_array_c2.units_per_side"),
    ("w_um = 8.0", "w_um = 1.99", "mim_unit.w_um"),
    ("l_um = 8.0", "l_um = 30.01", "mim_unit.l_um"),
    ("w_um = 8.0\n", "", "mim_unit.w_um"),
    ("units_per_side = 8", "units_per_side = 8 8", "units_per_side"),
    ("[cap_array_c2]", "[cap_array_c2", "cap_array_c2"),
])
def test_bad_design_names_file_and_key(tmp_path, old, new, key):
    path = write(tmp_path, GOOD.replace(old, new))
    with pytest.raises(design.DesignError) as error:
        design.load(path)
    assert str(path) in str(error.value)
    assert key in str(error.value)


def test_limits_of_the_unit_size_load(tmp_path):
    loaded = design.load(write(tmp_path, GOOD.replace("w_um = 8.0", "w_um = 2.0").replace("l_um = 8.0", "l_um = 30.0")))
    assert (loaded.mim_unit.w_um, loaded.mim_unit.l_um) == (2.0, 30.0)


def test_missing_design_fails(tmp_path):
    with pytest.raises(design.DesignError, match="cannot read"):
        design.load(tmp_path / "absent.toml")


def test_command_reports_the_bad_key(tmp_path, capsys):
    path = write(tmp_path, GOOD.replace('kit = "sky130"', 'kit = "nokit"'))
    assert cli.main(["netlist", "--design", str(path), "--out", str(tmp_path / "out")]) == 2
    message = capsys.readouterr().err
    assert str(path) in message and "key kit" in message and "nokit" in message
    assert not (tmp_path / "out").exists()


def test_lead_capacitance_against_the_kit_law(root):
    lead = design.load(root / "design/image_filter.toml").circuit.lead
    # Ca (W + dw)(L + dw) with Ca 2.0 fF/um2 and dw 0.15 um at nominal
    hand = 2.0 * (lead.w_um + 0.15) * (lead.l_um + 0.15)
    assert design.load(root / "design/image_filter.toml").circuit.lead_ff == pytest.approx(hand, rel=1e-9)


def test_lead_below_the_generator_size_is_named(root, tmp_path):
    text = (root / "design/image_filter.toml").read_text()
    old = text[text.index("capacitor = {w_um = "):].split("}", 1)[0] + "}"
    path = write(tmp_path, text.replace(old, "capacitor = {w_um = 1.5, l_um = 1.5}"))
    with pytest.raises(design.DesignError, match="lead.capacitor.w_um"):
        design.load(path)

import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from badger_sizer import design, kit, spice
from conftest import built

# capacitance seen by V1 at 1 MHz
MEASURE = """.control
ac lin 1 1meg 1meg
let cap_ff = -imag(i(V1)) / (2 * pi * 1e6) * 1e15
echo "cap_ff = $&cap_ff"
quit
.endc
.end
"""

UNIT_DECK = """* one MiM unit at the {corner} capacitor corner
{library}
X1 top 0 sky130_fd_pr__cap_mim_m3_1 w={w:g} l={l:g}
V1 top 0 dc 0 ac 1
""" + MEASURE

ARRAY_DECK = """* extracted cap_array_c1 seen from x_p, x_n and vss at AC ground
{library}
.include {netlist}
.options rshunt=1e15
X1 x_p 0 0 cap_array_c1
V1 x_p 0 dc 0 ac 1
""" + MEASURE


def committed_design(root):
    return design.load(root / "design/image_filter.toml")


def hand_c1_ff(root, law):
    loaded = committed_design(root)
    size = loaded.mim_unit
    return loaded.units_per_side["cap_array_c1"] * law.unit_ff(size.w_um, size.l_um)


def test_law_is_read_from_the_kit():
    nominal = kit.mim_law("nom")
    assert (nominal.ca_ff_um2, nominal.dw_um) == pytest.approx((2.0, 0.15))
    assert nominal.unit_ff(8, 8) == pytest.approx(132.8, abs=0.1)
    assert kit.mim_law("high").unit_ff(8, 8) / nominal.unit_ff(8, 8) - 1 == pytest.approx(0.142, abs=0.002)
    assert kit.mim_law("low").unit_ff(8, 8) / nominal.unit_ff(8, 8) - 1 == pytest.approx(-0.130, abs=0.002)


def fake_kit(tmp_path, text):
    folder = tmp_path / "sky130A" / "libs.tech" / "combined" / "continuous"
    folder.mkdir(parents=True)
    (folder / "parameters_cap_nom.spice").write_text(text)
    return tmp_path


def test_garbled_parameter_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path, ".param sw_cap_mim_ca = {2e-15+corner_factor*zz}\n")))
    with pytest.raises(kit.KitError, match="parameters_cap_nom.spice: no readable .param sw_cap_mim_ca"):
        kit.mim_law("nom")


def test_missing_parameter_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path, ".param sw_cap_mim_ca = {2e-15+corner_factor*0.0}\n")))
    with pytest.raises(kit.KitError, match="sw_cap_mim_dw"):
        kit.mim_law("nom")
    with pytest.raises(kit.KitError, match="cannot read"):
        kit.mim_law("high")


def test_unknown_kit_and_corner_fail():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.mim_law("nom", kit="nokit")
    with pytest.raises(kit.KitError, match="typical"):
        kit.mim_law("typical")


def simulate_unit(corner, size, workdir):
    deck = UNIT_DECK.format(corner=corner, library=spice.library_line(spice.CAP_SECTIONS[corner]),
                            w=size.w_um, l=size.l_um)
    return spice.run(deck, workdir / corner, "unit", expect=["cap_ff"])["cap_ff"]


def test_unit_against_kit_law_at_cap_corners(root, tmp_path):
    size = committed_design(root).mim_unit
    corners = ("nom", "high", "low")
    with ThreadPoolExecutor(len(corners)) as pool:
        simulated = dict(zip(corners, pool.map(lambda corner: simulate_unit(corner, size, tmp_path), corners)))
    for corner in corners:
        hand = kit.mim_law(corner).unit_ff(size.w_um, size.l_um)
        assert simulated[corner] == pytest.approx(hand, rel=0.01), corner


def extracted_devices(path):
    found = []
    for line in path.read_text().splitlines():
        match = re.match(r"^X\S*\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\s+(.*)$", line)
        if match:
            size = dict(re.findall(r"(\w+)=(\S+)", match.group(3)))
            found.append((match.group(1), match.group(2), float(size["w"]), float(size["l"])))
    return found


def test_extracted_units_of_c1_against_kit_law(root):
    netlist = built("build/extracted/cap_array_c1.spice")
    law = kit.mim_law("nom")
    hand = hand_c1_ff(root, law)
    for port in ("x_p", "x_n"):
        units = [law.unit_ff(w, l) for top, bottom, w, l in extracted_devices(netlist) if (top, bottom) == (port, "vss")]
        assert sum(units) == pytest.approx(hand, rel=0.02), port


@pytest.mark.xfail(strict=True, reason="listed miss in tests/misses.md: wiring parasitics of cap_array_c1")
def test_extracted_c1_with_wiring_against_kit_law(root, tmp_path):
    netlist = built("build/extracted/cap_array_c1.spice")
    deck = ARRAY_DECK.format(library=spice.library_line("tt"), netlist=netlist)
    simulated = spice.run(deck, tmp_path, "array", expect=["cap_ff"])["cap_ff"]
    hand = hand_c1_ff(root, kit.mim_law("nom"))
    assert simulated == pytest.approx(hand, rel=0.02)

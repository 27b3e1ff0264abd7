import klayout.db as kdb
import pytest

from badger_sizer import wires
from badger_sizer.wires import WireError
from conftest import ROOT

MET1, VIA1, MET2, VIA2, MET3 = (68, 20), (68, 44), (69, 20), (69, 44), (70, 20)
MET1_LABEL, MET2_LABEL = (68, 5), (69, 5)


def write(path, boxes, labels, cell="top"):
    """boxes as (layer, x0, y0, x1, y1) and labels as (text, layer, x, y), all in nm"""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, x0, y0, x1, y1 in boxes:
        top.shapes(layout.layer(*layer)).insert(kdb.Box(x0, y0, x1, y1))
    for text, layer, x, y in labels:
        top.shapes(layout.layer(*layer)).insert(kdb.Text(text, x, y))
    layout.write(str(path))
    return path


@pytest.fixture
def straight(tmp_path):
    return write(tmp_path / "straight.gds",
                 [(MET2, 0, 0, 12345, 320), (MET2, 0, 2000, 9870, 2320)],
                 [("a", MET2_LABEL, 6000, 160), ("b", MET2_LABEL, 4000, 2160)])


@pytest.fixture
def bend(tmp_path):
    # L of met2, then met3 onwards from a via2 at the top of the L
    return write(tmp_path / "bend.gds",
                 [(MET2, 0, 0, 5000, 320), (MET2, 4680, 0, 5000, 8000),
                  (VIA2, 4700, 7700, 4980, 7980), (MET3, 4680, 7680, 14680, 8000)],
                 [("bend", MET2_LABEL, 2000, 160)])


def test_straight_wires(straight):
    lengths = wires.net_lengths(straight, "top", ["a", "b"])
    assert lengths["a"] == pytest.approx(12.345, abs=1e-3)
    assert lengths["b"] == pytest.approx(9.870, abs=1e-3)


def test_bend_and_via_add_up(bend):
    assert wires.net_lengths(bend, "top", ["bend"], {"met2": wires.ROUTING["met2"]})["bend"] == \
        pytest.approx(12.680, abs=1e-3)
    assert wires.net_lengths(bend, "top", ["bend"])["bend"] == pytest.approx(22.680, abs=1e-3)


def test_label_on_drawing_layer(tmp_path):
    path = write(tmp_path / "drawing.gds", [(MET2, 0, 0, 4000, 320)], [("a", MET2, 1000, 160)])
    assert wires.net_lengths(path, "top", ["a"])["a"] == pytest.approx(4.0, abs=1e-3)


def test_mismatch_either_order():
    lengths = {"p": 10.0, "n": 9.5}
    assert wires.mismatch(lengths, "p", "n") == pytest.approx(0.05)
    assert wires.mismatch(lengths, "n", "p") == pytest.approx(0.05)


def test_mismatch_of_nothing():
    with pytest.raises(WireError, match="n"):
        wires.mismatch({"p": 10.0, "n": 0.0}, "p", "n")


def test_missing_label(straight):
    with pytest.raises(WireError, match="net c .*cell top"):
        wires.net_lengths(straight, "top", ["a", "c"])


def test_missing_cell(straight):
    with pytest.raises(WireError, match="other"):
        wires.net_lengths(straight, "other", ["a"])


def test_missing_file(tmp_path):
    with pytest.raises(WireError, match="absent.gds"):
        wires.net_lengths(tmp_path / "absent.gds", "top", ["a"])


def test_label_on_no_metal(tmp_path):
    path = write(tmp_path / "stray.gds", [(MET2, 0, 0, 4000, 320)], [("a", MET2_LABEL, 1000, 5000)])
    with pytest.raises(WireError, match="no met2"):
        wires.net_lengths(path, "top", ["a"])


def test_via_joins_two_labels(tmp_path):
    # met1 from p, met2 from q, one net through the via1 where they cross
    path = write(tmp_path / "joined.gds",
                 [(MET1, 0, 0, 6000, 230), (VIA1, 5850, -15, 6110, 245), (MET2, 5820, -45, 6140, 7000)],
                 [("p", MET1_LABEL, 1000, 115), ("q", MET2_LABEL, 5980, 5000)])
    lengths = wires.net_lengths(path, "top", ["p", "q"])
    assert lengths["p"] == pytest.approx(lengths["q"], abs=1e-6)
    assert lengths["p"] == pytest.approx(6.000 + 7.045, abs=1e-3)


def test_built_outputs():
    path = ROOT / "build/layout/gm_unit.gds"
    if not path.is_file():
        pytest.skip(f"{path} is not built, so the gm_unit output wires are not measured")
    lengths = wires.net_lengths(path, "gm_unit", ["outp", "outn"], {"met2": wires.ROUTING["met2"]})
    print(f"gm_unit on met2: outp {lengths['outp']:.3f} um, outn {lengths['outn']:.3f} um, "
          f"mismatch {wires.mismatch(lengths, 'outp', 'outn'):.2%}")


def test_a_via3_over_a_capm_joins_met4_to_the_top_plate_only(tmp_path):
    # a MiM: met3 bottom plate, capm over it, a via3 on the capm up to met4; and a plain via3 elsewhere
    met4, via3, capm = (71, 20), (70, 44), (89, 44)
    path = write(tmp_path / "mim.gds",
                 [(MET3, 0, 0, 8000, 8000), (capm, 200, 200, 7800, 7800), (via3, 3000, 3000, 3320, 3320),
                  (met4, 2900, 2900, 3420, 12000), (MET3, 10000, 0, 20000, 320), (via3, 10100, 0, 10420, 320),
                  (met4, 10000, 0, 10520, 5000)],
                 [("bottom", (70, 5), 1000, 1000), ("top", (71, 5), 3100, 11000), ("wire", (70, 5), 15000, 160)])
    lengths = wires.net_lengths(path, "top", ["bottom", "top", "wire"], {"met4": wires.ROUTING["met4"]})
    # the top plate's met4 stays its own; the plain via3 joins its met3 and met4
    assert lengths["bottom"] == 0
    assert lengths["top"] == pytest.approx((520 * 9100) / 320 / 1000, abs=1e-3)
    assert lengths["wire"] == pytest.approx((520 * 5000) / 320 / 1000, abs=1e-3)

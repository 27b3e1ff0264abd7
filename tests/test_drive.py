from dataclasses import replace

import pytest

from badger_sizer import design, drive, gmid, kit
from badger_sizer.devices import Device, SizingError
from conftest import ROOT

MARGIN = drive.SATURATION_MARGIN


@pytest.fixture(scope="module")
def committed():
    circuit = design.load(ROOT / "design/image_filter.toml").circuit
    return circuit, drive.sizes_from_design(circuit), drive.cmfb_from_design(circuit)


@pytest.fixture(scope="module")
def tables():
    return gmid.Tables(ROOT / "build/gmid")


# THE HEADROOM CHECK

@pytest.mark.parametrize("margin_mv, refused", [(49.9, True), (50.1, False)])
def test_check_just_either_side_of_the_margin(margin_mv, refused):
    found = [(0.200, "pair_n", "tt", 0.0), (margin_mv / 1e3, "tail_p", "ss", 85.0), (0.120, "load", "ff", 0.0)]
    if refused:
        with pytest.raises(SizingError, match=r"drive tail_p keeps 49\.9 mV over Vdsat at ss 85 C"):
            drive.check_headroom(found)
    else:
        assert drive.check_headroom(found)[1] == "tail_p"


def test_least_margin_in_both_orders():
    low, high = (0.061, "load_tail", "ff", 85.0), (0.070, "pair_p", "ss", 0.0)
    assert drive.check_headroom([low, high]) == low
    assert drive.check_headroom([high, low]) == low


def test_an_empty_headroom_list_fails():
    with pytest.raises(ValueError):
        drive.check_headroom([])


def margin_of(tables, sizes, cmfb, vcm, name, corner, temperature):
    found = drive.headroom(tables, sizes, vcm, cmfb, corners=(corner,), temperatures=(temperature,))
    return next(value for value, device, _, _ in found if device == name)


def crossing(low, high, inside, steps=18):
    """The two settings either side of where the margin crosses, by bisection; inside(setting) is True above it."""
    assert inside(high) and not inside(low)
    for _ in range(steps):
        middle = (low + high) / 2
        if inside(middle):
            high = middle
        else:
            low = middle
    return low, high


@pytest.mark.parametrize("name, corner, temperature", [("tail_p", "ss", 85.0), ("load_tail", "ss", 85.0)])
def test_a_narrow_tail_is_refused_by_name(tables, committed, name, corner, temperature):
    circuit, sizes, cmfb = committed
    vcm = circuit.bias["vcm"]
    device = getattr(sizes, name)

    def with_fingers(fingers):
        return replace(sizes, **{name: Device(device.kind, device.length, int(fingers), device.finger_width)})

    def inside(fingers):
        return margin_of(tables, with_fingers(round(fingers)), cmfb, vcm, name, corner, temperature) >= MARGIN

    low, high = crossing(device.fingers / 8, device.fingers * 2, inside, steps=10)
    low, high = round(low), round(high)
    while inside(low) and low > 1:
        low -= 1
    high = low + 1
    assert inside(high) and not inside(low)
    narrow = drive.headroom(tables, with_fingers(low), vcm, cmfb, corners=(corner,), temperatures=(temperature,))
    with pytest.raises(SizingError, match=f"drive {name} keeps"):
        drive.check_headroom(narrow)
    wide = drive.headroom(tables, with_fingers(high), vcm, cmfb, corners=(corner,), temperatures=(temperature,))
    assert drive.check_headroom(wide)[0] >= MARGIN


def test_a_pair_source_too_low_is_refused_by_name(tables, committed):
    """The PMOS pair's VDS is its source over node D: a replica that holds the source too low starves it."""
    circuit, sizes, cmfb = committed
    vcm = circuit.bias["vcm"]

    def inside(vsp):
        return margin_of(tables, replace(sizes, vsp=vsp), cmfb, vcm, "pair_p", "ff", 85.0) >= MARGIN

    low, high = crossing(vcm + 0.05, sizes.vsp, inside)
    with pytest.raises(SizingError, match="drive pair_p keeps"):
        drive.check_headroom(drive.headroom(tables, replace(sizes, vsp=low), vcm, cmfb, corners=("ff",),
                                            temperatures=(85.0,)))
    assert margin_of(tables, replace(sizes, vsp=high), cmfb, vcm, "pair_p", "ff", 85.0) >= MARGIN


def test_committed_drive_keeps_its_margin_everywhere(tables, committed):
    circuit, sizes, cmfb = committed
    least = drive.check_headroom(drive.headroom(tables, sizes, circuit.bias["vcm"], cmfb))
    assert least[0] >= MARGIN


# COUPLING CAPACITORS

@pytest.mark.parametrize("asked_ff", [300.0, 800.0, 2500.0, 4300.0])
def test_coupling_units_give_at_least_what_is_asked(asked_ff):
    side, count = drive.coupling_units(asked_ff)
    law = kit.mim_law("nom")
    given = count * law.unit_ff(side, side)
    assert side <= drive.COUPLING_SIDE_UM
    assert asked_ff <= given < asked_ff + count * 2 * law.ca_ff_um2 * (side + law.dw_um) * 0.01 + 1e-9


def test_committed_coupling_is_the_ratio_times_the_gates(committed):
    """Cc of each gate at least the synthesis's ratio times the tables' gate and the measured wiring."""
    circuit, _, _ = committed
    law = kit.mim_law("nom")
    for side, part in circuit.drive.coupling.items():
        coupling = part.count * law.unit_ff(part.unit.w_um, part.unit.l_um)
        assert coupling >= 8 * (circuit.drive.cin_ff[side] + circuit.drive.wiring_ff[side]), side


# THE DESIGN FILE

def test_design_gives_back_its_sizes(committed):
    circuit, sizes, _ = committed
    for name, transistor in circuit.drive.devices.items():
        device = getattr(sizes, name)
        assert (device.kind, device.length, device.fingers, device.finger_width) == (
            transistor.device, transistor.l_um, transistor.fingers, transistor.w_um), name
    assert sizes.pair_p_ua == pytest.approx(circuit.drive.pair_n_ua + circuit.drive.load_ua)


@pytest.mark.parametrize("old, new, says", [
    ("coupling_p = {", "coupling_q = {", "missing key drive.coupling_p"),
    ("vbn = 1.200", "vbn = 2.500", "drive.vbn is 2.5, above 1.8"),
    ("cin_ff = {n =", "cin_ff = {m =", "missing key drive.cin_ff.n"),
])
def test_a_garbled_drive_table_fails(tmp_path, old, new, says):
    text = (ROOT / "design/image_filter.toml").read_text()
    assert old in text
    path = tmp_path / "image_filter.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(design.DesignError, match=says):
        design.load(path)

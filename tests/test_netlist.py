from badger_sizer import design, netlist


def devices(text):
    rows = [line.split() for line in text.splitlines() if line.startswith("X")]
    return [(row[1], row[2], row[3], row[4:]) for row in rows]


def test_c1_ports_and_units(root):
    text = netlist.cap_array("cap_array_c1", design.load(root / "design/image_filter.toml"))
    assert ".subckt cap_array_c1 x_p x_n vss" in text
    found = devices(text)
    assert sum(top == "x_p" and bottom == "vss" for top, bottom, _, _ in found) == 8
    assert sum(top == "x_n" and bottom == "vss" for top, bottom, _, _ in found) == 8
    assert sum(top == bottom == "vss" for top, bottom, _, _ in found) == 20
    assert {model for _, _, model, _ in found} == {"sky130_fd_pr__cap_mim_m3_1"}
    assert {tuple(size) for _, _, _, size in found} == {("w=8", "l=8")}


def test_c2_bottom_plates_face_the_drive_node(root):
    text = netlist.cap_array("cap_array_c2", design.load(root / "design/image_filter.toml"))
    assert ".subckt cap_array_c2 out_p out_n d_p d_n vss" in text
    found = devices(text)
    assert sum((top, bottom) == ("out_p", "d_p") for top, bottom, _, _ in found) == 28
    assert sum((top, bottom) == ("out_n", "d_n") for top, bottom, _, _ in found) == 28
    assert sum(top == bottom == "vss" for top, bottom, _, _ in found) == netlist.dummy_count(28) == 34

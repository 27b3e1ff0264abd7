import dataclasses
from collections import namedtuple
from pathlib import Path

import pytest

from badger_sizer import cell_rows, design, kit, netlist, spice

Element = namedtuple("Element", "nodes model parameters")
TEMPERATURE = 27.0
STEP_V = 0.010


@pytest.fixture
def filter_design(root):
    return design.load(root / "design/image_filter.toml")


def devices(text):
    rows = [line.split() for line in text.splitlines() if line.startswith("X")]
    return [(row[1], row[2], row[3], row[4:]) for row in rows]


def elements(text):
    """Instance lines by name, their nodes, model or subcircuit and parameters."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("X"):
            continue
        fields = line.split()
        words = [field for field in fields[1:] if "=" not in field]
        parameters = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
        found[fields[0]] = Element(tuple(words[:-1]), words[-1], parameters)
    return found


def ports(text, cell):
    [line] = [line for line in text.splitlines() if line.startswith(f".subckt {cell} ")]
    return tuple(line.split()[2:])


# CAP ARRAYS

def test_c1_ports_and_units(filter_design):
    count = filter_design.units_per_side["cap_array_c1"]
    text = netlist.cap_array("cap_array_c1", filter_design)
    assert ".subckt cap_array_c1 x_p x_n vss" in text
    found = devices(text)
    assert sum(top == "x_p" and bottom == "vss" for top, bottom, _, _ in found) == count
    assert sum(top == "x_n" and bottom == "vss" for top, bottom, _, _ in found) == count
    assert sum(top == bottom == "vss" for top, bottom, _, _ in found) == netlist.dummy_count(count)
    assert {model for _, _, model, _ in found} == {"sky130_fd_pr__cap_mim_m3_1"}
    unit = filter_design.mim_unit
    assert {tuple(size) for _, _, _, size in found} == {(f"w={unit.w_um:g}", f"l={unit.l_um:g}")}


def test_c2_bottom_plates_face_the_drive_node(filter_design):
    count = filter_design.units_per_side["cap_array_c2"]
    text = netlist.cap_array("cap_array_c2", filter_design)
    assert ".subckt cap_array_c2 out_p out_n d_p d_n vss" in text
    found = devices(text)
    assert sum((top, bottom) == ("out_p", "d_p") for top, bottom, _, _ in found) == count
    assert sum((top, bottom) == ("out_n", "d_n") for top, bottom, _, _ in found) == count
    assert sum(top == bottom == "vss" for top, bottom, _, _ in found) == netlist.dummy_count(count)


# a full ring round the interleaved core, 2 x 4 for 4 units, 4 x 13 for 26
@pytest.mark.parametrize("count, dummies", [(4, 16), (8, 20), (26, 38), (28, 34)])
def test_dummy_count(count, dummies):
    assert netlist.dummy_count(count) == dummies


# TRANSCONDUCTORS

def drain_through_cascode(found, gate):
    """Outputs that the devices gated by this node drive through their cascodes."""
    pairs = [element for element in found.values() if element.nodes[1] == gate]
    return {cascode.nodes[0] for pair in pairs for cascode in found.values() if cascode.nodes[2] == pair.nodes[0]}


def test_gm_unit_ports_and_devices(filter_design):
    text = netlist.gm_unit(filter_design)
    assert ports(text, "gm_unit") == netlist.PORTS["gm_unit"]
    found = elements(text)
    letters = "ABCDEFGH"[:filter_design.circuit.gm_unit["pair"].fingers]
    assert sorted(found) == sorted([f"XM{device}{letter}" for device in "1234" for letter in letters] + ["XM5"])
    for letter in letters:
        # each pair finger over its own cascode finger, through a node of its own
        assert found[f"XM1{letter}"].nodes == (f"a_n{letter}", "inp", "tail", "vss")
        assert found[f"XM2{letter}"].nodes == (f"a_p{letter}", "inn", "tail", "vss")
        assert found[f"XM3{letter}"].nodes == ("outn", "vcasn", f"a_n{letter}", "vss")
        assert found[f"XM4{letter}"].nodes == ("outp", "vcasn", f"a_p{letter}", "vss")
    assert found["XM5"].nodes == ("tail", "vtail", "vss", "vss")

    # a rise of inp draws current from outn
    assert drain_through_cascode(found, "inp") == {"outn"}
    assert drain_through_cascode(found, "inn") == {"outp"}


def unit_instances(found, prefix):
    """gm_unit instances of one transconductor, each as {gm_unit port: node}."""
    chosen = [element for name, element in found.items() if name.startswith(f"X{prefix}_")]
    assert {element.model for element in chosen} == {"gm_unit"}
    return [dict(zip(netlist.PORTS["gm_unit"], element.nodes)) for element in chosen]


def connected(inputs, outputs):
    return {"inp": inputs[0], "inn": inputs[1], "outp": outputs[0], "outn": outputs[1],
            "vtail": "vtail", "vcasn": "vcasn", "vss": "vss"}


@pytest.mark.parametrize("cell, node, transconductors", [
    ("integrator_x", "x", {"G1": ("gm1", ("d_p", "d_n"), ("x_p", "x_n")),
                           "G2": ("gm2", ("out_p", "out_n"), ("x_n", "x_p"))}),
    ("integrator_out", "out", {"G3": ("gm3", ("x_p", "x_n"), ("out_p", "out_n")),
                               "G4": ("gm4", ("fb_p", "fb_n"), ("out_n", "out_p"))}),
])
def test_integrator_transconductors_and_miller_capacitors(filter_design, cell, node, transconductors):
    text = netlist.WRITERS[cell](filter_design)
    assert ports(text, cell) == netlist.PORTS[cell]
    found = elements(text)
    for prefix, (name, inputs, outputs) in transconductors.items():
        instances = unit_instances(found, prefix)
        assert len(instances) == filter_design.circuit.integrators[name]
        assert all(instance == connected(inputs, outputs) for instance in instances), name

    capacitor = filter_design.circuit.cmfb[f"compensation_{node}"]
    miller = sorted(element.nodes for name, element in found.items()
                    if element.model == netlist.MIM and name.startswith("XCC"))
    assert miller == [(f"{node}_n", "control"), (f"{node}_p", "control")]
    for name, element in found.items():
        if element.model == netlist.MIM and name.startswith("XCC"):
            assert element.parameters == {"w": f"{capacitor.w_um:g}", "l": f"{capacitor.l_um:g}"}
    others = {name for name, element in found.items() if element.model == netlist.MIM and not name.startswith("XCC")}
    assert others == ({"XCFP", "XCFN"} if node == "x" else set())
    assert found["XMCP"].nodes[0] == f"{node}_p"
    assert found["XMCN"].nodes[0] == f"{node}_n"


def test_lead_capacitors_join_each_side_of_node_d_to_the_same_side_of_node_x(filter_design):
    found = elements(netlist.integrator_x(filter_design))
    lead = filter_design.circuit.lead
    # top plate on node X, bottom plate on the driven node D
    assert (found["XCFP"].nodes, found["XCFN"].nodes) == (("x_p", "d_p"), ("x_n", "d_n"))
    for name in ("XCFP", "XCFN"):
        assert found[name].parameters == {"w": f"{lead.w_um:g}", "l": f"{lead.l_um:g}"}


def test_no_lead_table_means_no_lead_capacitor(filter_design):
    bare = dataclasses.replace(filter_design, circuit=dataclasses.replace(filter_design.circuit, lead=None))
    assert "XCF" not in netlist.integrator_x(bare)


SIZES = {
    "gm_unit": {"XM1": "pair", "XM2": "pair", "XM3": "cascode", "XM4": "cascode", "XM5": "tail"},    # and a finger each
    "loads": {"XMLP": "source", "XMLN": "source", "XMCP": "cascode", "XMCN": "cascode"},
    "cmfb": {"XMSP": "sense", "XMRP": "sense", "XMSN": "sense", "XMRN": "sense", "XMTP": "tail", "XMTN": "tail",
             "XMMD": "mirror", "XMMO": "mirror"},
}


DRIVE_SIZES = {
    "drive": {f"X{name}": key for name, _, _, _, _, key in cell_rows.DRIVE_TRANSISTORS},
    "cmfb": {f"X{name}": key for name, _, _, _, _, key in cell_rows.DRIVE_CMFB},
}


def test_drive_widths_are_fingers_by_finger_width(filter_design):
    circuit = filter_design.circuit
    found = elements(netlist.drive(filter_design))
    transistors = {name for name, element in found.items() if element.model in netlist.MODELS.values()}
    assert transistors == set(DRIVE_SIZES["drive"]) | set(DRIVE_SIZES["cmfb"])
    for group, table in (("drive", circuit.drive.devices), ("cmfb", circuit.cmfb)):
        for name, role in DRIVE_SIZES[group].items():
            device, element = table[role], found[name]
            assert element.model == f"sky130_fd_pr__{device.device}_01v8", name
            assert float(element.parameters["l"]) == pytest.approx(device.l_um), name
            assert float(element.parameters["w"]) == pytest.approx(device.w_um * device.fingers), name
            assert int(element.parameters["nf"]) == device.fingers, name


def test_drive_follows_its_input(filter_design):
    """The p-side input drives d_n through both pairs, which invert, so node D follows the input."""
    found = elements(netlist.drive(filter_design))
    assert found["XMNP"].nodes[:3] == ("d_n", "gn_p", "sn")
    assert found["XMPP"].nodes[:3] == ("d_n", "gp_p", "sp")
    coupling = filter_design.circuit.drive.coupling
    for side in ("N", "P"):
        plus = [name for name in found if name.startswith(f"XC{side}P")]
        assert len(plus) == coupling[side.lower()].count
        # top plate on the gate, bottom plate on the driven input
        assert {found[name].nodes for name in plus} == {(f"g{side.lower()}_p", "inp")}


@pytest.mark.parametrize("cell", [name for name in netlist.CELLS if name not in ("drive", "bias", "image_filter")])
def test_widths_are_fingers_by_finger_width(filter_design, cell):
    circuit = filter_design.circuit
    tables = {"gm_unit": circuit.gm_unit, "loads": circuit.load, "cmfb": circuit.cmfb}
    groups = ["gm_unit"] if cell == "gm_unit" else ["loads", "cmfb"]
    found = elements(netlist.WRITERS[cell](filter_design))
    transistors = {name for name, element in found.items() if element.model in netlist.MODELS.values()}
    stacked = {name for name in transistors if name[:3] in ("XM1", "XM2", "XM3", "XM4")}
    assert {name[:3] for name in stacked} | (transistors - stacked) == {name for group in groups for name in SIZES[group]}

    for group in groups:
        for name, role in SIZES[group].items():
            device = tables[group][role]
            # the stacked pair and cascodes are written a finger per instance
            chosen = sorted(element for element in stacked if element[:3] == name) or [name]
            assert len(chosen) == (device.fingers if chosen != [name] else 1), name
            total_w = sum(float(found[one].parameters["w"]) for one in chosen)
            total_nf = sum(int(found[one].parameters["nf"]) for one in chosen)
            for one in chosen:
                element = found[one]
                assert element.model == f"sky130_fd_pr__{device.device}_01v8", one
                assert float(element.parameters["l"]) == pytest.approx(device.l_um), one
            assert total_w == pytest.approx(device.w_um * device.fingers), name
            assert total_nf == device.fingers, name


def sign_deck(loaded):
    circuit = loaded.circuit
    vcm = circuit.bias["vcm"]
    tail_a = circuit.tail_ua[circuit.codes["tt"]] * 1e-6
    lines = [
        "* gm_unit with its outputs held at vcm, inp stepped over inn",
        *kit.fet_library("tt"), f".temp {TEMPERATURE:g}",
        netlist.gm_unit(loaded),
        "vdd vdd 0 1.8",
        f"vcasn vcasn 0 {circuit.bias['vcasn']:g}",
        f"itail vdd vtail {tail_a:.6e}",
        netlist.transistor("BT", "vtail", "vtail", "0", "0", circuit.gm_unit["tail"]),
        f"vinp inp 0 {vcm:g}",
        f"vinn inn 0 {vcm:g}",
        f"voutp outp 0 {vcm:g}",
        f"voutn outn 0 {vcm:g}",
        "x1 inp inn outp outn vtail vcasn 0 gm_unit",
        ".control",
        "op",
        "let outp_even_ua = -i(voutp) * 1e6",
        "let outn_even_ua = -i(voutn) * 1e6",
        "echo outp_even_ua = $&outp_even_ua",
        "echo outn_even_ua = $&outn_even_ua",
        f"alter @vinp[dc] = {vcm + STEP_V:g}",
        "op",
        "let outp_step_ua = -i(voutp) * 1e6",
        "let outn_step_ua = -i(voutn) * 1e6",
        "echo outp_step_ua = $&outp_step_ua",
        "echo outn_step_ua = $&outn_step_ua",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def test_rise_of_inp_draws_current_from_outn(root, filter_design, tmp_path):
    names = ["outp_even_ua", "outn_even_ua", "outp_step_ua", "outn_step_ua"]
    figures = spice.run(sign_deck(filter_design), tmp_path, "sign", expect=names)
    outn = figures["outn_step_ua"] - figures["outn_even_ua"]
    outp = figures["outp_step_ua"] - figures["outp_even_ua"]
    assert outn > 0
    assert outp == pytest.approx(-outn, rel=0.05)

    # each pair device sees half of the step
    gm_us = design.read_toml(root / "design/image_filter.toml")["gm_unit"]["gm_us"]
    assert (outn - outp) / 2 / (STEP_V / 2) == pytest.approx(gm_us, rel=0.1)


def imported(module):
    """Modules of the package that a module imports, at its top or inside a function."""
    import ast

    tree = ast.parse(Path(netlist.__file__).with_name(f"{module}.py").read_text())
    found = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.ImportFrom) and node.level == 1:
            found |= {node.module} if node.module else {alias.name for alias in node.names}
    return found


def test_netlist_and_placer_do_not_import_each_other():
    assert "placer" not in imported("netlist")
    assert "netlist" not in imported("placer")


def test_bias_widths_are_fingers_by_finger_width(filter_design):
    devices = filter_design.circuit.bias_cell.devices
    found = elements(netlist.bias(filter_design))
    assert set(found) == {f"X{name}" for name, *_ in cell_rows.BIAS_TRANSISTORS}
    for name, drain, gate, source, bulk, key in cell_rows.BIAS_TRANSISTORS:
        element, device = found[f"X{name}"], devices[key]
        assert element.nodes == (drain, gate, source, bulk)
        assert element.model == netlist.MODELS[device.device]
        assert int(element.parameters["nf"]) == device.fingers
        assert float(element.parameters["w"]) == pytest.approx(device.w_um * device.fingers)
        assert float(element.parameters["l"]) == pytest.approx(device.l_um)


# BLOCK

def block_instances(text):
    """{instance: (cell, nets)} of the block's .subckt."""
    inside, found = False, {}
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", "image_filter"]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and words and words[0].startswith("x"):
            found[words[0]] = (words[-1], words[1:-1])
    return found


def cell_ports(cell):
    return netlist.ARRAYS[cell]["ports"] if cell in netlist.ARRAYS else netlist.PORTS[cell]


def floating_ports(text):
    """(instance, port) of every cell port whose net no other pin or block port reaches."""
    instances = block_instances(text)
    block_ports = set(ports(text, "image_filter"))
    pins = {}
    for instance, (cell, nets) in instances.items():
        for port, net in zip(cell_ports(cell), nets):
            pins.setdefault(net, []).append((instance, port))
    return [pin for net, found in pins.items() if len(found) == 1 and net not in block_ports for pin in found]


def test_block_ports_follow_the_architecture(filter_design):
    text = netlist.image_filter(filter_design)
    trims = tuple(f"trim{bit}" for bit in range(cell_rows.BIAS_BITS))
    assert ports(text, "image_filter") == ("inp", "inn", "outp", "outn", "iref", *trims, "vdd", "vss")


def test_every_cell_port_is_connected_and_none_floats(filter_design):
    text = netlist.image_filter(filter_design)
    instances = block_instances(text)
    assert sorted(cell for cell, _ in instances.values()) == sorted(
        ("bias", "drive", "integrator_x", "integrator_out", "cap_array_c1", "cap_array_c2"))
    for instance, (cell, nets) in instances.items():
        assert len(nets) == len(cell_ports(cell)), instance
    assert floating_ports(text) == []
    # every block port reaches a cell
    reached = {net for _, nets in instances.values() for net in nets}
    assert set(ports(text, "image_filter")) <= reached


def test_a_port_left_on_its_own_net_is_found(filter_design):
    text = netlist.image_filter(filter_design)
    # the drive's vbn on a net of its own leaves the bias cell's vbn output alone as well
    line = next(line for line in text.splitlines() if line.startswith("xd "))
    broken = text.replace(line, line.replace(" vbn ", " vbn_open ", 1))
    assert sorted(floating_ports(broken)) == [("xb", "vbn"), ("xd", "vbn")]


def test_block_nodes_join_the_cells_as_the_biquad_needs(filter_design):
    instances = block_instances(netlist.image_filter(filter_design))

    def net(instance, port):
        cell, nets = instances[instance]
        return nets[cell_ports(cell).index(port)]

    # node D: the drive's output and its own sense, gm1's inputs and the lead, C2's bottom plates
    assert {net("xd", "d_p"), net("xd", "sense_p"), net("xx", "d_p"), net("xc2", "d_p")} == {"d_p"}
    # node X: C1, the CMFB of integrator_x and gm3's inputs
    assert {net("xx", "x_p"), net("xx", "sense_p"), net("xo", "x_p"), net("xc1", "x_p")} == {"x_p"}
    # node out: the output, gm2's and gm4's inputs, its CMFB and C2's top plates
    assert {net("xo", "out_p"), net("xo", "fb_p"), net("xo", "sense_p"), net("xx", "out_p"),
            net("xc2", "out_p")} == {"outp"}
    # the drive's triode gates sit at the rails
    assert (net("xd", "vrn"), net("xd", "vrp")) == ("vdd", "vss")


def test_a_cell_with_the_wrong_port_count_fails(filter_design, monkeypatch):
    monkeypatch.setitem(netlist.BLOCK, "xc1", ("cap_array_c1", "x_p vss"))
    with pytest.raises(design.DesignError, match="2 nets for the 3 ports of cap_array_c1"):
        netlist.image_filter(filter_design)

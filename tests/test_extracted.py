import pytest

from badger_sizer import design, extracted, kit, spice
from conftest import ROOT, built

NFET = "sky130_fd_pr__nfet_01v8"

FINGERS = f"""* two cells as Magic writes them
.subckt inner a b vss
X0 a g m vss {NFET} ad=0.29 pd=2.58 as=0.145 ps=1.29 w=1 l=0.5
X1 m g a vss {NFET} ad=0.145 pd=1.29 as=0.29 ps=2.58 w=1 l=0.5
X2 a g m vss {NFET} ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=1
X3 m m m vss {NFET} ad=0 pd=0 as=0.58 ps=5.16 w=1 l=0.5
C0 a vss 1.5e-15
.ends inner
.subckt outer p q vss
X7 p q vss inner
X8 q p vss vss {NFET} ad=0.29 pd=2.58 as=0.29 ps=2.58 w=2
+ l=0.5 nf=2
.ends outer
"""


def instances(text, cell):
    return {words[0]: words for words in extracted.subcircuits(text)[cell][1]}


# MERGING FINGERS

def test_fingers_on_one_pair_of_nets_merge_with_their_areas_summed():
    merged = instances(extracted.merge_fingers(FINGERS), "inner")
    # X1 is X0 drawn the other way round: its source area joins X0's drain area on net a
    assert merged["X0"] == ["X0", "a", "g", "m", "vss", NFET, "l=0.5", "w=2", "nf=2",
                            "ad=0.58", "as=0.29", "pd=5.16", "ps=2.58"]
    assert "X1" not in merged
    # another length stays apart, and so does the dummy
    assert merged["X2"][6:9] == ["l=1", "w=1", "nf=1"]
    assert merged["X3"][1:4] == ["m", "m", "m"]


def test_merging_keeps_other_lines_and_cells():
    text = extracted.merge_fingers(FINGERS)
    assert "C0 a vss 1.5e-15" in text
    outer = instances(text, "outer")
    assert outer["X7"] == ["X7", "p", "q", "vss", "inner"]
    assert outer["X8"][6:9] == ["l=0.5", "w=2", "nf=2"]


@pytest.mark.parametrize("line, says", [
    (f"X9 a g m vss {NFET} w=1 l=0.5 ad=lots", "not a number"),
    (f"X9 a g m vss {NFET} w=1 l=0.5 mult=2", "cannot be merged"),
])
def test_a_finger_that_cannot_be_merged_fails(line, says):
    with pytest.raises(extracted.NetlistError, match=says):
        extracted.merge_fingers(FINGERS.replace(".ends inner", f"{line}\n.ends inner"))


# DEVICES UNDER A PLACED CELL

def test_devices_are_named_in_the_placed_cells_scope():
    found = {device.path: device for device in extracted.devices(FINGERS, "outer", "xo")}
    assert found["x7.x0"].probe == f"xo.x7.x0.m{NFET}"
    assert found["x7.x0"].nets == ("p", "x7.g", "x7.m", "vss")
    assert found["x8"].nets == ("q", "p", "vss", "vss")
    assert extracted.shorted(found["x7.x3"])
    assert not extracted.shorted(found["x7.x0"])


def test_a_missing_cell_or_a_wrong_port_count_fails():
    with pytest.raises(extracted.NetlistError, match="no subcircuit nocell"):
        extracted.devices(FINGERS, "nocell", "x")
    with pytest.raises(extracted.NetlistError, match="2 nets for the 3 ports of inner"):
        extracted.devices(FINGERS.replace("X7 p q vss inner", "X7 p q inner"), "outer", "xo")


# MERGED AGAINST UNMERGED IN NGSPICE

def test_merged_gm_unit_simulates_as_its_fingers(tmp_path):
    """The extracted gm_unit and its merged copy, side by side at tt, where the kit's corner threshold shift is
    zero: the same currents at DC and at 62 MHz."""
    loaded = design.load(ROOT / "design/image_filter.toml")
    text = built("build/extracted/gm_unit.spice").read_text()
    merged = extracted.merge_fingers(text).replace(".subckt gm_unit", ".subckt gm_merged").replace(
        ".ends gm_unit", ".ends gm_merged")
    assert merged.count(f" {NFET} ") < text.count(f" {NFET} ") / 3
    bias = loaded.circuit.bias
    deck = "\n".join([
        "* gm_unit extracted and merged",
        *kit.fet_library("tt"), ".temp 27", text, merged,
        f"vip ip 0 dc {bias['vcm']:g} ac 0.5", f"vin in 0 dc {bias['vcm']:g} ac 0.5 180",
        f"vcas vcasn 0 {bias['vcasn']:g}", "vtail vtail 0 0.62",
        "va1 a1 0 1.2", "vb1 b1 0 1.2", "va2 a2 0 1.2", "vb2 b2 0 1.2",
        "x1 ip in a1 b1 vtail vcasn 0 gm_unit", "x2 ip in a2 b2 vtail vcasn 0 gm_merged",
        ".control", "op",
        "let dc1 = i(vb1)", "let dc2 = i(vb2)",
        "echo dc_one = $&dc1", "echo dc_two = $&dc2",
        "ac lin 1 62e6 62e6",
        "let re1 = real(i(vb1) - i(va1))", "let im1 = imag(i(vb1) - i(va1))",
        "let re2 = real(i(vb2) - i(va2))", "let im2 = imag(i(vb2) - i(va2))",
        "echo re_one = $&re1", "echo im_one = $&im1", "echo re_two = $&re2", "echo im_two = $&im2",
        ".endc", ".end"])
    found = spice.run(deck, tmp_path, "merged", expect=["dc_one", "dc_two", "re_one", "re_two", "im_one", "im_two"])
    assert abs(found["dc_one"]) > 1e-6
    assert found["dc_two"] == pytest.approx(found["dc_one"], rel=1e-4)
    assert found["re_two"] == pytest.approx(found["re_one"], rel=1e-4)
    assert found["im_two"] == pytest.approx(found["im_one"], rel=1e-3, abs=1e-3 * abs(found["re_one"]))


# THE OP BENCH ON THE EXTRACTED BLOCK

def extracted_block():
    return extracted.merge_fingers(built("build/extracted/image_filter.spice").read_text())


def test_op_bench_finds_every_gm1_tail_and_leaves_the_dummies_out():
    from badger_sizer import bench

    loaded = design.load(ROOT / "design/image_filter.toml")
    text = extracted_block()
    tails = bench.gm1_tails(loaded, text)
    # one merged tail under each gm1 unit, each on its own tail net
    assert len(tails) == loaded.circuit.integrators["gm1"]
    found = bench.block_devices(loaded, text)
    dummies = [device.probe for device in found if extracted.shorted(device)]
    # a dummy island at each end of every gm_unit at least
    assert len(dummies) >= sum(loaded.circuit.integrators.values())
    chosen = bench.saturated(loaded, text)
    assert not set(dummies) & set(chosen)
    # the drive's four gate bias devices and the DAC's seven switches, found by their gates; with no code
    # every branch counts
    triode = [device.probe for device in found
              if device.nets[1] in bench.TRIODE_GATES and not extracted.shorted(device)]
    assert len(triode) == 11
    assert not set(triode) & set(chosen)
    assert len(chosen) == len(found) - len(dummies) - len(triode)


def test_a_triode_list_that_misses_a_device_fails_on_the_block():
    import dataclasses

    from badger_sizer import bench

    loaded = design.load(ROOT / "design/image_filter.toml")
    short = dataclasses.replace(loaded, circuit=dataclasses.replace(loaded.circuit, triode=loaded.circuit.triode[:3]))
    with pytest.raises(bench.BenchError, match="11 devices gated by a rail or a trim input in the netlist simulated "
                                               "and 3"):
        bench.saturated(short, extracted_block())


@pytest.mark.parametrize("word, value", [("1.2642k", 1264.2), ("142.1", 142.1), ("2.5u", 2.5e-6), ("3meg", 3e6),
                                         ("1e3", 1000.0)])
def test_a_scale_letter_reads_as_its_factor(word, value):
    assert extracted._value(word, "X1") == pytest.approx(value, rel=1e-12)


# DRAWN JUNCTIONS AGAINST MAGIC'S

def areas(text, cell):
    """Drain and source area on each net of one cell, summed over its transistors."""
    found = {}
    for words in extracted.subcircuits(text)[cell][1]:
        nets = [word for word in words[1:] if "=" not in word]
        sizes = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        if nets[-1] not in extracted.MODELS:
            continue
        for net, key in ((nets[0], "ad"), (nets[2], "as")):
            found[net] = found.get(net, 0.0) + float(sizes[key])
    return found


@pytest.mark.parametrize("cell, nets", [
    ("gm_unit", ("outn", "outp", "vss")),
    ("integrator_x", ("lp", "ln", "control", "mirror", "sp", "sn", "vdd")),
])
def test_netlist_diffusions_are_those_magic_extracts(cell, nets):
    from badger_sizer import netlist

    loaded = design.load(ROOT / "design/image_filter.toml")
    drawn = areas(netlist.WRITERS[cell](loaded), cell)
    found = areas(built(f"build/extracted/{cell}.spice").read_text(), cell)
    assert {net: round(found[net], 4) for net in nets} == {net: round(drawn[net], 4) for net in nets}
    # the cascode nodes, which Magic leaves unnamed, each a bare stripe of a pair finger and its cascode
    if cell == "gm_unit":
        bare = sorted(round(area, 4) for net, area in found.items() if net not in netlist.PORTS[cell] and net != "tail")
        assert bare == sorted(round(area, 4) for net, area in drawn.items() if net.startswith(("a_n", "a_p")))


# FLATTENING

def test_flatten_expands_every_instance_with_its_path():
    flat = extracted.flatten(FINGERS, "outer")
    lines = flat.splitlines()
    assert lines[0] == ".subckt outer p q vss"
    assert lines[-1] == ".ends outer"
    assert f"X7_X0 p X7_g X7_m vss {NFET} ad=0.29 pd=2.58 as=0.145 ps=1.29 w=1 l=0.5" in lines
    assert "CX7_0 p vss 1.5e-15" in lines
    # the outer device keeps its name, and its continuation line joins it
    assert f"X8 q p vss vss {NFET} ad=0.29 pd=2.58 as=0.29 ps=2.58 w=2 l=0.5 nf=2" in lines
    assert len(lines) == 2 + 4 + 1 + 1


def test_flatten_of_a_flat_netlist_keeps_its_top():
    flat = extracted.flatten(FINGERS, "inner")
    assert extracted.flatten(flat, "inner") == flat


@pytest.mark.parametrize("text, message", [
    (FINGERS, "no subcircuit missing"),
    (FINGERS.replace("X7 p q vss inner", "X7 p q inner"), "X7: 2 nets for the 3 ports of inner"),
    (FINGERS.replace("C0 a vss 1.5e-15", "V0 a vss 1"), "X7_V0: element V cannot be flattened"),
])
def test_flatten_refuses_what_it_cannot_expand(text, message):
    top = "missing" if message.startswith("no subcircuit") else "outer"
    with pytest.raises(extracted.NetlistError, match=message):
        extracted.flatten(text, top)


# BREAKING THE COMMON-MODE LOOPS

PFET = "sky130_fd_pr__pfet_01v8"
SIZE = "l=0.5 w=1 nf=1"


def loop_block(skip=None):
    """A flat block with a sense pair on each side of X, out and D into a diode-connected mirror, and a pair
    of another transconductor on x_p."""
    lines = [".subckt image_filter inp inn outp outn vdd vss"]
    for node, plus, minus in (("x", "x_p", "x_n"), ("o", "outp", "outn"), ("d", "d_p", "d_n")):
        for side, net in (("p", plus), ("n", minus)):
            if net != skip:
                lines.append(f"X{node}s{side} {node}_mirror {net} {node}_s vss {NFET} {SIZE}")
        lines.append(f"X{node}m {node}_mirror {node}_mirror vdd vdd {PFET} {SIZE}")
    lines += [f"Xg3 g3_a x_p g3_t vss {NFET} {SIZE}", f"Xg3c outn vcasn g3_a vss {NFET} {SIZE}", ".ends image_filter"]
    return "\n".join(lines) + "\n"


def test_every_sense_pair_moves_to_its_own_nets():
    from badger_sizer import bench

    broken = extracted.subcircuits(bench.break_loops(loop_block()))["image_filter"]
    assert broken[0] == ["inp", "inn", "outp", "outn", "vdd", "vss", *bench.LOOP_PORTS]
    gates = {words[0]: words[2] for words in broken[1]}
    assert (gates["Xxsp"], gates["Xxsn"], gates["Xosp"], gates["Xosn"], gates["Xdsp"], gates["Xdsn"]) == (
        "sx_p", "sx_n", "so_p", "so_n", "sd_p", "sd_n")
    # the other transconductor's input stays on the node
    assert gates["Xg3"] == "x_p"


def test_a_node_with_no_sense_device_fails():
    from badger_sizer import bench

    with pytest.raises(bench.BenchError, match="no common-mode sense device on outn"):
        bench.break_loops(loop_block(skip="outn"))


def test_a_block_without_an_inner_node_fails():
    from badger_sizer import bench

    text = loop_block().replace("d_n", "dn")
    with pytest.raises(bench.BenchError, match="no net d_n"):
        bench.break_loops(text)


def test_a_block_that_has_a_loop_port_already_fails():
    from badger_sizer import bench

    text = loop_block().replace(".subckt image_filter inp", ".subckt image_filter x_p inp")
    with pytest.raises(bench.BenchError, match="already has a port x_p"):
        bench.break_loops(text)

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
    """The extracted gm_unit and its merged copy, side by side: the same currents at DC and at 62 MHz."""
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


# THE OP BENCH ON EXTRACTED CELLS

def extracted_cells():
    return extracted.merge_fingers("\n".join(built(f"build/extracted/{name}.spice").read_text()
                                             for name in ("gm_unit", "integrator_x", "integrator_out", "drive",
                                                          "bias")))


def test_op_bench_finds_every_gm1_tail_and_leaves_the_dummies_out():
    from badger_sizer import bench

    loaded = design.load(ROOT / "design/image_filter.toml")
    text = extracted_cells()
    tails = bench.gm1_tails(loaded, text)
    # one merged tail under each gm1 unit, each on its own tail net
    assert len(tails) == loaded.circuit.integrators["gm1"]
    placed = bench.placed(loaded, text)
    dummies = [device.probe for devices in placed.values() for device in devices if extracted.shorted(device)]
    # a dummy island at each end of every gm_unit; the drive's pair rows and the bias cell's mirrors have their own
    assert len([probe for probe in dummies if not probe.startswith(("xd.", "xb."))]) == sum(loaded.circuit.integrators.values())
    chosen = bench.saturated(loaded, text)
    assert not set(dummies) & set(chosen)
    # the drive's four gate bias devices are in triode by design
    biasing = [device.probe for device in placed["drive"] if device.nets[1] in bench.TRIODE_GATES]
    assert len(biasing) == 4
    assert not set(biasing) & set(chosen)
    # and the DAC's seven switches, found by their gates, with no code: every branch counts
    switches = [device.probe for device in placed["bias"]
                if device.nets[1] in bench.SWITCH_GATES and not extracted.shorted(device)]
    assert len(switches) == 7
    assert not set(switches) & set(chosen)
    assert len(chosen) == sum(len(devices) for devices in placed.values()) - len(dummies) - len(biasing) - len(switches)


def test_a_triode_name_missing_from_the_netlist_fails():
    import dataclasses

    from badger_sizer import bench

    loaded = design.load(ROOT / "design/image_filter.toml")
    listed = dataclasses.replace(loaded, circuit=dataclasses.replace(loaded.circuit, triode=("integrator_x.xg1_0.xm5",)))
    with pytest.raises(bench.BenchError, match=r"integrator_x\.xg1_0\.xm5 is not in the netlist"):
        bench.saturated(listed, extracted_cells())


def test_a_drive_triode_list_that_misses_a_bias_device_fails():
    import dataclasses

    from badger_sizer import bench

    loaded = design.load(ROOT / "design/image_filter.toml")
    short = dataclasses.replace(loaded, circuit=dataclasses.replace(loaded.circuit, triode=loaded.circuit.triode[:3]))
    with pytest.raises(bench.BenchError, match="4 gate bias devices in the netlist simulated and 3"):
        bench.saturated(short, extracted_cells())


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

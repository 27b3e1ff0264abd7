import dataclasses
import re
import subprocess

import pytest

from badger_sizer import bench, bias, cell_rows, design, netlist
from badger_sizer.devices import Device, SizingError, ptat
from conftest import ROOT, built

CONFIG = "signoff/image_filter.toml"


@pytest.fixture(scope="module")
def filter_design():
    return design.load(ROOT / "design/image_filter.toml")


@pytest.fixture(scope="module")
def trim_runs(tmp_path_factory):
    """The trim bench at tt, 0, 27 and 85 C, no mismatch samples: {folder name: log text}."""
    for path in ("build/netlist/bias.spice", "build/layout/bias.gds"):
        built(path)
    out = tmp_path_factory.mktemp("trim")
    result = subprocess.run(["signoff", "sim", CONFIG, "trim", "--corner", "tt", "--samples", "0", "--out", str(out)],
                            cwd=ROOT, capture_output=True, text=True, timeout=900)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    logs = {path.parent.name: path.read_text() for path in out.rglob("trim.log")}
    assert {"tt", "tt_temp_0", "tt_temp_85"} <= set(logs), sorted(logs)
    return logs


def printed(log, name):
    found = re.search(rf"^{name} = ([-+0-9.eE]+)$", log, re.M)
    assert found, f"the trim bench printed no {name}"
    return float(found.group(1))


# DAC AGAINST A HAND CALCULATION

def hand_tail_ua(cell, tail, code, temperature=27.0):
    """iref over the reference's fingers is one unit; base and code units flow into the master tail, which
    the gm_unit tail copies by its share of the fingers."""
    unit_ua = cell.reference_ua / cell.devices["reference"].fingers * cell.devices["dac_0"].fingers
    master = cell.devices["master_tail"].fingers
    return unit_ua * (cell.base_units + code) * tail.fingers / master * ptat(temperature)


@pytest.mark.parametrize("code", [0, 1, 26, 63])
def test_dac_current_against_units_times_weight(trim_runs, filter_design, code):
    circuit = filter_design.circuit
    measured = printed(trim_runs["tt"], f"tail_{code}") * 1e6
    # one unit is 1.1 to 2.2 % of the tail, so a wrong bit or a factor of 2 falls far outside
    assert measured == pytest.approx(hand_tail_ua(circuit.bias_cell, circuit.gm_unit["tail"], code), rel=0.01)


def test_hand_dac_current_is_the_design_ladder(filter_design):
    circuit = filter_design.circuit
    for code in (0, 26, 63):
        assert circuit.tail_ua[code] == pytest.approx(hand_tail_ua(circuit.bias_cell, circuit.gm_unit["tail"], code),
                                                      abs=1.5e-3)


def test_tail_follows_the_reference_from_0_to_85_c(trim_runs):
    cold, hot = (printed(trim_runs[f"tt_temp_{temperature}"], "tail") for temperature in (0, 85))
    assert hot / cold == pytest.approx(ptat(85.0) / ptat(0.0), rel=0.01)


# LADDER

def test_ladder_units_and_master():
    tail = Device("nfet", 2.0, 40, 1.0)
    factors = [0.6 + 0.9 * code / 63 for code in range(64)]
    base, master, quantized = bias.ladder(factors, 10e-6, tail)
    assert base == 42
    # 1 uA a unit against 0.9 / 63 of 20 uA a code: 3.5 tails, 140 fingers
    assert master == 140
    assert quantized[1] - quantized[0] == pytest.approx(1e-6 * 40 / master / 20e-6)
    assert quantized[0] * (base + 63) == pytest.approx(quantized[63] * base)


def test_ladder_takes_a_master_of_one_tail():
    tail = Device("nfet", 2.0, 40, 1.0)
    # a step of 1 uA a code, one unit: the master is the tail itself
    _, master, _ = bias.ladder([0.2 + 0.1 * code for code in range(64)], 5e-6, tail)
    assert master == 40


def test_ladder_refuses_a_master_smaller_than_the_tail():
    tail = Device("nfet", 2.0, 40, 1.0)
    # a step a little over 1 uA a code puts 39 fingers in the master
    factors = [0.2 + 4 / 39 * code for code in range(64)]
    with pytest.raises(SizingError, match="39 fingers is smaller than the gm_unit tail"):
        bias.ladder(factors, 5e-6, tail)


@pytest.mark.parametrize("factors", [[1.0, 0.5], [0.0, 1.0]])
def test_ladder_refuses_a_ladder_that_does_not_rise_from_above_zero(factors):
    with pytest.raises(SizingError, match="trim ladder"):
        bias.ladder(factors, 10e-6, Device("nfet", 2.0, 40, 1.0))


# NETLIST

def test_dac_branches_carry_binary_weights(filter_design):
    cell = filter_design.circuit.bias_cell
    text = netlist.bias(filter_design)
    unit = cell.devices["dac_0"].fingers
    for bit in range(cell_rows.BIAS_BITS):
        line = next(line for line in text.splitlines() if line.startswith(f"XMD{bit} "))
        assert f" nf={unit * 2 ** bit} " in line
        assert line.split()[1:5] == [f"d{bit}", "iref", "vdd", "vdd"]
    switch = next(line for line in text.splitlines() if line.startswith("XMS5 "))
    assert switch.split()[1:5] == ["d5", "trim5", "vtail", "vss"]


def test_master_copies_the_gm_unit_tail_finger(filter_design):
    circuit = filter_design.circuit
    master, tail = circuit.bias_cell.devices["master_tail"], circuit.gm_unit["tail"]
    assert (master.device, master.l_um, master.w_um) == (tail.device, tail.l_um, tail.w_um)
    assert master.fingers / tail.fingers == pytest.approx(circuit.bias_cell.master_ratio, abs=5e-5)


def test_bias_ports_are_the_benches(filter_design):
    text = (ROOT / "benches/front.sp").read_text()
    instance = next(line for line in text.splitlines() if line.startswith("xb "))
    assert len(instance.split()) == len(netlist.PORTS["bias"]) + 2


# BENCH LEVELS

@pytest.mark.parametrize("code, levels", [(0, "000000"), (1, "100000"), (38, "011001"), (63, "111111")])
def test_trim_levels_of_a_code(filter_design, code, levels):
    setting = bench.Setting("tt", "nom", 27.0, 1.8, ROOT, ROOT, ROOT)
    values = bench.bias_values(filter_design, setting, code)
    assert "".join("1" if values[f"level{bit}"] == "1.8" else "0" for bit in range(6)) == levels


@pytest.mark.parametrize("code", [-1, 64])
def test_trim_levels_refuse_a_code_outside_the_range(filter_design, code):
    setting = bench.Setting("tt", "nom", 27.0, 1.8, ROOT, ROOT, ROOT)
    with pytest.raises(bench.BenchError, match="outside"):
        bench.bias_values(filter_design, setting, code)


def test_reference_is_ptat(filter_design):
    hot = bench.Setting("tt", "nom", 85.0, 1.8, ROOT, ROOT, ROOT)
    value = float(bench.bias_values(filter_design, hot, 1)["iref_a"])
    assert value == pytest.approx(10e-6 * ptat(85.0), rel=1e-5)


# DESIGN FILE

def test_garbled_bias_cell_fails(tmp_path):
    text = (ROOT / "design/image_filter.toml").read_text()
    path = tmp_path / "image_filter.toml"
    path.write_text(re.sub(r"^base_units = \d+", "base_units = 4.5", text, flags=re.M))
    with pytest.raises(design.DesignError, match="bias_cell.base_units"):
        design.load(path)
    path.write_text(re.sub(r"^master_tail = .*$", "", text, flags=re.M))
    with pytest.raises(design.DesignError, match="bias_cell.master_tail"):
        design.load(path)


# OP BENCH DEVICES

def branch_probes(probes):
    return {probe.split(".")[2] for probe in probes if probe.startswith("xf.xb.xmd") and probe.split(".")[2] != "xmdb"}


@pytest.mark.parametrize("code, on", [(0, set()), (1, {"xmd0"}), (38, {"xmd1", "xmd2", "xmd5"}),
                                      (63, {f"xmd{bit}" for bit in range(6)})])
def test_op_bench_leaves_out_the_branches_a_code_switches_off(filter_design, code, on):
    probes = bench.saturated(filter_design, code=code)
    assert branch_probes(probes) == on
    assert any(probe.startswith("xf.xb.xmdb.") for probe in probes)
    assert not any(probe.startswith("xf.xb.xms") for probe in probes)


def test_op_bench_refuses_a_switch_missing_from_the_triode_list(filter_design):
    circuit = dataclasses.replace(filter_design.circuit, triode=tuple(name for name in filter_design.circuit.triode
                                                                      if name != "bias.xms3"))
    with pytest.raises(bench.BenchError, match="the block has 11 devices gated by a rail or a trim input in the "
                                               "netlist simulated and 10"):
        bench.saturated(dataclasses.replace(filter_design, circuit=circuit), code=1)


# COPIES AGAINST THE DEVICES THEY BIAS

def test_cmfb_tail_copy_carries_one_tail_current(filter_design):
    circuit = filter_design.circuit
    devices = circuit.bias_cell.devices
    # the feed is whole reference fingers of 1 uA; the copy is the CMFB tail itself under a sense copy
    assert devices["feed_cmfb"].fingers * bias.LINE_UA == pytest.approx(circuit.cmfb_tail_ua)
    assert devices["cmfb_tail"] == circuit.cmfb["tail"]
    assert devices["cmfb_sense"].fingers == 2 * circuit.cmfb["sense"].fingers


@pytest.mark.parametrize("copy, feed, tail, per_device", [
    ("load_tail_copy", "feed_load_tail", "load_tail", "load_ua"),
    ("tail_p_copy", "sink_tail_p", "tail_p", "pair_p_ua"),
])
def test_drive_tail_copies_run_at_their_tail_density(filter_design, copy, feed, tail, per_device):
    circuit = filter_design.circuit
    cell, drive = circuit.bias_cell, circuit.drive
    density = 2 * getattr(drive, per_device) / drive.devices[tail].fingers
    line = bias.NREF if feed.startswith("sink") else bias.STRONG
    fed = bias.LINE_UA * cell.devices[feed].fingers * cell.devices[feed].w_um / line.finger_width
    # whole fingers of the line round the feed by up to half a microampere
    assert fed == pytest.approx(density * cell.devices[copy].fingers, abs=0.5)

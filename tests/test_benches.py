import dataclasses
import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from scipy.optimize import brentq

from badger_sizer.devices import Bias, Device, Lookup, ptat

from badger_sizer import bias as bias_cells
from badger_sizer import bench, design, drive, gmid, kit, measure, netlist, sizing, spice, transconductors
from badger_sizer.bench import BenchError
from conftest import ROOT, built

BENCHES = ROOT / "benches"
TEMPERATURE = 27.0
VDD = 1.8
GAIN_HZ = 100e6
LOW_HZ = 1e3
PRINTED = re.compile(r"^@m\.(\S+)\[(\w+)\]\s*=\s*(\S+)\s*$")

# pair and cascode fingers under each gm_unit output, one stack per finger letter
STACKS = {"outp": ("xm2", "xm4"), "outn": ("xm1", "xm3")}
LETTERS = "abcdefgh"
OTHER = {"outp": "outn", "outn": "outp"}


@pytest.fixture(scope="module")
def filter_design():
    return design.load(ROOT / "design/image_filter.toml")


def write_header(path, corner="tt", temperature=TEMPERATURE):
    """The kit's lines for one corner and temperature, as signoff gives them to a bench."""
    continuous = kit.model_library().parent / "continuous"
    lines = [f"* {corner} temp={temperature:g}", *kit.fet_library(corner),
             f".include {continuous / 'models_capacitors.spice'}", f".temp {temperature:g}"]
    path.write_text("\n".join(lines) + "\n")
    return path


def write_cells(path, loaded):
    arrays = [built(f"build/netlist/{name}.spice").read_text() for name in design.ARRAYS]
    texts = [netlist.gm_unit(loaded), netlist.integrator_x(loaded), netlist.integrator_out(loaded),
             netlist.drive(loaded), netlist.bias(loaded), netlist.image_filter(loaded), *arrays]
    path.write_text("\n".join(texts))
    return path


def prepared(loaded, folder):
    """A setting whose header and cells are written in the folder, as signoff gives them to a bench."""
    write_header(folder / "header.spice")
    write_cells(folder / "cells.spice", loaded)
    return setting(folder)


def setting(folder):
    return bench.Setting("tt", "nom", TEMPERATURE, VDD, folder / "header.spice", folder / "cells.spice",
                         folder / "run")


# INTEGRATOR BENCH AGAINST ITS OPERATING POINT

def model(loaded, path):
    """ngspice's model instance in the block benches of the device at a path in the block such as xx.xmlp."""
    probes = [probe for found, probe in bench.devices(loaded) if found == path]
    assert len(probes) == 1, path
    return probes[0]


def cell_model(loaded, path):
    """The same device's model instance in the integrator bench, which places the cells without the block."""
    return model(loaded, path).removeprefix(f"{bench.BLOCK}.")


def x_side_stacks(loaded):
    """Pair and cascode model names of every stack on x_p and on x_n of integrator_x."""
    sides = {"x_p": [], "x_n": []}
    letters = LETTERS[:loaded.circuit.gm_unit["pair"].fingers]
    for prefix, on_plus in (("g1", "outp"), ("g2", "outn")):
        for index in range(loaded.circuit.integrators[f"gm{prefix[1]}"]):
            for side, output in (("x_p", on_plus), ("x_n", OTHER[on_plus])):
                pair, cascode = STACKS[output]
                sides[side] += [(cell_model(loaded, f"xx.x{prefix}_{index}.{pair}{letter}"),
                                 cell_model(loaded, f"xx.x{prefix}_{index}.{cascode}{letter}")) for letter in letters]
    sides["x_p"].append((cell_model(loaded, "xx.xmlp"), cell_model(loaded, "xx.xmcp")))
    sides["x_n"].append((cell_model(loaded, "xx.xmln"), cell_model(loaded, "xx.xmcn")))
    return sides


def operating_point_deck(text, loaded):
    """The bench's own circuit with an op, device prints and a low-frequency admittance in place of its control."""
    devices = sorted({name for stacks in x_side_stacks(loaded).values() for stack in stacks for name in stack})
    lines = [text[:text.index(".control")], ".control", "op"]
    lines += [f"print @m.{device}[gm] @m.{device}[gds] @m.{device}[gmbs]" for device in devices]
    lines += ["alter @ixp[acmag] = 1", "alter @ixn[acmag] = 1", f"ac lin 1 {LOW_HZ:g} {LOW_HZ:g}",
              "let gx_low_us = real(2 / (v(x_p) - v(x_n))) * 1e6", "echo gx_low_us = $&gx_low_us",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def integrator(filter_design, tmp_path_factory):
    folder = tmp_path_factory.mktemp("integrator")
    chosen = prepared(filter_design, folder)
    figures, repeated = bench.run("integrator", filter_design, chosen, BENCHES)

    text = bench.deck("integrator", filter_design, chosen, BENCHES)
    low = spice.run(operating_point_deck(text, filter_design), folder / "op", "op", expect=["gx_low_us"])
    values = {}
    for line in (folder / "op" / "op.log").read_text().splitlines():
        match = PRINTED.match(line.strip())
        if match:
            values[match.group(1), match.group(2)] = float(match.group(3))
    return figures, repeated, values, low["gx_low_us"]


def stack_us(values, pair, cascode):
    """Conductance at the drain of a cascode whose source device has its gate at AC ground."""
    return 1e6 * values[pair, "gds"] * values[cascode, "gds"] / (
        values[cascode, "gm"] + values[cascode, "gmbs"] + values[cascode, "gds"] + values[pair, "gds"])


def hand_gx_us(loaded, values):
    # CMFB sense gates and Miller capacitors add no conductance
    sides = {side: sum(stack_us(values, *stack) for stack in stacks)
             for side, stacks in x_side_stacks(loaded).items()}

    # the bench drives the sides in antiphase and reads 2 / (v(x_p) - v(x_n))
    return 2 / (1 / sides["x_p"] + 1 / sides["x_n"])


def hand_c1_ff(loaded):
    unit = loaded.mim_unit
    return loaded.units_per_side["cap_array_c1"] * kit.mim_law("nom").unit_ff(unit.w_um, unit.l_um)


def hand_qz(loaded, gx_us):
    omega = 2 * math.pi * loaded.circuit.notch_mhz * 1e6
    return omega * hand_c1_ff(loaded) * 1e-15 / (gx_us * 1e-6)


def test_integrator_bench_prints_no_repeated_figure(integrator):
    figures, repeated, _, _ = integrator
    assert repeated == []
    assert {"gx_us", "cx_ff", "gout_us", "cout_ff", "qz_loss", "qz_effective", "gm1_lag_notch_deg"} <= set(figures)


def test_hand_gx_against_node_x_at_low_frequency(filter_design, integrator):
    _, _, values, low_us = integrator
    assert hand_gx_us(filter_design, values) == pytest.approx(low_us, rel=0.05)


def test_gx_and_qz_against_hand_formula(filter_design, integrator):
    figures, _, values, _ = integrator
    gx = hand_gx_us(filter_design, values)
    print(f"gx_us {figures['gx_us']:.3f} against {gx:.3f}, qz_loss {figures['qz_loss']:.0f} against "
          f"{hand_qz(filter_design, gx):.0f}")
    assert (figures["gx_us"], figures["qz_loss"]) == pytest.approx((gx, hand_qz(filter_design, gx)), rel=0.05)


# The case above is a listed miss. This wider limit still catches a factor of 2 or a lost side of node X.
def test_gx_and_qz_near_hand_formula(filter_design, integrator):
    figures, _, values, _ = integrator
    gx = hand_gx_us(filter_design, values)
    assert (figures["gx_us"], figures["qz_loss"]) == pytest.approx((gx, hand_qz(filter_design, gx)), rel=0.2)


def test_gm1_integrator_at_100_mhz_against_hand_calculation(filter_design, integrator):
    figures, _, values, _ = integrator
    count = filter_design.circuit.integrators["gm1"]
    letters = LETTERS[:filter_design.circuit.gm_unit["pair"].fingers]
    gm1 = sum(values[cell_model(filter_design, f"xx.xg1_{index}.xm1{letter}"), "gm"]
              for index in range(count) for letter in letters)
    hand_db = 20 * math.log10(gm1 / (2 * math.pi * GAIN_HZ * figures["cx_ff"] * 1e-15))

    assert figures["gm1_gain_100_db"] == pytest.approx(hand_db, abs=0.5)
    assert figures["gm1_phase_100_deg"] == pytest.approx(-90, abs=5)


# C1 is 531.4 fF, the Miller capacitor of node X 130.9 fF and the gates of gm3 33.8 fF, 696.1 fF in all.
# The bench reads 765.4 fF at tt 27 C. The rest is the drains of the cascodes and of the PMOS load cascode.
def test_node_x_capacitance_against_hand_sum(filter_design, integrator):
    figures, _, _, _ = integrator
    miller = filter_design.circuit.cmfb["compensation_x"]
    hand_ff = (hand_c1_ff(filter_design) + kit.mim_law("nom").unit_ff(miller.w_um, miller.l_um)
               + float(bench.node_loads(filter_design)["x_gates_ff"]))
    assert hand_ff <= figures["cx_ff"] <= 1.3 * hand_ff


# COMMON-MODE LOOPS BY MIDDLEBROOK'S VOLTAGE INJECTION

BREAK = "* the break:"


def injection_template(text):
    """The cmfb bench with a 0 V source in series with each sense input in place of its break."""
    assert text.count(BREAK) == 1
    sweep = re.search(r"^ac .*$", text, re.MULTILINE).group(0)
    lines = [text[:text.index(BREAK)].rstrip(), "",
             "* the injection: one source in series with each sense input, both sides in the same sense"]
    for loop, (plus, minus, sense_plus, sense_minus) in bench.LOOPS.items():
        lines += [f"vi{loop}_p {sense_plus} {plus} dc 0 ac 0", f"vi{loop}_n {sense_minus} {minus} dc 0 ac 0"]

    # one loop at a time, as in the bench
    lines += ["", ".control", "op"]
    for loop, nets in bench.LOOPS.items():
        sources = [f"vi{loop}_{side}" for side in "pn"]
        lines += [f"alter @{source}[acmag] = 1" for source in sources]
        lines += [sweep, f"write injection_{loop}.raw {' '.join(f'v({net})' for net in nets)}"]
        lines += [f"alter @{source}[acmag] = 0" for source in sources]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


@pytest.fixture(scope="module")
def common_mode(filter_design, tmp_path_factory):
    folder = tmp_path_factory.mktemp("cmfb")
    chosen = prepared(filter_design, folder)
    figures, _ = bench.run("cmfb", filter_design, chosen, BENCHES)

    templates = folder / "templates"
    templates.mkdir()
    shutil.copy(BENCHES / "bias.inc", templates)
    (templates / "cmfb.sp").write_text(injection_template((BENCHES / "cmfb.sp").read_text()))
    injected = dataclasses.replace(chosen, folder=folder / "injection")
    injected.folder.mkdir()
    spice.run(bench.deck("cmfb", filter_design, injected, templates), injected.folder, "injection")
    return figures, injected.folder


@pytest.mark.parametrize("loop_name", list(bench.LOOPS))
def test_cmfb_loop_against_voltage_injection(common_mode, loop_name):
    figures, folder = common_mode
    plus, minus, sense_plus, sense_minus = bench.LOOPS[loop_name]
    vectors = spice.read_raw(folder / f"injection_{loop_name}.raw")[-1][1]
    freq = np.real(vectors["frequency"])

    # the sense inputs are gates and draw no signal current, so T is the voltage ratio alone
    node_mode = (vectors[f"v({plus})"] + vectors[f"v({minus})"]) / 2
    sense_mode = (vectors[f"v({sense_plus})"] + vectors[f"v({sense_minus})"]) / 2
    loop = -node_mode / sense_mode
    margin, crossing = measure.phase_margin(freq, loop, start_deg=bench.LOOP_START_DEG)

    at = np.flatnonzero(freq >= bench.LOOP_GAIN_HZ * (1 - 1e-9))[0]
    assert freq[at] == pytest.approx(bench.LOOP_GAIN_HZ)
    assert float(measure.db(loop[at])) == pytest.approx(figures[f"loop_{loop_name}_db"], abs=0.5)
    assert margin == pytest.approx(figures[f"pm_{loop_name}_deg"], abs=1)
    assert crossing / 1e6 == pytest.approx(figures[f"crossing_{loop_name}_mhz"], rel=0.02)


# DECK FILLING

def test_fill_names_a_mark_with_no_value():
    with pytest.raises(BenchError, match=r"bias.inc: no value for vcasp"):
        bench.fill("vcm vcm 0 {{vcm}}\nvcasp vcasp 0 {{vcasp}}\n", {"vcm": "1.1"}, "bias.inc")


def test_fill_names_a_value_with_no_mark():
    with pytest.raises(BenchError, match=r"bias.inc: no mark for vcasn"):
        bench.fill("vcm vcm 0 {{vcm}}\n", {"vcm": "1.1", "vcasn": "1.5"}, "bias.inc")


def test_fill_puts_every_value_in():
    text = bench.fill("vcm vcm 0 {{vcm}}\nvdq dq 0 {{vcm}}\n", {"vcm": 1.105})
    assert text == "vcm vcm 0 1.105\nvdq dq 0 1.105\n"


@pytest.mark.parametrize("name", bench.BENCHES)
def test_bench_decks_are_filled(filter_design, tmp_path, name):
    chosen = prepared(filter_design, tmp_path)
    chosen.folder.mkdir()
    text = bench.deck(name, filter_design, chosen, BENCHES)
    bias = (chosen.folder / "bias.inc").read_text()
    assert "{{" not in text and "}}" not in text
    assert "{{" not in bias and "}}" not in bias
    assert f".include {chosen.header}" in text
    # the cells as signoff gives them, with each device's fingers joined
    merged = chosen.folder / bench.MERGED
    assert f".include {merged}" in text
    # the cmfb bench's block is flattened to break its loops
    subcircuits = 1 if name == "cmfb" else chosen.netlist.read_text().count(".subckt")
    assert merged.read_text().count(".subckt") == subcircuits


def test_a_missing_netlist_fails_by_name(filter_design, tmp_path):
    chosen = setting(tmp_path)
    chosen.folder.mkdir()
    with pytest.raises(BenchError, match="cells.spice"):
        bench.deck("integrator", filter_design, chosen, BENCHES)


# ENVIRONMENT

ENVIRONMENT = {"SIGNOFF_CORNER": "ss_high", "SIGNOFF_TEMP": "85", "SIGNOFF_VDD": "1.62",
               "SIGNOFF_HEADER": "run/header.spice", "SIGNOFF_NETLIST": "run/cells.spice", "SIGNOFF_DIR": "run"}


def test_environment_gives_the_setting():
    assert bench.from_environment(ENVIRONMENT) == bench.Setting(
        "ss_high", "nom", 85.0, 1.62, Path("run/header.spice"), Path("run/cells.spice"), Path("run"))


@pytest.mark.parametrize("name", sorted(ENVIRONMENT))
def test_missing_variable_is_named(name):
    environment = {key: value for key, value in ENVIRONMENT.items() if key != name}
    with pytest.raises(BenchError, match=rf"^{name} not set"):
        bench.from_environment(environment)


def test_empty_variable_counts_as_missing():
    with pytest.raises(BenchError, match=r"^SIGNOFF_DIR not set"):
        bench.from_environment({**ENVIRONMENT, "SIGNOFF_DIR": ""})


def test_temperature_must_be_a_number():
    with pytest.raises(BenchError, match=r"SIGNOFF_TEMP .*'abc'"):
        bench.from_environment({**ENVIRONMENT, "SIGNOFF_TEMP": "abc"})


@pytest.mark.parametrize("given, law", [("typ", "nom"), ("high", "high"), ("low", "low")])
def test_cap_corner_maps_to_the_kit_law(given, law):
    assert bench.from_environment({**ENVIRONMENT, "SIGNOFF_CAP": given}).cap == law


def test_unknown_cap_corner_fails():
    with pytest.raises(BenchError, match=r"SIGNOFF_CAP 'nocap'"):
        bench.from_environment({**ENVIRONMENT, "SIGNOFF_CAP": "nocap"})


# TRIM CODE

def test_trim_table_overrides_the_design(filter_design, tmp_path):
    table = tmp_path / "trim.toml"
    table.write_text("[codes]\ntt = 31\nss_high = 50\n")
    assert filter_design.circuit.codes["tt"] != 31
    assert bench.trim_code(filter_design, "tt", table) == 31
    assert bench.trim_code(filter_design, "ss_high", table) == 50


def test_missing_trim_table_fails(filter_design, tmp_path):
    with pytest.raises(BenchError, match=r"no trim table; run make trim"):
        bench.trim_code(filter_design, "tt", tmp_path / "trim.toml")


@pytest.mark.parametrize("text, message", [
    ("[codes]\ntt = 0\n", "not a whole number from 1 to 62"),
    ("[codes]\ntt = 63\n", "not a whole number from 1 to 62"),
])
def test_end_codes_in_the_trim_table_fail(filter_design, tmp_path, text, message):
    table = tmp_path / "trim.toml"
    table.write_text(text)
    with pytest.raises(BenchError, match=message):
        bench.trim_code(filter_design, "tt", table)


@pytest.mark.parametrize("code", [1, 62])
def test_trim_codes_next_to_the_ends_are_taken(filter_design, tmp_path, code):
    table = tmp_path / "trim.toml"
    table.write_text(f"[codes]\ntt = {code}\n")
    assert bench.trim_code(filter_design, "tt", table) == code


def test_unknown_corner_is_named(filter_design, tmp_path):
    table = tmp_path / "trim.toml"
    table.write_text("[codes]\ntt = 31\n")
    with pytest.raises(BenchError, match=r"no trim code for corner ff_low"):
        bench.trim_code(filter_design, "ff_low", table)


# OPERATING-POINT FIGURES

VDSAT = 0.150
WIDE = 0.300     # margin of every device not under test


def op_log(loaded, margins, dropped=None):
    lines = ["i(vdd) = -2.500000e-03", *(f"v(xf.{net}) = 1.000000e+00" for net in bench.BIAS_OUTPUTS)]
    for device in bench.saturated(loaded):
        vds = VDSAT + margins.get(device, WIDE)
        lines += [f"@m.{device}[vds] = {vds:.6e}", f"@m.{device}[vdsat] = {VDSAT:.6e}"]
    return "\n".join(line for line in lines if line.split(" = ")[0] != dropped) + "\n"


def gm1_tail(loaded):
    return model(loaded, "xx.xg1_0.xm5")


@pytest.mark.parametrize("margin_mv", [49, 51])
def test_margin_just_either_side_of_50_mv(filter_design, tmp_path, margin_mv):
    tail = gm1_tail(filter_design)
    figures, where = bench.op_figures(tmp_path, filter_design, op_log(filter_design, {tail: margin_mv / 1e3}))
    assert figures["sat_margin_mv"] == pytest.approx(margin_mv, abs=1e-3)
    assert figures["gm1_tail_margin_mv"] == pytest.approx(margin_mv, abs=1e-3)
    assert where == tail
    assert figures["idd_ma"] == pytest.approx(2.5)


def test_smallest_margin_in_both_orders(filter_design, tmp_path):
    devices = bench.saturated(filter_design)
    first, last = devices[0], devices[-1]
    for low, high in ((first, last), (last, first)):
        log = op_log(filter_design, {low: 0.060, high: 0.070})
        figures, where = bench.op_figures(tmp_path, filter_design, log)
        assert figures["sat_margin_mv"] == pytest.approx(60, abs=1e-3)
        assert where == low
        assert figures["gm1_tail_margin_mv"] == pytest.approx(WIDE * 1e3, abs=1e-3)


def test_missing_device_line_is_named(filter_design, tmp_path):
    device = model(filter_design, "xo.xmcn")
    with pytest.raises(BenchError, match=re.escape(f"@m.{device}[vdsat]")):
        bench.op_figures(tmp_path, filter_design, op_log(filter_design, {}, dropped=f"@m.{device}[vdsat]"))


def test_missing_supply_current_fails(filter_design, tmp_path):
    with pytest.raises(BenchError, match=r"i\(vdd\)"):
        bench.op_figures(tmp_path, filter_design, op_log(filter_design, {}, dropped="i(vdd)"))


# The extracted block names no device, so a triode device is known only by its gate.
def test_a_triode_device_outside_the_drive_and_the_bias_cell_fails(filter_design):
    listed = dataclasses.replace(filter_design.circuit, triode=(*filter_design.circuit.triode, "integrator_x.xmlp"))
    with pytest.raises(BenchError, match=r"integrator_x\.xmlp is in neither the drive nor the bias cell"):
        bench.saturated(dataclasses.replace(filter_design, circuit=listed))


def test_the_drive_and_dac_devices_on_rails_and_trims_are_left_out(filter_design):
    chosen = set(bench.saturated(filter_design))
    left = {probe for _, probe in bench.devices(filter_design)} - chosen
    triode = {model(filter_design, name.replace("drive.", "xd.").replace("bias.", "xb."))
              for name in filter_design.circuit.triode}
    dummies = {device.probe for device in bench.block_devices(filter_design) if device.nets[0] == device.nets[2]}
    assert left == triode | dummies


# OPERATING-POINT BENCH AGAINST HAND CALCULATION AND THE TABLES

# sizing's devices and their paths in the op bench
TABLE_DEVICES = {
    "pair": "xx.xg1_0.xm1a", "cascode": "xx.xg1_0.xm3a", "tail": "xx.xg1_0.xm5",
    "load": "xx.xmlp", "load_cascode": "xx.xmcp",
    "cmfb_sense_node": "xx.xmsp", "cmfb_sense_reference": "xx.xmrp",
    "cmfb_mirror": "xx.xmmo", "cmfb_tail": "xx.xmtp",
}


@pytest.fixture(scope="module")
def op_bench(filter_design, tmp_path_factory):
    folder = tmp_path_factory.mktemp("op_bench")
    chosen = prepared(filter_design, folder)
    figures, _ = bench.run("op", filter_design, chosen, BENCHES)
    return figures, measure.read_operating_point(chosen.folder / "op.txt")


@pytest.fixture(scope="module")
def sizes(filter_design):
    return transconductors.sizes_from_design(filter_design.circuit)


# Each integrator sinks its gm_unit tails and its two sense-pair tails, the drive its PMOS pair's current and
# two sense-pair tails, and the bias cell draws what its own model states. The copies' errors and the
# drive's load-tail copies, which draw about 8 % over the sizing's figure, count against the bound.
def test_supply_current_against_hand_calculation(filter_design, op_bench):
    figures, _ = op_bench
    circuit = filter_design.circuit
    scale = sizing.ptat(TEMPERATURE)
    code = bench.trim_code(filter_design, "tt")
    units = sum(circuit.integrators.values())
    cmfb_ua = 2 * circuit.cmfb_tail_ua * scale
    integrators_ua = units * circuit.tail_ua[code] * scale + 2 * cmfb_ua
    drive_ua = 2 * circuit.drive.pair_p_ua * scale + cmfb_ua
    cell = circuit.bias_cell
    devices = {name: Device(item.device, item.l_um, item.fingers, item.w_um) for name, item in cell.devices.items()}
    bias_ua = bias_cells.current_ua(devices, cell.base_units, code, TEMPERATURE)
    assert figures["idd_ma"] == pytest.approx((integrators_ua + drive_ua + bias_ua) / 1e3, rel=0.06)


DRIVE_DEVICES = {
    "pair_n": "xd.xmnp", "pair_p": "xd.xmpp", "tail_n": "xd.xmtn", "tail_p": "xd.xmtp", "load": "xd.xmlp",
    "load_tail": "xd.xmlt",
}


def test_saturation_margins_against_the_tables(filter_design, sizes, op_bench):
    figures, point = op_bench
    tables = gmid.Tables(ROOT / "build/gmid")
    code = bench.trim_code(filter_design, "tt")
    # the tables at the bias cell's outputs as the bench simulated them
    biased = Bias(figures["vcm_v"], figures["vcasn_v"], figures["vcasp_v"])
    points, _ = transconductors.operating_point(tables, sizes, "tt", TEMPERATURE, code, biased,
                                                sizes.units_per_node["x"])
    circuit = filter_design.circuit
    drive_sizes = dataclasses.replace(drive.sizes_from_design(circuit), vbn=figures["vbn_v"])
    # the PMOS pair's source where a replica of the drive's sizing would put it for the simulated vbp
    look = Lookup(tables, "tt", TEMPERATURE)
    current = drive_sizes.pair_p_ua * 1e-6 * ptat(TEMPERATURE)
    source = brentq(lambda vsp: vsp - drive.replica_vsg(look, drive_sizes.pair_p, current, vsp) - figures["vbp_v"],
                    1.2, 1.75)
    drive_sizes = dataclasses.replace(drive_sizes, vsp=source)
    drive_points, _ = drive.operating_point(tables, drive_sizes, "tt", TEMPERATURE, figures["vcm_v"],
                                            drive.cmfb_from_design(circuit))
    predicted = {name: points[name].margin for name in TABLE_DEVICES}
    predicted.update({f"drive {name}": drive_points[name].margin for name in DRIVE_DEVICES})
    simulated = {}
    for name, path in (*TABLE_DEVICES.items(), *((f"drive {name}", path) for name, path in DRIVE_DEVICES.items())):
        vds, vdsat = point[model(filter_design, path)]
        simulated[name] = abs(vds) - vdsat

    assert simulated == pytest.approx(predicted, abs=0.025)
    assert min(simulated.values()) == pytest.approx(min(predicted.values()), abs=0.025)
    assert figures["sat_margin_mv"] == pytest.approx(min(predicted.values()) * 1e3, abs=25)
    assert figures["gm1_tail_margin_mv"] == pytest.approx(predicted["tail"] * 1e3, abs=25)

import argparse
import math
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from . import design as designs
from . import kit as kits
from . import measure
from . import measured as measureds
from .network import BOLTZMANN, kelvin
from .printing import fixed, significant
from .model import TWO_PI, Filter, fitted_biquad

DEFAULT_PATH = Path("design/synthesis.toml")
CAP_CORNERS = ("nom", "low", "high")
BAND_POINTS = np.linspace(*measure.BAND_HZ, 21)
MARGIN_RESOLUTION_DB = 0.01
# The cells' figures hold exactly only for the unit counts they were measured with, so those counts
# stay chosen unless another candidate's worst-case margin is larger by more than this.
HOLD_DB = 0.1
COUPLING_RATIO_MIN = 8.0    # Cc over Cin, a divider loss of 1 dB at most


class SynthesisError(Exception):
    pass


# INPUTS

@dataclass(frozen=True)
class Inputs:
    path: Path
    flatness_max_db: float
    notch_min_db: float
    noise_max_nv: float
    current_max_ma: float
    unit_ff: dict               # MiM unit at each capacitor corner
    unit_us: float
    noise_factor: float
    gm_id: float
    gm_exponent: float
    measured_path: Path         # the cells' figures, design/measured.toml
    notch_hz: float             # where the cells were measured
    poles_hz: dict              # second pole of each transconductor from its lag there, negative for a lead
    gx_unit_us: float           # conductance of node X per gm_unit on it (gm1, gm2)
    gout_unit_us: float         # node out likewise (gm3, gm4)
    input_ff: float             # gate of one gm_unit input
    rest_x_ff: float            # node X beyond C1 and its wiring, per gm_unit on it (gm1 to gm3)
    rest_out_ff: float          # node out beyond C2, its wiring and the load, per gm_unit on it (gm2 to gm4)
    mim_ff: dict                # the cells' own MiM capacitors on x and out at each cap corner
    measured_units: dict        # unit counts of the cells measured
    lags_deg: dict              # the lags the poles come from
    zero_spreads: tuple         # 0 and the lowest and highest 1/Qz of the corners less the typical one
    drive_gain_db: float
    drive_noise_factor: float
    load_noise_factor: float
    drive_gm_id: float
    drive_input_ff_per_ms: float    # Cin per side, per mS of gmd
    drive_output_ff_per_ms: float
    load_ff_per_ms: float
    drive_ma_per_ms: float          # drive current per mS of gmd
    load_ma_per_ms: float           # and per mS of gL
    measured_drive: object          # the drive bench's figures, None for the assumptions
    coupling_mhz: float
    coupling_ratio: float           # Cc over Cin per side, nominal
    c1_ground_ff: float
    c2_series_ff: float
    c2_out_ff: float
    c2_drive_ff: float
    load_ff: float
    cmfb_ma: float
    bias_ma: float
    temperature_c: float
    tolerance: float
    tolerance_step: float
    noise_budget_nv: float
    current_budget_ma: float
    shortlist: int
    sections: tuple
    c1_units: tuple
    c2_units: tuple
    gm23_units: tuple
    load_over_wc2: tuple
    zero_mhz: tuple
    pole_mhz: tuple
    pole_q: tuple

    @property
    def deltas(self):
        steps = int(round(self.tolerance / self.tolerance_step))
        return np.arange(-steps, steps + 1) * self.tolerance_step


def _read_toml(path, what):
    return designs.read_toml(path, SynthesisError, what)


def _value(table, key, where, path, kind="number"):
    if key not in table:
        raise SynthesisError(f"{path}: missing key {where}{key}")
    value = table[key]
    if kind == "number":
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SynthesisError(f"{path}: key {where}{key} must be a number, not {value!r}")
        return float(value)
    if kind == "range":
        if (not isinstance(value, list) or len(value) != 2
                or any(isinstance(item, bool) or not isinstance(item, (int, float)) for item in value)
                or value[0] > value[1]):
            raise SynthesisError(f"{path}: key {where}{key} must be [low, high], not {value!r}")
        return tuple(value)
    if (not isinstance(value, list) or not value
            or any(isinstance(item, bool) or not isinstance(item, (int, float)) for item in value)):
        raise SynthesisError(f"{path}: key {where}{key} must be a list of numbers, not {value!r}")
    return tuple(value)


def _limit(specs, name, bound, path):
    for spec in specs:
        if spec.get("name") == name:
            if bound not in spec:
                raise SynthesisError(f"{path}: row {name} has no {bound}")
            return float(spec[bound])
    raise SynthesisError(f"{path}: no row {name}")


def load(path=DEFAULT_PATH, root=None, unit_ff=None):
    """Read the assumptions, the limits they name and the MiM unit of the design file.

    unit_ff, a capacitance per capacitor corner, stands in for the kit's law.
    """
    path = Path(path)
    root = path.parent.parent if root is None else Path(root)
    data = _read_toml(path, "the synthesis assumptions")
    tables = {}
    for name in ("transconductor", "drive", "arrays", "block", "search"):
        table = data.get(name)
        if not isinstance(table, dict):
            raise SynthesisError(f"{path}: missing table [{name}]")
        tables[name] = table

    for key in ("limits", "design", "measured"):
        if not isinstance(data.get(key), str):
            raise SynthesisError(f"{path}: missing key {key}")
    limits_path = root / data["limits"]
    specs = _read_toml(limits_path, "the limits").get("spec", [])

    if unit_ff is None:
        unit = designs.load(root / data["design"]).mim_unit
        unit_ff = {corner: kits.mim_law(corner).unit_ff(unit.w_um, unit.l_um) for corner in CAP_CORNERS}

    numbers = {}
    layout = {
        "transconductor": ("unit_us", "noise_factor", "gm_id", "gm_exponent"),
        "drive": ("gain_db", "noise_factor", "load_noise_factor", "gm_id", "input_ff_per_ms", "output_ff_per_ms",
                  "load_ff_per_ms", "coupling_mhz", "coupling_ratio"),
        "arrays": ("c1_ground_ff", "c2_series_ff", "c2_out_ff", "c2_drive_ff"),
        "block": ("load_ff", "cmfb_ma", "bias_ma", "temperature_c"),
        "search": ("tolerance", "tolerance_step", "noise_budget_nv", "current_budget_ma", "shortlist"),
    }
    renamed = {("drive", "gain_db"): "drive_gain_db", ("drive", "noise_factor"): "drive_noise_factor",
               ("drive", "gm_id"): "drive_gm_id", ("drive", "input_ff_per_ms"): "drive_input_ff_per_ms",
               ("drive", "output_ff_per_ms"): "drive_output_ff_per_ms"}
    for table, keys in layout.items():
        for key in keys:
            numbers[renamed.get((table, key), key)] = _value(tables[table], key, f"{table}.", path)
    search = tables["search"]
    for key in ("c1_units", "c2_units", "gm23_units", "zero_mhz", "pole_mhz", "pole_q"):
        numbers[key] = _value(search, key, "search.", path, "range")
    for key in ("sections", "load_over_wc2"):
        numbers[key] = _value(search, key, "search.", path, "list")
    if numbers["coupling_ratio"] < COUPLING_RATIO_MIN:
        raise SynthesisError(f"{path}: key drive.coupling_ratio must be at least {COUPLING_RATIO_MIN:g}, "
                             f"not {numbers['coupling_ratio']:g}")

    try:
        found = measureds.load(root / data["measured"])
    except measureds.MeasuredError as error:
        raise SynthesisError(str(error)) from error
    cells = measured_figures(found, unit_ff["nom"], numbers)
    numbers.update(drive_ma_per_ms=1 / numbers["drive_gm_id"], load_ma_per_ms=1 / numbers["drive_gm_id"],
                   measured_drive=found.drive)
    if found.drive is not None:
        numbers.update(drive_figures(found.drive, numbers))
    inputs = Inputs(
        path=path,
        flatness_max_db=_limit(specs, "flatness", "max", limits_path),
        notch_min_db=_limit(specs, "notch_depth", "min", limits_path),
        noise_max_nv=_limit(specs, "noise", "max", limits_path),
        current_max_ma=_limit(specs, "supply_current", "max", limits_path),
        unit_ff=dict(unit_ff),
        measured_path=root / data["measured"],
        **cells,
        **numbers)
    if int(inputs.shortlist) != inputs.shortlist or inputs.shortlist < 1:
        raise SynthesisError(f"{path}: key search.shortlist must be a whole number from 1")
    inputs = replace(inputs, shortlist=int(inputs.shortlist))
    if inputs.tolerance_step <= 0 or inputs.tolerance < 0:
        raise SynthesisError(f"{path}: key search.tolerance_step must be above zero")
    if any(int(count) != count or count < 1 for count in inputs.sections):
        raise SynthesisError(f"{path}: key search.sections must hold whole numbers from 1")
    for key in ("c1_units", "c2_units", "gm23_units"):
        low, high = getattr(inputs, key)
        if int(low) != low or int(high) != high or low < 1:
            raise SynthesisError(f"{path}: key search.{key} must be whole numbers from 1")
    return inputs


def poles_hz(lags_deg, notch_hz):
    """The second pole of each transconductor that gives its lag at the notch, negative for a lead."""
    return {name: math.inf if lag == 0 else notch_hz / math.tan(math.radians(lag)) for name, lag in lags_deg.items()}


def measured_figures(cells, unit_ff, numbers):
    """The cells' lags, node conductances and node capacitances, per gm_unit where they scale with the count.

    The node capacitances beyond the arrays' own units and wiring are spread over the gm_unit instances
    whose drains or gates sit on the node, so that the measured counts give back the measured node.
    """
    units = cells.units
    notch_hz = cells.notch_mhz * 1e6
    poles = poles_hz(cells.lags_deg, notch_hz)
    # the corners' 1/Qz about the typical one, which the lag of gm1 is moved by to reach them
    inverse = cells.inverse_zero_q
    typical = [value for where, value in inverse.items() if where.split()[0] == measureds.TYPICAL]
    if not typical:
        raise SynthesisError(f"{cells.path}: no effective zero Q at {measureds.TYPICAL}")
    middle = sum(typical) / len(typical)
    spreads = (0.0, min(inverse.values()) - middle, max(inverse.values()) - middle)
    rest_x = cells.cx_ff - units["c1"] * (unit_ff + numbers["c1_ground_ff"]) - cells.mim_ff["x"]["nom"]
    rest_out = (cells.cout_ff - units["c2"] * (unit_ff + numbers["c2_series_ff"] + numbers["c2_out_ff"])
                - numbers["load_ff"] - cells.mim_ff["out"]["nom"])
    if rest_x <= 0 or rest_out <= 0:
        raise SynthesisError(f"{cells.path}: nodes X ({cells.cx_ff:g} fF) and out ({cells.cout_ff:g} fF) must "
                             "hold more than their arrays and the load")
    return dict(notch_hz=notch_hz, poles_hz=poles, lags_deg=dict(cells.lags_deg), zero_spreads=spreads,
                input_ff=cells.input_ff, mim_ff=cells.mim_ff, measured_units=dict(units),
                gx_unit_us=cells.gx_us / (units["gm1"] + units["gm2"]),
                gout_unit_us=cells.gout_us / (units["gm3"] + units["gm4"]),
                rest_x_ff=rest_x / (units["gm1"] + units["gm2"] + units["gm3"]),
                rest_out_ff=rest_out / (units["gm2"] + units["gm3"] + units["gm4"]))


def drive_noise(drive, numbers, noise_factor=1.0):
    """Band RMS of the drive's and the load's noise referred to the input through the divider, nV/sqrt(Hz).

    Both noise currents meet the signal current gmd v(g) at node D, so nothing after node D counts.
    """
    gate = drive.cin_ff * 1e-15
    coupling = numbers["coupling_ratio"] * gate
    bias = TWO_PI * numbers["coupling_mhz"] * 1e6 * coupling
    omega = TWO_PI * BAND_POINTS
    divider = 1j * omega * coupling / (1j * omega * (coupling + gate) + bias)
    gmd, gl = drive.gmd_ms * 1e-3, drive.gl_ms * 1e-3
    four_kt = 4 * BOLTZMANN * kelvin(numbers["temperature_c"])
    density = np.sqrt(2 * four_kt * noise_factor * (gmd + gl)) / (gmd * np.abs(divider))
    return measure.band_rms(BAND_POINTS, density) * 1e9


def drive_figures(drive, numbers):
    """The measured drive per mS of its gmd, and one noise factor of the drive and the load that gives
    back its measured noise in the model at the measured gmd, gL and Cin.

    The load is part of the cell, so its capacitance and current scale with gmd and count in the
    drive's own figures.
    """
    factor = (drive.noise_nv / drive_noise(drive, numbers)) ** 2
    return dict(drive_input_ff_per_ms=drive.cin_ff / drive.gmd_ms, drive_output_ff_per_ms=drive.cd_ff / drive.gmd_ms,
                load_ff_per_ms=0.0, drive_ma_per_ms=drive.current_ua * 1e-3 / drive.gmd_ms, load_ma_per_ms=0.0,
                drive_noise_factor=factor, load_noise_factor=factor)


# CANDIDATES

@dataclass(frozen=True)
class Counts:
    """Unit counts and drive values of a batch of candidates, one array element each."""
    gm1: np.ndarray
    gm23: np.ndarray
    gm4: np.ndarray
    c1: np.ndarray
    c2: np.ndarray
    gl_ms: np.ndarray
    gmd_ms: np.ndarray

    def __len__(self):
        return len(self.gm1)

    def take(self, index):
        return Counts(*(np.atleast_1d(np.asarray(getattr(self, name))[index]) for name in self.__dataclass_fields__))


def capacitances(inputs, counts, corner="nom"):
    """Per-side capacitances of the half circuit, F, with the MiM units at a capacitor corner."""
    femto = 1e-15
    unit = inputs.unit_ff[corner] * femto
    c1 = counts.c1 * unit
    c2 = counts.c2 * (unit + inputs.c2_series_ff * femto)
    cx = (counts.c1 * inputs.c1_ground_ff + (counts.gm1 + 2 * counts.gm23) * inputs.rest_x_ff
          + inputs.mim_ff["x"][corner]) * femto
    c3 = (counts.c2 * inputs.c2_out_ff + (2 * counts.gm23 + counts.gm4) * inputs.rest_out_ff
          + inputs.mim_ff["out"][corner] + inputs.load_ff) * femto
    cd = (counts.c2 * inputs.c2_drive_ff + counts.gm1 * inputs.input_ff
          + counts.gmd_ms * inputs.drive_output_ff_per_ms + counts.gl_ms * inputs.load_ff_per_ms) * femto
    return c1, c2, cx, c3, cd


def coupling(inputs, counts, corner="nom"):
    """Drive gate capacitance Cin and coupling capacitor Cc per side, F, Cc at a capacitor corner."""
    gate = counts.gmd_ms * inputs.drive_input_ff_per_ms * 1e-15
    return gate, gate * inputs.coupling_ratio * inputs.unit_ff[corner] / inputs.unit_ff["nom"]


def trim(inputs, counts, corner):
    """The gm factor that puts the pole of the ideal biquad back where it is at the nominal corner."""
    if corner == "nom":
        return np.ones(len(counts))
    c1, c2, cx, c3, _ = capacitances(inputs, counts, "nom")
    k1, k2, kx, k3, _ = capacitances(inputs, counts, corner)
    return np.sqrt((k1 + kx) * (k2 + k3) / ((c1 + cx) * (c2 + c3)))


def build(inputs, counts, corner="nom", sections=1, spread=0.0):
    """The filter at a capacitor corner, its zero's 1/Qz moved by spread through the lag of gm1."""
    c1, c2, cx, c3, cd = capacitances(inputs, counts, corner)
    poles = inputs.poles_hz
    if spread:
        poles = poles_hz({**inputs.lags_deg, "gm1": inputs.lags_deg["gm1"] - math.degrees(spread)}, inputs.notch_hz)
    unit = inputs.unit_us * 1e-6 * trim(inputs, counts, corner)
    gate, coupling_c = coupling(inputs, counts, corner)
    # the bias conductance is 2 pi f Cc at nominal and does not follow the MiM corner
    coupling_hz = inputs.coupling_mhz * 1e6 * inputs.unit_ff["nom"] / inputs.unit_ff[corner]
    return Filter(
        gm1=counts.gm1 * unit, gm2=counts.gm23 * unit, gm3=counts.gm23 * unit, gm4=counts.gm4 * unit,
        c1=c1, c2=c2, cx=cx, c3=c3, cd=cd,
        gmd=counts.gmd_ms * 1e-3, gl=counts.gl_ms * 1e-3,
        poles_hz=poles,
        gx=(counts.gm1 + counts.gm23) * inputs.gx_unit_us * 1e-6,
        gout=(counts.gm23 + counts.gm4) * inputs.gout_unit_us * 1e-6,
        noise_factor=inputs.noise_factor, drive_noise_factor=inputs.drive_noise_factor,
        load_noise_factor=inputs.load_noise_factor,
        coupling_hz=coupling_hz, coupling_c=coupling_c, gate_c=gate,
        sections=sections)


def _ideal(inputs, counts):
    """Pole, pole Q and zero of the biquad of equation 3.5.1 with the node capacitances, nominal corner."""
    c1, c2, cx, c3, _ = capacitances(inputs, counts)
    unit = inputs.unit_us * 1e-6
    pole = counts.gm23 * unit / np.sqrt((c1 + cx) * (c2 + c3)) / TWO_PI
    pole_q = np.sqrt((c2 + c3) / (c1 + cx)) * counts.gm23 / counts.gm4
    zero = np.sqrt(counts.gm1 * counts.gm23 * unit ** 2 / ((c1 + cx) * c2)) / TWO_PI
    return pole, pole_q, zero


def _drive_gm(inputs, counts):
    """gmd for the drive gain at the carrier with the divider in, rounded to 0.1 mS.

    Node D's capacitance and the drive's gate capacitance depend on gmd.
    """
    gmd = np.full(len(counts), 15.0)
    for _ in range(3):
        probe = replace(counts, gmd_ms=gmd)
        unity = replace(build(inputs, probe), gmd=1.0)
        gain = np.abs(unity.drive_response([measure.CARRIER_HZ]))[..., 0]
        gmd = np.round(10 ** (inputs.drive_gain_db / 20) / gain * 1e3, 1)
    return gmd


def enumerate_counts(inputs):
    """Every candidate inside the pruning windows of the ideal biquad."""
    grids = np.meshgrid(np.arange(inputs.c1_units[0], inputs.c1_units[1] + 1),
                        np.arange(inputs.c2_units[0], inputs.c2_units[1] + 1),
                        np.arange(inputs.gm23_units[0], inputs.gm23_units[1] + 1), indexing="ij")
    c1, c2, gm23 = (grid.ravel() for grid in grids)
    top = int(2 * gm23.max())
    rows = []
    for gm1 in range(1, top + 1):
        for gm4 in range(1, top + 1):
            keep = (gm1 <= 2 * gm23) & (gm4 <= gm23)    # gm1 up to twice gm2, gm4 up to gm2
            if not keep.any():
                continue
            size = int(keep.sum())
            counts = Counts(np.full(size, gm1), gm23[keep], np.full(size, gm4), c1[keep], c2[keep],
                            np.zeros(size), np.zeros(size))
            pole, pole_q, zero = _ideal(inputs, counts)
            inside = ((pole >= inputs.pole_mhz[0] * 1e6) & (pole <= inputs.pole_mhz[1] * 1e6)
                      & (zero >= inputs.zero_mhz[0] * 1e6) & (zero <= inputs.zero_mhz[1] * 1e6)
                      & (pole_q >= inputs.pole_q[0]) & (pole_q <= inputs.pole_q[1]))
            if inside.any():
                rows.append(counts.take(np.flatnonzero(inside)))
    if not rows:
        raise SynthesisError("no unit counts put the ideal biquad inside the search windows")
    found = Counts(*(np.concatenate([getattr(row, name) for row in rows]) for name in Counts.__dataclass_fields__))

    # one copy for each load conductance
    ratios = np.asarray(inputs.load_over_wc2)
    repeat = len(ratios)
    found = Counts(*(np.repeat(getattr(found, name), repeat) for name in Counts.__dataclass_fields__))
    c2_nominal = found.c2 * inputs.unit_ff["nom"] * 1e-15
    gl = np.round(np.tile(ratios, len(found) // repeat) * TWO_PI * measure.CARRIER_HZ * c2_nominal * 1e3, 1)
    found = replace(found, gl_ms=gl)
    return replace(found, gmd_ms=_drive_gm(inputs, found))


# FIGURES

def filter_current_ma(inputs, counts):
    """The filter transconductors at cap_high on its trim, hot."""
    factor = trim(inputs, counts, "high") ** (1 / inputs.gm_exponent)
    filter_units = counts.gm1 + 2 * counts.gm23 + counts.gm4
    return 2 * filter_units * inputs.unit_us * 1e-3 / inputs.gm_id * factor


def drive_current_ma(inputs, counts):
    """The drive and its load, which are not trimmed."""
    return counts.gmd_ms * inputs.drive_ma_per_ms, counts.gl_ms * inputs.load_ma_per_ms


def current_ma(inputs, counts):
    """Supply current of the block, hot, with the filter at cap_high on its trim."""
    drive, load = drive_current_ma(inputs, counts)
    return filter_current_ma(inputs, counts) + drive + load + inputs.cmfb_ma + inputs.bias_ma


def noise_nv(inputs, counts, sections=1, corners=("nom", "low")):
    """Band RMS input noise, hot, the largest over the capacitor corners."""
    worst = 0
    for corner in corners:
        density = build(inputs, counts, corner, sections).input_noise(BAND_POINTS, inputs.temperature_c)
        worst = np.maximum(worst, measure.band_rms(BAND_POINTS, density))
    return worst * 1e9


def sweep(fine=True):
    """Sweep points that hold every tolerance step's band and window, finer around the notches."""
    coarse = np.arange(36e6, 117e6, 0.25e6)
    if not fine:
        return coarse
    return np.unique(np.concatenate([coarse, np.arange(54e6, 82e6, 0.05e6)]))


@dataclass(frozen=True)
class Margins:
    margin_db: np.ndarray       # worst over corners and tolerance of both rows
    flatness_db: np.ndarray     # worst flatness
    depth_db: np.ndarray        # worst notch depth
    worst_at: list              # (corner, delta, spread) where the margin is worst

    def take(self, index):
        return Margins(self.margin_db[index], self.flatness_db[index], self.depth_db[index],
                       [self.worst_at[number] for number in np.atleast_1d(np.arange(len(self.worst_at))[index])])


def margins(inputs, counts, sections=1, corners=CAP_CORNERS, deltas=None, fine=True, spreads=None):
    """Flatness and notch rows at the capacitor corners over the frequency tolerance and the zero Q spread.

    Every gm/C scaled by 1 + delta moves the response up in frequency by that factor, so one sweep
    serves every step: the response at f is the swept one at f / (1 + delta). Each corner also runs with
    the effective 1/Qz at the lowest and highest that the integrator bench measured over the corners.
    """
    deltas = inputs.deltas if deltas is None else np.asarray(deltas)
    spreads = inputs.zero_spreads if spreads is None else spreads
    grid = sweep(fine)
    design = _ideal(inputs, counts)[2]
    low, high = measure.notch_window(design)
    if grid[0] > np.min(low) or grid[-1] * (1 + deltas.min()) < measure.BAND_HZ[1] or grid[-1] < np.max(high):
        raise SynthesisError(f"a tolerance of {inputs.tolerance:g} reaches past the synthesis sweep")
    flat = np.full(len(counts), -np.inf)
    depth = np.full(len(counts), np.inf)
    margin = np.full(len(counts), np.inf)
    where = [None] * len(counts)
    for corner in corners:
        for spread in spreads:
            gain = measure.db(build(inputs, counts, corner, sections, spread).response(grid))
            for delta in deltas:
                swept = grid * (1 + delta)
                this_flat = measure.flatness(swept, gain)
                # the design notch moves with the whole response, and the window with it
                this_depth = measure.notch(swept, gain, (low * (1 + delta), high * (1 + delta))).depth_db
                this_margin = np.minimum(inputs.flatness_max_db - this_flat, this_depth - inputs.notch_min_db)
                for index in np.flatnonzero(this_margin < margin):
                    where[index] = (corner, float(delta), float(spread))
                margin = np.minimum(margin, this_margin)
                flat = np.maximum(flat, this_flat)
                depth = np.minimum(depth, this_depth)
    return Margins(margin, flat, depth, where)


# CHOICE

def choose(margin_db, current, noise, measured):
    """pick, except that a candidate with the measured counts stays within HOLD_DB of the best margin."""
    margin_db = np.asarray(margin_db, dtype=float)
    best = pick(margin_db, current, noise)
    held = np.flatnonzero(measured)
    if held.size:
        own = held[pick(margin_db[held], np.asarray(current)[held], np.asarray(noise)[held])]
        if margin_db[own] >= margin_db[best] - HOLD_DB:
            return int(own)
    return best


def measured_counts(inputs, counts):
    """Which candidates have the unit counts of the measured cells."""
    units = inputs.measured_units
    return ((counts.gm1 == units["gm1"]) & (counts.gm23 == units["gm2"]) & (counts.gm23 == units["gm3"])
            & (counts.gm4 == units["gm4"]) & (counts.c1 == units["c1"]) & (counts.c2 == units["c2"]))


def pick(margin_db, current, noise):
    """Index of the candidate with the largest margin.

    Margins within MARGIN_RESOLUTION_DB of each other are a tie, which the lower current, then the
    lower noise, then the exact margin break.
    """
    margin_db, current, noise = (np.asarray(value, dtype=float) for value in (margin_db, current, noise))
    if margin_db.size == 0:
        raise SynthesisError("no candidate to choose from")
    rounded = np.round(margin_db / MARGIN_RESOLUTION_DB)
    order = np.lexsort((np.arange(margin_db.size), -margin_db, noise, current, -rounded))
    return int(order[0])


@dataclass
class Result:
    inputs: Inputs
    sections: int
    counts: Counts              # the choice, one element
    margins: Margins
    noise_nv: float
    current_ma: float
    affordable: int             # candidates within the current budget
    quiet: int                  # and the noise budget
    shortlisted: int
    cascades: list              # (sections, margin, flatness, depth, noise, current) of the chosen section


def synthesize(inputs, progress=None):
    say = progress or (lambda text: None)
    counts = enumerate_counts(inputs)
    say(f"{len(counts)} candidates inside the search windows")
    currents = current_ma(inputs, counts)
    affordable = currents <= inputs.current_budget_ma
    counts, currents = counts.take(np.flatnonzero(affordable)), currents[affordable]
    say(f"{len(counts)} within the current budget")

    for sections in (int(number) for number in inputs.sections):
        noise = noise_nv(inputs, counts, sections, corners=("low",))
        quiet = np.flatnonzero(noise <= inputs.noise_budget_nv)
        say(f"{sections} section(s): {quiet.size} within the noise budget at cap_low")
        if not quiet.size:
            continue

        # shortlist on the nominal corner and the tolerance ends, then every corner and step
        ends = [-inputs.tolerance, 0.0, inputs.tolerance]
        rough = margins(inputs, counts.take(quiet), sections, ("nom",), ends, fine=False, spreads=(0.0,))
        keep = quiet[np.argsort(-rough.margin_db, kind="stable")[:inputs.shortlist]]
        keep = np.concatenate([keep, np.setdiff1d(quiet[measured_counts(inputs, counts.take(quiet))], keep)])
        chosen = counts.take(keep)
        found = margins(inputs, chosen, sections)
        noise_all = noise_nv(inputs, chosen, sections)
        best = choose(found.margin_db, currents[keep], noise_all, measured_counts(inputs, chosen))
        say(f"{sections} section(s): best worst-case margin {found.margin_db[best]:.2f} dB of {keep.size} shortlisted")
        if found.margin_db[best] < 0:
            continue
        choice = chosen.take(best)
        return Result(inputs, sections, choice, found.take([best]), float(noise_all[best]),
                      float(currents[keep][best]), len(counts), int(quiet.size), int(keep.size),
                      cascades(inputs, choice))
    raise SynthesisError(
        f"no candidate meets the flatness ({inputs.flatness_max_db:g} dB) and notch depth "
        f"({inputs.notch_min_db:g} dB) rows over a tolerance of {inputs.tolerance * 100:g} % within "
        f"{inputs.noise_budget_nv:g} nV/sqrt(Hz) and {inputs.current_budget_ma:g} mA, "
        f"with {', '.join(str(int(n)) for n in inputs.sections)} section(s)")


def cascades(inputs, choice, most=3):
    rows = []
    units = choice.gm1 + 2 * choice.gm23 + choice.gm4
    filter_ma = filter_current_ma(inputs, choice)
    for sections in range(1, most + 1):
        found = margins(inputs, choice, sections)
        current = current_ma(inputs, choice) + (sections - 1) * filter_ma
        rows.append((sections, float(found.margin_db[0]), float(found.flatness_db[0]), float(found.depth_db[0]),
                     float(noise_nv(inputs, choice, sections)[0]), float(current[0]), int(units[0]) * sections))
    return rows


# REPORT

def choice_filter(result, corner="nom", sections=None):
    return build(result.inputs, result.counts, corner, result.sections if sections is None else sections)


def summary(result):
    """The figures of the choice, plain numbers, for the generated files and the report."""
    inputs, counts = result.inputs, result.counts
    c1, c2, cx, c3, cd = (float(value[0]) for value in capacitances(inputs, counts))
    gate, coupling_c = (float(value[0]) for value in coupling(inputs, counts))
    pole, pole_q, zero = (float(value[0]) for value in _ideal(inputs, counts))
    chosen = choice_filter(result, sections=1)
    freq = np.linspace(40e6, 120e6, 801)
    solution, out = chosen.solve(freq)
    section = solution.response(out) / solution.response("d")
    fitted = fitted_biquad(freq, section[0])
    gain = measure.db(solution.response(out))[0]
    found = measure.notch(freq, gain, measure.notch_window(zero))
    unit = inputs.unit_us
    return {
        "gm_us": {"gm1": int(counts.gm1[0]) * unit, "gm2": int(counts.gm23[0]) * unit,
                  "gm3": int(counts.gm23[0]) * unit, "gm4": int(counts.gm4[0]) * unit},
        "capacitance_ff": {"c1": c1 * 1e15, "c2": c2 * 1e15, "x": cx * 1e15, "out": c3 * 1e15, "d": cd * 1e15,
                           "gate": gate * 1e15, "coupling": coupling_c * 1e15},
        "ideal": {"zero_mhz": zero / 1e6, "pole_mhz": pole / 1e6, "pole_q": pole_q},
        "fitted": {"zero_mhz": fitted[2] / 1e6, "zero_q": fitted[3], "pole_mhz": fitted[0] / 1e6,
                   "pole_q": fitted[1]},
        "nominal": {"notch_mhz": found.freq_hz / 1e6, "notch_depth_db": found.depth_db,
                    "flatness_db": measure.flatness(freq, gain),
                    "gain_db": measure.gain_at(freq, gain, measure.CARRIER_HZ),
                    "drive_gain_db": float(measure.db(chosen.drive_response([measure.CARRIER_HZ])).ravel()[0]),
                    "image_rejection_db": measure.image_rejection(freq, gain)},
    }


def noise_shares(result, corner="low"):
    """Band RMS share of each noise source at a corner, nV/sqrt(Hz), in the order of the network."""
    shares = choice_filter(result, corner).noise_contributions(BAND_POINTS, result.inputs.temperature_c)
    return {name.split(".")[0]: measure.band_rms(BAND_POINTS, np.sqrt(psd[0])) * 1e9 for name, psd in shares.items()}


def current_shares(result):
    """The block's current by part, mA; with a measured drive the load is in the drive's figure."""
    inputs, counts = result.inputs, result.counts
    drive, load = (float(value[0]) for value in drive_current_ma(inputs, counts))
    return {"filter": float(filter_current_ma(inputs, counts)[0]), "drive": drive, "load": load,
            "cmfb": inputs.cmfb_ma, "bias": inputs.bias_ma}


def current_labels(inputs):
    drive = "drive pairs" if inputs.measured_drive is None else "drive cell, load included, measured"
    return {"filter": "filter transconductors", "drive": drive, "load": "drive load",
            "cmfb": "CMFB amplifiers", "bias": "bias cell"}


def divider_db(inputs, counts, corner="nom"):
    """Loss of the coupling divider at the carrier, dB, negative."""
    gate, coupling_c = coupling(inputs, counts, corner)
    omega = TWO_PI * measure.CARRIER_HZ
    bias = TWO_PI * inputs.coupling_mhz * 1e6 * gate * inputs.coupling_ratio
    return measure.db(1j * omega * coupling_c / (1j * omega * (coupling_c + gate) + bias))


def generated_toml(result):
    inputs, counts = result.inputs, result.counts
    figures = summary(result)
    lines = [
        f"# Generated by `badger-sizer synthesize` from {inputs.path}. Do not edit: run the command.",
        "",
        f"sections = {result.sections}",
        "",
        "[units]",
        f"gm_unit_us = {significant(inputs.unit_us)}",
        f"gm1 = {int(counts.gm1[0])}",
        f"gm2 = {int(counts.gm23[0])}",
        f"gm3 = {int(counts.gm23[0])}",
        f"gm4 = {int(counts.gm4[0])}",
        f"c1 = {int(counts.c1[0])}",
        f"c2 = {int(counts.c2[0])}",
        "",
        "[drive]",
        f"gmd_ms = {fixed(float(counts.gmd_ms[0]), 1)}",
        f"gl_ms = {fixed(float(counts.gl_ms[0]), 1)}",
        f"gl_over_gmd = {fixed(float(counts.gl_ms[0] / counts.gmd_ms[0]), 3)}",
        *([] if inputs.measured_drive is None else [
            f"measured_gl_over_gmd = {fixed(inputs.measured_drive.gl_ms / inputs.measured_drive.gmd_ms, 3)}"
            "    # of the drive cell measured"]),
        f"cin_ff = {fixed(figures['capacitance_ff']['gate'], 1)}    # drive gates per side",
        f"coupling_ff = {fixed(figures['capacitance_ff']['coupling'], 1)}    # Cc per side, nominal",
        "",
        "[targets]    # biquad of node D to out, node capacitances included",
        f"zero_mhz = {fixed(figures['ideal']['zero_mhz'], 2)}",
        f"pole_mhz = {fixed(figures['ideal']['pole_mhz'], 2)}",
        f"pole_q = {fixed(figures['ideal']['pole_q'], 3)}",
        "",
        "[figures]    # worst over the capacitor corners and the frequency tolerance",
        f"margin_db = {fixed(float(result.margins.margin_db[0]), 2)}",
        f"flatness_db = {fixed(float(result.margins.flatness_db[0]), 2)}",
        f"notch_depth_db = {fixed(float(result.margins.depth_db[0]), 2)}",
        f"noise_nv = {fixed(result.noise_nv, 2)}",
        f"current_ma = {fixed(result.current_ma, 2)}",
        "",
        "[current]    # mA, hot, the filter at cap_high on its trim",
        *(f"{name} = {fixed(value, 2)}" for name, value in current_shares(result).items()),
    ]
    return "\n".join(lines) + "\n"


def measured_text(inputs):
    units = inputs.measured_units
    lags = ", ".join(f"{name} {fixed(math.degrees(math.atan(inputs.notch_hz / pole)), 2)}"
                     for name, pole in inputs.poles_hz.items())
    counts = ", ".join(f"{name} {units[name]}" for name in ("gm1", "gm2", "gm3", "gm4", "c1", "c2"))
    return (f"The transconductors are those that the integrator bench measured ({Path(*inputs.measured_path.parts[-2:])}, "
            f"at tt and {fixed(inputs.notch_hz / 1e6, 2)} MHz): their lags into an AC short are {lags} degrees, "
            "a negative lag being the lead of the capacitor beside gm1, and their node conductances and "
            f"capacitances scale with the units on each node. The cells measured have the counts {counts}, "
            f"which stay chosen unless another candidate's worst-case margin is larger by more than "
            f"{significant(HOLD_DB)} dB.")


def drive_text(result):
    inputs, counts = result.inputs, result.counts
    ratio = significant(inputs.coupling_ratio)
    loss = (f"The coupling capacitor Cc is {ratio} times the drive's gate capacitance Cin and follows the MiM "
            f"corner, so the divider ahead of the drive takes {fixed(-float(divider_db(inputs, counts)[0]), 2)} dB "
            f"at nominal and {fixed(-float(divider_db(inputs, counts, 'low')[0]), 2)} dB at cap_low, from the "
            "signal and from every noise source behind it.")
    drive = inputs.measured_drive
    if drive is None:
        return (f"{loss} The drive's gate and output capacitances, current and noise factors are the assumptions "
                f"of {inputs.path}, because no drive has been measured yet.")
    chosen = float(counts.gl_ms[0] / counts.gmd_ms[0])
    return (f"{loss} The drive is the one that the drive bench measured ({Path(*inputs.measured_path.parts[-2:])}): "
            f"per mS of gmd, {fixed(inputs.drive_input_ff_per_ms, 1)} fF of gate, "
            f"{fixed(inputs.drive_output_ff_per_ms, 1)} fF at node D and {fixed(inputs.drive_ma_per_ms * 1e3, 1)} uA "
            f"at ss_high 85 C, and a noise factor of {fixed(inputs.drive_noise_factor, 2)} for its pairs and load, "
            f"which gives back its {fixed(drive.noise_nv, 2)} nV/sqrt(Hz). The cell measured has gL/gmd "
            f"{fixed(drive.gl_ms / drive.gmd_ms, 3)}, and the choice {fixed(chosen, 3)}, which the sizing takes as "
            "its gmd and gL.")


def _table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}".rstrip() for cell in row[1:]]
    return lines + [""]


def _sections(count):
    words = {1: "one section", 2: "two sections", 3: "three sections", 4: "four sections"}
    return words.get(count, f"{count} sections")


def why_sections(result):
    """One sentence on the number of sections, from the cascade figures of the chosen section."""
    rows = {row[0]: row for row in result.cascades}
    chosen = rows[result.sections]
    text = [f"We build {_sections(result.sections)}, the fewest that meet both rows."]
    following = rows.get(result.sections + 1)
    if following:
        text.append(
            f"{_sections(following[0]).capitalize()} would add {fixed(following[3] - chosen[3], 1)} dB of notch "
            f"depth, take {fixed(following[2] - chosen[2], 2)} dB off the flatness margin and raise the noise from "
            f"{fixed(chosen[4], 2)} to {fixed(following[4], 2)} nV/sqrt(Hz) and the current from "
            f"{fixed(chosen[5], 2)} to {fixed(following[5], 2)} mA.")
    failing = [row[0] for row in result.cascades if row[1] < 0]
    if failing:
        text.append(f"With {_sections(failing[0])} the flatness or notch row fails.")
    return " ".join(text)


def report_rst(result):
    inputs, counts = result.inputs, result.counts
    figures = summary(result)
    corner, delta, spread = result.margins.worst_at[0]
    lines = [
        f".. Generated by `badger-sizer synthesize` from {inputs.path}. Do not edit: run the command.",
        "",
        f"Of {result.affordable} candidates within the current budget, {result.quiet} were within the noise "
        f"budget with {_sections(result.sections)}. The {result.shortlisted} best on the nominal corner "
        f"were run at every capacitor corner and tolerance step. The worst-case margin of the choice is "
        f"{fixed(float(result.margins.margin_db[0]), 2)} dB, at cap_{corner} with every gm/C "
        f"{fixed(delta * 100, 0, sign=True)} % and 1000/Qz moved by {fixed(spread * 1e3, 2, sign=True)}.",
        "",
        why_sections(result),
        "",
        measured_text(inputs),
        "",
        drive_text(result),
        "",
    ]
    lines += _table(["element", "units", "value"], [
        ["gm1", int(counts.gm1[0]), f"{significant(figures['gm_us']['gm1'])} uS"],
        ["gm2, gm3", int(counts.gm23[0]), f"{significant(figures['gm_us']['gm2'])} uS"],
        ["gm4", int(counts.gm4[0]), f"{significant(figures['gm_us']['gm4'])} uS"],
        ["C1", int(counts.c1[0]), f"{fixed(figures['capacitance_ff']['c1'], 1)} fF"],
        ["C2 with its wiring", int(counts.c2[0]), f"{fixed(figures['capacitance_ff']['c2'], 1)} fF"],
        ["node X, other capacitance", "", f"{fixed(figures['capacitance_ff']['x'], 1)} fF"],
        ["node out (C3), load included", "", f"{fixed(figures['capacitance_ff']['out'], 1)} fF"],
        ["node D, other capacitance", "", f"{fixed(figures['capacitance_ff']['d'], 1)} fF"],
        ["gmd", "", f"{fixed(float(counts.gmd_ms[0]), 1)} mS"],
        ["gL", "", f"{fixed(float(counts.gl_ms[0]), 1)} mS"],
        ["Cin, drive gates", "", f"{fixed(figures['capacitance_ff']['gate'], 1)} fF"],
        ["Cc, coupling, nominal", "", f"{fixed(figures['capacitance_ff']['coupling'], 1)} fF"],
    ])
    ideal, fitted, nominal = figures["ideal"], figures["fitted"], figures["nominal"]
    lines += _table(["figure", "value"], [
        ["zero, ideal biquad with the node capacitances", f"{fixed(ideal['zero_mhz'], 2)} MHz"],
        ["pole, same", f"{fixed(ideal['pole_mhz'], 2)} MHz"],
        ["pole Q, same", f"{fixed(ideal['pole_q'], 2)}"],
        ["zero and its Q, fitted to node D to out",
         f"{fixed(fitted['zero_mhz'], 2)} MHz, {fixed(fitted['zero_q'], 1)}"],
        ["pole and its Q, fitted to node D to out",
         f"{fixed(fitted['pole_mhz'], 2)} MHz, {fixed(fitted['pole_q'], 2)}"],
        ["notch, nominal", f"{fixed(nominal['notch_mhz'], 2)} MHz, {fixed(nominal['notch_depth_db'], 1)} dB deep"],
        ["flatness, nominal", f"{fixed(nominal['flatness_db'], 2)} dB"],
        ["image rejection at 68.2 MHz, nominal", f"{fixed(nominal['image_rejection_db'], 1)} dB"],
        ["gain at 98 MHz, input to out", f"{fixed(nominal['gain_db'], 2)} dB"],
        ["gain at 98 MHz, input to node D", f"{fixed(nominal['drive_gain_db'], 2)} dB"],
        ["worst flatness over corners and tolerance", f"{fixed(float(result.margins.flatness_db[0]), 2)} dB "
                                                      f"(row {significant(inputs.flatness_max_db)} dB)"],
        ["worst notch depth over corners and tolerance", f"{fixed(float(result.margins.depth_db[0]), 2)} dB "
                                                         f"(row {significant(inputs.notch_min_db)} dB)"],
        ["input noise, band RMS, 85 C, worst corner",
         f"{fixed(result.noise_nv, 2)} nV/sqrt(Hz) (budget {significant(inputs.noise_budget_nv)}, "
         f"row {significant(inputs.noise_max_nv)})"],
        ["supply current, cap_high on its trim",
         f"{fixed(result.current_ma, 2)} mA (budget {significant(inputs.current_budget_ma)}, "
         f"row {significant(inputs.current_max_ma)})"],
    ])
    lines += ["Noise shares at cap_low and 85 C, band RMS of each source referred to the input:", ""]
    lines += _table(["source", "nV/sqrt(Hz)"],
                    [[name, fixed(value, 2)] for name, value in noise_shares(result).items()])
    shares, labels = current_shares(result), current_labels(inputs)
    lines += ["Current estimate at ss_high and 85 C, the filter at cap_high on its trim:", ""]
    lines += _table(["part", "mA"], [[labels[name], fixed(value, 2)] for name, value in shares.items()
                                     if name != "load" or inputs.measured_drive is None]
                    + [["block", fixed(result.current_ma, 2)]])
    lines += ["The same section cascaded, each after an ideal buffer:", ""]
    lines += _table(["sections", "margin (dB)", "worst flatness (dB)", "worst notch depth (dB)",
                     "noise (nV/sqrt(Hz))", "current (mA)", "gm units"],
                    [[row[0], fixed(row[1], 2), fixed(row[2], 2), fixed(row[3], 1), fixed(row[4], 2), fixed(row[5], 2),
                      row[6]] for row in result.cascades])
    return "\n".join(str(line) for line in lines)


def plot(result, out_dir):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    written = []
    freq = np.linspace(30e6, 130e6, 1001)
    figure, axis = plt.subplots(figsize=(8, 5), dpi=100)
    styles = {"nom": "-", "low": "--", "high": ":"}
    colours = {-result.inputs.tolerance: "tab:blue", 0.0: "black", result.inputs.tolerance: "tab:red"}
    for corner in CAP_CORNERS:
        chosen = choice_filter(result, corner)
        for delta, colour in colours.items():
            gain = measure.db(chosen.frequency_scaled(1 + delta).response(freq))
            axis.plot(freq / 1e6, gain[0], styles[corner], color=colour, linewidth=1,
                      label=f"cap_{corner}, gm/C {fixed(delta * 100, 0, sign=True)} %")
    axis.axvspan(*(edge / 1e6 for edge in measure.BAND_HZ), color="tab:green", alpha=0.1, label="band")
    design = float(_ideal(result.inputs, result.counts)[2][0])
    axis.axvspan(*(edge / 1e6 for edge in measure.notch_window(design)), color="tab:orange", alpha=0.08,
                 label="notch window")
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("gain, input to out (dB)")
    axis.set_ylim(-30, 20)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7, ncol=2, loc="lower right")
    axis.set_title("Synthesised filter over the tolerance (badger-sizer synthesize)", fontsize=10)
    path = out_dir / "synthesis_response.png"
    figure.savefig(path, metadata={"Software": None})
    plt.close(figure)
    written.append(path)

    figure, axis = plt.subplots(figsize=(8, 5), dpi=100)
    band = np.linspace(60e6, 130e6, 141)
    chosen = choice_filter(result, "low")
    shares = chosen.noise_contributions(band, result.inputs.temperature_c)
    grouped = {}
    for name, psd in shares.items():
        grouped[name.split(".")[0]] = grouped.get(name.split(".")[0], 0) + psd[0]
    for name, psd in grouped.items():
        axis.plot(band / 1e6, np.sqrt(psd) * 1e9, linewidth=1, label=name)
    axis.plot(band / 1e6, chosen.input_noise(band, result.inputs.temperature_c)[0] * 1e9, color="black",
              linewidth=1.5, label="total")
    axis.axvspan(*(edge / 1e6 for edge in measure.BAND_HZ), color="tab:green", alpha=0.1)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("input-referred noise (nV/sqrt(Hz))")
    axis.set_ylim(0, 20)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    axis.set_title("Input noise at cap_low, 85 C (badger-sizer synthesize)", fontsize=10)
    path = out_dir / "synthesis_noise.png"
    figure.savefig(path, metadata={"Software": None})
    plt.close(figure)
    written.append(path)
    return written


def main(argv):
    parser = argparse.ArgumentParser(prog="badger-sizer synthesize")
    parser.add_argument("--inputs", default=str(DEFAULT_PATH))
    parser.add_argument("--out", default="design/synthesized.toml")
    parser.add_argument("--report", default="doc/model", help="folder for the report and plots")
    args = parser.parse_args(argv)
    try:
        inputs = load(args.inputs, root=".")
        result = synthesize(inputs, progress=lambda text: print(f"synthesize: {text}"))
    except (SynthesisError, designs.DesignError, kits.KitError) as error:
        print(f"badger-sizer synthesize: {error}")
        return 2
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(generated_toml(result))
    print(f"wrote {args.out}")
    report = Path(args.report) / "synthesis.rst"
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(report_rst(result))
    print(f"wrote {report}")
    for path in plot(result, args.report):
        print(f"wrote {path}")
    return 0

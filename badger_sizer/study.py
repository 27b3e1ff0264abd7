import argparse
import math
import sys
from dataclasses import dataclass, replace
from functools import lru_cache
from pathlib import Path

import numpy as np
from matplotlib.figure import Figure

from . import design as designs
from . import measure, model, printing

COMMAND = "badger-sizer model"
DEFAULT_CASES = Path("tests/cases/thesis.toml")
DEFAULT_OUT = Path("doc/model")
TABLE_NAME = "reproduction.rst"

SWEEP_HZ = np.linspace(30e6, 200e6, 17001)     # 10 kHz steps, fine enough for the notch
THESIS_WINDOW_HZ = (40e6, 87.5e6)  # the notch below the thesis carrier of 100 MHz
FIT_HZ = np.linspace(50e6, 150e6, 201)
FIGURES = {
    "first_version": "First version, three sections, table 3.4.2 with the table 3.4.4 parasitics",
    "second_version": "Second version, one section, tables 3.5.1 to 3.5.3",
}


class CaseError(Exception):
    pass


@dataclass(frozen=True)
class Case:
    id: str
    source: str
    what: str
    quantity: str
    inputs: dict
    thesis: object          # a number, or [low, high] for compare = "within"
    compare: str
    unit: str
    tolerance: float
    basis: str
    miss: str = None
    figure: str = None


@dataclass(frozen=True)
class Result:
    case: Case
    value: float            # nan when the model section is unstable
    difference: float
    passed: bool


# BIQUADS OF THE CASES

DESIGN_KEYS = ("pole_hz", "zero_hz", "pole_q", "zero_q", "c")
TRANSCONDUCTORS = ("gm1", "gm2", "gm3", "gm4", "gm5")


def _number(table, key, where):
    if key not in table:
        raise CaseError(f"{where}: missing input {key}")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise CaseError(f"{where}: input {key} must be a number, not {value!r}")
    return float(value)


def _only(table, keys, where):
    unknown = sorted(set(table) - set(keys))
    if unknown:
        raise CaseError(f"{where}: unknown input {unknown[0]}")


def _subtable(inputs, key, where):
    table = inputs.get(key)
    if not isinstance(table, dict):
        raise CaseError(f"{where}: input {key} must be a table")
    return table


def _scale(table, where):
    """The transconductance of ratio 1, from its unity-gain frequency or its gain at one frequency."""
    load = _number(table, "load_c", where)
    if "unity_hz" in table:
        return model.integrator_gm(_number(table, "unity_hz", where), load)
    gain = 10 ** (_number(table, "gain_db", where) / 20)
    return model.integrator_gm(_number(table, "at_hz", where), load) * gain


def _biquad(inputs, where):
    if "design" in inputs:
        design = _subtable(inputs, "design", f"{where}, design")
        _only(design, DESIGN_KEYS, f"{where}, design")
        return model.thesis_values(*(_number(design, key, f"{where}, design") for key in DESIGN_KEYS))

    table = _subtable(inputs, "transconductors", where)
    inner = f"{where}, transconductors"
    _only(table, ("unity_hz", "gain_db", "at_hz", "load_c") + TRANSCONDUCTORS, inner)
    if ("unity_hz" in table) == ("gain_db" in table):
        raise CaseError(f"{inner}: give exactly one of unity_hz and gain_db")
    scale = _scale(table, inner)
    values = {name: scale * _number(table, name, inner) for name in TRANSCONDUCTORS}
    capacitors = {name: _number(inputs, name, where) for name in ("c1", "c2")}
    capacitors["c3"] = _number(inputs, "c3", where) if "c3" in inputs else 0.0
    return model.Biquad(**values, **capacitors)


def _parasitics(inputs, where):
    a0 = _number(inputs, "a0", where) if "a0" in inputs else None
    pole = _number(inputs, "second_pole_hz", where) if "second_pole_hz" in inputs else None
    return a0, pole


# MODEL RESPONSES

@lru_cache(maxsize=None)
def _response(biquad, sections, a0, pole_hz, freq=None):
    freq = SWEEP_HZ if freq is None else np.array(freq)
    network, out = biquad.network(sections, a0, pole_hz)
    return network.solve(freq).response(out)


def cascade_response(biquad, sections, a0=None, pole_hz=None, freq=None):
    """Identical sections, each after an ideal buffer."""
    freq = None if freq is None else tuple(np.asarray(freq, dtype=float))
    return _response(biquad, sections, a0, pole_hz, freq)


@lru_cache(maxsize=None)
def section_fit(biquad, a0, pole_hz):
    """(pole_hz, pole_q, zero_hz, zero_q, k) of one section, fitted over 50 to 150 MHz."""
    return model.fitted_biquad(FIT_HZ, cascade_response(biquad, 1, a0, pole_hz, FIT_HZ))


def stable(biquad, a0, pole_hz):
    # a negative fitted pole Q puts the pole pair in the right half plane
    return section_fit(biquad, a0, pole_hz)[1] > 0


def lna_gain_db(lna_nf_db, biquad_nf_db, front_end_nf_db, sections):
    """The LNA power gain that equation A.3.4.11 needs for one row of table A.3.4.8, unity-gain sections."""
    excess = sections * (10 ** (biquad_nf_db / 10) - 1)
    return 10 * math.log10(excess / (10 ** (front_end_nf_db / 10) - 10 ** (lna_nf_db / 10)))


def integrator_lag_deg(unity_hz, load_c, at_hz, a0, pole_hz=None):
    """Phase lag beyond 90 degrees of the integrator of equation 3.4.3."""
    tau1, tau2 = model.integrator_taus(model.integrator_gm(unity_hz, load_c), load_c, a0, pole_hz)
    response = model.integrator_response(at_hz, a0, tau1, tau2)
    return -math.degrees(float(np.angle(response))) - 90


# QUANTITIES

def _integrator_gm(case, biquad):
    name = case.inputs.get("transconductor")
    if name not in TRANSCONDUCTORS:
        raise CaseError(f"case {case.id}: input transconductor must be one of {', '.join(TRANSCONDUCTORS)}")
    return getattr(biquad, name)


def _unity(case, biquad):
    return model.integrator_unity_hz(_integrator_gm(case, biquad), _number(case.inputs, "load_c", case.id)) / 1e6


def _gain(case, biquad):
    inputs = case.inputs
    gain = model.integrator_gain(_integrator_gm(case, biquad), _number(inputs, "load_c", case.id),
                                 _number(inputs, "at_hz", case.id))
    return float(measure.db(gain))


def _c3_shift(case, biquad, attribute):
    shifted = replace(biquad, c3=_number(case.inputs, "c3_fraction", case.id) * biquad.c2)
    return getattr(shifted, attribute) / getattr(biquad, attribute)


def _sections(inputs, where):
    count = _number(inputs, "sections", where)
    if count < 1 or count != int(count):
        raise CaseError(f"{where}: input sections must be a whole number of at least 1")
    return int(count)


def _cascade_db(case, biquad):
    a0, pole = _parasitics(case.inputs, case.id)
    if not stable(biquad, a0, pole):
        return None
    return measure.db(cascade_response(biquad, _sections(case.inputs, case.id), a0, pole))


def _notch(case, biquad):
    gain = _cascade_db(case, biquad)
    if gain is None:
        return math.nan
    carrier = _number(case.inputs, "carrier_hz", case.id)
    return measure.notch(SWEEP_HZ, gain, THESIS_WINDOW_HZ, carrier).freq_hz / 1e6


def _rejection(case, biquad):
    gain = _cascade_db(case, biquad)
    if gain is None:
        return math.nan
    inputs = case.inputs
    return measure.image_rejection(SWEEP_HZ, gain, _number(inputs, "carrier_hz", case.id),
                                   _number(inputs, "image_hz", case.id))


def _fitted(index):
    def fitted(case, biquad):
        return float(section_fit(biquad, *_parasitics(case.inputs, case.id))[index])
    return fitted


def _fitted_zero_q(case, biquad):
    # the fit gives right-half-plane zeros a negative Q, and those are the zeros of equation 3.4.9
    # whose Q equation 3.4.13 gives as a positive number
    return -_fitted(3)(case, biquad)


def _lag(case, _):
    inputs = case.inputs
    return integrator_lag_deg(*(_number(inputs, key, case.id) for key in ("unity_hz", "load_c", "at_hz", "a0")),
                              _parasitics(inputs, case.id)[1])


def _allowed_lag(case, _):
    inputs = case.inputs
    quality = model.required_integrator_q(_number(inputs, "pole_q", case.id),
                                          _number(inputs, "relative_error", case.id))
    return math.degrees(math.atan(1 / quality))


def _transconductance(case, _):
    inputs = case.inputs
    return model.integrator_gm(_number(inputs, "unity_hz", case.id), _number(inputs, "load_c", case.id)) * 1e6


def _transconductance_ratio(case, _):
    inputs = case.inputs
    load = _number(inputs, "load_c", case.id)
    return (model.integrator_gm(_number(inputs, "reference_hz", case.id), load)
            / model.integrator_gm(_number(inputs, "unity_hz", case.id), load))


def _lna_gain(case, _):
    inputs = case.inputs
    return lna_gain_db(*(_number(inputs, key, case.id)
                         for key in ("lna_nf_db", "biquad_nf_db", "front_end_nf_db", "sections")))


@dataclass(frozen=True)
class Quantity:
    unit: str
    inputs: tuple           # own inputs, every one required
    function: object
    biquad: bool = True
    parasitics: bool = False


QUANTITIES = {
    "integrator_unity": Quantity("MHz", ("transconductor", "load_c"), _unity),
    "integrator_gain": Quantity("dB", ("transconductor", "load_c", "at_hz"), _gain),
    "pole_frequency": Quantity("MHz", (), lambda case, biquad: biquad.pole_hz / 1e6),
    "pole_q": Quantity("1", (), lambda case, biquad: biquad.pole_q),
    "zero_frequency": Quantity("MHz", (), lambda case, biquad: biquad.zero_hz / 1e6),
    "zero_q": Quantity("1", (), lambda case, biquad: biquad.zero_q),
    "zero_to_pole": Quantity("1", (), lambda case, biquad: biquad.zero_hz / biquad.pole_hz),
    "c3_pole_shift": Quantity("1", ("c3_fraction",), lambda case, biquad: _c3_shift(case, biquad, "pole_hz")),
    "c3_q_shift": Quantity("1", ("c3_fraction",), lambda case, biquad: _c3_shift(case, biquad, "pole_q")),
    "notch_frequency": Quantity("MHz", ("sections", "carrier_hz"), _notch, parasitics=True),
    "image_rejection": Quantity("dB", ("sections", "carrier_hz", "image_hz"), _rejection, parasitics=True),
    "section_pole_frequency": Quantity("MHz", (), lambda case, biquad: _fitted(0)(case, biquad) / 1e6,
                                       parasitics=True),
    "section_pole_q": Quantity("1", (), _fitted(1), parasitics=True),
    "section_zero_frequency": Quantity("MHz", (), lambda case, biquad: _fitted(2)(case, biquad) / 1e6,
                                       parasitics=True),
    "section_zero_q": Quantity("1", (), _fitted_zero_q, parasitics=True),
    "integrator_transconductance": Quantity("uA/V", ("unity_hz", "load_c"), _transconductance, biquad=False),
    "transconductance_ratio": Quantity("1", ("unity_hz", "reference_hz", "load_c"), _transconductance_ratio,
                                       biquad=False),
    "integrator_lag": Quantity("deg", ("unity_hz", "load_c", "at_hz", "a0"), _lag, biquad=False, parasitics=True),
    "allowed_lag": Quantity("deg", ("pole_q", "relative_error"), _allowed_lag, biquad=False),
    "lna_power_gain": Quantity("dB", ("lna_nf_db", "biquad_nf_db", "front_end_nf_db", "sections"), _lna_gain,
                               biquad=False),
}
COMPARES = ("equal", "at_least", "at_most", "within")


# CASES FILE

def _check_inputs(case, where):
    quantity = QUANTITIES[case.quantity]
    allowed = set(quantity.inputs)
    if quantity.parasitics:
        allowed |= {"a0", "second_pole_hz"}
    if quantity.biquad:
        allowed |= {"design", "transconductors", "c1", "c2", "c3"}
        if ("design" in case.inputs) == ("transconductors" in case.inputs):
            raise CaseError(f"{where}: give exactly one of the inputs design and transconductors")
        if "design" in case.inputs:
            allowed -= {"transconductors", "c1", "c2", "c3"}
        _biquad(case.inputs, where)
    _only(case.inputs, allowed, where)
    for key in quantity.inputs:
        if key not in case.inputs:
            raise CaseError(f"{where}: missing input {key}")
        if key == "sections":
            _sections(case.inputs, where)
        elif key != "transconductor":
            _number(case.inputs, key, where)
    _parasitics(case.inputs, where)


def _text(table, key, where, required=True):
    if key not in table:
        if required:
            raise CaseError(f"{where}: missing key {key}")
        return None
    value = table[key]
    if not isinstance(value, str) or not value.strip():
        raise CaseError(f"{where}: key {key} must be a non-empty string")
    return value


def _case(table, number, path):
    where = f"{path}: case {number}"
    case_id = _text(table, "id", where)
    where = f"{path}: case {case_id}"
    known = {"id", "source", "what", "quantity", "inputs", "thesis", "compare", "unit", "tolerance", "basis",
             "miss", "figure"}
    unknown = sorted(set(table) - known)
    if unknown:
        raise CaseError(f"{where}: unknown key {unknown[0]}")

    quantity = _text(table, "quantity", where)
    if quantity not in QUANTITIES:
        raise CaseError(f"{where}: unknown quantity {quantity!r}")
    unit = _text(table, "unit", where)
    if unit != QUANTITIES[quantity].unit:
        raise CaseError(f"{where}: quantity {quantity} is in {QUANTITIES[quantity].unit!r}, not {unit!r}")
    compare = table.get("compare", "equal")
    if compare not in COMPARES:
        raise CaseError(f"{where}: compare must be one of {', '.join(COMPARES)}, not {compare!r}")

    if "thesis" not in table:
        raise CaseError(f"{where}: missing key thesis")
    thesis = table["thesis"]
    if compare == "within":
        if (not isinstance(thesis, list) or len(thesis) != 2
                or not all(isinstance(end, (int, float)) and not isinstance(end, bool) for end in thesis)
                or not thesis[0] < thesis[1]):
            raise CaseError(f"{where}: thesis must be [low, high] with low below high for compare = \"within\"")
        thesis = [float(end) for end in thesis]
    elif isinstance(thesis, bool) or not isinstance(thesis, (int, float)) or math.isnan(thesis):
        raise CaseError(f"{where}: thesis must be a number, not {thesis!r}")
    else:
        thesis = float(thesis)

    if "tolerance" not in table:
        raise CaseError(f"{where}: missing key tolerance")
    tolerance = table["tolerance"]
    if isinstance(tolerance, bool) or not isinstance(tolerance, (int, float)) or not tolerance >= 0:
        raise CaseError(f"{where}: key tolerance must be a number of at least 0, not {tolerance!r}")
    inputs = table.get("inputs")
    if not isinstance(inputs, dict):
        raise CaseError(f"{where}: missing table inputs")
    figure = _text(table, "figure", where, required=False)
    if figure is not None and figure not in FIGURES:
        raise CaseError(f"{where}: figure must be one of {', '.join(FIGURES)}")

    case = Case(case_id, _text(table, "source", where), _text(table, "what", where), quantity, inputs, thesis,
                compare, unit, float(tolerance), _text(table, "basis", where), _text(table, "miss", where, False),
                figure)
    if not case.source.startswith("FM receiver thesis"):
        raise CaseError(f"{where}: source must cite the FM receiver thesis by title and section")
    _check_inputs(case, where)
    return case


def load_cases(path=DEFAULT_CASES):
    path = Path(path)
    data = designs.read_toml(path, CaseError, "the thesis cases")

    tables = data.get("case")
    if not isinstance(tables, list) or not tables:
        raise CaseError(f"{path}: no [[case]] tables")
    unknown = sorted(set(data) - {"case"})
    if unknown:
        raise CaseError(f"{path}: unknown key {unknown[0]}")
    cases = [_case(table, number, path) for number, table in enumerate(tables, 1)]
    seen = set()
    for case in cases:
        if case.id in seen:
            raise CaseError(f"{path}: case {case.id} is given twice")
        seen.add(case.id)
    return cases


# EVALUATION

def check(case, value):
    """(difference, passed): the model value against the thesis value, its compare and its tolerance."""
    if math.isnan(value):
        return math.nan, False
    thesis = case.thesis
    if case.compare == "within":
        low, high = thesis
        difference = value - high if value > high else value - low if value < low else 0.0
        return difference, abs(difference) <= case.tolerance
    if math.isinf(thesis) or math.isinf(value):
        return (0.0, True) if value == thesis else (math.inf, False)
    difference = value - thesis
    # float noise only, never a widening
    slack = case.tolerance + 1e-9 * max(abs(thesis), abs(value))
    if case.compare == "at_least":
        return difference, difference >= -slack
    if case.compare == "at_most":
        return difference, difference <= slack
    return difference, abs(difference) <= slack


def evaluate(case):
    quantity = QUANTITIES[case.quantity]
    biquad = _biquad(case.inputs, f"case {case.id}") if quantity.biquad else None
    value = float(quantity.function(case, biquad))
    return Result(case, value, *check(case, value))


# REPORT

def _number_text(value):
    if math.isnan(value):
        return "unstable"
    if math.isinf(value):
        return "infinite" if value > 0 else "minus infinite"
    return printing.significant(value, digits=5, decimals=6)


def _with_unit(text, unit):
    return text if unit == "1" or text in ("unstable", "infinite", "n/a") else f"{text} {unit}"


def thesis_text(case):
    if case.compare == "within":
        low, high = case.thesis
        text = f"{_number_text(low)} to {_number_text(high)}"
    else:
        text = _number_text(case.thesis)
        text = {"at_least": f"at least {text}", "at_most": f"at most {text}"}.get(case.compare, text)
    if case.compare != "within" and math.isinf(case.thesis):
        return text
    return _with_unit(text, case.unit) + f" (tolerance {_number_text(case.tolerance)})"


def status(result):
    if result.case.miss:
        return "listed miss" if not result.passed else "passes, listed as a miss"
    return "pass" if result.passed else "fail"


def _curves(cases, figure):
    seen = []
    for case in cases:
        if case.figure != figure:
            continue
        quantity = QUANTITIES[case.quantity]
        a0, pole = _parasitics(case.inputs, case.id) if quantity.parasitics else (None, None)
        sections = _sections(case.inputs, case.id) if "sections" in case.inputs else 1
        curve = (_biquad(case.inputs, case.id), sections, a0, pole)
        if curve not in seen:
            seen.append(curve)
    return seen


def _label(biquad, a0, pole):
    if a0 is None and pole is None:
        return "ideal integrators"
    parts = []
    if a0 is not None:
        parts.append(f"A0 {printing.significant(a0)}")
    parts.append(f"second pole {printing.significant(pole / 1e9)} GHz" if pole is not None else "no excess phase")
    label = ", ".join(parts)
    return label if stable(biquad, a0, pole) else f"{label}, unstable"


def plot(cases, figure, path):
    curves = _curves(cases, figure)
    if not curves:
        raise CaseError(f"no case draws the figure {figure}")
    canvas = Figure(figsize=(8, 5), dpi=100)
    axes = canvas.add_subplot()
    for biquad, sections, a0, pole in curves:
        gain = measure.db(cascade_response(biquad, sections, a0, pole))
        dashed = not stable(biquad, a0, pole)
        axes.plot(SWEEP_HZ / 1e6, gain, "--" if dashed else "-", linewidth=1.2,
                  label=_label(biquad, a0, pole) + ("" if sections == 1 else f", {sections} sections"))
    axes.axvspan(*(edge / 1e6 for edge in measure.BAND_HZ), color="0.9", zorder=0, label="FM band")
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("gain (dB)")
    axes.set_xlim(SWEEP_HZ[0] / 1e6, SWEEP_HZ[-1] / 1e6)
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=8, loc="lower right")
    axes.set_title(f"{FIGURES[figure]} ({COMMAND})", fontsize=10)
    canvas.tight_layout()
    canvas.savefig(path, metadata={"Software": None})
    return path


def _row(cells):
    lines = [f"   * - {cells[0]}"]
    lines += [f"     - {cell}" for cell in cells[1:]]
    return lines


def table_text(results, figures):
    passed = sum(result.passed for result in results)
    lines = [
        f".. Generated by {COMMAND}. Do not edit, run the command again.",
        "",
        "Every value below is computed by the behavioural model (badger_sizer/model.py) from the inputs",
        "of its case in tests/cases/thesis.toml, which gives the table or equation it comes from and the",
        "reason for its tolerance. A listed miss is a value the model does not reproduce, with the reason",
        "in tests/misses.md and below. The difference is the model value minus the thesis value, or the",
        "distance outside the thesis limit.",
        "",
        f"{passed} of {len(results)} cases agree with the thesis.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
    ]
    lines += _row(["case", "source", "thesis value", "model value", "difference", "status"])
    for result in results:
        case = result.case
        difference = ("n/a" if math.isnan(result.difference) else _number_text(result.difference))
        lines += _row([f"``{case.id}``", case.source.removeprefix("FM receiver thesis, "), thesis_text(case),
                       _with_unit(_number_text(result.value), case.unit), _with_unit(difference, case.unit),
                       status(result)])

    misses = [result for result in results if result.case.miss]
    if misses:
        lines += ["", "The listed misses:", ""]
        for result in misses:
            lines.append(f"- ``{result.case.id}``: {' '.join(result.case.miss.split())}")

    # the including document places the figures, whose paths are relative to it
    lines += ["", "The plots are:", ""]
    for name, path in figures.items():
        lines.append(f"- {path.name}: {FIGURES[name]}. Made by ``{COMMAND}``.")
    return "\n".join(lines).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="reproduce the FM receiver thesis with the model")
    parser.add_argument("--cases", default=str(DEFAULT_CASES))
    parser.add_argument("--out", default=str(DEFAULT_OUT))
    args = parser.parse_args(sys.argv[1:] if argv is None else list(argv))

    try:
        cases = load_cases(args.cases)
        results = [evaluate(case) for case in cases]
        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        figures = {name: plot(cases, name, out / f"{name}.png") for name in FIGURES}
    except (CaseError, measure.MeasureError, OSError) as error:
        print(f"{COMMAND}: {error}", file=sys.stderr)
        return 2
    (out / TABLE_NAME).write_text(table_text(results, figures))

    unexpected = [result for result in results if result.passed == bool(result.case.miss)]
    for result in unexpected:
        print(f"{COMMAND}: case {result.case.id}: {status(result)}", file=sys.stderr)
    print(f"wrote {out / TABLE_NAME}: {sum(r.passed for r in results)} of {len(results)} cases agree, "
          f"{sum(bool(r.case.miss) for r in results)} listed misses")
    return 1 if unexpected else 0

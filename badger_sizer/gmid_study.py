import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import constants

from . import gmid
from .printing import fixed, significant

COMMAND = "badger-sizer study gmid"
LENGTHS = (0.15, 0.25, 0.5, 1.0, 2.0)
CORNER_COLOURS = {"tt": "black", "ss": "tab:blue", "ff": "tab:red"}
GM_ID = np.linspace(5.0, 21.0, 33)

# bias of the curves: mid-supply drain, source on the bulk
VDS, VSB = 0.9, 0.0
NOISE_VDS = 0.6
# the filter pair at its operating point (pair source near 0.25 V, cascode source near 0.5 V)
PAIR_L, PAIR_VDS, PAIR_VSB = 0.5, 0.3, 0.25
PAIR_LENGTHS = (0.25, 0.5, 1.0)
COLD, ROOM, HOT = 0.0, 27.0, 85.0
DRIFT_BUDGET = 2.0          # per cent, the gm drift line of the frequency tolerance
TRIM_CURRENT = (0.55, 1.6)  # the trim's current range about the nominal
TRIM_GM_ID = 12.0


def _kelvin(celsius):
    return celsius + constants.zero_Celsius


# FIGURES OF THE STUDY

def curves(tables, device, corner="tt", temperature=ROOM, lengths=LENGTHS, vds=VDS, vsb=VSB):
    """fT and gm/gds against gm/ID at each L."""
    rows = {}
    for length in lengths:
        vgs = tables.vgs_at(device, corner, temperature, np.full(GM_ID.shape, length), vds, vsb, GM_ID)
        common = dict(l=length, vgs=vgs, vds=vds, vsb=vsb, corner=corner, temperature=temperature)
        rows[length] = {"ft": tables.lookup(device, "ft", **common),
                        "gm_gds": tables.lookup(device, "gm_gds", **common)}
    return rows


def noise_curves(tables, device, lengths=PAIR_LENGTHS, corner="tt", frequency=1e8):
    rows = {}
    for length in lengths:
        vgs = tables.vgs_at(device, corner, HOT, np.full(GM_ID.shape, length), NOISE_VDS, VSB, GM_ID)
        rows[length] = tables.lookup(device, "noise_factor", l=length, vgs=vgs, vds=NOISE_VDS, vsb=VSB,
                                     corner=corner, temperature=HOT, frequency=frequency)
    return rows


def ptat_drift(tables, corner, length=PAIR_L, device="nfet"):
    """gm(85 C) - gm(0 C) over gm(27 C), with the drain current scaled as absolute temperature."""
    vgs = tables.vgs_at(device, corner, ROOM, np.full(GM_ID.shape, length), PAIR_VDS, PAIR_VSB, GM_ID)
    common = dict(l=length, vds=PAIR_VDS, vsb=PAIR_VSB, corner=corner)
    current = tables.lookup(device, "id", vgs=vgs, temperature=ROOM, **common)
    gm = {ROOM: tables.lookup(device, "gm", vgs=vgs, temperature=ROOM, **common)}
    for temperature in (COLD, HOT):
        scaled = current * _kelvin(temperature) / _kelvin(ROOM)
        at = tables.vgs_for_current(device, corner, temperature, np.full(GM_ID.shape, length), PAIR_VDS,
                                    PAIR_VSB, scaled)
        gm[temperature] = tables.lookup(device, "gm", vgs=at, temperature=temperature, **common)
    return {"span": 100 * (gm[HOT] - gm[COLD]) / gm[ROOM]}


def gm_exponent(tables, corner, length=PAIR_L, device="nfet", temperature=ROOM):
    """d ln gm / d ln ID at fixed W along VGS, and gm at the ends of the trim's current range."""
    grid = tables.header(device, corner, temperature)["grid"]
    vgs = np.linspace(0.3, grid["vgs"][-1], 301)
    common = dict(l=length, vgs=vgs, vds=PAIR_VDS, vsb=PAIR_VSB, corner=corner, temperature=temperature)
    current = tables.lookup(device, "id", **common)
    gm = tables.lookup(device, "gm", **common)
    exponent = np.gradient(np.log(gm), np.log(current))
    # above the saturation region gm falls with current, which says nothing about the trim
    saturated = gm / current >= 0.8 * GM_ID[0]
    current, gm, exponent = current[saturated], gm[saturated], exponent[saturated]

    nominal = tables.vgs_at(device, corner, temperature, length, PAIR_VDS, PAIR_VSB, TRIM_GM_ID)
    at = dict(l=length, vds=PAIR_VDS, vsb=PAIR_VSB, corner=corner, temperature=temperature)
    base_current = tables.lookup(device, "id", vgs=nominal, **at)
    base_gm = tables.lookup(device, "gm", vgs=nominal, **at)
    ends = []
    for factor in TRIM_CURRENT:
        moved = tables.vgs_for_current(device, corner, temperature, length, PAIR_VDS, PAIR_VSB,
                                       base_current * factor)
        ends.append(100 * (tables.lookup(device, "gm", vgs=moved, **at) / base_gm - 1))
    return {"current": current, "gm": gm, "gm_id": gm / current, "exponent": exponent, "trim_gm": ends}


@dataclass
class Study:
    headers: dict
    curves: dict
    noise: dict
    drift: dict
    drift_lengths: dict
    exponents: dict


def run(folder=gmid.DEFAULT_FOLDER):
    tables = gmid.Tables(folder)
    headers = {key: tables.header(*key, ROOM) for key in (("nfet", "tt"), ("pfet", "tt"))}
    return Study(
        headers=headers,
        curves={device: curves(tables, device) for device in gmid.DEVICES},
        noise={device: noise_curves(tables, device) for device in gmid.DEVICES},
        drift={corner: ptat_drift(tables, corner) for corner in gmid.CORNERS},
        drift_lengths={length: ptat_drift(tables, "tt", length) for length in PAIR_LENGTHS},
        exponents={corner: gm_exponent(tables, corner) for corner in gmid.CORNERS},
    )


# FIGURES

def _at(values, gm_id):
    return float(np.interp(gm_id, GM_ID, values))


def smallest_drift(study, corner):
    span = np.abs(study.drift[corner]["span"])
    index = int(np.nanargmin(span))
    return GM_ID[index], study.drift[corner]["span"][index]


def within_budget(study):
    """The widest gm/ID range where the 0 to 85 C drift stays inside the budget at every corner."""
    inside = np.all([np.abs(study.drift[corner]["span"]) <= DRIFT_BUDGET for corner in gmid.CORNERS], axis=0)
    best, start = None, None
    for index, flag in enumerate([*inside, False]):
        if flag and start is None:
            start = index
        elif not flag and start is not None:
            if best is None or index - start > best[1] - best[0] + 1:
                best = (start, index - 1)
            start = None
    return None if best is None else (GM_ID[best[0]], GM_ID[best[1]])


def plots(study, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    caption = f"made by {COMMAND}"

    def save(figure, name):
        path = out / name
        figure.savefig(path, metadata={"Software": None})
        plt.close(figure)
        written.append(path)

    for key, label, scale, log in (("ft", "fT (GHz)", 1e-9, True), ("gm_gds", "gm/gds", 1.0, False)):
        figure, axes = plt.subplots(1, 2, figsize=(10, 4.2), dpi=100, sharey=True)
        for axis, device in zip(axes, gmid.DEVICES):
            for length, row in study.curves[device].items():
                axis.plot(GM_ID, row[key] * scale, linewidth=1.2, label=f"L {significant(length)} um")
            axis.set_title(f"{device}_01v8, tt 27 C, |VDS| {VDS} V, VSB {VSB} V", fontsize=9)
            axis.set_xlabel("gm/ID (1/V)")
            axis.grid(True, alpha=0.3)
            if log:
                axis.set_yscale("log")
        axes[0].set_ylabel(label)
        axes[1].legend(fontsize=8)
        figure.suptitle(f"{label} against gm/ID ({caption})", fontsize=10)
        save(figure, f"{key}.png")

    figure, axis = plt.subplots(figsize=(7, 4.2), dpi=100)
    for device, style in zip(gmid.DEVICES, ("-", "--")):
        for length, factor in study.noise[device].items():
            axis.plot(GM_ID, factor, style, linewidth=1.2, label=f"{device} L {significant(length)} um")
    axis.set_xlabel("gm/ID (1/V)")
    axis.set_ylabel("drain noise / (4kT gm)")
    axis.set_title(f"Noise factor at 100 MHz, 85 C, tt, |VDS| {significant(NOISE_VDS)} V ({caption})", fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    save(figure, "noise_factor.png")

    figure, axis = plt.subplots(figsize=(7, 4.2), dpi=100)
    for corner, colour in CORNER_COLOURS.items():
        axis.plot(GM_ID, study.drift[corner]["span"], color=colour, linewidth=1.4,
                  label=f"{corner}, L {significant(PAIR_L)} um")
    for length, drift in study.drift_lengths.items():
        if length != PAIR_L:
            axis.plot(GM_ID, drift["span"], ":", color="black", linewidth=1, label=f"tt, L {significant(length)} um")
    axis.axhspan(-DRIFT_BUDGET, DRIFT_BUDGET, color="tab:green", alpha=0.1, label="budget")
    axis.set_xlabel("gm/ID at 27 C (1/V)")
    axis.set_ylabel("gm(85 C) - gm(0 C), % of gm(27 C)")
    axis.set_title(f"nfet gm drift at a PTAT current, VDS {significant(PAIR_VDS)} V, "
                   f"VSB {significant(PAIR_VSB)} V ({caption})", fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    save(figure, "ptat_drift.png")

    figure, axes = plt.subplots(1, 2, figsize=(10, 4.2), dpi=100)
    for corner, colour in CORNER_COLOURS.items():
        row = study.exponents[corner]
        axes[0].loglog(row["current"] * 1e6, row["gm"] * 1e6, color=colour, linewidth=1.2, label=corner)
        axes[1].plot(row["gm_id"], row["exponent"], color=colour, linewidth=1.2, label=corner)
    axes[0].set_xlabel("ID per um of width (uA)")
    axes[0].set_ylabel("gm per um of width (uS)")
    axes[1].set_xlabel("gm/ID (1/V)")
    axes[1].set_ylabel("d ln gm / d ln ID")
    axes[1].set_xlim(GM_ID[0], GM_ID[-1])
    axes[1].set_ylim(0.3, 1.05)
    for axis in axes:
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=8)
    figure.suptitle(f"nfet gm against ID at fixed W, L {significant(PAIR_L)} um, 27 C ({caption})", fontsize=10)
    save(figure, "gm_exponent.png")
    return written


# REPORT

def _table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(lines + [rule])


def report(study):
    nfet = study.headers[("nfet", "tt")]
    grid = nfet["grid"]
    lines = [
        ".. generated by badger-sizer study gmid from the tables of badger-sizer sweep; do not edit",
        "",
        "gm/ID tables",
        "============",
        "",
        f"The tables hold nfet_01v8 and pfet_01v8 of the {nfet['kit']} kit, swept in batch ngspice "
        f"({nfet['ngspice']}) by ``badger-sizer sweep`` at the corners tt, ss and ff and at 0, 27 and 85 C. "
        f"Each device is {significant(nfet['width_um'])} um wide with one finger and "
        f"{significant(nfet['diffusion_um'])} um of diffusion on either side, the finger width of every sized "
        "device. Currents, conductances, capacitances and the noise are stored per um of width, fT and Vdsat "
        f"as they are. The sweep covers {len(grid['l_um'])} lengths from {significant(grid['l_um'][0])} to "
        f"{significant(grid['l_um'][-1])} um, |VGS| and |VDS| from 0 to 1.8 V in steps of "
        f"{significant(grid['vgs'][1])} and {significant(grid['vds'][1])} V, and VSB "
        f"{', '.join(significant(value) for value in grid['vsb'])} V. The drain noise is swept at every second "
        f"VGS point, at |VDS| {', '.join(significant(value) for value in grid['noise_vds'])} V and at 1, 10 and "
        "100 MHz, thermal and flicker noise together.",
        "",
        "Each corner and temperature of a device is one ngspice job. All the lengths and VSB values of a "
        "job are instances on one gate and one drain source, so that one DC sweep gives the operating "
        "points of all of them. The drain currents of all instances run through one sense source into a "
        "noiseless 1 ohm load, and ngspice's per-device noise summary gives each instance's drain noise "
        "in one noise run per bias point. The jobs load only the continuous FET part of the combined "
        "library's corner section, because the rest of the section takes about 9 s to load and holds no "
        "device of the sweep.",
        "",
        "The capacitances are the small-signal ones that a source at the terminal sees: cgg is the "
        "model's intrinsic cgg plus the three overlap capacitances, cgs and cgd add the source and drain "
        "overlaps to the intrinsic terms, and cdb and csb are the junction capacitances. fT is "
        "gm/(2 pi cgg). gds is the channel output conductance of the model. It leaves out the slope of "
        "the substrate current. At four pfet points in weak inversion above 1 V of |VDS| (ff, 0 C), "
        "that slope added 0.7 to 2.6 % at the drain terminal in runs of 2026-12-20, and a test holds "
        "one of them within 3 %.",
        "",
        "Lookup",
        "------",
        "",
        "``badger_sizer.gmid.Tables`` answers any stored figure, gm/ID, gm/gds, fT and the noise factor "
        "S/(4kT gm) at a given L, VGS or gm/ID, VDS, VSB, corner and temperature. A figure that is "
        "positive over the whole table (all but the pfet's cgd) is interpolated as its logarithm. The "
        "interpolation is cubic in VGS, VDS and VSB at each swept length, then runs along log L with a "
        "spline through the lengths of the kit's length bin that holds L. The models change slope in L "
        "at the bin edges (0.18, 0.25, 0.5, 1 and 2 um), so every edge is a point of the grid and no "
        "spline crosses one. Between the swept temperatures the logarithm follows a parabola in the "
        "logarithm of absolute temperature through all three. A point outside the grid is refused, and so is |VDS| below the first step, where ID "
        "and gm vanish. A gm/ID is solved for the highest VGS that reaches it, because the pfet's gm/ID "
        "rises again after a hump in weak inversion at short L.",
        "",
        "The tests hold the lookup against direct ngspice runs of the whole corner section of the kit "
        "at points between the grid points in every axis, one per corner and device, and at 13.5 and "
        "56 C (``tests/test_gmid.py``). In the test run of 2026-12-20 ID and gm agreed within 0.2 % and "
        "gds and cgg within 0.3 % at the swept temperatures, and ID and gm within 0.6 % between them, "
        "against the 1 % and 3 % asked. The noise factor of an nfet at 100 MHz and 85 C is held against "
        "a direct noise run within 5 %. The drift, the exponent and the trim range below are held against a direct "
        "sweep of the pair device (``tests/test_gmid_study.py``).",
        "",
    ]

    lines += ["Speed and gain", "--------------", "",
              "fT and gm/gds against gm/ID at tt, 27 C, |VDS| 0.9 V and VSB 0 V:", "",
              ".. image:: gmid/ft.png", "", ".. image:: gmid/gm_gds.png", ""]
    rows = []
    for device in gmid.DEVICES:
        for length, row in study.curves[device].items():
            rows.append([device, significant(length),
                         *(significant(_at(row['ft'], value) / 1e9, 3) for value in (8, 12, 16)),
                         *(fixed(_at(row['gm_gds'], value), 0) for value in (8, 12, 16))])
    lines += [_table(["device", "L (um)", "fT at 8 (GHz)", "at 12", "at 16", "gm/gds at 8", "at 12", "at 16"],
                     rows), ""]

    lines += ["Noise", "-----", "",
              f"The noise factor is the drain current noise density over 4kT gm, at 100 MHz, 85 C, tt, "
              f"|VDS| {significant(NOISE_VDS)} V and VSB 0 V. At band frequencies it still holds some flicker noise at "
              "short lengths.", "", ".. image:: gmid/noise_factor.png", ""]
    rows = []
    for device in gmid.DEVICES:
        for length, factor in study.noise[device].items():
            rows.append([device, significant(length), *(fixed(_at(factor, value), 2) for value in (8, 12, 16))])
    lines += [_table(["device", "L (um)", "at gm/ID 8", "at 12", "at 16"], rows), ""]

    band = within_budget(study)
    lines += ["Temperature drift at a PTAT current", "-----------------------------------", "",
              f"The filter's tails carry a current proportional to absolute temperature. For an nfet at "
              f"L {significant(PAIR_L)} um, VDS {significant(PAIR_VDS)} V and VSB {significant(PAIR_VSB)} V, the "
              "pair's operating point, the current at 27 C is set by gm/ID and scaled by T/300.15 K to 0 and "
              "85 C, and gm is read at the VGS that carries it. The figure gives gm(85 C) - gm(0 C) as a share "
              "of gm(27 C).", "",
              ".. image:: gmid/ptat_drift.png", ""]
    rows = []
    for corner in gmid.CORNERS:
        drift = study.drift[corner]
        best, span = smallest_drift(study, corner)
        rows.append([corner, fixed(best, 1), fixed(span, 2, sign=True),
                     *(fixed(_at(drift['span'], value), 2, sign=True) for value in (8, 12, 16))])
    lines += [_table(["corner", "smallest at gm/ID", "drift (%)", "at 8 (%)", "at 12 (%)", "at 16 (%)"], rows), ""]
    if band:
        lines += [f"The drift stays within the budget of plus or minus {significant(DRIFT_BUDGET)} % at all three "
                  f"corners from gm/ID {fixed(band[0], 1)} to {fixed(band[1], 1)}.", ""]
    else:
        lines += [f"No gm/ID keeps the drift within plus or minus {significant(DRIFT_BUDGET)} % at all three "
                  "corners.", ""]

    lines += ["gm against drain current", "------------------------", "",
              "The trim moves the tail current at fixed W, so its range in gm follows the local exponent "
              f"d ln gm / d ln ID. For the pair at L {significant(PAIR_L)} um, 27 C, the table gives the exponent and "
              f"the gm change at {significant(TRIM_CURRENT[0])} and {significant(TRIM_CURRENT[1])} times the "
              f"current of gm/ID {significant(TRIM_GM_ID)}.", "", ".. image:: gmid/gm_exponent.png", ""]
    rows = []
    for corner in gmid.CORNERS:
        row = study.exponents[corner]
        order = np.argsort(row["gm_id"])
        exponent = lambda value: float(np.interp(value, row["gm_id"][order], row["exponent"][order]))
        rows.append([corner, *(fixed(exponent(value), 2) for value in (8, 12, 16)),
                     *(fixed(value, 1, sign=True) for value in row["trim_gm"])])
    lines += [_table(["corner", "exponent at 8", "at 12", "at 16",
                      *(f"gm at x{significant(factor)} (%)" for factor in TRIM_CURRENT)], rows), ""]
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(prog="badger-sizer study")
    parser.add_argument("name", choices=["gmid"])
    parser.add_argument("--tables", default=str(gmid.DEFAULT_FOLDER))
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    try:
        study = run(args.tables)
    except gmid.GmidError as error:
        print(f"badger-sizer study: {error}", file=sys.stderr)
        return 2
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "gmid.rst").write_text(report(study))
    print(f"wrote {out / 'gmid.rst'}")
    for path in plots(study, out / "gmid"):
        print(f"wrote {path}")
    return 0

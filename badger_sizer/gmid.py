import argparse
import json
import math
import os
import shutil
import subprocess
import sys
import time
import zipfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy import constants
from scipy.interpolate import RegularGridInterpolator, make_interp_spline
from scipy.optimize import brentq

from . import kit as kits
from . import spice

DEFAULT_FOLDER = Path("build/gmid")
DEVICES = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}
CORNERS = ("tt", "ss", "ff")
TEMPERATURES = (0.0, 27.0, 85.0)
FORMAT = 2

# per um of width, except fT and vdsat
QUANTITIES = {
    "id": "A/um", "gm": "S/um", "gds": "S/um", "gmb": "S/um",
    "cgg": "F/um", "cgs": "F/um", "cgd": "F/um", "cdb": "F/um", "csb": "F/um", "ft": "Hz", "vdsat": "V",
}
NOISE = {"noise": "A2/Hz/um", "noise_factor": ""}
DERIVED = {"gm_id": "1/V", "gm_gds": "", **NOISE}
DEVICE_PARAMETERS = ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cgso", "cgdo", "cgbo",
                     "capbd", "capbs", "vdsat")
DIFFUSION_UM = 0.29    # drain and source extension of a single contacted finger
NOISE_MARK = "gmid-noise"


class GmidError(Exception):
    pass


# GRID AND JOBS

def _steps(step, stop):
    count = int(round(stop / step))
    if count < 1 or abs(count * step - stop) > 1e-9:
        raise GmidError(f"a step of {step} V does not divide 0 to {stop} V")
    return tuple(round(index * step, 9) for index in range(count + 1))


@dataclass(frozen=True)
class Grid:
    # every edge of the kit's length bins is a point, so that L is interpolated within one bin
    lengths: tuple = (0.15, 0.18, 0.21, 0.25, 0.3, 0.35, 0.4, 0.5, 0.6, 0.75, 0.9, 1.0, 1.25, 1.5, 1.75, 2.0)
    vgs_step: float = 0.025
    vds_step: float = 0.05
    vmax: float = 1.8
    vsb: tuple = (0.0, 0.2, 0.4, 0.6, 0.8)
    noise_vgs_stride: int = 2           # noise at every second VGS point
    noise_vds: tuple = (0.1, 0.3, 0.6, 0.9, 1.2, 1.5, 1.8)
    noise_decades: tuple = (1e6, 1e8)   # 1, 10 and 100 MHz
    width: float = 1.0                  # each finger of the sized devices is this wide

    @property
    def vgs(self):
        return _steps(self.vgs_step, self.vmax)

    @property
    def vds(self):
        return _steps(self.vds_step, self.vmax)

    @property
    def noise_vgs(self):
        return self.vgs[::self.noise_vgs_stride]

    @property
    def frequencies(self):
        low, high = (round(math.log10(value)) for value in self.noise_decades)
        return tuple(10.0 ** exponent for exponent in range(low, high + 1))

    def check(self):
        if list(self.lengths) != sorted(set(self.lengths)) or len(self.lengths) < 2:
            raise GmidError("lengths must rise and hold at least two values")
        if list(self.vsb) != sorted(set(self.vsb)) or len(self.vsb) < 2:
            raise GmidError("VSB values must rise and hold at least two values")
        _, vds = self.vgs, self.vds
        for value in self.noise_vds:
            if not any(abs(value - point) < 1e-9 for point in vds[1:]):
                raise GmidError(f"noise VDS {value} V is not a nonzero point of the VDS grid")
        if list(self.noise_vds) != sorted(set(self.noise_vds)):
            raise GmidError("noise VDS values must rise")
        for value in self.noise_decades:
            if abs(math.log10(value) - round(math.log10(value))) > 1e-9:
                raise GmidError(f"noise frequency {value} Hz is not a decade")
        return self


@dataclass(frozen=True)
class Job:
    device: str
    corner: str
    temperature: float

    @property
    def name(self):
        return f"{self.device}_{self.corner}_{self.temperature:g}C"


def jobs(devices=tuple(DEVICES), corners=CORNERS, temperatures=TEMPERATURES):
    return [Job(device, corner, float(temperature))
            for device in devices for corner in corners for temperature in temperatures]


def _instance(length_index, vsb_index):
    return f"x{length_index}_{vsb_index}"


def _probe(job, length_index, vsb_index):
    return f"m.{_instance(length_index, vsb_index)}.m{DEVICES[job.device]}"


def deck(job, grid, kit="sky130"):
    """Write one job's deck: every L and VSB as its own instance on shared gate and drain sources."""
    if job.device not in DEVICES:
        raise GmidError(f"unknown device {job.device!r}; known: {', '.join(DEVICES)}")
    sign = 1 if job.device == "nfet" else -1
    width = grid.width
    lines = [f"gm/ID sweep {job.name}", *kits.fet_library(job.corner, kit), f".temp {job.temperature:g}",
             "vd d 0 0", "vg g 0 0", "vin in 0 0 ac 1", "rin in 0 1 noisy=0",
             "fsense 0 out vd 1", "rout out 0 1 noisy=0"]
    for vsb_index, vsb in enumerate(grid.vsb):
        lines.append(f"vb{vsb_index} b{vsb_index} 0 {-sign * vsb:g}")
        for length_index, length in enumerate(grid.lengths):
            lines.append(f"{_instance(length_index, vsb_index)} d g 0 b{vsb_index} {DEVICES[job.device]} "
                         f"l={length:g} w={width:g} nf=1 ad={DIFFUSION_UM * width:g} as={DIFFUSION_UM * width:g} "
                         f"pd={2 * (width + DIFFUSION_UM):g} ps={2 * (width + DIFFUSION_UM):g}")

    probes = [_probe(job, i, j) for j in range(len(grid.vsb)) for i in range(len(grid.lengths))]
    # one save per instance, because a control command takes at most about 1000 arguments
    saves = [f"save {' '.join(f'@{probe}[{name}]' for name in DEVICE_PARAMETERS)}" for probe in probes]
    low, high = grid.noise_decades
    lines += [
        ".control",
        "save v(g) v(d)",
        *saves,
        f"dc vg 0 {sign * grid.vmax:g} {sign * grid.vgs_step:g} vd 0 {sign * grid.vmax:g} {sign * grid.vds_step:g}",
        "write dc.raw",
        "delete all",
        "destroy all",
        "set appendwrite",
        "foreach vds " + " ".join(f"{sign * value:g}" for value in grid.noise_vds),
        "foreach vgs " + " ".join(f"{sign * value:g}" for value in grid.noise_vgs),
        "alter vd dc = $vds",
        "alter vg dc = $vgs",
        f"noise v(out) vin dec 1 {low:g} {high:g} 1",
        "setplot previous",
        # echo is three times faster than appending to a raw file, and gives six digits
        f"echo {NOISE_MARK} $vds $vgs $&frequency " + " ".join(f"$&onoise.{probe}" for probe in probes),
        "destroy all",
        "end",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ONE JOB

def _ngspice_failure(text):
    for line in text.splitlines():
        lowered = line.lower()
        if ("error" in lowered or "warning from checkvalid" in lowered or "not available" in lowered
                or "too many args" in lowered):
            return line.strip()
    return None


def _vector(vectors, name, job, source):
    # ngspice writes a saved current parameter as i(@device[id]) and a voltage as v(@device[vdsat])
    for written in (name, f"i({name})", f"v({name})"):
        if written in vectors:
            return vectors[written]
    raise GmidError(f"job {job.name}: {source} has no vector {name}")


def _read_dc(path, job, grid):
    sign = 1 if job.device == "nfet" else -1
    plots = spice.read_raw(path)
    if len(plots) != 1:
        raise GmidError(f"job {job.name}: {path.name} holds {len(plots)} plots, not 1")
    vectors = plots[0][1]
    vgs, vds = np.array(grid.vgs), np.array(grid.vds)
    points = len(vgs) * len(vds)
    gate = sign * _vector(vectors, "v(g)", job, path.name)
    drain = sign * _vector(vectors, "v(d)", job, path.name)
    if len(gate) != points or len(drain) != points:
        raise GmidError(f"job {job.name}: {path.name} has {len(gate)} points, not {points}")
    if (np.abs(gate.reshape(len(vds), len(vgs)) - vgs).max() > 1e-6
            or np.abs(drain.reshape(len(vds), len(vgs)) - vds[:, None]).max() > 1e-6):
        raise GmidError(f"job {job.name}: {path.name} was not swept on the grid")

    shape = (len(grid.lengths), len(vgs), len(vds), len(grid.vsb))
    raw = {name: np.empty(shape) for name in DEVICE_PARAMETERS}
    for vsb_index in range(len(grid.vsb)):
        for length_index in range(len(grid.lengths)):
            probe = _probe(job, length_index, vsb_index)
            for name in DEVICE_PARAMETERS:
                values = _vector(vectors, f"@{probe}[{name}]", job, path.name)
                raw[name][length_index, :, :, vsb_index] = values.reshape(len(vds), len(vgs)).T

    width = grid.width
    return {
        "id": np.abs(raw["id"]) / width,
        "gm": raw["gm"] / width,
        "gds": raw["gds"] / width,
        "gmb": raw["gmbs"] / width,
        # intrinsic charge derivatives plus the overlap capacitances, as a small-signal source sees them
        "cgg": (raw["cgg"] + raw["cgso"] + raw["cgdo"] + raw["cgbo"]) / width,
        "cgs": (raw["cgso"] - raw["cgs"]) / width,
        "cgd": (raw["cgdo"] - raw["cgd"]) / width,
        "cdb": raw["capbd"] / width,
        "csb": raw["capbs"] / width,
        "ft": raw["gm"] / (2 * math.pi * (raw["cgg"] + raw["cgso"] + raw["cgdo"] + raw["cgbo"])),
        # BSIM4 gives the magnitude for both devices
        "vdsat": raw["vdsat"],
    }


def _read_noise(output, job, grid):
    """Read the echoed noise lines: VDS, VGS, the frequencies, then each instance's density at each."""
    sign = 1 if job.device == "nfet" else -1
    rows = [line.split()[1:] for line in output.splitlines() if line.startswith(NOISE_MARK + " ")]
    expected = len(grid.noise_vds) * len(grid.noise_vgs)
    if len(rows) != expected:
        raise GmidError(f"job {job.name}: ngspice printed {len(rows)} noise runs, not {expected}")
    count = len(grid.lengths) * len(grid.vsb) * len(grid.frequencies)
    shape = (len(grid.lengths), len(grid.noise_vgs), len(grid.noise_vds), len(grid.vsb), len(grid.frequencies))
    density = np.empty(shape)
    for index, row in enumerate(rows):
        vds_index, vgs_index = divmod(index, len(grid.noise_vgs))
        try:
            values = [float(word) for word in row]
        except ValueError as error:
            raise GmidError(f"job {job.name}: unreadable noise line {index + 1}: {error}") from error
        frequencies = len(grid.frequencies)
        if len(values) != 2 + frequencies + count:
            raise GmidError(f"job {job.name}: noise line {index + 1} holds {len(values) - 2 - frequencies} "
                            f"densities, not {count}")
        if any(abs(value / wanted - 1) > 1e-5 for value, wanted in zip(values[2:], grid.frequencies)):
            raise GmidError(f"job {job.name}: noise line {index + 1} is not at {list(grid.frequencies)} Hz")
        if (abs(sign * values[0] - grid.noise_vds[vds_index]) > 1e-6
                or abs(sign * values[1] - grid.noise_vgs[vgs_index]) > 1e-6):
            raise GmidError(f"job {job.name}: noise line {index + 1} is at VDS {values[0]}, VGS {values[1]}, "
                            "off the grid")
        spectra = np.array(values[2 + frequencies:]).reshape(len(grid.vsb), len(grid.lengths), len(grid.frequencies))
        # the sense gain is 1 ohm, so the output density is the drain current density
        density[:, vgs_index, vds_index] = np.transpose(spectra, (1, 0, 2)) ** 2 / grid.width
    return density


def noise_factor(arrays, job, grid):
    """S/(4kT gm) on the noise grid, with gm from the same bias points of the DC sweep."""
    rows = [grid.vgs.index(value) for value in grid.noise_vgs]
    columns = [int(np.argmin(np.abs(np.array(grid.vds) - value))) for value in grid.noise_vds]
    gm = arrays["gm"][:, rows][:, :, columns]
    kelvin = job.temperature + constants.zero_Celsius
    return arrays["noise"] / (4 * constants.k * kelvin * gm[..., None])


def run_job(job, grid, folder, kit="sky130", ngspice="ngspice"):
    """Run one job in its own folder and return its arrays."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(spice.INIT)
    (folder / "sweep.sp").write_text(deck(job, grid, kit))
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run([ngspice, "-b", "sweep.sp"], cwd=folder, capture_output=True, text=True,
                                env=environment)
    except OSError as error:
        raise GmidError(f"job {job.name}: cannot start {ngspice}: {error.strerror}") from error
    output = result.stdout + result.stderr
    (folder / "sweep.log").write_text(output)
    if result.returncode < 0:
        raise GmidError(f"job {job.name}: ngspice crashed with signal {-result.returncode}; see {folder}/sweep.log")
    if result.returncode:
        raise GmidError(f"job {job.name}: ngspice exit {result.returncode}; see {folder}/sweep.log")
    failure = _ngspice_failure(output)
    if failure:
        raise GmidError(f"job {job.name}: ngspice said '{failure}'")
    if not (folder / "dc.raw").is_file():
        raise GmidError(f"job {job.name}: ngspice wrote no dc.raw")
    try:
        arrays = _read_dc(folder / "dc.raw", job, grid)
        arrays["noise"] = _read_noise(result.stdout, job, grid)
        arrays["noise_factor"] = noise_factor(arrays, job, grid)
    except spice.SpiceError as error:
        raise GmidError(f"job {job.name}: {error}") from error
    # the raw file is some 20 MB and everything in it is now in the table
    (folder / "dc.raw").unlink()
    return arrays


# TABLE FILES

def ngspice_version(ngspice="ngspice"):
    try:
        result = subprocess.run([ngspice, "-v"], capture_output=True, text=True)
    except OSError as error:
        raise GmidError(f"cannot start {ngspice}: {error.strerror}") from error
    for word in (result.stdout + result.stderr).split():
        if word.startswith("ngspice-"):
            return word
    raise GmidError(f"{ngspice} -v printed no version")


def bins_on_grid(job, grid, kit):
    edges = [edge for edge in kits.length_bins(DEVICES[job.device], kit)
             if grid.lengths[0] <= edge <= grid.lengths[-1]]
    for edge in edges:
        if not any(abs(edge - length) < 1e-9 for length in grid.lengths):
            raise GmidError(f"the {job.device} length bin edge {edge:g} um is not a point of the L grid")
    return edges


def header(job, grid, kit, version):
    return {
        "format": FORMAT, "kit": kits.KITS[kit], "device": job.device, "model": DEVICES[job.device],
        "corner": job.corner, "temperature_c": job.temperature, "ngspice": version,
        "width_um": grid.width, "diffusion_um": DIFFUSION_UM,
        "length_bins_um": bins_on_grid(job, grid, kit),
        "grid": {"l_um": list(grid.lengths), "vgs": list(grid.vgs), "vds": list(grid.vds),
                 "vsb": list(grid.vsb), "noise_vgs": list(grid.noise_vgs), "noise_vds": list(grid.noise_vds),
                 "noise_hz": list(grid.frequencies)},
        "units": {**QUANTITIES, **NOISE},
    }


def write_table(path, head, arrays):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    with open(partial, "wb") as file:
        np.savez_compressed(file, header=np.array(json.dumps(head, sort_keys=True)), **arrays)
    partial.replace(path)


@dataclass
class Table:
    path: Path
    header: dict
    arrays: dict = field(repr=False)


def read_table(path):
    path = Path(path)
    try:
        with np.load(path, allow_pickle=False) as archive:
            contents = {name: archive[name] for name in archive.files}
    except FileNotFoundError as error:
        raise GmidError(f"{path}: no such table") from error
    except (zipfile.BadZipFile, EOFError, OSError, ValueError, KeyError) as error:
        raise GmidError(f"{path}: not a readable table ({error})") from error
    if "header" not in contents:
        raise GmidError(f"{path}: no header")
    try:
        head = json.loads(str(contents.pop("header")))
        axes = {name: np.array(head["grid"][name], dtype=float)
                for name in ("l_um", "vgs", "vds", "vsb", "noise_vgs", "noise_vds", "noise_hz")}
    except (ValueError, KeyError, TypeError) as error:
        raise GmidError(f"{path}: unreadable header ({error})") from error
    missing = [key for key in ("kit", "device", "corner", "temperature_c", "ngspice", "width_um", "length_bins_um")
               if key not in head]
    if missing:
        raise GmidError(f"{path}: the header has no {', '.join(missing)}")
    if head.get("format") != FORMAT:
        raise GmidError(f"{path}: table format {head.get('format')}, not {FORMAT}; "
                        "run badger-sizer sweep again")

    shape = (len(axes["l_um"]), len(axes["vgs"]), len(axes["vds"]), len(axes["vsb"]))
    noise_shape = (len(axes["l_um"]), len(axes["noise_vgs"]), len(axes["noise_vds"]), len(axes["vsb"]),
                   len(axes["noise_hz"]))
    for name, expected in [*((name, shape) for name in QUANTITIES), *((name, noise_shape) for name in NOISE)]:
        if name not in contents:
            raise GmidError(f"{path}: no array {name}")
        if contents[name].shape != expected:
            raise GmidError(f"{path}: array {name} has shape {contents[name].shape}, not {expected}")
        if not np.all(np.isfinite(contents[name])):
            raise GmidError(f"{path}: array {name} holds values that are not finite")
    return Table(path, head, contents)


# SWEEP

def workers_available():
    return len(os.sched_getaffinity(0))


def sweep(job_list, grid, out=DEFAULT_FOLDER, workers=None, kit="sky130", ngspice="ngspice", progress=None):
    """Run the jobs on a pool of workers and write one table per job; return the paths in job order."""
    grid.check()
    kits.kit_dir(kit)
    for job in job_list:
        kits.fet_library(job.corner, kit)
        if job.device not in DEVICES:
            raise GmidError(f"unknown device {job.device!r}; known: {', '.join(DEVICES)}")
        bins_on_grid(job, grid, kit)
    names = [job.name for job in job_list]
    if len(set(names)) != len(names):
        raise GmidError("a job is listed twice")
    version = ngspice_version(ngspice)
    workers = workers or workers_available()
    out = Path(out)

    def one(job):
        start = time.perf_counter()
        arrays = run_job(job, grid, out / "run" / job.name, kit, ngspice)
        path = out / f"{job.name}.npz"
        write_table(path, header(job, grid, kit, version), arrays)
        if progress:
            progress(f"{job.name} in {time.perf_counter() - start:.1f} s")
        return path

    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(one, job) for job in job_list]
        errors = [future.exception() for future in futures]
    failed = [error for error in errors if error is not None]
    if failed:
        raise GmidError("; ".join(str(error) for error in failed))
    return [future.result() for future in futures]


# LOOKUP

class Tables:
    """Every table of a folder, looked up by device, corner and temperature."""

    def __init__(self, folder=DEFAULT_FOLDER):
        folder = Path(folder)
        paths = sorted(folder.glob("*.npz"))
        if not paths:
            raise GmidError(f"{folder}: no tables; run badger-sizer sweep")
        self.folder = folder
        self.tables = {}
        for path in paths:
            table = read_table(path)
            key = (table.header["device"], table.header["corner"])
            self.tables.setdefault(key, {})[float(table.header["temperature_c"])] = table
        for (device, corner), tables in self.tables.items():
            first = next(iter(tables.values())).header
            for table in tables.values():
                if (table.header["grid"], table.header["length_bins_um"]) != (first["grid"], first["length_bins_um"]):
                    raise GmidError(f"{table.path} and the other {device} {corner} tables were swept on "
                                    "different grids")
        self._interpolators = {}
        self._positive = {}

    def temperatures(self, device, corner):
        return sorted(self._set(device, corner))

    def _set(self, device, corner):
        if (device, corner) not in self.tables:
            known = ", ".join(f"{d} {c}" for d, c in sorted(self.tables))
            raise GmidError(f"no table for {device} at {corner}; tables: {known}")
        return self.tables[(device, corner)]

    def header(self, device, corner, temperature):
        return self._set(device, corner)[temperature].header

    def _slice(self, device, corner, quantity, temperature, length_index, frequency=None):
        """A cubic interpolator over VGS, VDS and VSB at one swept L."""
        key = (device, corner, quantity, temperature, length_index, frequency)
        if key not in self._interpolators:
            table = self._set(device, corner)[temperature]
            values, axes = self._values(table, quantity, frequency)
            logarithmic = self._logarithmic(device, corner, quantity, frequency)
            data = (np.log(values) if logarithmic else values)[length_index]
            method = "cubic" if min(data.shape) >= 4 else "linear"
            self._interpolators[key] = (RegularGridInterpolator(axes, data, method=method, bounds_error=False,
                                                                fill_value=np.nan), logarithmic)
        return self._interpolators[key]

    def _logarithmic(self, device, corner, quantity, frequency):
        """Whether a quantity is positive at every point and temperature, and so interpolated as its log."""
        key = (device, corner, quantity, frequency)
        if key not in self._positive:
            self._positive[key] = all(bool(np.all(self._values(table, quantity, frequency)[0] > 0))
                                      for table in self._set(device, corner).values())
        return self._positive[key]

    @staticmethod
    def _values(table, quantity, frequency):
        grid, arrays = table.header["grid"], table.arrays
        if quantity not in ("noise", "noise_factor"):
            # ID and gm vanish at VDS = 0, so the interpolation starts at the first VDS step
            return arrays[quantity][:, :, 1:], (np.array(grid["vgs"]), np.array(grid["vds"][1:]),
                                                np.array(grid["vsb"]))
        index = int(np.argmin(np.abs(np.array(grid["noise_hz"]) - frequency)))
        axes = (np.array(grid["noise_vgs"]), np.array(grid["noise_vds"]), np.array(grid["vsb"]))
        return arrays[quantity][..., index], axes

    def _at_temperature(self, device, corner, quantity, temperature, length, vgs, vds, vsb, frequency):
        """Interpolate at each swept L of the kit's length bin that holds L, then along L inside that bin.

        The values are returned as logarithms where the quantity is positive over the whole table.
        """
        header = self._set(device, corner)[temperature].header
        lengths = np.array(header["grid"]["l_um"])
        edges = np.array(header["length_bins_um"])
        result = np.full(length.shape, np.nan)
        bins = np.clip(np.searchsorted(edges, length, side="right") - 1, 0, max(len(edges) - 2, 0))
        for bin_index in np.unique(bins):
            chosen = bins == bin_index
            if len(edges) >= 2:
                low, high = edges[bin_index], edges[bin_index + 1]
                nodes = np.flatnonzero((lengths >= low - 1e-9) & (lengths <= high + 1e-9))
            else:
                nodes = np.arange(len(lengths))
            on_node = [node for node in nodes if np.all(np.abs(length[chosen] - lengths[node]) < 1e-9)]
            if on_node:
                nodes = np.array(on_node[:1])
            at = np.stack([vgs[chosen], vds[chosen], vsb[chosen]], axis=-1)
            samples, logarithmic = [], False
            for node in nodes:
                interpolator, logarithmic = self._slice(device, corner, quantity, temperature, int(node), frequency)
                samples.append(interpolator(at))
            samples = np.array(samples)
            if len(nodes) == 1:
                values = samples[0]
            else:
                # the spline of each unit vector gives the weight of each node at every L asked
                basis = make_interp_spline(np.log(lengths[nodes]), np.eye(len(nodes)), k=min(3, len(nodes) - 1))
                values = np.sum(basis(np.log(length[chosen])) * samples.T, axis=1)
            result[chosen] = values
        return result, logarithmic

    def _evaluate(self, device, corner, quantity, temperature, length, vgs, vds, vsb, frequency=None):
        """Interpolate within each swept temperature, then along temperature through all of them."""
        coordinates = np.broadcast_arrays(*[np.asarray(value, dtype=float)
                                            for value in (temperature, length, vgs, vds, vsb)])
        flat = [np.ravel(value) for value in coordinates]
        swept = np.array(self.temperatures(device, corner))
        result, logarithmic = np.zeros(flat[0].shape), False
        # Lagrange weights in the logarithm of absolute temperature: mobility and the thermal voltage
        # go as powers of it, and a parabola in celsius left the pfet's gm 1.7 % off at 56 C
        kelvin = np.log(swept + constants.zero_Celsius)
        asked = np.log(flat[0] + constants.zero_Celsius)
        for index, value in enumerate(swept):
            weight = np.ones(flat[0].shape)
            for other in np.delete(kelvin, index):
                weight = weight * (asked - other) / (kelvin[index] - other)
            if not np.any(weight):
                continue
            values, logarithmic = self._at_temperature(device, corner, quantity, float(value), *flat[1:],
                                                       frequency)
            result = result + weight * np.where(weight != 0, values, 0.0)
        result = np.exp(result) if logarithmic else result
        return result.reshape(coordinates[0].shape)

    def _check(self, device, corner, quantity, temperature, length, vds, vsb, vgs=None, frequency=None):
        tables = self._set(device, corner)
        temperatures = sorted(tables)
        grid = tables[temperatures[0]].header["grid"]
        noise = quantity in ("noise", "noise_factor")
        vgs_axis = grid["noise_vgs"] if noise else grid["vgs"]
        vds_axis = grid["noise_vds"] if noise else grid["vds"][1:]
        limits = [("temperature", temperature, temperatures[0], temperatures[-1], "C"),
                  ("L", length, grid["l_um"][0], grid["l_um"][-1], "um"),
                  ("VDS", vds, vds_axis[0], vds_axis[-1], "V"),
                  ("VSB", vsb, grid["vsb"][0], grid["vsb"][-1], "V")]
        if vgs is not None:
            limits.append(("VGS", vgs, vgs_axis[0], vgs_axis[-1], "V"))
        for name, value, low, high, unit in limits:
            value = np.asarray(value, dtype=float)
            if np.any(~np.isfinite(value)) or np.any(value < low - 1e-12) or np.any(value > high + 1e-12):
                raise GmidError(f"{name} {value} {unit} is outside the {device} {corner} grid "
                                f"of {low:g} to {high:g} {unit}" + (" for noise" if noise else ""))
        if noise:
            if frequency is None:
                raise GmidError("the noise needs a frequency")
            if not any(abs(frequency / value - 1) < 1e-9 for value in grid["noise_hz"]):
                raise GmidError(f"no noise at {frequency:g} Hz; the tables hold {grid['noise_hz']} Hz")

    def _solve_vgs(self, device, corner, temperature, length, vds, vsb, wanted, what, curve_of):
        """VGS where curve_of(at, vgs) reaches the value wanted."""
        self._check(device, corner, "id", temperature, length, vds, vsb)
        grid = self._set(device, corner)[self.temperatures(device, corner)[0]].header["grid"]
        vgs_axis = np.array(grid["vgs"])
        fine = np.linspace(vgs_axis[0], vgs_axis[-1], 4 * (len(vgs_axis) - 1) + 1)
        target = np.broadcast_arrays(*[np.asarray(value, dtype=float)
                                       for value in (temperature, length, vds, vsb, wanted)])
        answers = np.empty(target[0].shape)
        for index in np.ndindex(target[0].shape):
            at = [float(value[index]) for value in target]
            curve = curve_of(at, fine)
            goal = at[4]
            reached = np.flatnonzero(curve >= goal)
            if what == "gm/ID":
                # gm/ID can rise again after a hump in weak inversion (pfet_01v8 at short L), so the
                # answer is the highest VGS that reaches it, on the fall into strong inversion
                edge = len(fine) - 1
                bracket = (reached[-1], reached[-1] + 1) if reached.size else None
            else:
                edge = 0
                bracket = (reached[0] - 1, reached[0]) if reached.size else None
            if bracket is not None and edge in bracket and curve[edge] == goal:
                answers[index] = fine[edge]
                continue
            if bracket is None or min(bracket) < 0 or max(bracket) > len(fine) - 1:
                raise GmidError(f"{what} {goal:g} is outside {curve.min():.4g} to {curve.max():.4g} for "
                                f"{device} {corner} at L {at[1]:g} um, VDS {at[2]:g} V, VSB {at[3]:g} V, "
                                f"{at[0]:g} C")
            answers[index] = brentq(lambda vgs: float(curve_of(at, vgs)) - goal,
                                    fine[bracket[0]], fine[bracket[1]], xtol=1e-7)
        return answers if answers.shape else float(answers)

    def vgs_at(self, device, corner, temperature, length, vds, vsb, gm_id):
        """The highest VGS at which gm/ID takes the value asked."""
        def ratio(at, vgs):
            return (self._evaluate(device, corner, "gm", at[0], at[1], vgs, at[2], at[3])
                    / self._evaluate(device, corner, "id", at[0], at[1], vgs, at[2], at[3]))

        return self._solve_vgs(device, corner, temperature, length, vds, vsb, gm_id, "gm/ID", ratio)

    def vgs_for_current(self, device, corner, temperature, length, vds, vsb, current):
        """The VGS at which the drain current per um of width takes the value asked."""
        def drain(at, vgs):
            return self._evaluate(device, corner, "id", at[0], at[1], vgs, at[2], at[3])

        return self._solve_vgs(device, corner, temperature, length, vds, vsb, current, "ID per um", drain)

    def lookup(self, device, quantity, *, l, vds, vsb=0.0, corner="tt", temperature=27.0, vgs=None,
               gm_id=None, frequency=None):
        """One quantity at L (um), VGS or gm/ID, VDS and VSB (magnitudes in V), corner and temperature."""
        if (vgs is None) == (gm_id is None):
            raise GmidError("give exactly one of vgs and gm_id")
        if quantity not in QUANTITIES and quantity not in DERIVED and quantity != "vgs":
            raise GmidError(f"unknown quantity {quantity!r}; known: "
                            f"{', '.join([*QUANTITIES, *DERIVED, 'vgs'])}")
        if gm_id is not None:
            vgs = self.vgs_at(device, corner, temperature, l, vds, vsb, gm_id)
            if quantity == "vgs":
                return vgs
        elif quantity == "vgs":
            return vgs
        self._check(device, corner, quantity, temperature, l, vds, vsb, vgs, frequency)

        def get(name):
            return self._evaluate(device, corner, name, temperature, l, vgs, vds, vsb, frequency)

        if quantity == "gm_id":
            value = get("gm") / get("id")
        elif quantity == "gm_gds":
            value = get("gm") / get("gds")
        else:
            value = get(quantity)
        if np.any(np.isnan(value)):
            raise GmidError(f"{quantity} of {device} {corner} is outside the grid at L {l}, VGS {vgs}, "
                            f"VDS {vds}, VSB {vsb}, {temperature} C")
        return value if np.ndim(value) else float(value)


# COMMAND

def main(argv):
    parser = argparse.ArgumentParser(prog="badger-sizer sweep")
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--out", default=str(DEFAULT_FOLDER))
    parser.add_argument("--workers", type=int, default=None, help="default: the cores this process may use")
    parser.add_argument("--devices", nargs="+", default=list(DEVICES))
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--temperatures", nargs="+", type=float, default=list(TEMPERATURES))
    args = parser.parse_args(argv)
    if args.workers is not None and args.workers < 1:
        parser.error("--workers must be at least 1")
    workers = args.workers or workers_available()
    job_list = jobs(args.devices, args.corners, args.temperatures)
    start = time.perf_counter()
    try:
        paths = sweep(job_list, Grid(), args.out, workers, args.kit,
                      progress=lambda text: print(f"sweep: {text}", flush=True))
    except (GmidError, kits.KitError) as error:
        print(f"badger-sizer sweep: {error}", file=sys.stderr)
        return 2
    print(f"sweep: {len(paths)} tables in {args.out} in {time.perf_counter() - start:.1f} s "
          f"with {workers} workers")
    return 0

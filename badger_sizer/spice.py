import re
import subprocess
from pathlib import Path

import numpy as np

from . import kit as kits

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
INIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

# cap corner of the combined library: tt transistors with the MiM corner
CAP_SECTIONS = {"nom": "tt", "high": "hh", "low": "ll"}


class SpiceError(Exception):
    pass


def library_line(section, kit="sky130"):
    return f".lib {kits.model_library(kit)} {section}"


def run(deck: str, workdir, name="deck", expect=(), timeout=600):
    """Run one ngspice deck in batch in its own folder and return its 'name = number' lines."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(INIT)
    path = workdir / f"{name}.sp"
    path.write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=workdir, capture_output=True,
                                text=True, timeout=timeout)
    except FileNotFoundError as error:
        raise SpiceError("ngspice is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise SpiceError(f"{path}: ngspice ran past {timeout} s") from error
    output = result.stdout + result.stderr
    (workdir / f"{name}.log").write_text(output)
    if result.returncode:
        raise SpiceError(f"{path}: ngspice exit {result.returncode}; see {name}.log")
    for line in output.splitlines():
        if line.lower().startswith("error") or "could not find" in line.lower():
            raise SpiceError(f"{path}: ngspice said '{line.strip()}'")

    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    missing = [key for key in expect if key not in figures]
    if missing:
        raise SpiceError(f"{path}: ngspice printed no {', '.join(missing)}")
    return figures


# BINARY RAW FILES

def read_raw(path):
    """Read every plot of an ngspice binary raw file as (plot name, {vector: array})."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise SpiceError(f"cannot read {path}: {error.strerror}") from error
    plots, position = [], 0
    while position < len(data):
        end = data.find(b"Binary:\n", position)
        if end < 0:
            raise SpiceError(f"{path}: plot {len(plots) + 1} has no binary section")
        header = data[position:end].decode("ascii", errors="replace").splitlines()
        fields, names, listing = {}, [], False
        for line in header:
            if listing:
                parts = line.split()
                if len(parts) < 3 or not parts[0].isdigit():
                    raise SpiceError(f"{path}: unreadable variable line {line!r}")
                names.append(parts[1])
            elif line.startswith("Variables:"):
                listing = True
            elif ":" in line:
                key, value = line.split(":", 1)
                fields[key.strip()] = value.strip()
        try:
            count = int(fields["No. Variables"])
            points = int(fields["No. Points"])
        except (KeyError, ValueError) as error:
            raise SpiceError(f"{path}: plot {len(plots) + 1} has no variable or point count") from error
        if len(names) != count:
            raise SpiceError(f"{path}: plot {len(plots) + 1} lists {len(names)} of {count} variables")
        width = 2 if "complex" in fields.get("Flags", "") else 1
        start = end + len(b"Binary:\n")
        size = 8 * width * count * points
        if start + size > len(data):
            raise SpiceError(f"{path}: plot {len(plots) + 1} is cut short")
        values = np.frombuffer(data, dtype="<f8", count=width * count * points, offset=start)
        values = values.reshape(points, count, width)
        if width == 2:
            values = values[..., 0] + 1j * values[..., 1]
        else:
            values = values[..., 0]
        plots.append((fields.get("Plotname", ""), {name: values[:, index].copy()
                                                    for index, name in enumerate(names)}))
        position = start + size
    if not plots:
        raise SpiceError(f"{path}: no plots")
    return plots

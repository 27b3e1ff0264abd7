import re
import subprocess
from pathlib import Path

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

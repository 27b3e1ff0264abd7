import os
import re
from dataclasses import dataclass
from pathlib import Path

KITS = {"sky130": "sky130A"}
CAP_CORNERS = ("nom", "high", "low")


class KitError(Exception):
    pass


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root)
    if not path.is_dir():
        raise KitError(f"PDK_ROOT {root} is not a folder")
    return path


def kit_dir(kit: str = "sky130") -> Path:
    if kit not in KITS:
        raise KitError(f"unknown kit {kit!r}; known kits: {', '.join(sorted(KITS))}")
    path = pdk_root() / KITS[kit]
    if not path.is_dir():
        raise KitError(f"kit {kit} is not installed under {path}")
    return path


def magicrc(kit: str = "sky130") -> Path:
    return kit_dir(kit) / "libs.tech" / "magic" / f"{KITS[kit]}.magicrc"


def model_library(kit: str = "sky130") -> Path:
    # the combined library loads several times faster than libs.tech/ngspice
    return kit_dir(kit) / "libs.tech" / "combined" / "sky130.lib.spice"


@dataclass(frozen=True)
class MimLaw:
    """Kit MiM law C = ca (w + dw) (l + dw), ca in fF/um2, dw in um."""
    corner: str
    ca_ff_um2: float
    dw_um: float

    def unit_ff(self, w_um: float, l_um: float) -> float:
        return self.ca_ff_um2 * (w_um + self.dw_um) * (l_um + self.dw_um)


# corner parameters are written as {nominal+corner_factor*delta}; the corner sections set corner_factor=1
_PARAMETER = r"^\.param\s+{name}\s*=\s*\{{\s*([-+0-9.eE]+)\s*\+\s*corner_factor\s*\*\s*([-+0-9.eE]+)\s*\}}"


def _read(source: Path) -> str:
    try:
        return source.read_text()
    except OSError as error:
        raise KitError(f"cannot read {source}: {error.strerror}") from error


def _corner_parameter(text: str, name: str, source: Path) -> float:
    match = re.search(_PARAMETER.format(name=name), text, re.MULTILINE)
    if not match:
        raise KitError(f"{source}: no readable .param {name}")
    return float(match.group(1)) + float(match.group(2))


def mim_law(corner: str = "nom", kit: str = "sky130") -> MimLaw:
    if corner not in CAP_CORNERS:
        raise KitError(f"unknown capacitor corner {corner!r}; known: {', '.join(CAP_CORNERS)}")
    source = kit_dir(kit) / "libs.tech" / "combined" / "continuous" / f"parameters_cap_{corner}.spice"
    text = _read(source)
    ca = _corner_parameter(text, "sw_cap_mim_ca", source)
    dw = _corner_parameter(text, "sw_cap_mim_dw", source)
    return MimLaw(corner, ca * 1e15, dw * 1e6)


# FET MODELS OF ONE CORNER
# Only the continuous FET part of the combined library's section is read: the legacy discrete
# models in the rest of the section take about 9 s to load and hold no nfet_01v8 or pfet_01v8.
FET_CORNERS = ("tt", "ss", "ff", "sf", "fs")
_FET_FILES = re.compile(r"^continuous/(parameters_\w+|models_global|models_fet)\.spice$")


def fet_library(corner: str, kit: str = "sky130") -> list[str]:
    if corner not in FET_CORNERS:
        raise KitError(f"unknown transistor corner {corner!r}; known: {', '.join(FET_CORNERS)}")
    library = model_library(kit)
    text = _read(library)
    section = re.search(rf"^\.lib {corner}\s*$(.*?)^\.endl {corner}\s*$", text, re.MULTILINE | re.DOTALL)
    if not section:
        raise KitError(f"{library}: no section {corner}")

    lines, includes = [], []
    for line in section.group(1).splitlines():
        line = line.strip()
        if line.lower().startswith(".param"):
            lines.append(line)
        elif line.lower().startswith(".include"):
            name = line.split(None, 1)[1].strip().strip('"')
            if _FET_FILES.match(name):
                includes.append(name)
    found = {name.split("/")[1].split(".")[0] for name in includes}
    for needed in (f"parameters_fet_{corner}", "models_global", "models_fet"):
        if needed not in found:
            raise KitError(f"{library}: section {corner} does not include continuous/{needed}.spice")
    return lines + [f".include {library.parent / name}" for name in includes]


def length_bins(model: str, kit: str = "sky130") -> list[float]:
    """The edges in um of the length bins of one transistor's models, where its slopes in L may jump."""
    source = kit_dir(kit) / "libs.tech" / "combined" / "continuous" / "models_fet.spice"
    text = _read(source)
    block = re.search(rf"^\.subckt\s+{re.escape(model)}\s(.*?)^\.ends", text, re.MULTILINE | re.DOTALL)
    if not block:
        raise KitError(f"{source}: no subcircuit {model}")
    edges = set()
    for low, high in re.findall(r"lmin\s*=\s*([-+0-9.eE]+)\s+lmax\s*=\s*([-+0-9.eE]+)", block.group(1)):
        edges.update((round(float(low) * 1e6, 6), round(float(high) * 1e6, 6)))
    if not edges:
        raise KitError(f"{source}: {model} has no length bins")
    return sorted(edges)

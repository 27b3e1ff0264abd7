import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import kit as kits

DEFAULT_PATH = Path("design/image_filter.toml")
ARRAYS = ("cap_array_c1", "cap_array_c2")


class DesignError(Exception):
    pass


@dataclass(frozen=True)
class MimUnit:
    w_um: float
    l_um: float


@dataclass(frozen=True)
class Design:
    path: Path
    kit: str
    mim_unit: MimUnit
    units_per_side: dict


def _number(table, key, where, path, minimum, maximum=None):
    if key not in table:
        raise DesignError(f"{path}: missing key {where}.{key}")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DesignError(f"{path}: key {where}.{key} must be a number, not {value!r}")
    if value < minimum:
        raise DesignError(f"{path}: key {where}.{key} is {value}, below {minimum}")
    if maximum is not None and value > maximum:
        raise DesignError(f"{path}: key {where}.{key} is {value}, above {maximum}")
    return value


def _syntax_error(path, text, error):
    match = re.search(r"at line (\d+)", str(error))
    key = ""
    if match:
        lines = text.splitlines()
        number = int(match.group(1))
        if number <= len(lines):
            line = lines[number - 1].strip()
            name = re.match(r"\[*\s*([\w.\"-]+)", line)
            if name:
                key = f" (key {name.group(1)})"
    return DesignError(f"{path}: not valid TOML{key}: {error}")


def read_toml(path, error=DesignError, what="the file", syntax_error=None):
    """Read and parse a TOML file, any failure raised as error with the path.

    syntax_error(path, text, failure), where given, makes the exception for a parse failure.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as failure:
        raise error(f"{path}: cannot read {what}: {failure.strerror}") from failure
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as failure:
        if syntax_error:
            raise syntax_error(path, text, failure) from failure
        raise error(f"{path}: not valid TOML: {failure}") from failure


def _table(data, key, path):
    table = data.get(key)
    if not isinstance(table, dict):
        raise DesignError(f"{path}: missing table [{key}]")
    return table


def load(path=DEFAULT_PATH) -> Design:
    path = Path(path)
    data = read_toml(path, what="the design file", syntax_error=_syntax_error)

    kit = data.get("kit")
    if not isinstance(kit, str):
        raise DesignError(f"{path}: missing key kit")
    if kit not in kits.KITS:
        raise DesignError(f"{path}: key kit names {kit!r}, which is not a kit on this machine "
                          f"(known: {', '.join(sorted(kits.KITS))})")

    unit_table = _table(data, "mim_unit", path)
    # the kit's MiM generator draws 2 to 30 um
    unit = MimUnit(_number(unit_table, "w_um", "mim_unit", path, 2.0, 30.0),
                   _number(unit_table, "l_um", "mim_unit", path, 2.0, 30.0))

    counts = {}
    for name in ARRAYS:
        table = _table(data, name, path)
        count = _number(table, "units_per_side", name, path, 2)
        if not isinstance(count, int):
            raise DesignError(f"{path}: key {name}.units_per_side must be a whole number, not {count!r}")
        counts[name] = count

    return Design(path, kit, unit, counts)

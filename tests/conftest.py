import dataclasses
import os
import sys
from pathlib import Path

import pytest

# table lookups run no faster on more threads, and CI may have two cores
for name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS"):
    os.environ.setdefault(name, "1")

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))


@pytest.fixture
def root():
    return ROOT


def matches_committed(relative, fresh, command, part=lambda text: text):
    """fresh against the committed file, with one unit of the last printed digit allowed on each figure"""
    from badger_sizer import printing

    found = printing.difference_text(part((ROOT / relative).read_text()), part(fresh))
    assert not found, f"{relative} is not what a fresh `{command}` writes:\n{found}"


def built(path):
    path = ROOT / path
    if not path.is_file():
        pytest.fail(f"{path} is not built; run make extract first")
    return path


def signoff_run():
    """The folder of a whole signoff run made from this tree just before the tests, or None.

    CI runs signoff first and names its folder in BADGER_SIGNOFF_RUN, so that the tests read the bench
    runs that signoff made instead of simulating them again. Without it the tests run their own.
    """
    folder = os.environ.get("BADGER_SIGNOFF_RUN")
    if not folder:
        return None
    folder = ROOT / folder
    if not (folder / "spec" / "values.csv").is_file():
        pytest.fail(f"BADGER_SIGNOFF_RUN names {folder}, which holds no spec/values.csv")
    return folder


def with_cell_device(loaded, part, key, **changes):
    """A copy of the design with one transistor of a cell's table (the drive or the bias cell) changed."""
    cell = getattr(loaded.circuit, part)
    devices = dict(cell.devices)
    devices[key] = dataclasses.replace(devices[key], **changes)
    circuit = dataclasses.replace(loaded.circuit, **{part: dataclasses.replace(cell, devices=devices)})
    return dataclasses.replace(loaded, circuit=circuit)

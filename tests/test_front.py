import subprocess

import numpy as np
import pytest

from badger_sizer import bench, design, measure, spice
from conftest import ROOT, built

CONFIG = "signoff/image_filter.toml"
POINTS = (("ss_low", 0), ("ff_high", 85))


@pytest.fixture(scope="module")
def filter_design():
    return design.load(ROOT / "design/image_filter.toml")


@pytest.fixture(scope="module")
def front_folders(tmp_path_factory):
    """The front bench's run folders at the compared corners, on the extracted cells: {(corner, temperature): folder}."""
    for path in ("build/layout/bias.gds", "build/layout/integrator_x.gds", "build/layout/drive.gds"):
        built(path)
    found = {}
    for corner, temperature in POINTS:
        out = tmp_path_factory.mktemp(f"front_{corner}")
        result = subprocess.run(["signoff", "sim", CONFIG, "front", "--corner", corner, "--at", f"temp={temperature}",
                                 "--samples", "0", "--out", str(out)], cwd=ROOT, capture_output=True, text=True,
                                timeout=1200)
        assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
        folders = list(out.rglob(f"{corner}_temp_*"))
        assert len(folders) == 1, folders
        found[(corner, temperature)] = folders[0]
    return found


SWEEP = "ac lin 401 57e6 67e6"      # the notch window and a little more, enough to place the notch to 0.05 %


def notch_hz(folder, filter_design):
    """The gain minimum inside the notch row's window."""
    freq, vectors = bench._vectors(folder / "front.raw")
    gain = measure.db(vectors["v(out_p)"] - vectors["v(out_n)"])
    low, high = measure.notch_window(filter_design.circuit.notch_mhz * 1e6)
    inside = (freq >= low) & (freq <= high)
    return float(freq[inside][np.argmin(gain[inside])])


def short_deck(text, netlist):
    """The bench's deck on a netlist, with only a narrow ac sweep: every finger of the extracted front takes
    minutes over the bench's own sweep."""
    head, control = text.split(".control", 1)
    ac = next(line for line in control.splitlines() if line.startswith("ac "))
    write = next(line for line in control.splitlines() if line.startswith("write front.raw"))
    return head.replace(netlist[0], netlist[1]) + f".control\nop\n{SWEEP}\n{write}\n.endc\n.end\n"


@pytest.mark.parametrize("corner, temperature", POINTS)
def test_merged_fingers_against_every_finger(front_folders, filter_design, corner, temperature):
    """The benches merge the extracted fingers into one instance a device; the notch must not move."""
    folder = front_folders[(corner, temperature)]
    text = (folder / "front.sp").read_text()
    merged = str(folder / bench.MERGED)
    assert merged in text
    found = {}
    for name, netlist in (("merged", merged), ("unmerged", str(folder / "cells.spice"))):
        spice.run(short_deck(text, (merged, netlist)), folder / name, name="front", timeout=1800)
        found[name] = notch_hz(folder / name, filter_design)
    assert found["unmerged"] / found["merged"] == pytest.approx(1.0, abs=0.005)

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
    for corner in sorted({corner for corner, _ in POINTS}):
        out = tmp_path_factory.mktemp(f"front_{corner}")
        result = subprocess.run(["signoff", "sim", CONFIG, "front", "--corner", corner, "--samples", "0", "--out",
                                 str(out)], cwd=ROOT, capture_output=True, text=True, timeout=1200)
        assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
        for folder in out.rglob(f"{corner}_temp_*"):
            found[(corner, int(folder.name.rsplit("_", 1)[1]))] = folder
    return found


def notch_hz(folder, filter_design):
    freq, vectors = bench._vectors(folder / "front.raw")
    gain = measure.db(vectors["v(out_p)"] - vectors["v(out_n)"])
    return measure.notch(freq, gain, measure.notch_window(filter_design.circuit.notch_mhz * 1e6)).freq_hz


@pytest.mark.parametrize("corner, temperature", POINTS)
def test_merged_fingers_against_every_finger(front_folders, filter_design, corner, temperature):
    """The benches merge the extracted fingers into one instance a device; the notch must not move."""
    folder = front_folders[(corner, temperature)]
    text = (folder / "front.sp").read_text()
    merged = str(folder / bench.MERGED)
    assert merged in text
    # the noise analysis is left out: only the response is compared
    deck = text.replace(merged, str(folder / "cells.spice")).split("noise v(out_p,out_n)")[0] + ".endc\n.end\n"
    spice.run(deck, folder / "unmerged", name="front", timeout=1800)
    ratio = notch_hz(folder / "unmerged", filter_design) / notch_hz(folder, filter_design)
    assert ratio == pytest.approx(1.0, abs=0.005)
    assert np.isfinite(ratio)

import subprocess
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from badger_sizer import bench, design, measure, spice
from conftest import ROOT, built, signoff_run

CONFIG = "signoff/image_filter.toml"
POINTS = (("ss_low", 0), ("ff_high", 85))


@pytest.fixture(scope="module")
def filter_design():
    return design.load(ROOT / "design/image_filter.toml")


@pytest.fixture(scope="module")
def front_folders(tmp_path_factory):
    """The front bench's run folders at the compared corners, on the extracted cells: {(corner, temperature): folder}.

    The folders of a whole signoff run serve when CI names one.
    """
    run = signoff_run()
    if run is not None:
        found = {point: run / "spec" / "front" / f"{point[0]}_temp_{point[1]}" for point in POINTS}
        if all((folder / "front.raw").is_file() for folder in found.values()):
            return found
    for path in ("build/layout/bias.gds", "build/layout/integrator_x.gds", "build/layout/drive.gds"):
        built(path)
    outs = {point: tmp_path_factory.mktemp(f"front_{point[0]}") for point in POINTS}

    def one(point):
        corner, temperature = point
        return subprocess.run(["signoff", "sim", CONFIG, "front", "--corner", corner, "--at", f"temp={temperature}",
                               "--samples", "0", "--out", str(outs[point])], cwd=ROOT, capture_output=True, text=True,
                              timeout=1200)

    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(one, POINTS))
    found = {}
    for (corner, temperature), result in zip(POINTS, results):
        assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
        folders = list(outs[(corner, temperature)].rglob(f"{corner}_temp_*"))
        assert len(folders) == 1, folders
        found[(corner, temperature)] = folders[0]
    return found


SPAN = 0.01         # the every-finger sweep reaches this far either side of the merged notch
POINTS_EVERY = 21   # 0.1 % apart, against the 0.5 % that the test allows


def notch_hz(folder, filter_design, raw="front.raw", window=None):
    """The gain minimum inside a window, by default the notch row's."""
    freq, vectors = bench._vectors(folder / raw)
    gain = measure.db(vectors["v(out_p)"] - vectors["v(out_n)"])
    low, high = window or measure.notch_window(filter_design.circuit.notch_mhz * 1e6)
    inside = (freq >= low) & (freq <= high)
    index = np.argmin(gain[inside])
    assert 0 < index < inside.sum() - 1, f"the minimum of {raw} lies on the edge of {low:g} to {high:g} Hz"
    return float(freq[inside][index])


def short_deck(text, netlist, centre_hz):
    """The bench's deck on a netlist, with only a narrow ac sweep about a notch: every finger of the extracted
    front takes minutes for its operating point and seconds for each frequency."""
    head, control = text.split(".control", 1)
    write = next(line for line in control.splitlines() if line.startswith("write front.raw"))
    sweep = f"ac lin {POINTS_EVERY} {centre_hz * (1 - SPAN):.6g} {centre_hz * (1 + SPAN):.6g}"
    return head.replace(netlist[0], netlist[1]) + f".control\nop\n{sweep}\n{write}\n.endc\n.end\n"


@pytest.fixture(scope="module")
def every_finger(front_folders, filter_design):
    """{point: (merged notch, every-finger notch)}, the every-finger runs side by side on two workers."""
    def one(point):
        folder = front_folders[point]
        text = (folder / "front.sp").read_text()
        merged = str(folder / bench.MERGED)
        assert merged in text
        centre = notch_hz(folder, filter_design)
        deck = short_deck(text, (merged, str(folder / "cells.spice")), centre)
        spice.run(deck, folder / "unmerged", name="front", timeout=1800)
        return point, (centre, notch_hz(folder / "unmerged", filter_design,
                                        window=(centre * (1 - SPAN), centre * (1 + SPAN))))

    with ThreadPoolExecutor(max_workers=2) as pool:
        return dict(pool.map(one, POINTS))


@pytest.mark.parametrize("corner, temperature", POINTS)
def test_merged_fingers_against_every_finger(every_finger, corner, temperature):
    """The benches merge the extracted fingers into one instance a device; the notch must not move."""
    merged, unmerged = every_finger[(corner, temperature)]
    assert unmerged / merged == pytest.approx(1.0, abs=0.005)


# THE BLOCK AGAINST THE FRONT

BLOCK_POINT = ("ss_low", 0)     # the corner of the shallowest front notch


def printed(folder):
    """The figures that a bench printed in its run folder."""
    found = {}
    for line in (folder / "command.log").read_text().splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            found[name.strip()] = float(value)
    return found


@pytest.fixture(scope="module")
def block_folder(tmp_path_factory):
    corner, temperature = BLOCK_POINT
    run = signoff_run()
    if run is not None:
        folder = run / "spec" / "ac" / f"{corner}_temp_{temperature}"
        if (folder / "command.log").is_file():
            return folder
    built("build/layout/image_filter.gds")
    out = tmp_path_factory.mktemp("ac")
    result = subprocess.run(["signoff", "sim", CONFIG, "ac", "--corner", corner, "--at", f"temp={temperature}",
                             "--samples", "0", "--out", str(out)], cwd=ROOT, capture_output=True, text=True, timeout=1200)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    folders = list(out.rglob(f"{corner}_temp_*"))
    assert len(folders) == 1, folders
    return folders[0]


# The front joins the extracted cells with ideal wires and the block draws them, so the two differ by the
# block's wiring and the bias cell's place only. A factor of 2 in gain, a swapped output or a notch taken
# on the window's edge moves a figure far past these bounds.
def test_block_against_the_front(front_folders, block_folder):
    front = printed(front_folders[BLOCK_POINT])
    block = printed(block_folder)
    assert block["gain_98_db"] == pytest.approx(front["gain_98_db"], abs=0.5)
    assert block["notch_mhz"] == pytest.approx(front["notch_mhz"], rel=0.015)
    assert block["flatness_db"] == pytest.approx(front["flatness_db"], abs=0.3)
    assert block["notch_depth_db"] == pytest.approx(front["notch_depth_db"], abs=6)
    assert block["notch_shift_pct"] == pytest.approx(front["notch_shift_pct"], abs=1.5)

    # the front prints no image rejection: its gain at 98 MHz over its gain at the image, read off its sweep
    freq, vectors = bench._vectors(front_folders[BLOCK_POINT] / "front.raw")
    magnitude = np.abs(vectors["v(out_p)"] - vectors["v(out_n)"])
    rejection = 20 * np.log10(np.interp(measure.CARRIER_HZ, freq, magnitude) / np.interp(measure.IMAGE_HZ, freq, magnitude))
    assert block["image_rejection_db"] == pytest.approx(rejection, abs=0.5)

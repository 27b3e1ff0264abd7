import argparse
import concurrent.futures
import datetime
import queue
import re
import subprocess
import sys
import threading
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import bench
from . import design as designs
from . import kit as kits
from . import measure
from . import printing
from . import spice
from .cell_rows import BIAS_BITS

NOTCH_GOAL_DB = 30.0        # the project's goal on the front notch depth, above the 25 dB limit
FLATNESS_GOAL_DB = 1.6      # the project's goal on the front flatness, below the 2 dB limit
# The notch row's window is 6 % either side of the design notch. Mismatch (1.5 %) and the model's error
# after extraction (2 %) come after the trim, so the trim keeps the notch within the rest at both
# temperatures. Without this the flatness, which eases as the notch rises, would take the notch to the
# window's upper edge.
WINDOW_PCT = 2.5
TEMPERATURES = (0.0, 85.0)
RUNS = Path("build/signoff/image_filter.sim.front/spec/front")    # signoff sim's runs of the front bench
LIMITS = Path("signoff/image_filter.limits.toml")
WORK = Path("build/trim")
STEP = 2                    # coarse step, in codes
BUDGET = 16                 # codes searched per corner at most
TIMEOUT = 600               # seconds for one command of the session
COMMAND = "badger-sizer trim"
PROMPT = re.compile(r"^ngspice \d+ -> ")


class TrimError(Exception):
    pass


ERRORS = (TrimError, bench.BenchError, designs.DesignError, measure.MeasureError, spice.SpiceError, kits.KitError)


# MARGIN AND CHOICE

def margin(figures):
    """The worse of the notch and flatness margins against the goals, dB. A notch more than WINDOW_PCT from the
    design notch counts as none, as one on the edge of the row's window does."""
    depth = figures["notch_depth_db"] if abs(figures["notch_shift_pct"]) <= WINDOW_PCT else 0.0
    return min(depth - NOTCH_GOAL_DB, FLATNESS_GOAL_DB - figures["flatness_db"])


def worst_margin(by_temperature):
    return min(margin(figures) for figures in by_temperature.values())


def choose(margins, start):
    """The code of the best margin; a tie goes to the code nearest the start, then to the lower code."""
    if not margins:
        raise TrimError("no code searched")
    return max(margins, key=lambda code: (margins[code], -abs(code - start), -code))


def check(margins, start, last):
    """The chosen code, or TrimError when it is an end code or the search did not look past it."""
    code = choose(margins, start)
    if code in (0, last):
        raise TrimError(f"the best margin is at code {code}, an end of the trim range 0 to {last}")
    best = margins[code]
    low, high = min(margins), max(margins)
    for edge in (low, high):
        if margins[edge] == best:
            raise TrimError(f"the best margin, {best:.2f} dB, is at code {edge}, the edge of the searched span "
                            f"{low} to {high}, and no code beyond it was searched")
    if code - 1 not in margins or code + 1 not in margins:
        raise TrimError(f"the count of codes ran out before the codes next to {code} were searched")
    return code


class _Spent(Exception):
    pass


def search(evaluate, start, last, step=STEP, budget=BUDGET):
    """{code: worst margin} of the codes searched, at most budget of them.

    Coarse steps walk out from the start while the best margin stays at an end of the span, because a
    notch outside its window reads a depth of 0 at every code there and leaves the margin flat.
    Single steps then climb from the best code.
    """
    if not 0 <= start <= last:
        raise TrimError(f"start code {start} is outside 0 to {last}")
    margins = {}

    def visit(code):
        code = min(max(code, 0), last)
        if code in margins:
            return
        if len(margins) >= budget:
            raise _Spent
        margins[code] = evaluate(code)

    try:
        for code in (start, start - step, start + step):
            visit(code)

        # coarse steps
        while True:
            best = margins[choose(margins, start)]
            low, high = min(margins), max(margins)
            wider = [low - step] if margins[low] == best and low > 0 else []
            wider += [high + step] if margins[high] == best and high < last else []
            if not wider:
                break
            for code in wider:
                visit(code)

        # single steps
        while True:
            code = choose(margins, start)
            missing = [near for near in (code - 1, code + 1) if 0 <= near <= last and near not in margins]
            if not missing:
                break
            for near in missing:
                visit(near)
    except _Spent:
        pass
    return margins


# FIGURES OF ONE RUN

def front_figures(raw, design):
    """Notch and flatness of the front from one ac run, measured as bench.front_figures measures them."""
    vectors = spice.read_raw(raw)[-1][1]
    try:
        freq = np.real(vectors["frequency"])
        difference = vectors["v(out_p)"] - vectors["v(out_n)"]
    except KeyError as error:
        raise TrimError(f"{raw} has no vector {error}") from error
    gain = measure.db(difference)
    found = measure.notch(freq, gain, measure.notch_window(design.circuit.notch_mhz * 1e6))
    return {"notch_depth_db": found.depth_db, "notch_mhz": found.freq_hz / 1e6,
            "notch_shift_pct": (found.freq_hz / (design.circuit.notch_mhz * 1e6) - 1) * 100,
            "flatness_db": measure.flatness(freq, gain)}


# ONE NGSPICE PROCESS PER CORNER

@dataclass(frozen=True)
class Corner:
    name: str
    cap: str            # signoff's cap corner
    vdd: float
    folders: dict       # temperature: signoff's run folder of the front bench


def corners(limits=LIMITS):
    """{name: (cap, vdd)} of the specification's process corners, in its order."""
    data = designs.read_toml(limits, TrimError, "the specification")
    found = {}
    for corner in data.get("corner", []):
        try:
            found[corner["name"]] = (corner.get("cap", "typ"), float(corner["vdd"]))
        except (KeyError, TypeError, ValueError) as error:
            raise TrimError(f"{limits}: a corner without a name or vdd: {error}") from error
    if not found:
        raise TrimError(f"{limits}: no corner")
    return found


def _without_temperature(text):
    return [line for line in text.splitlines() if not line.startswith("*") and not line.lower().startswith(".temp")]


def corner_runs(name, cap, vdd, runs=RUNS):
    """The corner's runs of the front bench by signoff, which must differ in temperature only."""
    folders = {temperature: Path(runs) / f"{name}_temp_{temperature:g}" for temperature in TEMPERATURES}
    texts = {}
    for temperature, folder in folders.items():
        try:
            texts[temperature] = [(folder / part).read_text() for part in ("header.spice", "cells.spice")]
        except OSError as error:
            raise TrimError(f"{name}: no front run at {temperature:g} C in {folder} ({error.strerror}); "
                            f"run signoff sim signoff/image_filter.toml front --corner {name}") from error
    (header, cells), *others = texts.values()
    for other_header, other_cells in others:
        if _without_temperature(header) != _without_temperature(other_header) or cells != other_cells:
            raise TrimError(f"{name}: the front runs in {runs} differ in more than the temperature")
    return Corner(name, cap, vdd, folders)


def schematic_cells(netlist_text):
    """The cells that signoff gave from their schematic, by the label above each cell of its netlist."""
    labels = re.findall(r"^\* (\w+)(, extracted by \w+)?$", netlist_text, re.MULTILINE)
    cells = set(re.findall(r"^\.subckt\s+(\w+)", netlist_text, re.MULTILINE | re.IGNORECASE))
    return [cell for cell, extracted in labels if cell in cells and not extracted]


def _setting(corner, temperature, folder):
    first = corner.folders[TEMPERATURES[0]]
    if corner.cap not in bench.CAP_CORNERS:
        raise TrimError(f"{corner.name}: cap corner {corner.cap!r} is none of {', '.join(bench.CAP_CORNERS)}")
    return bench.Setting(corner.name, bench.CAP_CORNERS[corner.cap], temperature, corner.vdd,
                         (first / "header.spice").resolve(), (first / "cells.spice").resolve(), Path(folder).resolve())


def front_deck(design, setting):
    setting.folder.mkdir(parents=True, exist_ok=True)
    return bench.deck("front", design, setting)


def session_deck(text):
    """The front deck without its control block, and the bench's own ac line."""
    control = re.search(r"^\.control\s*$(.*?)^\.endc\s*$", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not control:
        raise TrimError("the front deck has no control block")
    sweeps = [line.strip() for line in control.group(1).splitlines() if line.strip().lower().startswith("ac ")]
    if len(sweeps) != 1:
        raise TrimError(f"the front deck has {len(sweeps)} ac lines, not one")
    return text[:control.start()] + text[control.end():], sweeps[0]


def stale(corner, design, folder):
    """Where the deck that signoff ran differs from the one the bench writes now, after the paths."""
    folder = Path(folder).resolve()
    for temperature, run in corner.folders.items():
        setting = _setting(corner, temperature, folder / "check")
        fresh = front_deck(design, setting).replace(str(setting.folder), str(run.resolve()))
        fresh = fresh.replace(str(setting.header), str((run / "header.spice").resolve()))
        try:
            ran = (run / "front.sp").read_text()
        except OSError as error:
            return f"{run / 'front.sp'}: {error.strerror}"
        if ran != fresh:
            return f"{run / 'front.sp'} is not the deck that badger-sizer bench front writes now"
    return None


class Session:
    """One ngspice process on a corner's front deck, fed its commands through a pipe."""

    def __init__(self, design, corner, folder, timeout=TIMEOUT):
        self.design, self.corner, self.folder, self.timeout, self.count = design, corner, Path(folder), timeout, 0
        self.settings = {temperature: _setting(corner, temperature, folder) for temperature in TEMPERATURES}
        deck, self.sweep = session_deck(front_deck(design, self.settings[TEMPERATURES[0]]))
        (self.folder / ".spiceinit").write_text(spice.INIT)
        (self.folder / "trim.sp").write_text(deck)
        self.log = open(self.folder / "trim.log", "w")
        try:
            self.process = subprocess.Popen(["ngspice", "-p", "trim.sp"], cwd=self.folder, stdin=subprocess.PIPE,
                                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        except FileNotFoundError as error:
            self.log.close()
            raise TrimError("ngspice is not on PATH") from error
        self.lines = queue.Queue()
        threading.Thread(target=self._read, daemon=True).start()
        try:
            self.send("set noaskquit")
        except TrimError:
            self.close()
            raise

    def _read(self):
        for line in self.process.stdout:
            self.lines.put(line.rstrip("\n"))
        self.lines.put(None)

    def send(self, *commands):
        """Run the commands and wait for ngspice to finish them; an error line fails."""
        self.count += 1
        marker = f"@@trim {self.count}"
        try:
            self.process.stdin.write("\n".join((*commands, f"echo {marker}")) + "\n")
            self.process.stdin.flush()
        except (BrokenPipeError, OSError) as error:
            raise TrimError(f"{self.folder}: ngspice quit; see trim.log") from error
        while True:
            try:
                line = self.lines.get(timeout=self.timeout)
            except queue.Empty as error:
                raise TrimError(f"{self.folder}: ngspice ran past {self.timeout} s; see trim.log") from error
            if line is None:
                raise TrimError(f"{self.folder}: ngspice quit; see trim.log")
            self.log.write(line + "\n")
            if line.strip() == marker:
                return
            said = PROMPT.sub("", line).strip()
            if said.lower().startswith("error") or "could not find" in said.lower():
                raise TrimError(f"{self.folder}: ngspice said '{said}'; see trim.log")

    def figures(self, code, temperature):
        """The figures of one code at one temperature, after a reset to the deck."""
        values = bench.bias_values(self.design, self.settings[temperature], code)
        name = f"code_{code}_temp_{temperature:g}.raw"
        raw = self.folder / name
        raw.unlink(missing_ok=True)
        # reset rebuilds the circuit from the deck, which drops the temperature and the alter of iref
        self.send(*(f"alterparam level{bit}={values[f'level{bit}']}" for bit in range(BIAS_BITS)), "reset",
                  f"option temp={temperature:g}", f"alter iref dc={values['iref_a']}", self.sweep,
                  f"write {name} v(out_p) v(out_n)", "destroy all")
        if not raw.is_file():
            raise TrimError(f"{self.folder}: ngspice wrote no {name}; see trim.log")
        return front_figures(raw, self.design)

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
            self.process.wait(timeout=30)
        except (BrokenPipeError, OSError, subprocess.TimeoutExpired):
            self.process.kill()
            self.process.wait()
        finally:
            self.log.close()


@dataclass
class Trimmed:
    corner: str
    code: int
    figures: dict       # temperature: figures at the code
    margins: dict       # code: worst margin, of every code searched
    schematic: list     # cells simulated from their schematic


def trim_corner(design, corner, folder, start, step=STEP, budget=BUDGET, say=print):
    """Search the corner's codes in one ngspice process and choose one, or raise TrimError."""
    last = len(design.circuit.tail_ua) - 1
    found = {}
    session = Session(design, corner, folder)
    try:
        def evaluate(code):
            found[code] = {temperature: session.figures(code, temperature) for temperature in TEMPERATURES}
            worst = worst_margin(found[code])
            parts = [f"{temperature:g} C notch {figures['notch_depth_db']:.2f} dB at {figures['notch_mhz']:.2f} MHz, "
                     f"flatness {figures['flatness_db']:.3f} dB" for temperature, figures in found[code].items()]
            say(f"{corner.name} code {code}: {'; '.join(parts)}; margin {worst:.2f} dB")
            return worst

        margins = search(evaluate, start, last, step, budget)
    finally:
        session.close()
    try:
        code = check(margins, start, last)
    except TrimError as error:
        raise TrimError(f"{corner.name}: {error}") from error
    cells = schematic_cells(session.settings[TEMPERATURES[0]].netlist.read_text())
    return Trimmed(corner.name, code, found[code], margins, cells)


# THE TRIM TABLE

def run_name(root="."):
    """Commit, state of the work tree and date of this run, from git and the system clock."""
    def git(*arguments):
        try:
            result = subprocess.run(["git", *arguments], cwd=root, capture_output=True, text=True, timeout=60)
        except (FileNotFoundError, subprocess.TimeoutExpired) as error:
            raise TrimError(f"git {' '.join(arguments)}: {error}") from error
        if result.returncode:
            raise TrimError(f"git {' '.join(arguments)}: {result.stderr.strip()}")
        return result.stdout.strip()

    commit = git("rev-parse", "--short", "HEAD")
    # the table itself is left out: a change to it alone does not change a run
    dirty = git("status", "--porcelain", "--", ".", f":!{bench.TRIM}")
    state = " with uncommitted changes" if dirty else ""
    return f"{commit}{state}, {datetime.date.today().isoformat()}"


def _netlist_words(schematic):
    if not schematic:
        return "on the extracted cells"
    return f"with the schematic of {', '.join(schematic)}"


def read_table(path):
    """Every corner's table of an earlier trim table, for the corners that a run leaves alone."""
    data = designs.read_toml(path, TrimError, "the trim table")
    codes = data.get("codes")
    if not isinstance(codes, dict):
        raise TrimError(f"{path}: no table [codes]")
    tables = {}
    for corner, code in codes.items():
        table = data.get(corner)
        if not isinstance(code, int) or isinstance(code, bool) or not isinstance(table, dict):
            raise TrimError(f"{path}: corner {corner} has no integer code or no table")
        try:
            figures = {float(temperature): {key: float(table[key][temperature]) for key in
                                            ("notch_depth_db", "notch_mhz", "notch_shift_pct", "flatness_db")}
                       for temperature in table["notch_depth_db"]}
            margins = {int(searched): float(value) for searched, value in table["searched_margin_db"].items()}
            tables[corner] = (table["run"], Trimmed(corner, code, figures, margins, list(table["schematic"])))
        except (KeyError, TypeError, ValueError, AttributeError) as error:
            raise TrimError(f"{path}: the table of corner {corner} is not one that {COMMAND} writes: {error}") \
                from error
    return tables


def _by_temperature(figures, key, decimals):
    return "{" + ", ".join(f"{temperature:g} = {printing.fixed(values[key], decimals)}"
                           for temperature, values in figures.items()) + "}"


def table_text(tables, run, schematic):
    """The trim table: {corner: (run, Trimmed)} in the specification's order."""
    lines = [f"# Generated by `{COMMAND}` from the front bench at {run}, {_netlist_words(schematic)}. "
             "Do not edit: run the command.", "", "[codes]"]
    lines += [f"{corner} = {trimmed.code}" for corner, (_, trimmed) in tables.items()]
    for corner, (corner_run, trimmed) in tables.items():
        searched = ", ".join(f"{code} = {printing.fixed(value, 2)}" for code, value in sorted(trimmed.margins.items()))
        lines += ["", f"[{corner}]    # figures at the code, at each temperature",
                  f'run = "{corner_run}"',
                  "schematic = [" + ", ".join(f'"{cell}"' for cell in trimmed.schematic) + "]",
                  f"notch_depth_db = {_by_temperature(trimmed.figures, 'notch_depth_db', 2)}",
                  f"notch_mhz = {_by_temperature(trimmed.figures, 'notch_mhz', 2)}",
                  f"notch_shift_pct = {_by_temperature(trimmed.figures, 'notch_shift_pct', 2)}    "
                  f"# from the design notch; the search keeps it within {WINDOW_PCT:g} %",
                  f"flatness_db = {_by_temperature(trimmed.figures, 'flatness_db', 3)}",
                  f"margin_db = {printing.fixed(worst_margin(trimmed.figures), 2)}    "
                  f"# worst of notch depth - {NOTCH_GOAL_DB:g} and {FLATNESS_GOAL_DB:g} - flatness",
                  f"searched_margin_db = {{{searched}}}"]
    return "\n".join(lines) + "\n"


# COMMAND

def main(argv):
    parser = argparse.ArgumentParser(prog=COMMAND, description="choose the trim code of each process corner on the "
                                     "front bench that signoff ran last, and write the trim table")
    parser.add_argument("--corner", nargs="+", help="the corners to search, all of the specification's by default")
    parser.add_argument("--design", default=str(designs.DEFAULT_PATH))
    parser.add_argument("--runs", default=str(RUNS), help="signoff's run folders of the front bench")
    parser.add_argument("--work", default=str(WORK), help="one folder per corner is made here")
    parser.add_argument("--out", default=str(bench.TRIM))
    parser.add_argument("--step", type=int, default=STEP, help="coarse step in codes")
    parser.add_argument("--codes", type=int, default=BUDGET, help="codes searched per corner at most")
    parser.add_argument("--workers", type=int, default=1, help="corners searched at once, one ngspice each")
    parser.add_argument("--first-guess", action="store_true",
                        help="write the design file's codes, the tables' first guess, as the trim table, with no search")
    args = parser.parse_args(argv)
    if args.step < 1 or args.codes < 3 or args.workers < 1:
        parser.error("--step and --workers must be at least 1 and --codes at least 3")
    try:
        return _first_guess(args) if args.first_guess else _trim(args)
    except ERRORS as error:
        print(f"{COMMAND}: {error}", file=sys.stderr)
        return 1


def _first_guess(args):
    """A trim table of the design file's codes, so that the benches can run before the first search."""
    design = designs.load(args.design)
    if design.circuit is None:
        raise TrimError(f"{args.design}: no transconductors sized yet; run badger-sizer size")
    missing = [name for name in corners() if name not in design.circuit.codes]
    if missing:
        raise TrimError(f"{args.design} gives no code for {', '.join(missing)}")
    lines = [f"# Written by `{COMMAND} --first-guess` from the codes of {args.design}, the gm/ID tables' first "
             "guess, with no search. Run make trim.", "", "[codes]"]
    lines += [f"{name} = {design.circuit.codes[name]}" for name in corners()]
    out = Path(args.out)
    out.write_text("\n".join(lines) + "\n")
    print(f"wrote {out}")
    return 0


def _trim(args):
    design = designs.load(args.design)
    if design.circuit is None or design.circuit.bias_cell is None:
        raise TrimError(f"{args.design}: no bias cell sized yet; run badger-sizer size")
    known = corners()
    chosen = args.corner or list(known)
    unknown = [name for name in chosen if name not in known]
    if unknown:
        raise TrimError(f"unknown corner {unknown[0]}; corners: {', '.join(known)}")
    out = Path(args.out)
    kept = read_table(out) if out.is_file() and set(known) - set(chosen) else {}
    if out.resolve() == bench.TRIM.resolve():
        # every bench takes every corner's code from this file once it exists
        missing = [name for name in known if name not in chosen and name not in kept]
        if missing:
            raise TrimError(f"{out} would give no code for {', '.join(missing)}, and the benches read every "
                            "corner's code from it; search those corners too")
    runs = {name: corner_runs(name, *known[name], args.runs) for name in chosen}
    for name, corner in runs.items():
        problem = stale(corner, design, Path(args.work) / name)
        if problem:
            raise TrimError(f"{name}: {problem}; run signoff sim signoff/image_filter.toml front again")
    run = run_name()
    lock = threading.Lock()

    def say(text):
        with lock:
            print(text, flush=True)

    # the search starts from the last trim where there is one, else from the tables' first guess
    starts = dict(design.circuit.codes)
    if out.is_file():
        previous = designs.read_toml(out, TrimError, "the trim table").get("codes")
        if isinstance(previous, dict):
            starts.update({name: code for name, code in previous.items() if isinstance(code, int)})

    def one(name):
        if name not in starts:
            raise TrimError(f"{name}: {args.design} gives no code to start from")
        return trim_corner(design, runs[name], Path(args.work) / name, starts[name], args.step, args.codes, say)

    results, failures = {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.workers) as pool:
        futures = {name: pool.submit(one, name) for name in chosen}
        for name, future in futures.items():
            try:
                results[name] = future.result()
            except ERRORS as error:
                failures.append(str(error) if isinstance(error, TrimError) else f"{name}: {error}")
    for failure in failures:
        print(f"{COMMAND}: {failure}", file=sys.stderr)
    if failures:
        print(f"{COMMAND}: {out} is left as it was", file=sys.stderr)
        return 1

    tables = {}
    for name in known:
        if name in results:
            tables[name] = (run, results[name])
        elif name in kept:
            tables[name] = kept[name]
    schematic = sorted({cell for _, trimmed in tables.values() for cell in trimmed.schematic})
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(table_text(tables, run, schematic))
    for name, trimmed in results.items():
        say(f"{name}: code {trimmed.code}, margin {worst_margin(trimmed.figures):.2f} dB, "
            f"{len(trimmed.margins)} codes searched")
    say(f"wrote {out}")
    return 0

import argparse
import sys

from . import design as designs
from .block_layout import BlockError
from .kit import KitError
from .layout import LayoutError
from .placer import PlacementError
from .rows import RowError
from .tiler import TilerError

ERRORS = (BlockError, designs.DesignError, KitError, LayoutError, PlacementError, RowError, TilerError)


def _cells(args, known=designs.ARRAYS):
    unknown = [name for name in args.cells if name not in known]
    if unknown:
        raise designs.DesignError(f"unknown cell {unknown[0]}; cells: {', '.join(known)}")
    return args.cells or known


def _netlist(args):
    from . import netlist

    design = designs.load(args.design)
    known = designs.ARRAYS + (netlist.CELLS if design.circuit else ())
    for path in netlist.write(design, args.out, _cells(args, known)):
        print(f"wrote {path}")
    return 0


def _layout(args):
    from . import layout
    from . import placer

    design = designs.load(args.design)
    known = designs.ARRAYS + (placer.CELLS if design.circuit else ())
    known += ("drive",) if design.circuit and design.circuit.drive else ()
    known += ("bias",) if design.circuit and design.circuit.bias_cell else ()
    known += (layout.BLOCK,) if "drive" in known and "bias" in known else ()
    built = layout.build(design, args.out, _cells(args, known))
    for name, drawn in built.items():
        if isinstance(drawn, placer.Cell):
            print(f"wrote {args.out}/{name}.gds: {drawn.width / 1000:.3f} x {drawn.height / 1000:.3f} um")
            continue
        pitch_x, pitch_y = drawn.pitch
        print(f"wrote {args.out}/{name}.gds: {len(drawn.units)} units at a pitch of "
              f"{pitch_x / 1000:.3f} x {pitch_y / 1000:.3f} um")
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv[:1] == ["check-rings"]:
        from . import rings

        return rings.main(argv[1:])
    if argv[:1] == ["model"]:
        from . import study

        return study.main(argv[1:])
    if argv[:1] == ["sweep"]:
        from . import gmid

        return gmid.main(argv[1:])
    if argv[:1] == ["study"]:
        from . import gmid_study

        return gmid_study.main(argv[1:])
    if argv[:1] == ["size"]:
        from . import sizing

        return sizing.main(argv[1:])
    if argv[:1] == ["bench"]:
        from . import bench

        return bench.main(argv[1:])
    if argv[:1] == ["measured"]:
        from . import measured

        return measured.main(argv[1:])
    if argv[:1] == ["synthesize"]:
        from . import synthesis

        return synthesis.main(argv[1:])
    if argv[:1] == ["trim"]:
        from . import trim

        return trim.main(argv[1:])

    parser = argparse.ArgumentParser(prog="badger-sizer")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, run, out, about in (
            ("netlist", _netlist, "build/netlist", "write the SPICE netlists of the cells"),
            ("layout", _layout, "build/layout", "tile the cells in Magic and write .mag and GDS")):
        command = commands.add_parser(name, help=about)
        command.add_argument("--design", default=str(designs.DEFAULT_PATH))
        command.add_argument("--out", default=out)
        command.add_argument("cells", nargs="*", help=", ".join(designs.ARRAYS))
        command.set_defaults(run=run)
    commands.add_parser("check-rings", help="check the dummy ring of every MiM array in GDS files")
    commands.add_parser("model", help="reproduce the FM receiver thesis with the behavioural model")
    commands.add_parser("measured", help="write design/measured.toml from the integrator bench of a signoff run")
    commands.add_parser("synthesize", help="choose the filter's sections, unit counts, gmd and gL")
    commands.add_parser("sweep", help="sweep the gm/ID tables of nfet_01v8 and pfet_01v8 in ngspice")
    commands.add_parser("size", help="size the transconductors from the gm/ID tables and the synthesis")
    commands.add_parser("bench", help="run a bench of the integrator cells under signoff (integrator, core, cmfb, op)")
    commands.add_parser("study", help="write a study from the gm/ID tables (study gmid)")
    commands.add_parser("trim", help="choose each corner's trim code on the front bench and write design/trim.toml")

    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except ERRORS as error:
        print(f"badger-sizer {args.command}: {error}", file=sys.stderr)
        return 2

import argparse
import sys

from . import bias, build, design, gmid, kit, magic, mismatch, model, ngspice, params, size
from .cells import GENERATORS
from .layout import arrange
from .layout import build as layouts
from .layout import current, row

FAILURES = (params.ParameterError, kit.KitError, magic.MagicError, design.DesignError,
            gmid.GmidError, bias.BiasError, model.ModelError, size.SizingError,
            mismatch.MismatchError, ngspice.SimulationError, layouts.LayoutError, arrange.ArrangeError,
            row.RowError, current.CurrentError)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="hulq")
    commands = parser.add_subparsers(dest="command", required=True)
    cells = commands.add_parser("cells", help="draw the central cells and write their schematics")
    cells.add_argument("names", nargs="*", default=list(GENERATORS))
    cells.add_argument("--spec", default="specs/cells.toml")
    cells.add_argument("--build", default="build")
    cells.add_argument("--schematics", default="cells")
    cells.add_argument("--no-layout", action="store_true", help="write Tcl and schematics only")
    netlist = commands.add_parser("netlist", help="write the amplifier's netlist from its design file")
    netlist.add_argument("design")
    netlist.add_argument("--output", default="cells/clqc.spice")
    layout = commands.add_parser("layout", help="draw the amplifier's device rows and passives from its design file")
    layout.add_argument("design")
    layout.add_argument("--spec", default="specs/cells.toml")
    layout.add_argument("--build", default="build")
    layout.add_argument("--schematics", default="cells")
    layout.add_argument("--no-layout", action="store_true", help="write Tcl, reports and schematics only")
    tables = commands.add_parser("gmid", help="sweep the gm/ID tables in ngspice")
    tables.add_argument("--spec", default="specs/clqc.toml")
    tables.add_argument("--build", default="build/gmid")
    solve = commands.add_parser("bias", help="solve the operating point from the gm/ID tables")
    solve.add_argument("design")
    solve.add_argument("--spec", default="specs/clqc.toml")
    solve.add_argument("--tables", default="build/gmid")
    predict = commands.add_parser("predict", help="the small-signal model at the agreement table's conditions")
    predict.add_argument("design")
    predict.add_argument("--spec", default="specs/clqc.toml")
    predict.add_argument("--tables", default="build/gmid")
    sizing = commands.add_parser("size", help="size the amplifier against the worst condition")
    sizing.add_argument("spec")
    sizing.add_argument("--design", default="designs/clqc.json", help="the design that the search starts from")
    sizing.add_argument("--tables", default="build/gmid")
    sizing.add_argument("--folder", default="build/size", help="run folders and the report")
    sizing.add_argument("--write-design", default="build/size/clqc.json")
    sizing.add_argument("--write-cells", default="build/size/cells.toml")
    sizing.add_argument("--workers", type=int, help="model processes in place of the settings' own; the "
                        "result does not depend on them")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "netlist":
            chosen = design.load(arguments.design)
            bias.check_currents(chosen)
            design.write(chosen, arguments.output)
        elif arguments.command == "layout":
            made, groups = layouts.cells(arguments.design, arguments.spec)
            whole = made[-1].report
            for line in whole["routes"]:
                print(line)
            if whole["routes_short"]:
                raise layouts.LayoutError(f"{', '.join(whole['routes_short'])}: too narrow or too few vias "
                                          "for the current, and nothing is written")
            layouts.write(made, arguments.build, arguments.schematics, layout=not arguments.no_layout)
            layouts.write_groups(groups, arguments.build)
            for line in layouts.describe(groups):
                print(line)
        elif arguments.command == "gmid":
            gmid.build(gmid.settings(arguments.spec), arguments.build)
        elif arguments.command == "bias":
            print(bias.report(arguments.design, arguments.spec, arguments.tables), end="")
        elif arguments.command == "size":
            return size.main(arguments, argv if argv is not None else sys.argv[1:])
        elif arguments.command == "predict":
            print(model.prediction_report(arguments.design, arguments.spec, arguments.tables), end="")
        else:
            chosen = build.prepare(arguments.spec, arguments.names)
            build.write(chosen, arguments.build, arguments.schematics, layout=not arguments.no_layout)
    except FAILURES as error:
        print(f"hulq: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

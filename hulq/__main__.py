import argparse
import sys

from . import build, kit, magic, params
from .cells import GENERATORS


def main(argv=None):
    parser = argparse.ArgumentParser(prog="hulq")
    commands = parser.add_subparsers(dest="command", required=True)
    cells = commands.add_parser("cells", help="draw the central cells and write their schematics")
    cells.add_argument("names", nargs="*", default=list(GENERATORS))
    cells.add_argument("--spec", default="specs/cells.toml")
    cells.add_argument("--build", default="build")
    cells.add_argument("--schematics", default="cells")
    cells.add_argument("--no-layout", action="store_true", help="write Tcl and schematics only")
    arguments = parser.parse_args(argv)

    try:
        chosen = build.prepare(arguments.spec, arguments.names)
        build.write(chosen, arguments.build, arguments.schematics, layout=not arguments.no_layout)
    except (params.ParameterError, kit.KitError, magic.MagicError) as error:
        print(f"hulq: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

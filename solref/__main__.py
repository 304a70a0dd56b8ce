# ---------------------------------------------------------------------------
# __main__.py : command line of the solref sizing tool
# ---------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from . import sizing


def first_sizes(arguments):
    path = Path(arguments.output)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(sizing.dump(sizing.Sizing(), "python -m solref first-sizes"))
    print(f"wrote {path}")


def netlist(arguments):
    from . import cells, netlist as writer

    values = sizing.load(arguments.sizing)
    folder = Path(arguments.output)
    folder.mkdir(parents=True, exist_ok=True)
    for name in arguments.cells or list(cells.GENERATORS):
        if name not in cells.GENERATORS:
            raise sizing.SizingError(f"no generator for cell {name}; the cells are {', '.join(cells.GENERATORS)}")
        path = folder / f"{name}.spice"
        path.write_text(writer.text(name, values))
        print(f"wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m solref")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("first-sizes", help="write the first operating point's sizes")
    command.add_argument("--output", default=str(sizing.SIZING))
    command.set_defaults(run=first_sizes)

    command = commands.add_parser("netlist", help="write the SPICE netlists of the cells")
    command.add_argument("cells", nargs="*")
    command.add_argument("--sizing", default=str(sizing.SIZING))
    command.add_argument("--output", default=str(sizing.ROOT / "netlist"))
    command.set_defaults(run=netlist)

    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except sizing.SizingError as error:
        print(f"solref: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())

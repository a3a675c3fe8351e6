import argparse
import sys

from . import netlist
from .design import DesignError, load


def _netlist(arguments):
    design = load(arguments.design)
    for path in netlist.write_cells(design, arguments.out):
        print(f"wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="grelna", description="Sizing of inductively degenerated CMOS LNAs on IHP SG13G2.")
    commands = parser.add_subparsers(dest="command", required=True)
    writer = commands.add_parser("netlist", help="write the cell netlists from the design file")
    writer.add_argument("--design", default="design/lna.toml")
    writer.add_argument("--out", default="build/cells")
    writer.set_defaults(run=_netlist)
    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except DesignError as error:
        print(f"grelna: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

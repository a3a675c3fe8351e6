import argparse
import sys

from . import netlist, twoport
from .design import DesignError, load


def _netlist(arguments):
    design = load(arguments.design)
    for path in netlist.write_cells(design, arguments.out):
        print(f"wrote {path}")


def _twoport(arguments):
    network = twoport.read_touchstone(arguments.file)
    low, high = arguments.band
    for figure in twoport.figures(network, low, high, arguments.z0):
        print(f"{figure.name} = {figure.value:.10g} at {figure.frequency:.10g} Hz")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="grelna",
                                     description="Sizing of inductively degenerated CMOS LNAs on IHP SG13G2.")
    commands = parser.add_subparsers(dest="command", required=True)

    writer = commands.add_parser("netlist", help="write the cell netlists from the design file")
    writer.add_argument("--design", default="design/lna.toml")
    writer.add_argument("--out", default="build/cells")
    writer.set_defaults(run=_netlist)

    judge = commands.add_parser("twoport", help="worst S parameters in a band and stability over a Touchstone file")
    judge.add_argument("file", help="two-port Touchstone file")
    judge.add_argument("--band", nargs=2, type=float, required=True, metavar=("LOW", "HIGH"), help="band in hertz")
    judge.add_argument("--z0", type=float, default=50.0, help="reference impedance of the figures, ohm")
    judge.set_defaults(run=_twoport)

    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except (DesignError, twoport.TwoPortError) as error:
        print(f"grelna: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

import argparse
import math
import sys
from pathlib import Path

from . import corners, coupling, devices, divider, netlist, optimise, spiral, stage, twoport
from .corners import CornerError
from .design import DesignError, load
from .devices import DeviceError
from .divider import DividerError
from .ngspice import NgspiceError
from .pad import PadError
from .spiral import SpiralError
from .stage import StageError


def _netlist(arguments):
    design = load(arguments.design)
    for path in netlist.write_all(design, arguments.out, arguments.bench_out, arguments.benches):
        print(f"wrote {path}")


def _twoport(arguments):
    network = twoport.read_touchstone(arguments.file)
    low, high = arguments.band
    for figure in twoport.figures(network, low, high, arguments.z0):
        if figure.name == "k_min" and math.isinf(figure.value):
            print("k_min = unbounded, since S12 is 0 at every point")
        else:
            print(f"{figure.name} = {figure.value:.10g} at {figure.frequency:.10g} Hz")


def _tables(arguments):
    known = corners.load(arguments.limits)
    chosen = [corners.pick(known, name, arguments.limits) for name in arguments.corner or known]
    for path in devices.sweep_corners(chosen, arguments.out, jobs=arguments.jobs):
        print(f"wrote {path}")


def _device(arguments):
    devices.check_model(arguments.model)
    corners.pick(corners.load(arguments.limits), arguments.corner, arguments.limits)
    table = devices.open_table(arguments.tables, arguments.model, arguments.corner)
    place = (arguments.l, arguments.vds)
    if arguments.vgs is not None:
        figures = table.at_vgs(*place, arguments.vgs, width_um=arguments.w)
    elif arguments.gm_id is not None:
        figures = table.at_gm_id(*place, arguments.gm_id, width_um=arguments.w)
    else:
        figures = table.at_current(*place, arguments.id_per_um, width_um=arguments.w)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def _written(path, values, changed):
    listed = ", ".join(f"{key} = {value}" for key, value in values.items())
    if changed:
        print(f"grelna: wrote {listed} into {path}", file=sys.stderr)
    else:
        print(f"grelna: design file {path} already holds {listed}, so it is unchanged", file=sys.stderr)


def _input(arguments):
    design = load(arguments.design)
    corner = corners.pick(corners.load(arguments.limits), arguments.corner, arguments.limits)
    sized = stage.size(design, corner, arguments.tables)
    printed = stage.figures(sized)
    if arguments.check:
        checked = stage.ac_check(sized, Path(arguments.check) / corner.name)
        printed.update({f"ac_{name}": value for name, value in checked.items()})
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    if arguments.write:
        _written(arguments.design, *stage.write_solution(arguments.design, sized))


def _divider(arguments):
    design = load(arguments.design)
    corner = corners.pick(corners.load(arguments.limits), arguments.corner, arguments.limits)
    matched = divider.size(design, corner, arguments.tables)
    print(f"grelna: M3 is read at VDS = {matched.m3_vds:g} V, the tables' drain voltage nearest its VGS of "
          f"{matched.m3['vgs_v']:.4g} V", file=sys.stderr)
    printed = divider.figures(matched)
    checked = None
    if arguments.check:
        checked = divider.ac_check(matched, Path(arguments.check) / corner.name)
        printed.update({f"ac_{name}": value for name, value in checked.items()})
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    if checked is not None:
        divider.judge(matched, checked)
    if arguments.write:
        _written(arguments.design, *divider.write_solution(arguments.design, matched))


def _pi(arguments):
    for element in spiral.pi_figures(arguments.file, arguments.freq, arguments.open, arguments.short):
        if element.value is None:
            print(f"{element.name} = not resolved, {element.reason}")
        else:
            print(f"{element.name} = {element.value:.6g}")


def _spiral(arguments):
    known = corners.load(arguments.limits)
    judged = corners.pick(known, arguments.corner, arguments.limits)
    if arguments.tune_ff is None:
        chosen = spiral.search(arguments.l, arguments.freq, arguments.max_outer, arguments.srf_min, judged.temp,
                               judged.res)
    else:
        chosen = spiral.tune(arguments.tune_ff, arguments.freq, arguments.max_outer, arguments.srf_min, judged.temp,
                             judged.res)
    stated = {}
    for name in dict.fromkeys(("tt", "ss_hot", judged.name)):
        corner = corners.pick(known, name, arguments.limits)
        stated[name] = spiral.model(chosen.w_um, chosen.s_um, chosen.d_um, chosen.turns, arguments.freq, corner.temp,
                                    corner.res)
    judged_model = stated[judged.name]
    folded = judged_model.pi()
    printed = {"w_um": chosen.w_um, "s_um": chosen.s_um, "d_um": chosen.d_um, "nr_r": chosen.turns,
               "l_nh": judged_model.l * 1e9, "rs_ohm": judged_model.rs}
    printed.update({f"q_{name}": value.q() for name, value in stated.items()})
    printed.update({"cox_ff": judged_model.cox * 1e15, "cp1_ff": folded.cp1 * 1e15, "rp1_ohm": folded.rp1,
                    "srf_ghz": judged_model.self_resonance() / 1e9, "outer_um": chosen.outer_um})
    if arguments.tune_ff is not None:
        printed["resonance_ghz"] = spiral.resonance(judged_model, arguments.tune_ff * 1e-15) / 1e9
    print(f"corner = {judged.name}")
    print(f"freq_ghz = {arguments.freq / 1e9:.6g}")
    for name, value in printed.items():
        print(f"{name} = {value}" if name == "nr_r" else f"{name} = {value:.6g}")


def _coupling(arguments):
    for pair in coupling.couplings(load(arguments.design)):
        print(f"m_{pair.first}_{pair.second}_ph = {pair.m * 1e12:.6g}")
        print(f"k_{pair.first}_{pair.second} = {pair.k:.6g}")


def _inductor_model(arguments):
    print(f"wrote {spiral.write_spice_model(arguments.out)}")


def _optimise(arguments):
    search = optimise.Search(arguments.design, arguments.limits, arguments.tables, arguments.runs, arguments.benches,
                             arguments.trials, arguments.seed, arguments.jobs, arguments.storage,
                             ip3_count=arguments.ip3_corners)
    search.run()
    best = search.best()
    judged, failed = search.final(best)
    for line in optimise.report(search, best, judged, failed):
        print(line)
    if arguments.write:
        _, data = optimise.build(arguments.design, search.point_of(best), search.known, arguments.tables,
                                 Path(arguments.runs) / "best")
        command = " ".join(["grelna optimise", f"--trials {arguments.trials}", f"--seed {arguments.seed}",
                            f"--jobs {arguments.jobs}", f"--ip3-corners {arguments.ip3_corners}"])
        optimise.write_point(arguments.design, data, command)
        print(f"grelna: wrote trial {best.number} into {arguments.design}", file=sys.stderr)


LIMITS = "signoff/lna.limits.toml"


class Formatter(argparse.HelpFormatter):
    def _get_help_string(self, action):
        text = action.help or ""
        if action.default in (None, False, argparse.SUPPRESS) or "%(default)" in text:
            return text
        shown = f"{action.default:g}" if isinstance(action.default, float) else "%(default)s"
        return f"{text} (default: {shown})"


def _corner_names(limits):
    try:
        return ", ".join(corners.load(limits))
    except CornerError:
        return f"the corners of the file that --limits names, since {limits} can't be read here"


def build_parser():
    parser = argparse.ArgumentParser(prog="grelna", formatter_class=Formatter,
                                     description="Sizing of inductively degenerated CMOS LNAs on IHP SG13G2. "
                                                 "Run it as grelna or as python -m grelna.")
    commands = parser.add_subparsers(dest="command", required=True)
    corner_help = f"corner of the limits file, one of {_corner_names(LIMITS)}"

    def command(name, summary, description):
        return commands.add_parser(name, help=summary, description=description, formatter_class=Formatter)

    writer = command("netlist", "write the cell netlists from the design file",
                     "Write the cell netlists and the rendered benches from the design file.")
    writer.add_argument("--design", default="design/lna.toml", help="design file")
    writer.add_argument("--out", default="build/cells", help="folder of the cell netlists")
    writer.add_argument("--benches", default="benches", help="folder of the bench templates")
    writer.add_argument("--bench-out", default="build/benches", help="folder of the rendered benches")
    writer.set_defaults(run=_netlist)

    judge = command("twoport", "worst S parameters in a band and stability over a Touchstone file",
                    "Print the worst S11, S21 and S22 in a band in dB, and the least K and mu and the greatest "
                    "magnitude of the S determinant over the whole file, each with its frequency in Hz.")
    judge.add_argument("file", help="two-port Touchstone file")
    judge.add_argument("--band", nargs=2, type=float, required=True, metavar=("LOW", "HIGH"), help="band, Hz")
    judge.add_argument("--z0", type=float, default=50.0, help="reference impedance of the figures, ohm")
    judge.set_defaults(run=_twoport)

    sweeper = command("tables", "sweep the thin-oxide devices into operating-point tables",
                      "Sweep sg13_lv_nmos and sg13_lv_pmos in ngspice into one operating-point table a model and "
                      "corner.")
    sweeper.add_argument("--limits", default=LIMITS, help="specification that names the corners")
    sweeper.add_argument("--corner", action="append", help=f"{corner_help}, repeated for more; all when left out")
    sweeper.add_argument("--out", default="build/tables", help="folder of the tables")
    sweeper.add_argument("--jobs", type=int, help="ngspice runs at once; the free cores when left out")
    sweeper.set_defaults(run=_tables)

    reader = command("device", "one operating point read from the tables",
                     "Read one operating point from the tables by gate voltage, gm/ID or current density, and print "
                     "its figures per um of width.")
    reader.add_argument("model", help=" or ".join(devices.MODELS))
    reader.add_argument("--corner", required=True, help=corner_help)
    reader.add_argument("--l", type=float, required=True, help="length on the table's grid, um")
    reader.add_argument("--vds", type=float, required=True, help="drain voltage on the table's grid, V")
    reader.add_argument("--w", type=float, help="width for the capacitances per width, um; the table's when left out")
    bias = reader.add_mutually_exclusive_group(required=True)
    bias.add_argument("--vgs", type=float, help="gate voltage, V")
    bias.add_argument("--gm-id", type=float, help="gm/ID, 1/V")
    bias.add_argument("--id-per-um", type=float, help="drain current density, uA/um")
    reader.add_argument("--limits", default=LIMITS, help="specification that names the corners")
    reader.add_argument("--tables", default="build/tables", help="folder of the tables that make tables writes")
    reader.set_defaults(run=_device)

    matcher = command("input", "solve the on-chip input network for 50 ohm at f0",
                      "Solve Ls and Cex of the input network for 50 ohm at the design file's f0, with M1 and M2 "
                      "from the tables and Lg and Ls on the stated spiral model at the corner.")
    matcher.add_argument("--design", default="design/lna.toml", help="design file")
    matcher.add_argument("--corner", required=True, help=corner_help)
    matcher.add_argument("--limits", default=LIMITS, help="specification that names the corners")
    matcher.add_argument("--tables", default="build/tables", help="folder of the tables that make tables writes")
    matcher.add_argument("--check", metavar="FOLDER", help="also run the ngspice .ac cross-check in FOLDER/CORNER")
    matcher.add_argument("--write", action="store_true", help="write the solved ls_nh and cex_ff into the design file")
    matcher.set_defaults(run=_input)

    transformer = command("divider", "solve the capacitive divider that matches the Ld2 tank to 50 ohm at f0",
                          "Solve C1 and C2 of the divider that matches the Ld2 tank at the drain of M3 to 50 ohm at "
                          "the design file's f0, with M3's gds and Cdd from the tables at the corner.")
    transformer.add_argument("--design", default="design/lna.toml", help="design file")
    transformer.add_argument("--corner", required=True, help=corner_help)
    transformer.add_argument("--limits", default=LIMITS, help="specification that names the corners")
    transformer.add_argument("--tables", default="build/tables", help="folder of the tables that make tables writes")
    transformer.add_argument("--check", metavar="FOLDER",
                             help="also run the ngspice .ac cross-check in FOLDER/CORNER, which must agree")
    transformer.add_argument("--write", action="store_true", help="write the solved c1_ff and c2_ff into the design "
                                                                  "file's [output]")
    transformer.set_defaults(run=_divider)

    extractor = command("pi", "Pi model of a spiral from its Touchstone file",
                        "Extract the Pi model of a spiral at one point of its Touchstone file, with open-short "
                        "de-embedding, and print a branch that the data can't resolve as not resolved.")
    extractor.add_argument("file", help="two-port Touchstone file of the spiral, port 1 as side 1")
    extractor.add_argument("--freq", type=float, required=True, help="frequency of a point of the file, Hz")
    extractor.add_argument("--open", help="Touchstone file of the open structure for the de-embedding")
    extractor.add_argument("--short", help="Touchstone file of the short structure for the de-embedding")
    extractor.set_defaults(run=_pi)

    searcher = command("spiral", "inductor2 geometry of a target L with the highest Q at a corner",
                       "Search the inductor2 PCell's w, s, d and nr_r for a target L, or for the spiral that "
                       "resonates a load, with the highest series Q at the corner.")
    target = searcher.add_mutually_exclusive_group(required=True)
    target.add_argument("--l", type=float, help="target inductance, nH")
    target.add_argument("--tune-ff", type=float, metavar="FF",
                        help="load at port 1 that the spiral resonates at the frequency, with port 2 grounded, fF")
    searcher.add_argument("--freq", type=float, default=2.44e9, help="frequency of use, Hz")
    searcher.add_argument("--max-outer", type=float, default=spiral.OUTER_MAX_UM,
                          help="greatest outer width across the flats, um")
    searcher.add_argument("--srf-min", type=float, default=spiral.SRF_FLOOR_HZ,
                          help="least self-resonance with port 2 grounded and the substrate shorted, Hz")
    searcher.add_argument("--corner", default="ss_hot", help=f"corner at which Q is judged, one of "
                                                            f"{_corner_names(LIMITS)}")
    searcher.add_argument("--limits", default=LIMITS, help="specification that names the corners")
    searcher.set_defaults(run=_spiral)

    coupler = command("coupling", "mutual inductance and coupling factor of every pair of spirals at the design "
                                  "file's floorplan",
                      "Print the mutual inductance in pH and the coupling factor of every pair of spirals placed by "
                      "the design file's [floorplan].")
    coupler.add_argument("--design", default="design/lna.toml", help="design file")
    coupler.set_defaults(run=_coupling)

    modeller = command("inductor-model", "write the stated inductor2 subcircuit",
                       "Write the stated Pi model of the kit's inductor2 spiral as the ngspice subcircuit inductor2.")
    modeller.add_argument("--out", default="models/inductor2.lib", help="model file")
    modeller.set_defaults(run=_inductor_model)

    optimiser = command("optimise", "search the variables of [bounds] for the least margin over every binding row "
                                    "and budget at the ten corners",
                        "Search the variables of the design file's [bounds] for the greatest least margin over every "
                        "binding row of the limits file and every budget of the design at all corners, with the "
                        "benches that signoff runs.")
    optimiser.add_argument("--trials", type=int, required=True, help="trials of the study, counting those it holds")
    optimiser.add_argument("--seed", type=int, required=True, help="seed of the sampler")
    optimiser.add_argument("--jobs", type=int, default=1, help="trials at once, each in its own run folder")
    optimiser.add_argument("--storage", help="optuna storage URL; SQLite in the run folder when left out")
    optimiser.add_argument("--write", action="store_true", help="write the best point into the design file")
    optimiser.add_argument("--ip3-corners", type=int, default=2,
                           help="corners of highest S21 at which each trial runs the ip3 bench")
    optimiser.add_argument("--design", default="design/lna.toml", help="design file")
    optimiser.add_argument("--limits", default=LIMITS, help="specification that names the corners and the rows")
    optimiser.add_argument("--tables", default="build/tables", help="folder of the tables that make tables writes")
    optimiser.add_argument("--benches", default="benches", help="folder of the bench templates and ip3.py")
    optimiser.add_argument("--runs", default="build/optimise", help="folder of the trials and the default storage")
    optimiser.set_defaults(run=_optimise)
    return parser


def main(argv=None):
    arguments = build_parser().parse_args(argv)
    try:
        arguments.run(arguments)
    except (DesignError, twoport.TwoPortError, CornerError, DeviceError, NgspiceError, StageError,
            SpiralError, PadError, DividerError, coupling.CouplingError, optimise.OptimiseError) as error:
        print(f"grelna: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

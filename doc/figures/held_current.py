import argparse
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from grelna import corners, held_current, netlist, optimise  # noqa: E402
from grelna.design import load  # noqa: E402
from grelna.held_current import HeldError, Law  # noqa: E402

DESIGN = ROOT / "design" / "lna.toml"
LIMITS = ROOT / "signoff" / "lna.limits.toml"
TEMPLATES = ROOT / "benches"
FIGURES = {
    "sp": ["s11_max_db", "s21_min_db", "k_min", "delta_max"],
    "noise": ["nf_max_db"],
    "dc": ["idd_ua", "stack_ua", "x_v", "m1_margin_mv", "m2_margin_mv", "m3_margin_mv"],
    "ip3": ["iip3_dbm"],
}
LEVERS = {"m3_fingers": "M3 fingers", "rshift_l_um": "Rshift length (um)", "rd1_l_um": "Rd1 length (um)"}


def rows(design_path):
    return optimise.binding_rows(LIMITS) + held_current.saturation_rows(
        optimise.read_budget(design_path)["saturation_mv"])


def built(levers, known, tables, folder):
    """The design, with any lever applied and the spirals and divider retuned as the optimiser does, and its cells
    and benches."""
    folder.mkdir(parents=True, exist_ok=True)
    if levers:
        base = load(DESIGN)
        point = optimise.current_point(base, list(optimise.VARIABLES)) | levers
        design, _ = optimise.build(DESIGN, point, known, tables, folder)
    else:
        design = load(DESIGN)
    netlist.write_all(design, folder / "cells", folder / "benches", TEMPLATES)
    return design


def corner_run(folder, law, corner, sheet, run, cascode):
    """Every bench at one corner with the held current of the law, in a run folder of its own."""
    current = law.current_ua(corner, sheet)
    scale = held_current.shift_scale(cascode, corner, sheet)
    cells = held_current.held_cells(folder / "cells", run / "cells", current, scale)
    found = {"held_ua": current}
    for name, figures in FIGURES.items():
        deck = (folder / "benches" / f"{name}.sp").read_text()
        found[name] = optimise.run_bench(name, deck, corner, cells, run / name, figures, TEMPLATES)
    print(f"done {run.relative_to(folder.parent)}", file=sys.stderr, flush=True)
    return found


def run_laws(folder, laws, known, sheet, workers, cascode):
    tasks = [(law, corner) for law in laws for corner in known.values()]
    with ThreadPoolExecutor(workers) as pool:
        done = list(pool.map(lambda task: corner_run(folder, task[0], task[1], sheet,
                                                     folder / task[0].name / task[1].name, cascode), tasks))
    results = {law.name: {} for law in laws}
    for (law, corner), found in zip(tasks, done):
        results[law.name][corner.name] = found
    return results


def value(number, row):
    if row.name == "delta":
        return f"{number:.4f}"
    return f"{number:.1f}" if unit(row) in ("uA", "mV", "") else f"{number:.2f}"


UNITS = {"s11": "dB", "s21": "dB", "nf": "dB", "k": "", "delta": "", "idd": "uA", "iip3": "dBm"}


def unit(row):
    return "mV" if row.name.endswith("_margin") else UNITS.get(row.name, "")


def worst_table(laws, results, judged):
    print("| Law | Held at tt (uA) | Stack over the corners (uA) | "
          + " | ".join(f"{row.name} ({unit(row)})" if unit(row) else row.name for row in judged) + " |")
    print("|---|---|---|" + "---|" * len(judged))
    for law in laws:
        found = results[law.name]
        stacks = [point["dc"]["stack_ua"] for point in found.values()]
        cells = []
        for row in judged:
            worst, corner = held_current.worst(row, found)
            mark = "" if held_current.holds(row, worst) else " **miss**"
            cells.append(f"{value(worst, row)} {corner}{mark}")
        print(f"| {law.name} | {found['tt']['held_ua']:.2f} | {min(stacks):.1f} to {max(stacks):.1f} | "
              + " | ".join(cells) + " |")
    print()


def span(found):
    if not found:
        return "nowhere in the sweep"
    return ", ".join(f"{'below ' if part.low_open else ''}{part.low:.2f} to {'above ' if part.high_open else ''}"
                     f"{part.high:.2f}" for part in found)


def ranges_table(laws, results, judged):
    """Each row's range of nominal held current for each kind of law, and the windows."""
    kinds = [kind for kind in {law.kind: None for law in laws}]
    ranges = {}
    for kind in kinds:
        chosen = [law for law in laws if law.kind == kind]
        ranges[kind] = {row.name: held_current.holding_ranges(
            row, [(law.nominal_ua, held_current.worst(row, results[law.name])[0]) for law in chosen])
            for row in judged}
    print("| Row | " + " | ".join(f"Holds at every corner, law {kind} (uA)" for kind in kinds) + " |")
    print("|---|" + "---|" * len(kinds))
    for row in judged:
        print(f"| {row.name} | " + " | ".join(span(ranges[kind][row.name]) for kind in kinds) + " |")
    print()
    for kind in kinds:
        common = held_current.window(ranges[kind])
        for part in common:
            nominal, spread = held_current.envelope(part.low, part.high)
            print(f"window, law {kind}: {part.low:.2f} to {part.high:.2f} uA, nominal {nominal:.2f} uA and "
                  f"{spread * 100:.1f} % either way")
        if common:
            continue
        names, gap, edges = held_current.closing(ranges[kind])
        if gap is None:
            print(f"window, law {kind}: none, since {' and '.join(names)} "
                  f"{'holds' if len(names) == 1 else 'hold'} nowhere in the sweep")
        else:
            print(f"window, law {kind}: none, {names[0]} holds from {edges[1]:.2f} uA and {names[1]} only up to "
                  f"{edges[0]:.2f} uA, {gap:.2f} uA apart")
    print()


def corner_table(law, found):
    print(f"{law.name}:")
    print()
    print("| Corner | Held (uA) | Stack (uA) | Supply (uA) | S11 (dB) | S21 (dB) | NF (dB) | K | IIP3 (dBm) "
          "| Node x (V) | M1 margin (mV) | M2 margin (mV) | M3 margin (mV) |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|---|")
    for corner, point in found.items():
        sp, dc = point["sp"], point["dc"]
        print(f"| {corner} | {point['held_ua']:.2f} | {dc['stack_ua']:.1f} | {dc['idd_ua']:.1f} "
              f"| {sp['s11_max_db']:.2f} | {sp['s21_min_db']:.2f} | {point['noise']['nf_max_db']:.2f} "
              f"| {sp['k_min']:.1f} | {point['ip3']['iip3_dbm']:.2f} | {dc['x_v']:.3f} | {dc['m1_margin_mv']:.0f} "
              f"| {dc['m2_margin_mv']:.0f} | {dc['m3_margin_mv']:.0f} |")
    print()


def edges_pass(law_pair, results, judged):
    failed = []
    for law in law_pair:
        for row in judged:
            worst, corner = held_current.worst(row, results[law.name])
            if not held_current.holds(row, worst):
                failed.append((law, row, worst, corner))
    return failed


def main():
    parser = argparse.ArgumentParser(
        description="The held-current study: the block of design/lna.toml with the reference's copies into the "
                    "replica replaced by a test current source in the study's own decks, every bench at the ten "
                    "corners of the limits file.")
    parser.add_argument("mode", choices=("sweep", "edges", "envelope"),
                        help="sweep: the laws at each nominal; edges: an envelope's two edges; envelope: the edges "
                             "narrowed from a window until both meet every row")
    parser.add_argument("--laws", nargs="+", default=["flat", "inverse_r"], choices=held_current.LAWS,
                        help="the laws of a sweep; upper and lower take --spread")
    parser.add_argument("--nominal-ua", type=float, nargs="+", required=True,
                        help="nominal held currents in uA; for envelope, the window's two ends")
    parser.add_argument("--spread", type=float, default=0.0, help="the envelope's spread either way, a fraction")
    parser.add_argument("--step", type=float, default=0.005, help="the narrowing of an envelope edge that fails")
    parser.add_argument("--count", type=int, default=4, help="the most narrowings of the envelope")
    parser.add_argument("--m3-fingers", type=int, help="M3's fingers, with Ld1, Ld2 and the divider retuned")
    parser.add_argument("--rshift-l-um", type=float, help="Rshift's length in um")
    parser.add_argument("--rd1-l-um", type=float, help="Rd1's length in um")
    parser.add_argument("--cascode", choices=held_current.CASCODES, default="rppd",
                        help="the cascode level: Rshift as drawn, its resistance held at tt's at every corner, or "
                             "that resistance times the absolute temperature over 27 C's")
    parser.add_argument("--workers", type=int, default=2, help="corners run at once, each in its own folder")
    parser.add_argument("--tables", default=ROOT / "build" / "tables")
    parser.add_argument("--runs", default=ROOT / "build" / "figures" / "held_current")
    parser.add_argument("--report", action="store_true",
                        help="print the tables again from the figures that the mode's last run saved")
    parser.add_argument("--corner-tables", action="store_true", help="print each law's figures at every corner too")
    arguments = parser.parse_args()

    known = corners.load(LIMITS)
    sheet = held_current.read_sheet()
    levers = {name: getattr(arguments, name) for name in LEVERS if getattr(arguments, name) is not None}
    label = "_".join([f"{name}_{number:g}" for name, number in levers.items()]
                     + ([f"cascode_{arguments.cascode}"] if arguments.cascode != "rppd" else [])) or "written"
    folder = Path(arguments.runs) / label
    judged = rows(DESIGN)
    design = built(levers, known, Path(arguments.tables), folder / "design")
    print(f"design {label}: M3 {design.m3.fingers} fingers, Rshift {design.resistors['rshift'].l_um:g} um, "
          f"Rd1 {design.resistors['rd1'].l_um:g} um, cascode level {arguments.cascode}")
    print()

    saved = folder / (f"sweep_{'_'.join(arguments.laws)}.json" if arguments.mode == "sweep" else f"{arguments.mode}.json")
    if arguments.report:
        if not saved.is_file():
            raise HeldError(f"{saved} does not exist, so there is no earlier run to report")
        data = json.loads(saved.read_text())
        laws = [Law(*entry) for entry in data["laws"]]
        results = data["results"]
    elif arguments.mode == "envelope":
        laws, results = narrowed(arguments, folder, known, sheet, judged)
    else:
        if arguments.mode == "sweep":
            laws = [Law(kind, nominal, arguments.spread if kind in ("upper", "lower") else 0.0)
                    for kind in arguments.laws for nominal in arguments.nominal_ua]
        else:
            nominal, = arguments.nominal_ua
            laws = [Law(kind, nominal, arguments.spread) for kind in ("upper", "lower")]
        results = run_laws(folder / "design", laws, known, sheet, arguments.workers, arguments.cascode)
    saved.write_text(json.dumps({"laws": [[law.kind, law.nominal_ua, law.spread] for law in laws],
                                 "results": results}, indent=1))

    worst_table(laws, results, judged)
    if arguments.mode == "sweep":
        ranges_table(laws, results, judged)
        for law in laws if arguments.corner_tables else []:
            corner_table(law, results[law.name])
    else:
        for law in laws[-2:]:
            corner_table(law, results[law.name])


def narrowed(arguments, folder, known, sheet, judged):
    """The envelope from a window's two ends, each failing edge moved in by the step until both edges meet every
    row or the count of narrowings runs out."""
    low, high = arguments.nominal_ua
    laws, results = [], {}
    for attempt in range(arguments.count + 1):
        nominal, spread = held_current.envelope(low, high)
        pair = [Law("upper", nominal, spread), Law("lower", nominal, spread)]
        laws += pair
        results |= run_laws(folder / "design", pair, known, sheet, arguments.workers, arguments.cascode)
        failed = edges_pass(pair, results, judged)
        print(f"envelope {attempt + 1}: {low:.3f} to {high:.3f} uA, nominal {nominal:.3f} uA and "
              f"{spread * 100:.2f} % either way")
        for law, row, worst, corner in failed:
            print(f"  {law.kind} edge misses {row.name}: {worst:.4g} at {corner}")
        if not failed:
            break
        if any(law.kind == "lower" for law, *_ in failed):
            low += arguments.step * nominal
        if any(law.kind == "upper" for law, *_ in failed):
            high -= arguments.step * nominal
        if low > high:
            print("the envelope closed")
            break
    print()
    return laws, results


if __name__ == "__main__":
    try:
        main()
    except HeldError as error:
        raise SystemExit(f"doc/figures/held_current.py: {error}")

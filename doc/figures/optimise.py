import argparse
import math
import re
import subprocess
from pathlib import Path

from grelna import corners, netlist, optimise
from grelna.design import load
from grelna.devices import DeviceError

ROOT = Path(__file__).resolve().parents[2]
PRINTED = re.compile(r"^(\w+) (\w+): (.*)$")


def signoff_figures(bench, corner):
    """The figures that signoff sim prints for one bench at one corner on the schematic of build/cells."""
    done = subprocess.run(["signoff", "sim", "signoff/lna.toml", bench, "--schematic", "--corner", corner], cwd=ROOT,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    for line in done.stdout.splitlines():
        found = PRINTED.match(line)
        if found and found[1] == bench and found[2] == corner:
            return {name: word for name, word in (pair.split("=") for pair in found[3].split(", "))}
    raise SystemExit(f"signoff sim {bench} --corner {corner} printed no figures:\n{done.stdout}")


def digits(word):
    """The significant digits of a printed number."""
    mantissa = word.lower().split("e")[0].lstrip("+-").replace(".", "").lstrip("0")
    return max(len(mantissa), 1)


def rounded(value, count):
    if value == 0:
        return 0.0
    return round(value, count - 1 - math.floor(math.log10(abs(value))))


def cross_check(runs):
    """The objective's worst figure of each row at the design file's own point, against signoff sim at that corner."""
    design = load(ROOT / "design" / "lna.toml")
    limits = ROOT / "signoff" / "lna.limits.toml"
    known = corners.load(limits)
    rows = optimise.binding_rows(limits) + optimise.budget_rows(optimise.read_budget(ROOT / "design" / "lna.toml"))
    results, ran = optimise.evaluate(design, known, runs, ROOT / "benches", optimise.wanted_figures(rows), 2)
    worst = optimise.worst_by_row(optimise.judge(rows, results, ran))

    # signoff reads build/cells, so the same design file's netlists go there first
    netlist.write_all(design, ROOT / "build" / "cells", ROOT / "build" / "benches", ROOT / "benches")
    print("| Row | Corner | Figure | Objective | signoff sim | Agree |")
    print("|---|---|---|---|---|---|")
    asked = {}
    for name, judgement in worst.items():
        row = judgement.row
        pairs = [(row.bench, row.figure, judgement.corner)]
        if name == "s21_spread":
            values = {corner: results["sp"][corner]["s21_min_db"] for corner in ran["sp"]}
            pairs = [("sp", "s21_min_db", pick(values, key=values.get)) for pick in (max, min)]
        elif name == "oip3_over_s21":
            pairs.append(("sp", "s21_min_db", judgement.corner))
        for bench, figure, corner in pairs:
            if (bench, corner) not in asked:
                asked[(bench, corner)] = signoff_figures(bench, corner)
            word = asked[(bench, corner)][figure]
            ours = rounded(results[bench][corner][figure], digits(word))
            print(f"| {name} | {corner} | {bench}.{figure} | {ours:.10g} | {word} | "
                  f"{'yes' if ours == float(word) else 'no'} |")


def equation_stages(tables):
    """The equations' stack current, stage gains, S11 over the band and NF at the design file's own point, at tt and
    ss_hot."""
    design = load(ROOT / "design" / "lna.toml")
    figures = optimise.predicted(design, corners.load(ROOT / "signoff" / "lna.limits.toml"), tables)
    print("| Corner | Stack (uA) | First stage (dB) | Second stage (dB) | S21 at f0 (dB) | S11 max (dB) | NF (dB) |")
    print("|---|---|---|---|---|---|---|")
    for name in optimise.EQUATION_CORNERS:
        print(f"| {name} | {figures[f'{name}_stack_ua']:.1f} | {figures[f'{name}_first_db']:.2f} "
              f"| {figures[f'{name}_second_db']:.2f} | {figures[f'{name}_s21_db']:.2f} "
              f"| {figures[f'{name}_s11_max_db']:.2f} | {figures[f'{name}_nf_db']:.3f} |")


def main():
    parser = argparse.ArgumentParser(description="the cross-check table of doc/optimiser.md")
    parser.add_argument("--runs", default=ROOT / "build" / "figures" / "optimise")
    parser.add_argument("--tables", default=ROOT / "build" / "tables")
    parser.add_argument("--stages", action="store_true", help="print only the equations' figures at the design file's point")
    arguments = parser.parse_args()
    if arguments.stages:
        equation_stages(Path(arguments.tables))
        return
    cross_check(Path(arguments.runs))


if __name__ == "__main__":
    try:
        main()
    except DeviceError as error:
        raise SystemExit(f"doc/figures/optimise.py: {error}")

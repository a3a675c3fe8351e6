import argparse
import os
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tests"))

import test_latchup_tie as latchup_cases  # noqa: E402
import test_wide_line_space as wide_cases  # noqa: E402

RUNNER = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
WIDE_RULES = ("M1.e", "M1.f", "M2.e", "M2.f", "M3.e", "M3.f", "M4.e", "M4.f", "M5.e", "M5.f", "TM2.bR")
BUILT = ("input_pair", "spiral_lg", "spiral_ls", "spiral_ld1", "spiral_ld2")


def deck(gds, top, tables, folder):
    """Items per rule of the kit's deck on one layout, run by the kit's runner on the named tables in flat mode."""
    run = folder / gds.stem
    command = [sys.executable, str(RUNNER), f"--path={gds}", f"--topcell={top}", f"--run_dir={run}",
               "--run_mode=flat", *(f"--table={table}" for table in tables)]

    # the runner exits 1 on violations, so its report decides
    done = subprocess.run(command, capture_output=True, text=True, cwd=RUNNER.parent)
    reports = list(run.glob("*.lyrdb"))
    if not reports:
        raise SystemExit(f"the kit's runner wrote no report for {gds}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    counts = {}
    for report in reports:
        for item in ElementTree.parse(report).getroot().iter("item"):
            rule = item.findtext("category").strip("'")
            counts[rule] = counts.get(rule, 0) + 1
    return counts


def script(name, gds):
    started = time.perf_counter()
    done = subprocess.run([sys.executable, "-m", f"grelna.rules.{name}", str(gds)], capture_output=True,
                          text=True)
    values = dict(line.split(" = ", 1) for line in done.stdout.splitlines())
    return done.returncode, values, time.perf_counter() - started


def latchup_table(folder):
    print("| Case | Script exit | Worst distance (um) | Kit's LU.b items |")
    print("|---|---|---|---|")
    for name in latchup_cases.CASE_NAMES:
        gds = latchup_cases.draw_case(latchup_cases.load(name), folder / f"{name}.gds")
        code, values, _ = script("latchup_tie", gds)
        top = values.get("cell", latchup_cases.CELL)
        found = deck(gds, top, ["latchup"], folder).get("LU.b", 0)
        print(f"| {name} | {code} | {values.get('worst_distance_um', 'none')} | {found} |")


def wide_table(folder):
    print("| Case | Script exit | Script's violations | Kit's items | Agree |")
    print("|---|---|---|---|---|")
    for name in wide_cases.CASE_NAMES:
        case = wide_cases.load(name)
        gds = wide_cases.draw_case(case, folder / f"{name}.gds")
        code, values, _ = script("wide_line_space", gds)
        counts = deck(gds, values.get("cell", wide_cases.CHILD), ["metal1", "metaln", "topmetal2"], folder)
        kit = {rule: counts[rule] for rule in WIDE_RULES if counts.get(rule)}
        own = sum(int(value) for key, value in values.items() if key.endswith("_violations"))
        text = ", ".join(f"{rule} {count}" for rule, count in kit.items()) or "none"
        print(f"| {name} | {code} | {own} | {text} | {'yes' if bool(own) == bool(kit) else 'no'} |")


def worst_of(values):
    if "worst_distance_um" in values:
        return f"{values['worst_distance_um']} um at ({values['worst_x_um']}, {values['worst_y_um']})"
    places = []
    for key, value in values.items():
        if key.endswith("_worst_space_um"):
            metal = key.removesuffix("_worst_space_um")
            if value.startswith("none"):
                places.append(f"{metal} {value}")
                continue
            places.append(f"{metal} {values[metal + '_worst_rule']} {value} um against "
                          f"{values[metal + '_worst_limit_um']} um, width {values[metal + '_worst_width_um']} um, "
                          f"run {values[metal + '_worst_run_um']} um, at ({values[metal + '_worst_x_um']}, "
                          f"{values[metal + '_worst_y_um']})")
    if values.get("topmetal2_wide_lines_in_ind", "0") != "0":
        places.append(f"{values['topmetal2_wide_lines_in_ind']} wide TopMetal2 pieces under IND")
    return "; ".join(places + ([values["note"]] if "note" in values else []))


def built_table():
    print("| Cell | LU.b | Time (s) | Wide-line space | Time (s) |")
    print("|---|---|---|---|---|")
    for cell in BUILT:
        gds = ROOT / "build" / "gds" / f"{cell}.gds"
        latchup = script("latchup_tie", gds)
        wide = script("wide_line_space", gds)
        print(f"| {cell} | exit {latchup[0]}, {worst_of(latchup[1])} | {latchup[2]:.2f} "
              f"| exit {wide[0]}, {worst_of(wide[1])} | {wide[2]:.2f} |")


def main():
    parser = argparse.ArgumentParser(description="the cross-check tables of doc/rules.md")
    parser.add_argument("--runs", default=ROOT / "build" / "figures" / "rules")
    arguments = parser.parse_args()
    folder = Path(arguments.runs)
    folder.mkdir(parents=True, exist_ok=True)
    latchup_table(folder)
    print()
    wide_table(folder)
    print()
    built_table()


if __name__ == "__main__":
    main()

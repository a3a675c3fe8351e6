import argparse
import math
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tests"))

from grelna import bench, corners, divider, netlist, twoport  # noqa: E402
from grelna.design import load  # noqa: E402
from grelna.devices import DeviceError  # noqa: E402

import test_benches  # noqa: E402

FIGURES = test_benches.FIGURES
POINT_NAMES = ("low", "centre", "high")


def sp_table(known, built, runs):
    deck = (built / "benches" / "sp.sp").read_text()
    print("| Corner | S11 max (dB) | S21 min (dB) | K min | Determinant max | S22 max (dB) | Run time (s) |")
    print("|---|---|---|---|---|---|---|")
    for corner in known.values():
        started = time.perf_counter()
        values = bench.run(deck, corner, built / "cells", runs / f"sp_{corner.name}", FIGURES, ["sp.s2p"])
        seconds = time.perf_counter() - started
        print(f"| {corner.name} | {values['s11_max_db']:.2f} | {values['s21_min_db']:.2f} | {values['k_min']:.1f} "
              f"| {values['delta_max']:.4f} | {values['s22_max_db']:.2f} | {seconds:.2f} |")


def cross_check(known, built, runs):
    deck = (built / "benches" / "sp.sp").read_text()
    printed = bench.run(deck, known["tt"], built / "cells", runs / "check_sp", FIGURES, ["sp.s2p"])
    network = twoport.read_touchstone(runs / "check_sp" / "sp.s2p")
    names = [f"{kind}_{name}_db" for name in POINT_NAMES for kind in ("s11", "s21")]
    checked = bench.run(test_benches.ac_deck(deck), known["tt"], built / "cells", runs / "check_ac", names)
    print("| Frequency | S11, .sp (dB) | S11, .ac (dB) | S21, .sp (dB) | S21, .ac (dB) |")
    print("|---|---|---|---|---|")
    for name, frequency in zip(POINT_NAMES, test_benches.POINTS):
        s = network.s[int(np.argmin(np.abs(network.frequency - frequency)))]
        print(f"| {frequency / 1e9:.2f} GHz | {20 * math.log10(abs(s[0, 0])):.4f} | {checked[f's11_{name}_db']:.4f} "
              f"| {20 * math.log10(abs(s[1, 0])):.4f} | {checked[f's21_{name}_db']:.4f} |")
    print()
    found = {figure.name: figure for figure in twoport.figures(network, 2.40e9, 2.48e9)}
    print("| Figure | Deck | grelna twoport on sp.s2p | At |")
    print("|---|---|---|---|")
    for name in ("k_min", "delta_max", "s11_max_db", "s21_min_db"):
        print(f"| {name} | {printed[name]:.6g} | {found[name].value:.6g} | {found[name].frequency / 1e9:.2f} GHz |")


def divider_table(known, design, tables, runs):
    print("| Corner | C1 (fF) | C2 (fF) | Tank resistance (ohm) | Resonance, ngspice (GHz) | Re(Zd) at f0, equations "
          "(ohm) | Re(Zd) at f0, ngspice (ohm) |")
    print("|---|---|---|---|---|---|---|")
    for name in ("tt", "ss_hot"):
        match = divider.size(design, known[name], tables)
        checked = divider.ac_check(match, runs / f"divider_{name}")
        values = divider.figures(match)
        print(f"| {name} | {match.c1 * 1e15:.1f} | {match.c2 * 1e15:.1f} | {values['r_tank_ohm']:.1f} "
              f"| {checked['resonance_ghz']:.5f} | {match.drain_impedance().real:.2f} | {checked['m3_drain_load_re_ohm']:.2f} |")


def main():
    parser = argparse.ArgumentParser(description="the tables of doc/block.md")
    parser.add_argument("--runs", default=ROOT / "build" / "figures" / "block")
    parser.add_argument("--tables", default=ROOT / "build" / "tables")
    arguments = parser.parse_args()
    runs = Path(arguments.runs)
    design = load(ROOT / "design" / "lna.toml")
    known = corners.load(ROOT / "signoff" / "lna.limits.toml")
    built = runs / "built"
    netlist.write_cells(design, built / "cells")
    netlist.write_benches(design, built / "benches", ROOT / "benches")
    sp_table(known, built, runs)
    print()
    cross_check(known, built, runs)
    print()
    divider_table(known, design, Path(arguments.tables), runs)


if __name__ == "__main__":
    try:
        main()
    except DeviceError as error:
        raise SystemExit(f"doc/figures/block.py: {error}")

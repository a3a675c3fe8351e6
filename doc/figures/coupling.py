import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np
from scipy.special import ellipe, ellipk

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tests"))

from bench_cases import uncoupled  # noqa: E402
from grelna import bench, corners, coupling, floorplan, netlist, spiral, stage  # noqa: E402
from grelna.design import load  # noqa: E402
from grelna.devices import DeviceError  # noqa: E402

MU0 = 4e-7 * math.pi
SIDES = 256
LOOPS = ((100.0, 60.0, 20.0), (100.0, 60.0, 100.0))
FILAMENTS = ((200.0, 10.0), (200.0, 100.0))
SP = ["s11_max_db", "s21_min_db", "k_min"]
CEX_FF = (219.0, 221.0, 222.6, 224.0, 226.0)
NOISE = ["nf_max_db"]


def pair_table(design):
    print("| Pair | M (pH) | k |")
    print("|---|---|---|")
    for pair in coupling.couplings(design):
        print(f"| {pair.first}, {pair.second} | {pair.m * 1e12:.2f} | {pair.k:.5f} |")


def polygon(radius, height):
    angles = np.linspace(0, 2 * math.pi, SIDES + 1)
    points = np.stack([radius * np.cos(angles), radius * np.sin(angles), np.full_like(angles, height)], axis=1)
    return coupling.Filaments.from_polyline(points, 1.0, 1.0)


def maxwell(first, second, spacing):
    """Maxwell's mutual inductance of two coaxial circles, with the elliptic integrals' parameter m = k^2."""
    a, b, d = (value * 1e-6 for value in (first, second, spacing))
    square = 4 * a * b / ((a + b) ** 2 + d ** 2)
    k = math.sqrt(square)
    return MU0 * math.sqrt(a * b) * ((2 / k - k) * ellipk(square) - 2 / k * ellipe(square))


def parallel(length, distance):
    l, d = length * 1e-6, distance * 1e-6
    return MU0 / (2 * math.pi) * l * (math.log(l / d + math.sqrt(1 + l ** 2 / d ** 2)) - math.sqrt(1 + d ** 2 / l ** 2)
                                      + d / l)


def check_table(design):
    print("| Case | Filament sum | Closed form | Difference |")
    print("|---|---|---|---|")
    for first, second, spacing in LOOPS:
        summed = coupling.mutual(polygon(first, 0.0), polygon(second, spacing))
        exact = maxwell(first, second, spacing)
        print(f"| coaxial circles of {first:g} and {second:g} um, {spacing:g} um apart, {SIDES} sides | "
              f"{summed * 1e12:.4f} pH | {exact * 1e12:.4f} pH | {(summed / exact - 1) * 100:+.4f} % |")
    for length, distance in FILAMENTS:
        summed = float(coupling.segment_mutual(np.array([0.0, 0, 0]), np.array([length, 0, 0]),
                                               np.array([0.0, distance, 0]), np.array([length, distance, 0])))
        exact = parallel(length, distance)
        print(f"| parallel filaments of {length:g} um, {distance:g} um apart | {summed * 1e12:.4f} pH | "
              f"{exact * 1e12:.4f} pH | {(summed / exact - 1) * 100:+.2e} % |")
    for name, size in design.spirals.items():
        shape = spiral.geometry(size.w_um, size.s_um, size.d_um, size.nr_r)
        filaments = coupling.spiral_filaments(shape)
        summed = coupling.self_inductance(filaments)
        sheet = spiral.inductance(shape)
        print(f"| {name}, self-inductance of {len(filaments)} segments against the current sheet | "
              f"{summed * 1e9:.4f} nH | {sheet * 1e9:.4f} nH | {(summed / sheet - 1) * 100:+.2f} % |")


def decks(design, folder):
    netlist.write_cells(design, folder / "cells")
    return {name: netlist.render_bench(name, design, ROOT / "benches") for name in ("sp", "noise")}


def bench_table(design, known, runs, jobs):
    turned = dict(design.floorplan, ls=replace(design.floorplan["ls"], orientation="R180"))
    cases = {"with": (design, lambda deck: deck), "without": (design, uncoupled),
             "with Ls turned R180": (replace(design, floorplan=turned), lambda deck: deck)}
    built = {label: decks(chosen, runs / re.sub(r"\W+", "_", label)) for label, (chosen, _) in cases.items()}

    def one(job):
        label, corner = job
        folder = runs / re.sub(r"\W+", "_", label)
        change = cases[label][1]
        cells = folder / "cells"
        sp = bench.run(change(built[label]["sp"]), corner, cells, folder / f"sp_{corner.name}", SP)
        noise = bench.run(change(built[label]["noise"]), corner, cells, folder / f"noise_{corner.name}", NOISE)
        return (label, corner.name), sp | noise

    jobs_list = [(label, corner) for label in cases for corner in known.values()]
    with ThreadPoolExecutor(jobs) as pool:
        found = dict(pool.map(one, jobs_list))

    print("| Corner | S11 max with / without | S21 min with / without | NF max with / without | K min with / without "
          "| K min with Ls turned R180 |")
    print("|---|---|---|---|---|---|")
    for corner in known:
        coupled, plain, turned = (found[label, corner] for label in cases)
        print(f"| {corner} | {coupled['s11_max_db']:.2f} / {plain['s11_max_db']:.2f} dB "
              f"| {coupled['s21_min_db']:.2f} / {plain['s21_min_db']:.2f} dB "
              f"| {coupled['nf_max_db']:.2f} / {plain['nf_max_db']:.2f} dB "
              f"| {coupled['k_min']:.2f} / {plain['k_min']:.2f} | {turned['k_min']:.2f} |")


def cex_table(design, known, runs, jobs, tables):
    solved = stage.size(design, known["tt"], tables).network
    print(f"tt solution: ls_nh = {solved.ls * 1e9:.4f}, cex_ff = {solved.cex * 1e15:.2f}")
    values = (round(solved.cex * 1e15, 2), *CEX_FF)
    built = {}
    for value in values:
        chosen = replace(design, input=replace(design.input, cex_ff=value))
        built[value] = decks(chosen, runs / f"cex_{value:g}")["sp"]

    def one(job):
        value, corner = job
        folder = runs / f"cex_{value:g}"
        return job, bench.run(built[value], known[corner], folder / "cells", folder / f"sp_{corner}", SP)

    with ThreadPoolExecutor(jobs) as pool:
        found = dict(pool.map(one, [(value, corner) for value in values for corner in known]))
    print()
    print("| Cex | " + " | ".join(known) + " | Worst |")
    print("|---" * (len(known) + 2) + "|")
    for value in values:
        row = {corner: found[value, corner]["s11_max_db"] for corner in known}
        worst = max(row, key=row.get)
        print(f"| {value:g} fF | " + " | ".join(f"{row[corner]:.2f}" for corner in known)
              + f" | {row[worst]:.2f} dB at {worst} |")


def floorplan_table(design):
    print("| Spiral | Centre | Orientation | Leads | Cell |")
    print("|---|---|---|---|---|")
    names = {(0, -1): "south", (0, 1): "north", (1, 0): "east", (-1, 0): "west"}
    boxes = []
    for name, size in design.spirals.items():
        shape = spiral.geometry(size.w_um, size.s_um, size.d_um, size.nr_r)
        placement = design.floorplan[name]
        box = floorplan.box(shape, placement)
        boxes.append(box)
        direction = names[tuple(int(round(value)) for value in placement.lead_direction())]
        print(f"| {name} | {placement.x_um:g}, {placement.y_um:g} um | {placement.orientation} | {direction} "
              f"| {box[2] - box[0]:.2f} by {box[3] - box[1]:.2f} um |")
    left, bottom, right, top = floorplan.outline(boxes)
    print()
    print(f"outline {right - left:.2f} by {top - bottom:.2f} um, {floorplan.area_um2(boxes):.0f} um2")


def main():
    parser = argparse.ArgumentParser(description="the tables of doc/block.md, section Couplings of the spirals")
    parser.add_argument("--runs", default=ROOT / "build" / "figures" / "coupling")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, each with one thread")
    parser.add_argument("--tables", default=ROOT / "build" / "tables")
    arguments = parser.parse_args()
    design = load(ROOT / "design" / "lna.toml")
    known = corners.load(ROOT / "signoff" / "lna.limits.toml")
    floorplan_table(design)
    print()
    pair_table(design)
    print()
    check_table(design)
    print()
    bench_table(design, known, Path(arguments.runs), arguments.jobs)
    print()
    cex_table(design, known, Path(arguments.runs), arguments.jobs, Path(arguments.tables))


if __name__ == "__main__":
    try:
        main()
    except DeviceError as error:
        raise SystemExit(f"doc/figures/coupling.py: {error}")

import argparse
import math
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tests"))

from grelna import bench, corners, netlist, ngspice, reference  # noqa: E402
from grelna.design import load  # noqa: E402

import bench_cases  # noqa: E402
import test_dc_bench  # noqa: E402
import test_ip3_bench  # noqa: E402
import test_startup  # noqa: E402
from dc_ip3 import POST  # noqa: E402

DC = {"flat": test_dc_bench.FIGURES + test_dc_bench.FLAT,
      "constant_gm": test_dc_bench.FIGURES + test_dc_bench.CONSTANT_GM,
      "rref": ["idd_ua", "stack_ua", "m1_margin_mv", "m2_margin_mv", "m3_margin_mv"]}
NAMES = {"flat": "flat reference", "constant_gm": "constant-gm reference", "rref": "Rref"}
MIRRORS = test_dc_bench.JUDGED


def built(reference_name, folder):
    """The design file with the given reference, and its cells and benches."""
    folder.mkdir(parents=True, exist_ok=True)
    text, count = re.subn(r'(?m)^reference = "\w+"$', f'reference = "{reference_name}"', bench_cases.DESIGN.read_text())
    assert count == 1
    (folder / "lna.toml").write_text(text)
    design = load(folder / "lna.toml")
    netlist.write_cells(design, folder / "cells")
    netlist.write_benches(design, folder / "benches", ROOT / "benches")
    return folder


def figures(folder, corner, dc):
    cells = folder / "cells"
    decks = {name: (folder / "benches" / f"{name}.sp").read_text() for name in ("dc", "sp", "noise", "ip3")}
    found = bench.run(decks["dc"], corner, cells, folder / f"dc_{corner.name}", dc)
    found |= bench.run(decks["sp"], corner, cells, folder / f"sp_{corner.name}", ["s11_max_db", "s21_min_db"])
    found |= bench.run(decks["noise"], corner, cells, folder / f"noise_{corner.name}", ["nf_max_db"])
    run = folder / f"ip3_{corner.name}"
    ngspice.run(bench.standalone(decks["ip3"], corner, cells), run, "bench.sp", test_ip3_bench.OUTPUTS)
    return found | POST.figures(run)


def comparison(name, found):
    flat = "mop_margin_mv" in next(iter(found.values()))
    print(f"{NAMES[name]}:")
    print()
    print("| Corner | S11 (dB) | S21 (dB) | NF (dB) | IIP3 (dBm) | Supply (uA) | Stack (uA) | M1 margin (mV) "
          "| M2 margin (mV) | M3 margin (mV) |" + (" Least mirror margin (mV) |" if flat else ""))
    print("|---|---|---|---|---|---|---|---|---|---|" + ("---|" if flat else ""))
    for corner, point in found.items():
        least = ""
        if flat:
            device = min(MIRRORS, key=lambda device: point[f"{device}_margin_mv"])
            least = f" {point[f'{device}_margin_mv']:.0f}, {device.upper()} |"
        print(f"| {corner} | {point['s11_max_db']:.2f} | {point['s21_min_db']:.2f} | {point['nf_max_db']:.2f} "
              f"| {point['iip3_dbm']:.2f} | {point['idd_ua']:.1f} | {point['stack_ua']:.1f} "
              f"| {point['m1_margin_mv']:.0f} | {point['m2_margin_mv']:.0f} | {point['m3_margin_mv']:.0f} |" + least)
    s21 = {corner: point["s21_min_db"] for corner, point in found.items()}
    low, high = min(s21, key=s21.get), max(s21, key=s21.get)
    print()
    print(f"S21 spread {s21[high] - s21[low]:.2f} dB, from {s21[low]:.2f} dB ({low}) to {s21[high]:.2f} dB ({high})")
    print()


def mirrors(found):
    print("| Corner | " + " | ".join(f"{device.upper()} (mV)" for device in MIRRORS + test_dc_bench.DIODES) + " |")
    print("|---|" + "---|" * len(MIRRORS + test_dc_bench.DIODES))
    for corner, point in found.items():
        print(f"| {corner} | " + " | ".join(f"{point[f'{device}_margin_mv']:.0f}"
                                            for device in MIRRORS + test_dc_bench.DIODES) + " |")
    print()


def loops(known, found, k):
    print("| Corner | Beta multiplier (uA) | n UT ln K / Rptat (uA) | Ratio | CTAT loop (uA) | VGS of MNC1 / Rctat (uA) "
          "| Replica (uA) | Startup branches (uA) | Powered down (uA) |")
    print("|---|---|---|---|---|---|---|---|---|")
    for corner, point in found.items():
        closed = point["ptat_slope"] * reference.thermal_voltage(known[corner].temp) * math.log(k) / point["rptat_ohm"]
        print(f"| {corner} | {point['ptat_ua']:.3f} | {closed * 1e6:.3f} | {point['ptat_ua'] / (closed * 1e6):.3f} "
              f"| {point['ctat_ua']:.3f} | {point['ctat_vgs_v'] / point['rctat_ohm'] * 1e6:.3f} "
              f"| {point['replica_ua']:.3f} | {point['startup_ua']:.3f} | {point['ipd_ua']:.3g} |")
    print()


def terms(folder, known, workers):
    """The dc bench with one term of the envelope moved at a time from tt at 27 C and 1.2 V."""
    tt = known["tt"]
    moved = {
        "temperature": [replace(tt, name=f"tt at {temp} C", temp=temp) for temp in (-20, 0, 27, 50, 85)],
        "transistor corner": [replace(tt, name=f"{process} at 27 C", process=process)
                              for process in ("tt", "ss", "ff", "sf", "fs")],
        "resistor corner": [replace(tt, name=f"res {res}", res=res) for res in ("typ", "wcs", "bcs")],
        "supply": [replace(corner, name=f"{corner.name} at {vdd} V", vdd=vdd)
                   for corner in known.values() for vdd in (1.14, 1.2, 1.26)],
    }
    deck = (folder / "benches" / "dc.sp").read_text()
    names = ["replica_ua", "stack_ua", "ptat_ua", "ctat_ua"]
    runs = [corner for group in moved.values() for corner in group]
    with ThreadPoolExecutor(workers) as pool:
        found = dict(zip([corner.name for corner in runs], pool.map(
            lambda corner: bench.run(deck, corner, folder / "cells", folder / "terms" / corner.name.replace(" ", "_"),
                                     names), runs)))
    nominal = found["tt at 27 C"]["replica_ua"]
    for term in ("temperature", "transistor corner", "resistor corner"):
        print(f"{term} alone:")
        print()
        print("| Run | Replica (uA) | From tt | Stack (uA) | Beta multiplier (uA) | CTAT loop (uA) |")
        print("|---|---|---|---|---|---|")
        for corner in moved[term]:
            point = found[corner.name]
            print(f"| {corner.name} | {point['replica_ua']:.3f} | {(point['replica_ua'] / nominal - 1) * 100:+.1f} % "
                  f"| {point['stack_ua']:.1f} | {point['ptat_ua']:.3f} | {point['ctat_ua']:.3f} |")
        print()
    print("supply alone, at each corner:")
    print()
    print("| Corner | Replica at 1.14 V (uA) | at 1.2 V (uA) | at 1.26 V (uA) | Spread over the supply |")
    print("|---|---|---|---|---|")
    for corner in known.values():
        values = [found[f"{corner.name} at {vdd} V"]["replica_ua"] for vdd in (1.14, 1.2, 1.26)]
        middle = values[1]
        print(f"| {corner.name} | {values[0]:.3f} | {values[1]:.3f} | {values[2]:.3f} "
              f"| {(min(values) / middle - 1) * 100:+.2f} to {(max(values) / middle - 1) * 100:+.2f} % |")
    print()


def startup(runs):
    cells = runs / "flat" / "cells"
    deck = (runs / "flat" / "benches" / "startup.sp").read_text()
    found = {"with both start-ups": test_startup.release(runs / "with", cells, deck, workers=8)}
    for fault in ("startup_removed", "ptat_startup_removed", "ctat_startup_removed"):
        shutil.rmtree(runs / fault, ignore_errors=True)
        fault_cells, fault_deck = test_startup.without_startup(runs / fault, fault)
        found[fault] = test_startup.release(runs / f"{fault}_run", fault_cells, fault_deck, workers=8)
    print("| Corner | Operating point (uA) | 500 ns after release (uA) | Beta multiplier's ratio | CTAT loop's ratio "
          "| Powered down (uA) | Without both start-ups (uA) | Without the beta multiplier's (ratio) "
          "| Without the CTAT loop's (ratio) |")
    print("|---|---|---|---|---|---|---|---|---|")
    for corner, point in found["with both start-ups"].items():
        print(f"| {corner} | {point['idd_op_ua']:.1f} | {point['idd_release_ua']:.1f} | {point['ptat_ratio']:.4f} "
              f"| {point['ctat_ratio']:.4f} | {point['idd_pd_ua']:.2g} "
              f"| {found['startup_removed'][corner]['idd_release_ua']:.3g} "
              f"| {found['ptat_startup_removed'][corner]['ptat_ratio']:.3g} "
              f"| {found['ctat_startup_removed'][corner]['ctat_ratio']:.3g} |")
    print()


def main():
    parser = argparse.ArgumentParser(description="the references of the bias side by side and the flat reference's "
                                                 "single-term runs, for doc/block.md")
    parser.add_argument("--references", nargs="+", default=["flat", "constant_gm"], choices=list(NAMES))
    parser.add_argument("--workers", type=int, default=8)
    parser.add_argument("--runs", default=ROOT / "build" / "figures" / "reference")
    arguments = parser.parse_args()
    runs = Path(arguments.runs)
    known = corners.load(ROOT / "signoff" / "lna.limits.toml")

    found = {}
    for name in arguments.references:
        folder = built(name, runs / name)
        with ThreadPoolExecutor(arguments.workers) as pool:
            found[name] = dict(zip(known, pool.map(lambda corner: figures(folder, corner, DC[name]), known.values())))
        comparison(name, found[name])
    if "flat" in found:
        mirrors({corner: point for corner, point in found["flat"].items()})
        loops(known, found["flat"], load(runs / "flat" / "lna.toml").bias.flat.k)
        terms(runs / "flat", known, arguments.workers)
        startup(runs)


if __name__ == "__main__":
    main()

import argparse
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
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

RREF_DC = ["idd_ua", "stack_ua", "m1_margin_mv", "m2_margin_mv", "m3_margin_mv"]


def built(design, folder):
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
    print(f"{name}:")
    print()
    print("| Corner | S11 (dB) | S21 (dB) | NF (dB) | IIP3 (dBm) | Supply (uA) | Stack (uA) | M1 margin (mV) "
          "| M2 margin (mV) | M3 margin (mV) |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    for corner, point in found.items():
        print(f"| {corner} | {point['s11_max_db']:.2f} | {point['s21_min_db']:.2f} | {point['nf_max_db']:.2f} "
              f"| {point['iip3_dbm']:.2f} | {point['idd_ua']:.1f} | {point['stack_ua']:.1f} "
              f"| {point['m1_margin_mv']:.0f} | {point['m2_margin_mv']:.0f} | {point['m3_margin_mv']:.0f} |")
    s21 = {corner: point["s21_min_db"] for corner, point in found.items()}
    low, high = min(s21, key=s21.get), max(s21, key=s21.get)
    print()
    print(f"S21 spread {s21[high] - s21[low]:.2f} dB, from {s21[low]:.2f} dB ({low}) to {s21[high]:.2f} dB ({high})")
    print()


def stage_gains(decks, corner, cells, folder):
    """The gain of each stage at f0 from an .ac run of the noise bench's circuit, which drives rfin from a 50 ohm
    source and loads rfout with 50 ohm."""
    deck = decks["noise"]
    control = deck.index(".control")
    probe = (".control\npre_set num_threads=1\nac lin 1 2.44e9 2.44e9\n"
             "let first_db = db(v(xlna.gate3) / v(source))\nlet second_db = db(v(rfout) / v(xlna.gate3))\n"
             "print first_db second_db\n.endc\n.end\n")
    return bench.run(deck[:control] + probe, corner, cells, folder, ["first_db", "second_db"])


def gains(known, forms):
    print("| Corner | First stage, constant-gm (dB) | First stage, Rref (dB) | Second stage, constant-gm (dB) "
          "| Second stage, Rref (dB) |")
    print("|---|---|---|---|---|")
    found = {}
    for name, (folder, _) in forms.items():
        decks = {"noise": (folder / "benches" / "noise.sp").read_text()}
        with ThreadPoolExecutor(8) as pool:
            found[name] = dict(zip(known, pool.map(
                lambda corner: stage_gains(decks, corner, folder / "cells", folder / f"gains_{corner.name}"),
                known.values())))
    constant, first = found.values()
    for corner in known:
        print(f"| {corner} | {constant[corner]['first_db']:.2f} | {first[corner]['first_db']:.2f} "
              f"| {constant[corner]['second_db']:.2f} | {first[corner]['second_db']:.2f} |")
    print()


def closed_form(known, found, k):
    print("| Corner | gm Rs | gm/ID (1/V) | n | IC | Region | Closed form | Form | Off by |")
    print("|---|---|---|---|---|---|---|---|---|")
    for corner, point in found.items():
        coefficient = reference.inversion_coefficient(point["replica_gm_id"], point["replica_slope"],
                                                      known[corner].temp)
        form, value = reference.closed_form(k, point["replica_slope"], coefficient)
        print(f"| {corner} | {point['gm_rs']:.3f} | {point['replica_gm_id']:.2f} | {point['replica_slope']:.3f} "
              f"| {coefficient:.2f} | {reference.region(coefficient)} | {value:.3f} | {form} "
              f"| {(point['gm_rs'] / value - 1) * 100:+.1f} % |")
    print()


def startup(folder, found):
    cells = folder / "built" / "cells"
    with_branch = test_startup.release(folder / "with", cells, (folder / "built" / "benches" / "startup.sp").read_text(),
                                       workers=8)
    shutil.rmtree(folder / "copy", ignore_errors=True)
    without_cells, deck = test_startup.without_startup(folder / "copy")
    without = test_startup.release(folder / "without", without_cells, deck, workers=8)
    print("| Corner | Operating point (uA) | 500 ns after release (uA) | Ratio | Without start-up (uA) "
          "| Powered down (uA) | Start-up branch (uA) |")
    print("|---|---|---|---|---|---|---|")
    for corner, point in with_branch.items():

        # the dc bench runs at the limits file's corners only
        branch = f"{found[corner]['startup_ua']:.3f}" if corner in found else ""
        print(f"| {corner} | {point['idd_op_ua']:.1f} | {point['idd_release_ua']:.1f} | {point['release_ratio']:.4f} "
              f"| {without[corner]['idd_release_ua']:.2g} | {point['idd_pd_ua']:.2g} | {branch} |")
    print()


def main():
    parser = argparse.ArgumentParser(description="the constant-gm reference against Rref, for doc/block.md")
    parser.add_argument("--runs", default=ROOT / "build" / "figures" / "reference")
    runs = Path(parser.parse_args().runs)
    known = corners.load(ROOT / "signoff" / "lna.limits.toml")
    design = load(bench_cases.DESIGN)
    first = runs / "rref" / "lna.toml"
    first.parent.mkdir(parents=True, exist_ok=True)
    first.write_text(bench_cases.DESIGN.read_text().replace('reference = "constant_gm"', 'reference = "rref"'))
    forms = {"constant-gm reference": (built(design, runs / "built"), test_dc_bench.FIGURES),
             "Rref": (built(load(first), runs / "rref"), RREF_DC)}

    found = {}
    for name, (folder, dc) in forms.items():
        with ThreadPoolExecutor(8) as pool:
            found[name] = dict(zip(known, pool.map(lambda corner: figures(folder, corner, dc), known.values())))
        comparison(name, found[name])
    gains(known, forms)
    closed_form(known, found["constant-gm reference"], design.bias.k)
    startup(runs, found["constant-gm reference"])


if __name__ == "__main__":
    main()

import argparse
import importlib.util
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tests"))

from grelna import bench, corners, devices, netlist, ngspice, twoport  # noqa: E402
from grelna.design import load  # noqa: E402

import bench_cases  # noqa: E402
import test_dc_bench  # noqa: E402
import test_ip3_bench  # noqa: E402

SPEC = importlib.util.spec_from_file_location("ip3", ROOT / "benches" / "ip3.py")
POST = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(POST)

DC = test_dc_bench.FIGURES
OUTPUTS = test_ip3_bench.OUTPUTS
BENCH_TRAN = "tran 5p 600n 400n 5p"


def dc_table(known, built, runs):
    deck = (built / "benches" / "dc.sp").read_text()
    print("| Corner | Supply (uA) | Stack (uA) | Replica (uA) | Beta multiplier (uA) | Start-up (uA) "
          "| Sum of branches (uA) | Node x (V) | M1 gate (V) | M1 margin (mV) | M2 margin (mV) | M3 margin (mV) "
          "| Powered down (uA) |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|---|")
    points = {}
    for corner in known.values():
        point = bench.run(deck, corner, built / "cells", runs / f"dc_{corner.name}", DC)
        points[corner.name] = point
        branches = point["stack_ua"] + point["replica_ua"] + point["reference_ua"] + point["startup_ua"]
        print(f"| {corner.name} | {point['idd_ua']:.1f} | {point['stack_ua']:.1f} | {point['replica_ua']:.2f} "
              f"| {point['reference_ua']:.2f} | {point['startup_ua']:.3f} | {branches:.1f} | {point['x_v']:.3f} "
              f"| {point['gate_v']:.3f} | {point['m1_margin_mv']:.0f} | {point['m2_margin_mv']:.0f} "
              f"| {point['m3_margin_mv']:.0f} | {point['ipd_ua']:.2g} |")
    return points


def dc_checks(known, built, runs, points, tables):
    deck = test_dc_bench.opened((built / "benches" / "dc.sp").read_text())
    opened = bench.run(deck, known["tt"], built / "cells", runs / "dc_open", DC)
    attached = points["tt"]
    print("| Ports at tt | Supply (uA) | M1 gate (V) |")
    print("|---|---|---|")
    print(f"| attached | {attached['idd_ua']:.3f} | {attached['gate_v']:.5f} |")
    print(f"| open | {opened['idd_ua']:.3f} | {opened['gate_v']:.5f} |")
    print()
    table = devices.load_table(devices.table_path(tables, "sg13_lv_nmos", "tt"))
    m1 = load(bench_cases.DESIGN).m1
    expected = test_dc_bench.table_current_ua(table, attached["m1_vgs_v"], attached["m1_vds_v"], m1.w_um)
    print(f"stack at tt: bench {attached['stack_ua']:.2f} uA, device table {expected:.2f} uA at VGS "
          f"{attached['m1_vgs_v']:.4f} V and VDS {attached['m1_vds_v']:.4f} V")


def ip3_run(deck, corner, cells, folder):
    started = time.perf_counter()
    ngspice.run(bench.standalone(deck, corner, cells), folder, "bench.sp", OUTPUTS)
    return time.perf_counter() - started


def ip3_table(known, built, runs):
    deck = (built / "benches" / "ip3.sp").read_text()
    sp = (built / "benches" / "sp.sp").read_text()

    # two runs at a time, as signoff runs them on 2 cores
    with ThreadPoolExecutor(2) as pool:
        seconds = dict(zip(known, pool.map(
            lambda corner: ip3_run(deck, corner, built / "cells", runs / f"ip3_{corner.name}"), known.values())))
    print("| Corner | IIP3, lower (dBm) | IIP3, upper (dBm) | IIP3 (dBm) | OIP3 (dBm) | IM3 slope | Gain (dB) "
          "| S21 min (dB) | S21 - 20 (dBm) | IIP3 at -40 dBm (dBm) | Run time (s) |")
    print("|---|---|---|---|---|---|---|---|---|---|---|")
    for corner in known.values():
        found = POST.figures(runs / f"ip3_{corner.name}")
        s21 = bench.run(sp, corner, built / "cells", runs / f"sp_{corner.name}", ["s21_min_db"])["s21_min_db"]
        print(f"| {corner.name} | {found['iip3_lower_dbm']:.2f} | {found['iip3_upper_dbm']:.2f} "
              f"| {found['iip3_dbm']:.2f} | {found['oip3_dbm']:.2f} | {found['im3_slope']:.3f} "
              f"| {found['gain_db']:.2f} | {s21:.2f} | {s21 - 20:.2f} | {found['iip3_large_dbm']:.2f} "
              f"| {seconds[corner.name]:.1f} |")


def polynomial(known, built, runs):
    cells = bench_cases.stand_in(runs / "polynomial_cells", test_ip3_bench.POLYNOMIAL)
    ip3_run(bench_cases.uncoupled((built / "benches" / "ip3.sp").read_text()), known["tt"], cells, runs / "polynomial")
    found = POST.figures(runs / "polynomial")
    amplitude = twoport.iip3_amplitude(test_ip3_bench.A1, test_ip3_bench.A3)
    print(f"polynomial: (2.57) {amplitude:.6f} V, twoport {twoport.amplitude_to_dbm(amplitude):.4f} dBm, bench "
          f"{found['iip3_dbm']:.4f} dBm, OIP3 {found['oip3_dbm']:.4f} dBm, slope {found['im3_slope']:.4f}, "
          f"gain {found['gain_db']:.4f} dB")


def variants(known, built, runs):
    deck = (built / "benches" / "ip3.sp").read_text()
    cases = {"bench, 400 ns settling, 5 ps step": deck,
             "800 ns settling": deck.replace(BENCH_TRAN, "tran 5p 1000n 800n 5p"),
             "2.5 ps step": deck.replace(BENCH_TRAN, "tran 2.5p 600n 400n 2.5p")}
    print("| Case at tt | IIP3 (dBm) | IM3 slope | Run time (s) |")
    print("|---|---|---|---|")
    for index, (name, text) in enumerate(cases.items()):
        assert text.count("tran ") == 2
        seconds = ip3_run(text, known["tt"], built / "cells", runs / f"variant_{index}")
        found = POST.figures(runs / f"variant_{index}")
        print(f"| {name} | {found['iip3_dbm']:.3f} | {found['im3_slope']:.3f} | {seconds:.1f} |")


def main():
    parser = argparse.ArgumentParser(description="the dc and ip3 tables of doc/block.md")
    parser.add_argument("--runs", default=ROOT / "build" / "figures" / "dc_ip3")
    parser.add_argument("--tables", default=ROOT / "build" / "tables")
    arguments = parser.parse_args()
    runs = Path(arguments.runs)
    design = load(bench_cases.DESIGN)
    known = corners.load(ROOT / "signoff" / "lna.limits.toml")
    built = runs / "built"
    netlist.write_cells(design, built / "cells")
    netlist.write_benches(design, built / "benches", ROOT / "benches")
    points = dc_table(known, built, runs)
    print()
    dc_checks(known, built, runs, points, Path(arguments.tables))
    print()
    ip3_table(known, built, runs)
    print()
    polynomial(known, built, runs)
    print()
    variants(known, built, runs)


if __name__ == "__main__":
    try:
        main()
    except devices.DeviceError as error:
        raise SystemExit(f"doc/figures/dc_ip3.py: {error}")

import argparse
import shutil
import time
from pathlib import Path

import numpy as np

from grelna import corners, devices

ROOT = Path(__file__).resolve().parents[2]
MODEL = "sg13_lv_nmos"
LENGTH_UM = 0.13
VDS = 0.6
# Each point lies halfway between two gate voltages of the table, so that the lookup interpolates.
GATE_VOLTAGES = np.round(0.305 + 0.01 * np.arange(50), 9)


def main():
    parser = argparse.ArgumentParser(description="cost per operating point of the table sweep against single runs")
    parser.add_argument("--limits", default=ROOT / "signoff" / "lna.limits.toml")
    parser.add_argument("--out", default=ROOT / "build" / "benchmarks" / "device_sweep")
    arguments = parser.parse_args()
    out = Path(arguments.out)
    shutil.rmtree(out, ignore_errors=True)
    corner = corners.pick(corners.load(arguments.limits), "tt", arguments.limits)
    grid = devices.Grid()

    # whole sweep at tt
    start = time.perf_counter()
    devices.sweep(corner, out / "tables", grid)
    sweep_seconds = time.perf_counter() - start
    swept = len(devices.MODELS) * len(grid.lengths_um) * grid.vgs().size * grid.vds().size

    # the same 50 points, one ngspice run each
    start = time.perf_counter()
    runs = [devices.point(MODEL, corner, LENGTH_UM, VDS, vgs, out / "points") for vgs in GATE_VOLTAGES]
    single_seconds = time.perf_counter() - start

    # the same 50 points read from the table
    start = time.perf_counter()
    table = devices.open_table(out / "tables", MODEL, "tt")
    looked = [table.at_vgs(LENGTH_UM, VDS, vgs) for vgs in GATE_VOLTAGES]
    lookup_seconds = time.perf_counter() - start

    deviation = max(abs(read[name] / run[name] - 1) for read, run in zip(looked, runs)
                    for name in ("id_ua_per_um", "gm_ms_per_um", "cgg_ff_per_um"))
    per_swept = sweep_seconds / swept
    per_single = single_seconds / GATE_VOLTAGES.size
    print(f"sweep_s = {sweep_seconds:.3f} for {swept} points")
    print(f"sweep_ms_per_point = {per_swept * 1e3:.4f}")
    print(f"single_s = {single_seconds:.3f} for {GATE_VOLTAGES.size} points")
    print(f"single_ms_per_point = {per_single * 1e3:.1f}")
    print(f"ratio_per_point = {per_single / per_swept:.0f}")
    print(f"ratio_whole_sweep_to_50_runs = {single_seconds / sweep_seconds:.2f}")
    print(f"lookup_ms_per_point = {lookup_seconds / GATE_VOLTAGES.size * 1e3:.3f} with the table load")
    print(f"largest_deviation = {deviation:.2e} in ID, gm and Cgg between the lookup and the single runs")


if __name__ == "__main__":
    main()

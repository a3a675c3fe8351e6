import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from grelna import corners, devices

ROOT = Path(__file__).resolve().parents[2]
CORNERS = ("tt", "ss_hot", "ff_cold")
STYLES = {"tt": "-", "ss_hot": "--", "ff_cold": ":"}
COLOURS = {"sg13_lv_nmos": "tab:blue", "sg13_lv_pmos": "tab:red"}
LENGTH_UM = 0.13
VDS = 0.6
TABLE_GM_ID = (5, 10, 15, 20)


def curve(table):
    gm = table.columns["gm_ms_per_um"][table.lengths.tolist().index(LENGTH_UM), table.vds.tolist().index(VDS)]
    current = table.columns["id_ua_per_um"][table.lengths.tolist().index(LENGTH_UM), table.vds.tolist().index(VDS)]
    ratio = gm / current * 1e3
    targets = np.linspace(4, min(24, ratio.max() - 0.5), 60)
    points = [table.at_gm_id(LENGTH_UM, VDS, target) for target in targets]
    return targets, [point["ft_ghz"] for point in points], [point["id_ua_per_um"] for point in points]


def fixed_parts(tables, limits):
    names = list(corners.load(limits))
    print("| Model | Part | Least (fF) | Greatest (fF) |")
    print("|---|---|---|---|")
    for model in devices.MODELS:
        loaded = [devices.open_table(tables, model, corner) for corner in names]
        for part in ("cgs_fixed_ff", "cgd_fixed_ff"):
            values = np.concatenate([table.columns[part].ravel() for table in loaded])
            print(f"| {model} | {part} | {values.min():.4f} | {values.max():.4f} |")


def cross_checks(tables, limits, folder):
    known = corners.load(limits)
    print("| Run | Model | Corner | Width | VGS | Figure | Table | Run's value | Difference |")
    print("|---|---|---|---|---|---|---|---|---|")

    # own operating point at the width of M1
    for corner in ("tt", "ss_hot"):
        looked = devices.open_table(tables, "sg13_lv_nmos", corner).at_vgs(LENGTH_UM, VDS, 0.55, width_um=40)
        run = devices.point("sg13_lv_nmos", known[corner], LENGTH_UM, VDS, 0.55, folder, width_um=40, fingers=20)
        for name in ("id_ua_per_um", "gm_id", "ft_ghz", "cgg_ff_per_um"):
            print(f"| .op | sg13_lv_nmos | {corner} | 40 um | 0.55 V | {name} | {looked[name]:.5g} | {run[name]:.5g} "
                  f"| {looked[name] / run[name] - 1:.1e} |")

    # small signal and noise at the table's width
    pairs = (("gm_ms_per_um", "ac_gm_ms_per_um", ".ac"), ("cgg_ff_per_um", "ac_cgg_ff_per_um", ".ac"),
             ("cgd_ff_per_um", "ac_cgd_ff_per_um", ".ac"), ("sid_pa2_per_hz_per_um", "noise_sid_pa2_per_hz_per_um",
                                                             ".noise"))
    for model in devices.MODELS:
        looked = devices.open_table(tables, model, "tt").at_vgs(LENGTH_UM, VDS, 0.6)
        run = devices.point(model, known["tt"], LENGTH_UM, VDS, 0.6, folder, frequency=2.44e9)
        for name, other, analysis in pairs:
            print(f"| {analysis} at 2.44 GHz | {model} | tt | 20 um | 0.6 V | {name} | {looked[name]:.5g} "
                  f"| {run[other]:.5g} | {looked[name] / run[other] - 1:.1e} |")


def main():
    parser = argparse.ArgumentParser(description="fT and current density against gm/ID for doc/devices.md")
    parser.add_argument("--tables", default=ROOT / "build" / "tables")
    parser.add_argument("--out", default=ROOT / "doc" / "figures" / "devices.png")
    parser.add_argument("--limits", default=ROOT / "signoff" / "lna.limits.toml")
    parser.add_argument("--runs", default=ROOT / "build" / "figures" / "devices")
    arguments = parser.parse_args()
    fixed_parts(arguments.tables, arguments.limits)
    print()
    cross_checks(arguments.tables, arguments.limits, arguments.runs)
    print()

    figure, (speed, density) = plt.subplots(1, 2, figsize=(7.0, 2.8), dpi=100)
    print("| Model | gm/ID (1/V) | " + " | ".join(f"fT at {corner} (GHz) | ID/W at {corner} (uA/um)"
                                              for corner in CORNERS) + " |")
    print("|---|---|" + "---|---|" * len(CORNERS))
    rows = {}
    for model in devices.MODELS:
        for corner in CORNERS:
            table = devices.open_table(arguments.tables, model, corner)
            targets, ft, current = curve(table)
            label = f"{model[-4:]} {corner}"
            speed.plot(targets, ft, STYLES[corner], color=COLOURS[model], label=label)
            density.semilogy(targets, current, STYLES[corner], color=COLOURS[model], label=label)
            for target in TABLE_GM_ID:
                point = table.at_gm_id(LENGTH_UM, VDS, target)
                rows.setdefault((model, target), []).append(f"{point['ft_ghz']:.1f} | {point['id_ua_per_um']:.2f}")
    for (model, target), cells in rows.items():
        print(f"| {model} | {target} | " + " | ".join(cells) + " |")

    speed.set_xlabel("gm/ID (1/V)")
    speed.set_ylabel("fT (GHz)")
    density.set_xlabel("gm/ID (1/V)")
    density.set_ylabel("ID/W (uA/um)")
    for axes in (speed, density):
        axes.grid(True, which="both", linewidth=0.3)
    density.legend(fontsize=6, ncol=2)
    figure.suptitle(f"L = {LENGTH_UM} um, VDS = {VDS} V", fontsize=8)
    figure.tight_layout()
    figure.savefig(arguments.out, metadata={"Software": "doc/figures/devices.py from the tables of grelna tables"})


if __name__ == "__main__":
    try:
        main()
    except devices.DeviceError as error:
        raise SystemExit(f"doc/figures/devices.py: {error}")

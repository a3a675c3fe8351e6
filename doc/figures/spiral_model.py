import argparse
import os
import re
import subprocess
from dataclasses import replace
from pathlib import Path

import klayout.db as db

from grelna import spiral
from grelna.layout import draw

ROOT = Path(__file__).resolve().parents[2]


SIZES = ((8, 2.1, 150, 3), (8, 2.1, 150, 6), (10, 2.1, 200, 5), (6, 2.5, 120, 7), (12, 2.1, 250, 6))
CORNERS = (("tt", 27, "typ"), ("ss_hot", 85, "wcs"), ("ff_cold", -20, "bcs"))
FREQUENCY = 2.44e9
LG_NH = 15.0
FLOORS = (0.0, 4e9, 5e9, 6e9)
MAGIC = """gds read {gds}
load spiral
extract all
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice
quit -noprompt
"""


def model_tables():
    for name, temperature, corner in CORNERS:
        print(f"At {name}, {temperature} C and `{corner}`:")
        print()
        print("| w, s, d (um) | Turns | L (nH) | Rs (ohm) | Series Q | Cp each side (fF) | Rp each side (ohm) "
              "| One-port Q before | One-port Q |")
        print("|---|---|---|---|---|---|---|---|---|")
        for w, s, d, turns in SIZES:
            stated = spiral.model(w, s, d, turns, FREQUENCY, temperature, corner)
            folded = stated.pi()
            before = replace(stated, rsub=spiral.substrate_resistance(spiral.geometry(w, s, d, turns)), csub=0.0)
            print(f"| {w}, {s}, {d} | {turns} | {stated.l * 1e9:.2f} | {stated.rs:.2f} | {stated.q():.1f} "
                  f"| {folded.cp1 * 1e15:.1f} | {folded.rp1:.0f} | {before.one_port_q():.1f} | {stated.one_port_q():.1f} |")
        print()


def floor_table():
    print("| Self-resonance floor | w, s, d (um) | Turns | Outer width (um) | Q at ss_hot | Q at tt "
          "| Self-resonance (GHz) |")
    print("|---|---|---|---|---|---|---|")
    for floor in FLOORS:
        chosen = spiral.search(LG_NH, FREQUENCY, srf_min_hz=floor, temp_c=85, res="wcs")
        typical = spiral.model(chosen.w_um, chosen.s_um, chosen.d_um, chosen.turns, FREQUENCY)
        print(f"| {'none' if floor == 0 else f'{floor / 1e9:g} GHz'} | {chosen.w_um:g}, {chosen.s_um:g}, "
              f"{chosen.d_um:g} | {chosen.turns} | {chosen.outer_um:.1f} | {chosen.q:.1f} | {typical.q():.1f} "
              f"| {chosen.srf / 1e9:.2f} |")


def magic_table(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    library = draw.kit_library()
    rc = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    print("| w, s, d (um) | Turns | Model oxide capacitance (fF) | Magic's capacitance to substrate (fF) "
          "| Model over Magic |")
    print("|---|---|---|---|---|")
    for w, s, d, turns in SIZES:
        layout = db.Layout()
        layout.dbu = 0.001
        layout.technology_name = "sg13g2"
        top = layout.create_cell("spiral")
        cell = layout.create_cell("inductor2", library.name(), {"w": f"{w}u", "s": f"{s}u", "d": f"{d}u",
                                                               "nr_r": turns})
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
        layout.flatten(top.cell_index(), -1, True)
        run = folder / f"w{w}_s{s}_d{d}_n{turns}"
        run.mkdir(exist_ok=True)
        layout.write(str(run / "spiral.gds"))
        (run / "extract.tcl").write_text(MAGIC.format(gds=run / "spiral.gds"))
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(run / "extract.tcl")], cwd=run,
                       check=True, capture_output=True, text=True)
        text = (run / "spiral.spice").read_text()
        values = re.findall(r"^C\d+ \S+ sub ([\d.]+)([fp])", text, flags=re.MULTILINE)
        if len(values) != 1:
            raise SystemExit(f"{run / 'spiral.spice'} holds {len(values)} capacitors to sub, not one")
        magic = float(values[0][0]) * (1000 if values[0][1] == "p" else 1)
        stated = spiral.oxide_capacitance(spiral.geometry(w, s, d, turns)) * 1e15
        print(f"| {w}, {s}, {d} | {turns} | {stated:.1f} | {magic:.1f} | {stated / magic:.3f} |")


def main():
    parser = argparse.ArgumentParser(description="the tables of doc/spiral_model.md")
    parser.add_argument("--runs", default=ROOT / "build" / "figures" / "spiral_model")
    arguments = parser.parse_args()
    model_tables()
    floor_table()
    print()
    magic_table(arguments.runs)


if __name__ == "__main__":
    main()

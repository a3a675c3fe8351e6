import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "layout"))

import draw  # noqa: E402
from grelna import spiral  # noqa: E402

SIZES = ((8, 2.1, 150, 3), (8, 2.1, 150, 6), (10, 2.1, 200, 5), (6, 2.5, 120, 7), (12, 2.1, 250, 6))
CORNERS = (("tt", 27, "typ"), ("ss_hot", 85, "wcs"), ("ff_cold", -20, "bcs"))
FREQUENCY = 2.44e9
MAGIC = """gds read {gds}
load spiral
extract all
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice
quit -noprompt
"""


def one_port_q(pi):
    """Q of the spiral with its port 2 and the substrate grounded, which counts the substrate's loss."""
    impedance = 1 / pi.admittance(FREQUENCY)[0, 0]
    return impedance.imag / impedance.real


def model_table():
    print("| w, s, d (um) | Turns | L (nH) | Rs tt (ohm) | Q tt | Q ss_hot | Q ff_cold | Cp each side (fF) "
          "| Rp each side (ohm) | Q tt, port 2 grounded |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    for w, s, d, turns in SIZES:
        stated = {name: spiral.model(w, s, d, turns, FREQUENCY, temperature, corner)
                  for name, temperature, corner in CORNERS}
        typical = stated["tt"]
        print(f"| {w}, {s}, {d} | {turns} | {typical.l * 1e9:.2f} | {typical.rs:.2f} | {typical.q(FREQUENCY):.1f} "
              f"| {stated['ss_hot'].q(FREQUENCY):.1f} | {stated['ff_cold'].q(FREQUENCY):.1f} "
              f"| {typical.cp1 * 1e15:.1f} | {typical.rp1:.0f} | {one_port_q(typical):.1f} |")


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
    model_table()
    print()
    magic_table(arguments.runs)


if __name__ == "__main__":
    main()

import argparse
import importlib.util
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from grelna import bench, corners, netlist, ngspice
from grelna.design import DesignError, load

ROOT = Path(__file__).resolve().parents[2]

SPEC = importlib.util.spec_from_file_location("ip3", ROOT / "benches" / "ip3.py")
POST = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(POST)

OUTPUTS = [POST.TONES, POST.SMALL, POST.LARGE]
CORNERS = ("tt", "ff_cold")
BYPASSED = {"x": "node x", "cascode": "cascode gate"}
CHOKED = {"gate": "M1 gate", "gate3": "M3 gate"}
CHOKES_UH = (1, 10)
GAIN_MOVE_DB = 0.5


def ip3_run(deck, corner, cells, folder):
    ngspice.run(bench.standalone(deck, corner, cells), folder, "bench.sp", OUTPUTS)


def small_level(folder):
    tones = POST.read_tones(folder / POST.TONES)
    return POST.measure(folder / POST.SMALL, tones, POST.common_period(*tones))


def tone_gain(level):
    return sum(level.fundamental[side] - level.pin[side] for side in range(2)) / 2


def held_cells(built, folder, elements):
    shutil.copytree(built / "cells", folder, dirs_exist_ok=True)
    path = folder / "bias.spice"
    text = path.read_text()
    if text.count(".ends bias") != 1:
        raise DesignError(f"{path} does not end the subcircuit bias once")
    path.write_text(text.replace(".ends bias", f"{elements}\n.ends bias"))
    return folder


def without_bypass(built, folder):
    shutil.copytree(built / "cells", folder, dirs_exist_ok=True)
    path = folder / "bias.spice"
    lines = path.read_text().splitlines(keepends=True)
    kept = [line for line in lines if not line.startswith("XMCX")]
    if len(kept) == len(lines):
        raise DesignError(f"{path} holds no MCX to take out")
    path.write_text("".join(kept))
    return folder


def cases(built, runs):
    found = {"clean": ("clean", built / "cells"),
             "unbypassed": ("without MCX", without_bypass(built, runs / "cells" / "unbypassed"))}
    for node, name in BYPASSED.items():
        found[node] = (f"{name}, 1 uF", held_cells(built, runs / "cells" / node, f"chold {node} vss 1u"))

    # The RF gates are held through a choke in series, which holds the node at the tone spacing and leaves the
    # carrier nearly unloaded. 1 ohm in series damps the hold's own resonance near 159 kHz, which the tones' onset
    # rang up at the M3 gate at ff_cold without it.
    for node, name in CHOKED.items():
        for choke in CHOKES_UH:
            elements = f"chold {node} choke 1u\nrhold choke damped 1\nlhold damped vss {choke}u"
            found[f"{node}_{choke}uh"] = (f"{name}, 1 uF and {choke} uH",
                                         held_cells(built, runs / "cells" / f"{node}_{choke}uh", elements))
    return found


def run_all(deck, known, runs, known_cases, jobs):
    # two runs at a time, one ngspice thread each
    with ThreadPoolExecutor(2) as pool:
        list(pool.map(lambda job: ip3_run(deck, known[job[0]], known_cases[job[1]][1], runs / job[0] / job[1]),
                      jobs))
    return {job: small_level(runs / job[0] / job[1]) for job in jobs}


def main():
    parser = argparse.ArgumentParser(description="third-order products at rfout without the bypass MCX and with one "
                                                 "bias node held at a time")
    parser.add_argument("--design", default=ROOT / "design" / "lna.toml")
    parser.add_argument("--runs", default=ROOT / "build" / "figures" / "ip3_nodes")
    arguments = parser.parse_args()
    runs = Path(arguments.runs)
    design = load(arguments.design)
    known = corners.load(ROOT / "signoff" / "lna.limits.toml")
    built = runs / "built"
    netlist.write_cells(design, built / "cells")
    netlist.write_benches(design, built / "benches", ROOT / "benches")
    deck = (built / "benches" / "ip3.sp").read_text()
    known_cases = cases(built, runs)

    # the 10 uH chokes only where 1 uH moves the tone gain too far
    first = ["clean", "unbypassed", *BYPASSED, *(f"{node}_{CHOKES_UH[0]}uh" for node in CHOKED)]
    levels = run_all(deck, known, runs, known_cases, [(corner, case) for corner in CORNERS for case in first])
    moved = [(corner, f"{node}_{CHOKES_UH[1]}uh") for corner in CORNERS for node in CHOKED
             if abs(tone_gain(levels[corner, f"{node}_{CHOKES_UH[0]}uh"]) - tone_gain(levels[corner, "clean"]))
             > GAIN_MOVE_DB]
    levels.update(run_all(deck, known, runs, known_cases, moved))

    print("| Corner | Case | Lower product (dBm) | Upper product (dBm) | Lower fall (dB) | Upper fall (dB) "
          "| IIP3 (dBm) | OIP3 (dBm) | Tone gain (dB) | Gain change (dB) |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    for corner in CORNERS:
        clean = levels[corner, "clean"]
        for case, (name, _) in known_cases.items():
            if (corner, case) not in levels:
                continue
            level = levels[corner, case]
            iip3, oip3 = POST.intercepts(level)
            falls = [clean.product[side] - level.product[side] for side in range(2)]
            change = tone_gain(level) - tone_gain(clean)
            if abs(change) > GAIN_MOVE_DB:
                name += f", gain moves more than {GAIN_MOVE_DB:g} dB"
            print(f"| {corner} | {name} | {level.product[0]:.2f} | {level.product[1]:.2f} | {falls[0]:.2f} "
                  f"| {falls[1]:.2f} | {min(iip3):.2f} | {min(oip3):.2f} | {tone_gain(level):.2f} | {change:.2f} |")


if __name__ == "__main__":
    try:
        main()
    except DesignError as error:
        raise SystemExit(f"doc/figures/ip3_nodes.py: {error}")

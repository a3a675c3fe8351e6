import argparse
import math
import re
import shutil
import sys
import time
from dataclasses import replace
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tests"))

from bench_cases import uncoupled  # noqa: E402
from grelna import bench, corners, devices, netlist, spiral, stage  # noqa: E402
from grelna.design import SpiralSize, load  # noqa: E402

BOLTZMANN = 1.380649e-23
T0 = 290.0

# the spiral that the fault ls_halved puts in, and where it moves its cell, as tests/faults/ls_halved.patch writes them
HALF_LS = SpiralSize(16.0, 6.1, 307.35, 1)
HALF_LS_X_UM = 169.8

GROUPS = (("source", ("rsource",)), ("pad and Cin", ("xlna.xpad",)), ("Lg", ("xlna.xlg",)),
          ("M1", ("xlna.xpair.xm1",)), ("M2", ("xlna.xpair.xm2",)), ("Ls", ("xlna.xls",)),
          ("gate feeds and bias", ("xlna.xbias",)), ("Ld1 and Rd1", ("xlna.xld1", "xlna.xsecond.xrd1")),
          ("M3, Ld2 and the divider", ("xlna.xsecond", "xlna.xld2")))
GM_PROBE = """* Gm of the input stage, the AC current into the cascode per volt of source EMF
vsupply vdd 0 {vdd}
vsource source 0 dc 0 ac 1
rsource source rfin 50
%s
rload rfout 0 50
xlna rfin rfout vdd 0 0 0 0 0 0 0 0 lna
.control
pre_set num_threads=1
ac lin 3 2.43e9 2.45e9
let gm_ms = mag(i(v.xlna.vprobe)[1]) * 1e3
print gm_ms
.endc
.end
"""


def build(design, folder):
    netlist.write_cells(design, folder / "cells")
    netlist.write_benches(design, folder / "benches", ROOT / "benches")
    return {name: (folder / "benches" / f"{name}.sp").read_text() for name in netlist.BENCHES}


def figures(design, corner, folder):
    decks = build(design, folder)
    cells = folder / "cells"
    sp = bench.run(decks["sp"], corner, cells, folder / f"sp_{corner.name}", ["s11_max_db", "s21_min_db"])
    noise = bench.run(decks["noise"], corner, cells, folder / f"noise_{corner.name}", ["nf_max_db", "nf_f0_db"])
    return sp | noise


def gm(design, corner, folder):
    decks = build(design, folder)
    probe = folder / "probe"
    shutil.copytree(folder / "cells", probe, dirs_exist_ok=True)
    top = (probe / "lna.spice").read_text()
    top = top.replace("XPAIR gate source cascode first vss input_pair",
                      "XPAIR gate source cascode probe vss input_pair\nvprobe probe first 0")
    (probe / "lna.spice").write_text(top)
    estimate = re.search(r"^cpad_estimate .*$", decks["sp"], flags=re.MULTILINE)[0]
    return bench.run(GM_PROBE % estimate, corner, probe, folder / f"gm_{corner.name}", ["gm_ms"])["gm_ms"]


def nf_table(design, known, runs):
    print("| Corner | NF max (dB) | NF at f0 (dB) | Run time (s) |")
    print("|---|---|---|---|")
    decks = build(design, runs / "clean")
    for corner in known.values():
        started = time.perf_counter()
        values = bench.run(decks["noise"], corner, runs / "clean" / "cells", runs / "clean" / f"nf_{corner.name}",
                           ["nf_max_db", "nf_f0_db"])
        print(f"| {corner.name} | {values['nf_max_db']:.2f} | {values['nf_f0_db']:.2f} "
              f"| {time.perf_counter() - started:.2f} |")


def summary_deck(noise_deck):
    """The noise bench at f0 with ngspice's summary of every device's output noise, and the noise figure as the
    output noise over the source's."""
    deck = re.sub(r"^(noise v\(rfout\) vsource lin .*)$", r"\1 1", noise_deck, flags=re.MULTILINE)
    centre = re.search(r"nf_db\[(\d+)\]", deck)[1]
    return deck.replace(".endc", f"let nf_ratio_db = 20 * log10(onoise_spectrum[{centre}] / onoise_rsource[{centre}])\n"
                                 "print nf_ratio_db\ndisplay\n.endc")


def contributions(design, corner, runs):
    """The share of the output noise power at f0 of each group of devices, by ngspice's noise summary."""
    decks = build(design, runs / "clean")
    folder = runs / "clean" / f"summary_{corner.name}"
    deck = summary_deck(decks["noise"])
    values = bench.run(deck, corner, runs / "clean" / "cells", folder, ["nf_f0_db", "nf_ratio_db"])

    # A device's whole output noise is the vector whose name its parts extend, such as _thermal.
    names = [line.split(":")[0].strip() for line in (folder / "ngspice.out").read_text().splitlines()
             if line.strip().startswith("onoise_") and ":" in line]
    totals = [name for name in names if name != "onoise_spectrum" and " " not in name
              and any(other.startswith(name + "_") for other in names)]
    writer = deck.replace("display\n", "wrdata contributions.txt " + " ".join(totals) + "\n")
    bench.run(writer, corner, runs / "clean" / "cells", folder, ["nf_ratio_db"], ["contributions.txt"])
    rows = [row.split() for row in (folder / "contributions.txt").read_text().splitlines() if row.strip()]
    words = next(row for row in rows if abs(float(row[0]) - design.input.f0_ghz * 1e9) < 1e3)
    powers = {name: float(words[2 * index + 1]) ** 2 for index, name in enumerate(totals)}
    total = sum(powers.values())
    shares = {group: 0.0 for group, _ in GROUPS}
    for name, power in powers.items():
        path = name.removeprefix("onoise_").split(".", 1)[-1]
        group = next((group for group, prefixes in GROUPS if path.startswith(prefixes)), "other")
        shares[group] = shares.get(group, 0.0) + power
    return values, {group: power / total for group, power in shares.items()}


def contributions_table(design, known, runs):
    found = {name: contributions(design, known[name], runs) for name in ("tt", "ss_hot")}
    print("| Part | tt | ss_hot |")
    print("|---|---|---|")
    for group in found["tt"][1]:
        print(f"| {group} | {found['tt'][1][group] * 100:.1f} % | {found['ss_hot'][1].get(group, 0) * 100:.1f} % |")
    print()
    print("| Corner | NF at f0, 4kT0R (dB) | NF at f0, output noise over the source's (dB) |")
    print("|---|---|---|")
    for name, (values, _) in found.items():
        print(f"| {name} | {values['nf_f0_db']:.3f} | {values['nf_ratio_db']:.3f} |")


def hand_estimate(design, known, tables):
    """(3.34) with (3.33) and (3.35) of the reference thesis from the device tables at tt, with and without Cex."""
    sized = stage.size(design, known["tt"], tables)
    network = sized.network
    print("| Form | Effective fT (GHz) | Drain noise term | Gate noise term | (Rlg + Rg + Rls) / Rs | NF (dB) |")
    print("|---|---|---|---|---|---|")
    for label, capacitance in (("(3.35) with Cgs of M1", network.cgs),
                               ("(3.35) with Cgs and Cex", network.cgs + network.cex)):
        terms = stage.noise_factor(sized, capacitance)
        print(f"| {label} | {terms['ft_hz'] / 1e9:.2f} | {terms['drain']:.3f} | {terms['gate']:.3f} "
              f"| {terms['losses']:.3f} | {10 * math.log10(terms['factor']):.2f} |")


PAD = ".subckt lna rfin rfout vdd vss d[4] d[3] d[2] d[1] d[0] ld rst_n\nrfirst rfin middle 8.578644\n" \
      "rsecond middle rfout 8.578644\nrleg middle vss 141.421356\n.ends lna\n"


def sp_noise(sp_deck):
    return sp_deck[:sp_deck.index("sp lin")] + ("sp lin 3 2.43e9 2.45e9 1\nlet nf_sp_db = real(NF[1])\n"
                                                "print nf_sp_db\n.endc\n.end\n")


def cross_check_table(design, known, runs):
    decks = build(design, runs / "clean")
    pad = runs / "pad" / "cells"
    pad.mkdir(parents=True, exist_ok=True)
    (pad / "lna.spice").write_text(PAD)
    print("| Case | Corner | Bench (dB) | 1 + (L - 1) T / 290 K (dB) | ngspice .sp (dB) | .sp brought to 290 K (dB) |")
    print("|---|---|---|---|---|---|")
    cases = (("3 dB pad", pad, "ss_hot"), ("3 dB pad", pad, "ff_cold"), ("block at f0", runs / "clean" / "cells", "tt"),
             ("block at f0", runs / "clean" / "cells", "ss_hot"))
    for label, cells, name in cases:
        corner = known[name]
        folder = runs / "cross" / f"{label.replace(' ', '_')}_{name}"
        # the pad holds no spirals for the couplings to name
        chosen = {kind: uncoupled(deck) if cells == pad else deck for kind, deck in decks.items()}
        noise = bench.run(chosen["noise"], corner, cells, folder / "noise", ["nf_max_db", "nf_f0_db"])
        heated = bench.run(sp_noise(chosen["sp"]), corner, cells, folder / "sp", ["nf_sp_db"])["nf_sp_db"]
        kelvin = corner.temp + 273.15
        brought = 10 * math.log10(1 + (10 ** (heated / 10) - 1) * kelvin / T0)
        hand = f"{10 * math.log10(1 + kelvin / T0):.4f}" if label == "3 dB pad" else ""
        print(f"| {label} | {name} | {noise['nf_f0_db']:.4f} | {hand} | {heated:.4f} | {brought:.4f} |")


def rfmode_table(design, known, runs):
    print("| M1 | Corner | S11 max (dB) | S21 min (dB) | NF max (dB) | Gm (mS) |")
    print("|---|---|---|---|---|---|")
    for rfmode in (0, 1):
        varied = replace(design, m1=replace(design.m1, rfmode=rfmode))
        for name in ("tt", "ss_hot"):
            folder = runs / f"rfmode_{rfmode}"
            values = figures(varied, known[name], folder)
            print(f"| rfmode={rfmode} | {name} | {values['s11_max_db']:.2f} | {values['s21_min_db']:.2f} "
                  f"| {values['nf_max_db']:.2f} | {gm(varied, known[name], folder):.2f} |")


def fault_table(design, known, runs):
    faults = {"none": design,
              "ls_halved": replace(design, spirals=dict(design.spirals, ls=HALF_LS),
                                   floorplan=dict(design.floorplan,
                                                  ls=replace(design.floorplan["ls"], x_um=HALF_LS_X_UM))),
              "input_width_halved": replace(design, m1=replace(design.m1, w_um=design.m1.w_um / 2,
                                                                fingers=design.m1.fingers // 2))}
    print("| Fault | Corner | S11 max (dB) | S21 min (dB) | NF max (dB) |")
    print("|---|---|---|---|---|")
    for name, varied in faults.items():
        for corner in known.values():
            values = figures(varied, corner, runs / f"fault_{name}")
            print(f"| {name} | {corner.name} | {values['s11_max_db']:.2f} | {values['s21_min_db']:.2f} "
                  f"| {values['nf_max_db']:.2f} |")
    half = spiral.model(*(getattr(HALF_LS, key) for key in ("w_um", "s_um", "d_um", "nr_r")), 2.44e9)
    print(f"\nls_halved spiral: L = {half.l * 1e9:.4f} nH")


def ls_estimate(design, known, tables):
    """The hand estimate of R7: the real part that Ls gives at f0, and the reactance it adds."""
    sized = stage.size(design, known["tt"], tables)
    network = sized.network
    omega = 2 * math.pi * sized.frequency
    real = network.gm * network.ls / (network.cgs + network.cex)
    reactance = omega * network.ls
    impedance = complex(50 - real / 2, -reactance / 2)
    reflection = abs((impedance - 50) / (impedance + 50))
    print(f"gm Ls / (Cgs + Cex) = {real:.2f} ohm, omega Ls = {reactance:.2f} ohm, Zin with Ls halved = "
          f"{impedance.real:.1f} {impedance.imag:+.1f}j ohm, S11 = {20 * math.log10(reflection):.2f} dB")


def main():
    parser = argparse.ArgumentParser(description="the noise, rfmode and fault tables of doc/block.md")
    parser.add_argument("--runs", default=ROOT / "build" / "figures" / "noise")
    parser.add_argument("--tables", default=ROOT / "build" / "tables")
    arguments = parser.parse_args()
    runs = Path(arguments.runs)
    design = load(ROOT / "design" / "lna.toml")
    known = corners.load(ROOT / "signoff" / "lna.limits.toml")
    devices.check_model(design.m1.model)
    nf_table(design, known, runs)
    print()
    contributions_table(design, known, runs)
    print()
    cross_check_table(design, known, runs)
    print()
    hand_estimate(design, known, Path(arguments.tables))
    print()
    rfmode_table(design, known, runs)
    print()
    fault_table(design, known, runs)
    print()
    ls_estimate(design, known, Path(arguments.tables))


if __name__ == "__main__":
    try:
        main()
    except devices.DeviceError as error:
        raise SystemExit(f"doc/figures/noise.py: {error}")

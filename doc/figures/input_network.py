import argparse
import math
import time
from dataclasses import replace
from pathlib import Path

from scipy.optimize import brentq

from grelna import corners, design, devices, spiral, stage

ROOT = Path(__file__).resolve().parents[2]
CP_FF = (0, 50, 100, 200)
WIDTHS = ((20.0, 10), (40.0, 20), (80.0, 40))
GATE_INDUCTANCES_NH = (5.0, 10.0, 15.0, 20.0, 25.0)
CORNERS = ("tt", "ss_hot")

# the series Q of both spirals at commit ab0b6ba, before the spiral model existed
FIXED_Q = 8.5


def thesis_study(sized, tables):
    """The forms of 5.2.2 with Cp at the gate, for M1 at its design size, Lg off chip and ideal."""
    chosen = sized.design
    section = chosen.input
    omega = 2 * math.pi * section.f0_ghz * 1e9
    point = devices.open_table(tables, chosen.m1.model, sized.corner.name).at_current(
        chosen.m1.l_um, section.m1_vds_v, chosen.stack_current_ua / chosen.m1.w_um, width_um=chosen.m1.w_um)
    gm = point["gm_ms_per_um"] * chosen.m1.w_um * 1e-3
    cgs = point["cgg_ff_per_um"] * chosen.m1.w_um * 1e-15
    rg = sized.network.rg
    ls = stage.match_ls(stage.Z0, gm, cgs, rg)
    lg = stage.lg_for_resonance(omega, ls, cgs)
    print(f"M1 at {sized.corner.name}: gm = {gm * 1e3:.3f} mS, Cgg = {cgs * 1e15:.2f} fF, rg = {rg:.2f} ohm, "
          f"Ls = {ls * 1e9:.3f} nH and Lg = {lg * 1e9:.2f} nH from (3.16) and (3.17)")
    print()
    print("| Cp (fF) | f0 by (5.2) (GHz) | Re(Zin) by (5.1) (ohm) | S11 at that f0 (dB) | gain peak by (5.4) (GHz) "
          "| Gm by (5.3) (mS) | Ls for a new match (nH) | Lg for a new match (nH) | Gm at the new match (mS) |")
    print("|---|---|---|---|---|---|---|---|---|")
    for cp_ff in CP_FF:
        cp = cp_ff * 1e-15
        centre = stage.resonance(lg, ls, cgs, cp)
        real = stage.input_resistance(centre, lg, ls, cgs, gm, rg, cp)
        peak = stage.gain_peak(lg, ls, cgs, gm, stage.Z0, cp)
        effective = stage.effective_gm(peak, lg, ls, cgs, gm, stage.Z0, rg, cp)

        def mismatch(new_ls):
            new_lg = stage.lg_for_resonance(omega, new_ls, cgs, cp)
            return stage.input_resistance(omega, new_lg, new_ls, cgs, gm, rg, cp) - stage.Z0

        new_ls = brentq(mismatch, 1e-12, 1 / (omega ** 2 * cgs) * 0.999)
        new_lg = stage.lg_for_resonance(omega, new_ls, cgs, cp)
        new_peak = stage.gain_peak(new_lg, new_ls, cgs, gm, stage.Z0, cp)
        new_gm = stage.effective_gm(new_peak, new_lg, new_ls, cgs, gm, stage.Z0, rg, cp)
        print(f"| {cp_ff} | {centre / 2 / math.pi / 1e9:.3f} | {real:.1f} | {stage.reflection_db(real):.1f} "
              f"| {peak / 2 / math.pi / 1e9:.3f} | {effective * 1e3:.1f} | {new_ls * 1e9:.2f} | {new_lg * 1e9:.2f} "
              f"| {new_gm * 1e3:.1f} |")


def change_study(chosen, known, tables):
    """The solved match with the fixed Q of commit ab0b6ba, with the spirals' series elements alone, and with their
    substrate branches too."""
    print("| Corner | Spirals | Lg (nH) | Rlg (ohm) | Rls (ohm) | Cex (fF) | Ls (nH) | Gm (mS) | S11 at 2.40 GHz (dB) "
          "| S11 at 2.48 GHz (dB) |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    for corner in CORNERS:
        sized = stage.size(chosen, known[corner], tables)
        base, _, _, spirals = stage.base_network(chosen, known[corner], tables)
        omega = 2 * math.pi * sized.frequency
        lg = chosen.input.lg_nh * 1e-9
        bare = replace(base, lg_cox=0.0, ls_cox=0.0)
        forms = (("Q of 8.5, no substrate branches", replace(bare, lg=lg, rlg=omega * lg / FIXED_Q), FIXED_Q),
                 ("stated L and Rs, no substrate branches", bare, spirals["ls"].q()),
                 ("stated model with its substrate branches", base, spirals["ls"].q()))
        for name, network, ls_q in forms:
            values = stage.figures(replace(sized, network=stage.solve(network, sized.frequency, ls_q)))
            print(f"| {corner} | {name} | {values['lg_nh']:.3f} | {values['rlg_ohm']:.2f} | {values['rls_ohm']:.2f} "
                  f"| {values['cex_ff']:.1f} | {values['ls_nh']:.3f} | {values['gm_eff_ms']:.2f} "
                  f"| {values['s11_band_low_db']:.1f} | {values['s11_band_high_db']:.1f} |")


def corner_study(chosen, known, tables):
    """Ls and Cex solved at one corner, built, and run at each corner with that corner's devices and spirals."""
    solved = {corner: stage.size(chosen, known[corner], tables) for corner in CORNERS}
    print("| Solved at | Run at | Cex (fF) | Ls (nH) | Zin at f0 (ohm) | S11 at f0 (dB) | S11 at 2.40 GHz (dB) "
          "| S11 at 2.48 GHz (dB) | Gm (mS) |")
    print("|---|---|---|---|---|---|---|---|---|")
    for source in CORNERS:
        built = solved[source].network
        for corner in CORNERS:
            sized = solved[corner]
            rls = 2 * math.pi * sized.frequency * built.ls / sized.spirals["ls"].q()
            network = replace(sized.network, ls=built.ls, cex=built.cex, rls=rls)
            values = stage.figures(replace(sized, network=network))
            print(f"| {source} | {corner} | {values['cex_ff']:.1f} | {values['ls_nh']:.3f} "
                  f"| {values['zin_re_ohm']:.1f} {values['zin_im_ohm']:+.1f}j | {values['s11_f0_db']:.1f} "
                  f"| {values['s11_band_low_db']:.1f} | {values['s11_band_high_db']:.1f} "
                  f"| {values['gm_eff_ms']:.2f} |")


def width_study(chosen, known, tables):
    print("| Corner | M1 width (um) | Gate resistance | Cgs (fF) | gm (mS) | Cex (fF) | Ls (nH) | Rls (ohm) "
          "| Gm (mS) | S11 at 2.40 GHz (dB) | S11 at 2.48 GHz (dB) |")
    print("|---|---|---|---|---|---|---|---|---|---|---|")
    for corner in CORNERS:
        for width, fingers in WIDTHS:
            for nqs in (False, True):
                if nqs and width != chosen.m1.w_um:
                    continue
                varied = replace(chosen, m1=replace(chosen.m1, w_um=width, fingers=fingers),
                                 input=replace(chosen.input, nqs_gate=nqs))
                try:
                    values = stage.figures(stage.size(varied, known[corner], tables))
                except stage.StageError as error:
                    print(f"| {corner} | {width:g} | | | | no match: {error} | | | | | |")
                    continue
                form = f"{values['rg_ohm']:.1f} ohm, {'poly and NQS' if nqs else 'poly'}"
                print(f"| {corner} | {width:g} | {form} | {values['cgs_ff']:.1f} | {values['gm_ms']:.2f} "
                      f"| {values['cex_ff']:.0f} | {values['ls_nh']:.2f} | {values['rls_ohm']:.2f} "
                      f"| {values['gm_eff_ms']:.2f} | {values['s11_band_low_db']:.1f} "
                      f"| {values['s11_band_high_db']:.1f} |")


def lg_study(chosen, known, tables):
    """Each Lg on the spiral that grelna spiral finds for it at its default corner, with the design's ls spiral."""
    judged = known["ss_hot"]
    frequency = chosen.input.f0_ghz * 1e9
    print("| Lg (nH) | Spiral w, s, d (um), turns | Corner | Rlg (ohm) | Q of Lg | Cex (fF) | Ls (nH) | Rls (ohm) "
          "| Gm (mS) | S11 at 2.40 GHz (dB) | S11 at 2.48 GHz (dB) |")
    print("|---|---|---|---|---|---|---|---|---|---|---|")
    for lg in GATE_INDUCTANCES_NH:
        try:
            found = spiral.search(lg, frequency, temp_c=judged.temp, res=judged.res)
        except spiral.SpiralError as error:
            print(f"| {lg:g} | no spiral: {error} | | | | | | | | | |")
            continue
        size = design.SpiralSize(found.w_um, found.s_um, found.d_um, found.turns)
        varied = replace(chosen, input=replace(chosen.input, lg_nh=lg), spirals=dict(chosen.spirals, lg=size))
        shape = f"{size.w_um:g}, {size.s_um:g}, {size.d_um:g}, {size.nr_r}"
        for corner in CORNERS:
            try:
                sized = stage.size(varied, known[corner], tables)
            except stage.StageError as error:
                print(f"| {lg:g} | {shape} | {corner} | | | no match: {error} | | | | | |")
                continue
            values = stage.figures(sized)
            print(f"| {lg:g} | {shape} | {corner} | {values['rlg_ohm']:.1f} | {values['lg_q']:.1f} "
                  f"| {values['cex_ff']:.0f} | {values['ls_nh']:.2f} | {values['rls_ohm']:.2f} "
                  f"| {values['gm_eff_ms']:.2f} | {values['s11_band_low_db']:.1f} "
                  f"| {values['s11_band_high_db']:.1f} |")


def cross_check(chosen, known, tables, folder):
    print("| Corner | Resonance, equations (GHz) | Resonance, ngspice (GHz) | Re(Zin) at f0, equations (ohm) "
          "| Re(Zin) at f0, ngspice (ohm) | S11 at f0, ngspice (dB) | S11 at 2.40 and 2.48 GHz, ngspice (dB) "
          "| M1 current, ngspice (uA) | Run time (s) |")
    print("|---|---|---|---|---|---|---|---|---|")
    for corner in CORNERS:
        sized = stage.size(chosen, known[corner], tables)
        start = time.perf_counter()
        checked = stage.ac_check(sized, Path(folder) / corner)
        seconds = time.perf_counter() - start
        print(f"| {corner} | {sized.frequency / 1e9:.4f} | {checked['resonance_ghz']:.4f} "
              f"| {sized.network.zin(sized.frequency).real:.2f} | {checked['zin_re_ohm']:.2f} "
              f"| {checked['s11_f0_db']:.1f} | {checked['s11_band_low_db']:.1f} and {checked['s11_band_high_db']:.1f} "
              f"| {checked['m1_id_ua']:.1f} | {seconds:.2f} |")


def main():
    parser = argparse.ArgumentParser(description="the tables of doc/input_network.md")
    parser.add_argument("--design", default=ROOT / "design" / "lna.toml")
    parser.add_argument("--tables", default=ROOT / "build" / "tables")
    parser.add_argument("--limits", default=ROOT / "signoff" / "lna.limits.toml")
    parser.add_argument("--runs", default=ROOT / "build" / "figures" / "input_network")
    arguments = parser.parse_args()
    chosen = design.load(arguments.design)
    known = corners.load(arguments.limits)

    thesis_study(stage.size(chosen, known["tt"], arguments.tables), arguments.tables)
    print()
    change_study(chosen, known, arguments.tables)
    print()
    corner_study(chosen, known, arguments.tables)
    print()
    width_study(chosen, known, arguments.tables)
    print()
    lg_study(chosen, known, arguments.tables)
    print()
    cross_check(chosen, known, arguments.tables, arguments.runs)

if __name__ == "__main__":
    try:
        main()
    except devices.DeviceError as error:
        raise SystemExit(f"doc/figures/input_network.py: {error}")

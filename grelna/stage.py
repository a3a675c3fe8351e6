import math
import re
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy.optimize import root

from . import coupling, devices, netlist, ngspice, spiral
from .design import DesignError, write_values

Z0 = 50.0

# salicided n+ GatPoly, the target of RSNRSIL (SG13G2 Process Specification, section 2.7)
POLY_SHEET_OHM = 7.0


class StageError(Exception):
    pass


def nqs_gate_resistance(gm):
    return 1 / (5 * gm)


def poly_gate_resistance(width_um, fingers, l_um, sheet_ohm=POLY_SHEET_OHM):
    return sheet_ohm * width_um / (3 * fingers ** 2 * l_um)


def series_impedance(omega, lg, ls, cgs, gm, rg=0.0):
    return 1j * omega * (ls + lg) + 1 / (1j * omega * cgs) + gm * ls / cgs + rg


def match_ls(rs, gm, cgs, rg=0.0):
    return (rs - rg) * cgs / gm


def resonance(lg, ls, cgs, cp=0.0):
    return 1 / math.sqrt((ls + lg) * cgs + lg * cp)


def lg_for_resonance(omega, ls, cgs, cp=0.0):
    return (1 / omega ** 2 - ls * cgs) / (cgs + cp)


def input_resistance(omega, lg, ls, cgs, gm, rg=0.0, cp=0.0):
    total = cgs + cp
    return gm * ls / total + rg * cgs / total - gm * omega ** 2 * ls * lg * cp / total


def gain_peak(lg, ls, cgs, gm, rs, cp=0.0):
    return 1 / math.sqrt((ls + lg) * cgs + lg * cp + gm * ls * cp * rs)


def effective_gm(omega, lg, ls, cgs, gm, rs, rg=0.0, cp=0.0):
    return (gm / cgs / omega) / (rs * (1 + cp / cgs) + (gm * ls / cgs + rg) * (1 - omega ** 2 * cp * lg))


def voltage_gain(omega_t, omega, rl, rs):
    return omega_t / omega * rl / (2 * rs)


@dataclass(frozen=True)
class Network:
    cp: float
    cin: float
    lg: float
    rlg: float
    rg: float
    cex: float
    cgs: float
    cgd: float
    cgb: float
    cdb: float
    gm: float
    gmb: float
    gds: float
    ls: float
    rls: float
    gd: float
    cd: float
    lg_cox: float
    lg_rsub: float
    lg_csub: float
    ls_cox: float
    ls_rsub: float
    ls_csub: float
    m_lg_ls: float = 0.0

    def zd(self, frequency):
        return 1 / (self.gd + 2j * math.pi * frequency * self.cd)

    def lg_shunt(self, frequency):
        return spiral.shunt_admittance(frequency, self.lg_cox, self.lg_rsub, self.lg_csub)

    def ls_shunt(self, frequency):
        return spiral.shunt_admittance(frequency, self.ls_cox, self.ls_rsub, self.ls_csub)

    def _solve(self, frequency, source=None):
        omega = 2 * math.pi * frequency
        rfin, middle, gate, source_node, drain = 0, 1, 2, 4, 5
        inner = 3 if self.rg > 0 else gate
        matrix = np.zeros((6, 6), dtype=complex)

        def branch(first, second, admittance):
            for node, other in ((first, second), (second, first)):
                if node is not None:
                    matrix[node, node] += admittance
                    if other is not None:
                        matrix[node, other] -= admittance

        branch(rfin, None, 1j * omega * self.cp)
        branch(rfin, middle, 1j * omega * self.cin)
        branch(middle, None, self.lg_shunt(frequency))
        branch(gate, None, self.lg_shunt(frequency))
        if self.rg > 0:
            branch(gate, inner, 1 / self.rg)
        else:
            matrix[3, 3] = 1
        branch(gate, source_node, 1j * omega * self.cex)
        branch(inner, source_node, 1j * omega * self.cgs)
        branch(inner, drain, 1j * omega * self.cgd)
        branch(inner, None, 1j * omega * self.cgb)
        branch(drain, None, 1j * omega * self.cdb + self.gd + 1j * omega * self.cd)

        # Lg from the middle to the gate and Ls from the source to ground, coupled by their mutual inductance
        impedance = np.array([[self.rlg + 1j * omega * self.lg, 1j * omega * self.m_lg_ls],
                              [1j * omega * self.m_lg_ls, self.rls + 1j * omega * self.ls]])
        try:
            coupled = np.linalg.inv(impedance)
        except np.linalg.LinAlgError:
            raise StageError(f"Lg and Ls are singular with M = {self.m_lg_ls:.4g} H at "
                             f"{frequency / 1e9:g} GHz") from None
        ports = ((middle, gate), (source_node, None))
        for row, (plus, minus) in enumerate(ports):
            for column, (other_plus, other_minus) in enumerate(ports):
                for node, sign in ((plus, 1), (minus, -1)):
                    if node is None:
                        continue
                    for other, other_sign in ((other_plus, 1), (other_minus, -1)):
                        if other is not None:
                            matrix[node, other] += sign * other_sign * coupled[row, column]

        # the grounded end of Ls shorts its second substrate branch
        branch(source_node, None, self.ls_shunt(frequency))

        # drain current of M1, gm vgs + gmb vbs + gds vds, flowing from drain to source
        for node, sign in ((drain, 1), (source_node, -1)):
            matrix[node, inner] += sign * self.gm
            matrix[node, source_node] -= sign * (self.gm + self.gmb + self.gds)
            matrix[node, drain] += sign * self.gds

        current = np.zeros(6, dtype=complex)
        current[rfin] = 1.0
        if source is not None:
            matrix[rfin, rfin] += 1 / source
            current[rfin] = 1 / source
        try:
            return np.linalg.solve(matrix, current)
        except np.linalg.LinAlgError:
            raise StageError(f"the input network is singular at {frequency / 1e9:g} GHz") from None

    def zin(self, frequency):
        return complex(self._solve(frequency)[0])

    def transconductance(self, frequency, rs=Z0):
        voltages = self._solve(frequency, rs)
        return complex(voltages[5] / self.zd(frequency))


def reflection(impedance, z0=Z0):
    return (impedance - z0) / (impedance + z0)


def reflection_db(impedance, z0=Z0):
    magnitude = abs(reflection(impedance, z0))
    return 20 * math.log10(magnitude) if magnitude > 0 else -math.inf


def _series_needed(base, frequency, z0):
    """The impedance that Lg's series branch and the gate side must show for a match behind Cp, Cin and Lg's
    substrate branch at Cin."""
    omega = 2 * math.pi * frequency
    middle = 1 / (1 / z0 - 1j * omega * base.cp) - 1 / (1j * omega * base.cin)
    return 1 / (1 / middle - base.lg_shunt(frequency))


def _guess(base, frequency, z0):
    omega = 2 * math.pi * frequency
    gate = _series_needed(base, frequency, z0) - (base.rlg + 1j * omega * base.lg)
    needed = 1 / (1 / gate - base.lg_shunt(frequency))
    real = max(needed.real - base.rg, 1.0)
    slope = omega * real / base.gm
    total = (needed.imag + math.sqrt(needed.imag ** 2 + 4 * slope / omega)) / (2 * slope)
    return [real * total / base.gm * 1e9, (total - base.cgs) * 1e15]


def solve(base, frequency, ls_q, z0=Z0):
    omega = 2 * math.pi * frequency

    def network(ls_nh, cex_ff):
        ls = ls_nh * 1e-9
        return replace(base, ls=ls, cex=cex_ff * 1e-15, rls=omega * ls / ls_q)

    def residual(unknowns):
        impedance = network(*unknowns).zin(frequency)
        return [(impedance.real - z0) / z0, impedance.imag / z0]

    result = root(residual, _guess(base, frequency, z0), method="hybr", options={"xtol": 1e-13})
    ls_nh, cex_ff = result.x
    where = f"{z0:g} ohm at {frequency / 1e9:g} GHz with Lg = {base.lg * 1e9:.4g} nH and Cp = {base.cp * 1e15:.4g} fF"
    # hybr can report slow progress at a root that already holds to rounding, so the residual decides
    if not np.all(np.isfinite(result.x)) or max(abs(value) for value in residual(result.x)) > 1e-9:
        raise StageError(f"no Ls and Cex match {where}: {result.message}")
    if ls_nh <= 0:
        raise StageError(f"no Ls of more than 0 matches {where}, since the match would need Ls = {ls_nh:.4g} nH. "
                         f"The losses of Lg ({base.rlg:.3g} ohm in series, and its substrate branch at the gate) and "
                         f"the gate ({base.rg:.3g} ohm) exceed the real part that the pad and Lg's substrate branch at "
                         f"Cin leave for them, {_series_needed(base, frequency, z0).real:.3g} ohm")
    if cex_ff < 0:
        raise StageError(f"no Cex of 0 or more matches {where}, since the match would need Cex = {cex_ff:.4g} fF. "
                         f"Cgs of M1 alone ({base.cgs * 1e15:.4g} fF) already needs less Lg at this frequency")
    return network(ls_nh, cex_ff)


@dataclass(frozen=True)
class Stage:
    design: object
    corner: object
    network: Network
    frequency: float
    band: tuple
    m1: dict
    m2: dict
    spirals: dict


def _section(design):
    if design.input is None:
        raise DesignError(f"design file {design.path} has no [input] section, which the input network needs")
    return design.input


def _spirals(design, corner):
    section = _section(design)
    if design.spirals is None:
        raise DesignError(f"design file {design.path} has no [spirals] section, which the input network needs")
    frequency = section.f0_ghz * 1e9
    stated = {}
    for name in ("lg", "ls"):
        size = design.spirals[name]
        stated[name] = spiral.model(size.w_um, size.s_um, size.d_um, size.nr_r, frequency, corner.temp, corner.res)

    # Take the search's own tolerance, so that every spiral that grelna spiral finds for lg_nh passes.
    offset = stated["lg"].l / (section.lg_nh * 1e-9) - 1
    if abs(offset) > spiral.L_TOLERANCE:
        raise DesignError(f"design file {design.path}: the lg spiral of [spirals] has L = "
                          f"{stated['lg'].l * 1e9:.4f} nH, which lies {offset * 100:+.3f} % from lg_nh = "
                          f"{section.lg_nh:g} nH of [input], beyond {spiral.L_TOLERANCE * 100:g} %. Search the spiral again "
                          f"with grelna spiral --l {section.lg_nh:g}")
    return stated


def _point(tables, device, corner, vds, current_ua):
    table = devices.open_table(tables, device.model, corner.name)
    return table.at_current(device.l_um, vds, current_ua / device.w_um, width_um=device.w_um)


def lg_ls_mutual(design):
    """The mutual inductance of Lg and Ls at the design's floorplan, none where the design has no floorplan."""
    if design.floorplan is None:
        return 0.0
    return next(pair.m for pair in coupling.couplings(design) if (pair.first, pair.second) == ("lg", "ls"))


def base_network(design, corner, tables):
    section = _section(design)
    spirals = _spirals(design, corner)
    m1 = _point(tables, design.m1, corner, section.m1_vds_v, design.stack_current_ua)
    m2 = _point(tables, design.m2, corner, section.m2_vds_v, design.stack_current_ua)
    width1, width2 = design.m1.w_um, design.m2.w_um
    gm = m1["gm_ms_per_um"] * width1 * 1e-3
    rg = poly_gate_resistance(width1, design.m1.fingers, design.m1.l_um)
    if section.nqs_gate:
        rg += nqs_gate_resistance(gm)
    gate, source = spirals["lg"], spirals["ls"]
    network = Network(
        cp=section.cp_ff * 1e-15,
        cin=section.cin_ff * 1e-15,
        lg=gate.l,
        rlg=gate.rs,
        rg=rg,
        cex=0.0,
        cgs=m1["cgs_ff_per_um"] * width1 * 1e-15,
        cgd=m1["cgd_ff_per_um"] * width1 * 1e-15,
        cgb=(m1["cgg_ff_per_um"] - m1["cgs_ff_per_um"] - m1["cgd_ff_per_um"]) * width1 * 1e-15,
        cdb=(m1["cdd_ff_per_um"] - m1["cgd_ff_per_um"]) * width1 * 1e-15,
        gm=gm,
        gmb=m1["gmb_ms_per_um"] * width1 * 1e-3,
        gds=m1["gds_us_per_um"] * width1 * 1e-6,
        ls=0.0,
        rls=0.0,
        # M2 with its drain at AC ground and its gate bypassed loads the drain of M1
        gd=(m2["gm_ms_per_um"] + m2["gmb_ms_per_um"]) * width2 * 1e-3 + m2["gds_us_per_um"] * width2 * 1e-6,
        cd=m2["cgs_ff_per_um"] * width2 * 1e-15,
        lg_cox=gate.cox,
        lg_rsub=gate.rsub,
        lg_csub=gate.csub,
        ls_cox=source.cox,
        ls_rsub=source.rsub,
        ls_csub=source.csub,
        m_lg_ls=lg_ls_mutual(design),
    )
    return network, m1, m2, spirals


def size(design, corner, tables):
    section = _section(design)
    base, m1, m2, spirals = base_network(design, corner, tables)
    frequency = section.f0_ghz * 1e9
    network = solve(base, frequency, spirals["ls"].q())
    return Stage(design, corner, network, frequency, tuple(edge * 1e9 for edge in section.band_ghz), m1, m2, spirals)


def figures(stage):
    network, frequency = stage.network, stage.frequency
    impedance = network.zin(frequency)
    drain = network.zd(frequency)
    low, high = stage.band
    values = {
        "f0_ghz": frequency / 1e9,
        "cp_ff": network.cp * 1e15,
        "cin_ff": network.cin * 1e15,
        "lg_nh": network.lg * 1e9,
        "rlg_ohm": network.rlg,
        "cex_ff": network.cex * 1e15,
        "cgs_ff": network.cgs * 1e15,
        "cgd_ff": network.cgd * 1e15,
        "cgb_ff": network.cgb * 1e15,
        "cdb_ff": network.cdb * 1e15,
        "gm_ms": network.gm * 1e3,
        "gmb_ms": network.gmb * 1e3,
        "gds_us": network.gds * 1e6,
        "ls_nh": network.ls * 1e9,
        "rls_ohm": network.rls,
        "rg_ohm": network.rg,
        "lg_q": stage.spirals["lg"].q(),
        "ls_q": stage.spirals["ls"].q(),
        "lg_cox_ff": network.lg_cox * 1e15,
        "lg_rsub_ohm": network.lg_rsub,
        "lg_csub_ff": network.lg_csub * 1e15,
        "ls_cox_ff": network.ls_cox * 1e15,
        "ls_rsub_ohm": network.ls_rsub,
        "ls_csub_ff": network.ls_csub * 1e15,
        "m_lg_ls_ph": network.m_lg_ls * 1e12,
        "m1_drain_load_re_ohm": drain.real,
        "m1_drain_load_im_ohm": drain.imag,
        "zin_re_ohm": impedance.real,
        "zin_im_ohm": impedance.imag,
        "s11_f0_db": reflection_db(impedance),
        "band_low_ghz": low / 1e9,
        "s11_band_low_db": reflection_db(network.zin(low)),
        "band_high_ghz": high / 1e9,
        "s11_band_high_db": reflection_db(network.zin(high)),
        "gm_eff_ms": abs(network.transconductance(frequency)) * 1e3,
        "m1_vgs_v": stage.m1["vgs_v"],
        "m2_vgs_v": stage.m2["vgs_v"],
    }
    return values


# the long-channel gate noise factor and correlation of the reference thesis's (3.33)
GATE_NOISE_DELTA = 4 / 3
GATE_CORRELATION = 0.395


def noise_factor(stage, capacitance, rs=Z0):
    """(3.34) with (3.33) and (3.35) of the reference thesis: M1's drain and gate noise at the effective fT of gm over
    the given input capacitance, and the losses Rlg, Rg and Rls over Rs."""
    network, point = stage.network, stage.m1
    omega = 2 * math.pi * stage.frequency
    omega_t = network.gm / capacitance
    gamma, alpha = point["gamma"], point["alpha"]
    drain = gamma / alpha * (omega / omega_t) ** 2 * (network.gm * rs + 2 / 5)
    gate = alpha * GATE_NOISE_DELTA / (5 * network.gm * rs) * (1 - GATE_CORRELATION ** 2)
    losses = (network.rlg + network.rg + network.rls) / rs
    return {"ft_hz": omega_t / (2 * math.pi), "drain": drain, "gate": gate, "losses": losses,
            "factor": 1 + drain + gate + losses}


def network_from_figures(values):
    frequency = values["f0_ghz"] * 1e9
    omega = 2 * math.pi * frequency
    load = 1 / complex(values["m1_drain_load_re_ohm"], values["m1_drain_load_im_ohm"])
    return Network(
        cp=values["cp_ff"] * 1e-15, cin=values["cin_ff"] * 1e-15, lg=values["lg_nh"] * 1e-9, rlg=values["rlg_ohm"],
        rg=values["rg_ohm"], cex=values["cex_ff"] * 1e-15, cgs=values["cgs_ff"] * 1e-15,
        cgd=values["cgd_ff"] * 1e-15, cgb=values["cgb_ff"] * 1e-15, cdb=values["cdb_ff"] * 1e-15,
        gm=values["gm_ms"] * 1e-3, gmb=values["gmb_ms"] * 1e-3, gds=values["gds_us"] * 1e-6,
        ls=values["ls_nh"] * 1e-9, rls=values["rls_ohm"], gd=load.real, cd=load.imag / omega,
        lg_cox=values["lg_cox_ff"] * 1e-15, lg_rsub=values["lg_rsub_ohm"], lg_csub=values["lg_csub_ff"] * 1e-15,
        ls_cox=values["ls_cox_ff"] * 1e-15, ls_rsub=values["ls_rsub_ohm"], ls_csub=values["ls_csub_ff"] * 1e-15,
        m_lg_ls=values["m_lg_ls_ph"] * 1e-12)


def write_solution(path, stage):
    values = {"ls_nh": round(stage.network.ls * 1e9, 4), "cex_ff": round(stage.network.cex * 1e15, 2)}
    return values, write_values(path, "input", values)


def crossing_near(frequency, values, target, where=""):
    signs = np.sign(values)
    starts = np.flatnonzero(signs[:-1] * signs[1:] < 0)
    if starts.size == 0:
        raise StageError(f"Im(Zin) does not cross zero from {frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz"
                         f"{where}")
    low, high = values[starts], values[starts + 1]
    crossings = frequency[starts] + (frequency[starts + 1] - frequency[starts]) * low / (low - high)
    return float(crossings[np.argmin(np.abs(crossings - target))])


def ac_check(stage, folder, points=451, span=(2.0e9, 2.9e9)):
    section = _section(stage.design)
    deck = netlist.templates.get_template("input_network.sp.j2").render(
        corner=stage.corner, kit=ngspice.kit_root(), network=stage.network, m1=stage.design.m1, m2=stage.design.m2,
        m1_vgs=stage.m1["vgs_v"] + stage.design.stack_current_ua * 1e-6 * stage.network.rls, m1_vds=section.m1_vds_v, cascode=section.m1_vds_v + stage.m2["vgs_v"],
        drain=section.m1_vds_v + section.m2_vds_v, points=points, start=f"{span[0]:g}", stop=f"{span[1]:g}")
    log = ngspice.run(deck, folder, "input_network.sp", ["zin.txt"])
    printed = dict(re.findall(r"^(m1_\w+) = (\S+)$", log, flags=re.MULTILINE))
    path = Path(folder) / "zin.txt"
    data = ngspice.read_table(path, ("frequency", "zin_re", "zin_im"), points, log, StageError)
    try:
        values = {name: float(printed[name]) for name in ("m1_id_ua", "m1_gm_ms", "m1_vds_v")}
    except (ValueError, KeyError) as error:
        raise StageError(f"ngspice run {Path(folder) / 'input_network.sp'} printed no {error} of M1. Its last "
                         f"lines:\n{ngspice.tail(log)}") from None
    frequency, impedance = data[:, 0], data[:, 1] + 1j * data[:, 2]

    resonance_hz = crossing_near(frequency, impedance.imag, stage.frequency, f" in {path}")

    def at(target):
        return complex(np.interp(target, frequency, impedance.real), np.interp(target, frequency, impedance.imag))

    centre = at(stage.frequency)
    return dict(values, resonance_ghz=resonance_hz / 1e9, zin_re_ohm=centre.real, zin_im_ohm=centre.imag,
                s11_f0_db=reflection_db(centre), s11_band_low_db=reflection_db(at(stage.band[0])),
                s11_band_high_db=reflection_db(at(stage.band[1])))

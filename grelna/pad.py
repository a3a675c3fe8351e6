import re
from pathlib import Path

from . import ngspice

# the smallest ESD diodes of the kit, one to vdd and one to vss, each with the side that faces the pad
DIODES = {"diodevdd_2kv": "anode", "diodevss_2kv": "cathode"}


class PadError(Exception):
    pass


def esd_library(kit=None):
    return (ngspice.kit_root() if kit is None else Path(kit)) / "libs.tech" / "ngspice" / "models" / "sg13g2_esd.lib"


def _parameters(text, pattern, path, what):
    found = re.search(pattern, text, flags=re.IGNORECASE | re.DOTALL)
    if not found:
        raise PadError(f"{path} holds no {what} in the form grelna reads")
    return {key.lower(): float(value) for key, value in re.findall(r"(\w+)\s*=\s*([-+\d.eE]+)", found[1])}


def junction(path, subcircuit):
    """The area and the model's zero-bias capacitance per area, built-in voltage and grading of one ESD diode."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise PadError(f"the kit's ESD library {path} can't be read ({error})") from None
    body = _parameters(text, rf"\.subckt\s+{subcircuit}\b(.*?)\.ends", path, f"subcircuit {subcircuit}")
    model = re.search(rf"\.subckt\s+{subcircuit}\b.*?\n\s*{subcircuit}\s+\S+\s+\S+\s+(\w+)", text,
                      flags=re.IGNORECASE | re.DOTALL)
    if not model or "dev_a" not in body:
        raise PadError(f"{path} gives no pad diode and area for {subcircuit}")
    values = _parameters(text, rf"\.model\s+{model[1]}\s+D\s*\((.*?)\)", path, f"diode model {model[1]}")
    missing = [key for key in ("cj0", "vj", "m") if key not in values]
    if missing:
        raise PadError(f"{path} gives {model[1]} no {', '.join(missing)}")
    return body["dev_a"], values["cj0"], values["vj"], values["m"]


def capacitance(vdd, library=None):
    """The junction capacitance that both ESD diodes put on the pad at DC 0 V, one reverse biased by vdd."""
    library = esd_library() if library is None else library
    total = 0.0
    for subcircuit, side in DIODES.items():
        area, cj0, vj, grading = junction(library, subcircuit)
        reverse = vdd if side == "anode" else 0.0
        total += area * cj0 / (1 + reverse / vj) ** grading
    return total


def estimate(budget_f, vdd, library=None):
    """The plate capacitance that the bench puts at rfin, so that it and the ESD diodes make up the budget."""
    diodes = capacitance(vdd, library)
    if diodes >= budget_f:
        raise PadError(f"the smallest ESD diodes alone put {diodes * 1e15:.1f} fF on the pad, past the budget of "
                       f"{budget_f * 1e15:.1f} fF")
    return budget_f - diodes

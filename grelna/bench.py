import re
from pathlib import Path

from . import ngspice

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "models" / "inductor2.lib"
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")

# the diode sections of the kit hold only tt, ss and ff, so the mixed corners take tt's
DIODE_PROCESSES = ("tt", "ss", "ff")

FIGURE = re.compile(r"^(\w+) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class BenchError(Exception):
    pass


def header(corner, cells, kit=None):
    """The models, the corner and the cells that signoff supplies to a bench, for a run of grelna's own."""
    kit = ngspice.kit_root() if kit is None else Path(kit)
    models = kit / "libs.tech" / "ngspice" / "models"
    diode = corner.process if corner.process in DIODE_PROCESSES else "tt"
    return "\n".join([
        f".lib {models / 'cornerMOSlv.lib'} mos_{corner.process}",
        f".lib {models / 'cornerRES.lib'} res_{corner.res}",
        f".lib {models / 'cornerCAP.lib'} cap_{corner.cap}",
        f".lib {models / 'cornerDIO.lib'} dio_{diode}",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
        f".include {MODEL}",
        *(f".include {path.resolve()}" for path in sorted(Path(cells).glob("*.spice"))),
    ])


def standalone(deck, corner, cells, kit=None):
    """The bench deck with the header after its title line and the kit's compiled models loaded before parsing."""
    kit = ngspice.kit_root() if kit is None else Path(kit)
    title, _, body = deck.partition("\n")
    if ".control" not in body:
        raise BenchError("the bench has no .control section to load the compiled models in")
    loads = "".join(f"pre_osdi {kit / 'libs.tech' / 'ngspice' / 'osdi' / name}\n" for name in OSDI)
    body = body.replace(".control\n", ".control\n" + loads, 1)
    return "\n".join([title, header(corner, cells, kit), body])


def figures(log, names, where):
    """The named figures that a bench printed as name = value."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match and match[1] in names:
            found[match[1]] = float(match[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{where} printed no {', '.join(missing)}. Its last lines:\n{ngspice.tail(log)}")
    return found


def run(deck, corner, cells, folder, names, outputs=(), kit=None):
    text = standalone(deck, corner, cells, kit)
    log = ngspice.run(text, folder, "bench.sp", outputs)
    return figures(log, names, Path(folder) / "bench.sp")

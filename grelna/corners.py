import math
from dataclasses import dataclass
from pathlib import Path

from .design import read_toml

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
SPREADS = ("typ", "wcs", "bcs")


class CornerError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str


def _value(entry, key, where):
    value = entry.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CornerError(f"{where} has no number {key}")
    return float(value)


def load(path):
    path = Path(path)
    data = read_toml(path, "limits file", CornerError)
    entries = data.get("corner")
    if not isinstance(entries, list) or not entries:
        raise CornerError(f"limits file {path} has no [[corner]] entries")

    corners = {}
    for index, entry in enumerate(entries):
        name = entry.get("name") if isinstance(entry, dict) else None
        where = f"{path} corner {index + 1} ({name})"
        if not isinstance(name, str) or not name:
            raise CornerError(f"{where} has no name")
        if name in corners:
            raise CornerError(f"{where} repeats the name {name}")
        process = entry.get("process")
        if process not in PROCESSES:
            raise CornerError(f"{where} has the process {process!r}, which is none of {', '.join(PROCESSES)}")
        res, cap = entry.get("res", "typ"), entry.get("cap", "typ")
        for key, spread in (("res", res), ("cap", cap)):
            if spread not in SPREADS:
                raise CornerError(f"{where} has {key} = {spread!r}, which is none of {', '.join(SPREADS)}")
        vdd = _value(entry, "vdd", where)
        if vdd <= 0:
            raise CornerError(f"{where} has vdd = {vdd}, which is not positive")
        temp = _value(entry, "temp", where)
        if not -273.15 < temp:
            raise CornerError(f"{where} has temp = {temp} C, below absolute zero")
        corners[name] = Corner(name, process, vdd, temp, res, cap)
    return corners


def pick(corners, name, path):
    if name not in corners:
        raise CornerError(f"corner {name!r} is not in {path}, which holds {', '.join(corners)}")
    return corners[name]

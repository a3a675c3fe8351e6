import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
DEVICES = ("m1", "m2")


class DesignError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    model: str
    w_um: float
    finger_w_um: float
    fingers: int
    l_um: float


@dataclass(frozen=True)
class Design:
    path: Path
    vdd: float
    stack_current_ua: float
    m1: Device
    m2: Device


def _number(table, key, where, integer=False):
    if key not in table:
        raise DesignError(f"{where} has no {key}")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, int if integer else (int, float)):
        raise DesignError(f"{where}.{key} must be {'an integer' if integer else 'a number'}, not {value!r}")
    if not math.isfinite(value) or value <= 0:
        raise DesignError(f"{where}.{key} must be positive, not {value!r}")
    return value


def _device(table, where):
    if not isinstance(table, dict):
        raise DesignError(f"{where} is missing")
    model = table.get("model")
    if model not in MODELS:
        raise DesignError(f"{where}.model is {model!r}, which is none of {', '.join(MODELS)}")
    device = Device(model, float(_number(table, "w_um", where)), float(_number(table, "finger_w_um", where)),
                    _number(table, "fingers", where, integer=True), float(_number(table, "l_um", where)))
    if abs(device.finger_w_um * device.fingers - device.w_um) > 1e-6:
        raise DesignError(f"{where}: {device.fingers} fingers of {device.finger_w_um} um are not w_um = {device.w_um}")
    # the kit's PCell draws no contacts on a finger off the 10 nm grid
    if abs(device.finger_w_um * 100 - round(device.finger_w_um * 100)) > 1e-6 or device.finger_w_um < 0.15:
        raise DesignError(f"{where}.finger_w_um = {device.finger_w_um} is under 0.15 um or off the 10 nm grid")
    if device.l_um < 0.13:
        raise DesignError(f"{where}.l_um = {device.l_um} is under the kit's 0.13 um")
    return device


def read_toml(path, kind, error):
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise error(f"{kind} {path} does not exist") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as problem:
        raise error(f"{kind} {path} is not valid TOML: {problem}") from None


def load(path):
    path = Path(path)
    data = read_toml(path, "design file", DesignError)
    where = str(path)
    supply, stack = data.get("supply", {}), data.get("stack", {})
    return Design(path, float(_number(supply, "vdd", f"{where} [supply]")),
                  float(_number(stack, "current_ua", f"{where} [stack]")),
                  *(_device(data.get(name), f"{where} [{name}]") for name in DEVICES))

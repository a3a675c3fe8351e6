import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

TONES = "ip3_tones.txt"
SMALL = "ip3_small.txt"
LARGE = "ip3_large.txt"
HEADER = ["time", "v(source)", "v(rfout)"]
RESISTANCE = 50.0
LEAST_SAMPLES = 16
WHOLE_HERTZ = 1e-3
STEP_TOLERANCE = 1e-3
LEAST_RISE_DB = 3.0
SLOPE_RANGE = (2.7, 3.3)
SIDES = ("lower", "upper")

# a tone's power is the square of its amplitude, which is at most twice the greatest sample
LEAST_AMPLITUDE = math.sqrt(np.finfo(float).tiny)
GREATEST_SAMPLE = math.sqrt(np.finfo(float).max) / 2


class Ip3Error(Exception):
    pass


@dataclass
class Level:
    path: Path
    pin: tuple
    fundamental: tuple
    product: tuple


def read_tones(path):
    if not path.is_file():
        raise Ip3Error(f"{path} does not exist")
    words = path.read_text().split()
    if len(words) != 2:
        raise Ip3Error(f"{path} holds '{' '.join(words)}', not the two tone frequencies")
    try:
        low, high = (float(word) for word in words)
    except ValueError:
        raise Ip3Error(f"{path}: '{' '.join(words)}' is not two numbers") from None
    if not (math.isfinite(low) and math.isfinite(high) and 0 < low < high):
        raise Ip3Error(f"{path}: the tones {low:g} and {high:g} Hz must be positive with the lower first")
    for tone in (low, high):
        if abs(tone - round(tone)) > WHOLE_HERTZ:
            raise Ip3Error(f"{path}: the tone {tone!r} Hz is not a whole number of hertz")
    if 2 * low - high <= 0:
        raise Ip3Error(f"{path}: the lower product 2 f1 - f2 of {low:g} and {high:g} Hz is not above zero")
    return low, high


def common_period(low, high):
    hertz = [round(low), round(high)]
    hertz += [2 * hertz[0] - hertz[1], 2 * hertz[1] - hertz[0]]
    return 1 / math.gcd(*hertz)


def read_waveform(path):
    if not path.is_file():
        raise Ip3Error(f"{path} does not exist")
    lines = path.read_text().rstrip().splitlines()
    if not lines:
        raise Ip3Error(f"{path} is empty")
    if lines[0].split() != HEADER:
        raise Ip3Error(f"{path}: the header '{lines[0].strip()}' is not '{' '.join(HEADER)}'")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) < len(HEADER) and number == len(lines):
            raise Ip3Error(f"{path} is cut short, its last line {number} holds {len(words)} of 3 numbers")
        if len(words) != len(HEADER):
            raise Ip3Error(f"{path}: line {number} holds {len(words)} fields, not 3")
        values = []
        for column, word in enumerate(words):
            try:
                value = float(word)
            except ValueError:
                raise Ip3Error(f"{path}: line {number} holds '{word}', which is not a number") from None
            if not math.isfinite(value):
                raise Ip3Error(f"{path}: line {number} holds '{word}', which is not finite")
            if column and abs(value) > GREATEST_SAMPLE:
                raise Ip3Error(f"{path}: line {number} holds '{word}', so large that a tone's power overflows, where "
                               f"the greatest sample is {GREATEST_SAMPLE:.3g} V")
            values.append(value)
        rows.append(values)
    if len(rows) < LEAST_SAMPLES:
        raise Ip3Error(f"{path} is cut short, it holds {len(rows)} samples, fewer than {LEAST_SAMPLES}")

    data = np.array(rows)
    time = data[:, 0]
    steps = np.diff(time)
    falling = np.flatnonzero(steps <= 0)
    if falling.size:
        raise Ip3Error(f"{path}: the time on line {falling[0] + 3} does not rise above the line before")
    mean = (time[-1] - time[0]) / steps.size
    uneven = np.flatnonzero(np.abs(steps - mean) > STEP_TOLERANCE * mean)
    if uneven.size:
        raise Ip3Error(f"{path}: the step to line {uneven[0] + 3} is {steps[uneven[0]]:.6g} s against a mean of "
                       f"{mean:.6g} s, so the deck did not linearize")
    return time, data[:, 1], data[:, 2]


def check_window(path, time, period):
    window = time[-1] - time[0]
    step = window / (time.size - 1)
    periods = round(window / period)
    if periods < 1 or abs(window - periods * period) > STEP_TOLERANCE * step:
        raise Ip3Error(f"{path}: the window of {window:.9g} s is not a whole multiple of the tones' common period "
                       f"of {period:.9g} s")


def amplitude(time, values, frequency):
    # The last sample is one whole window after the first, so it would count that point twice.
    time, values = time[:-1] - time[0], values[:-1]
    return 2 * abs(np.mean(values * np.exp(-2j * np.pi * frequency * time)))


def dbm(watts):
    return 10 * math.log10(watts / 1e-3)


def measure(path, tones, period):
    time, source, output = read_waveform(path)
    check_window(path, time, period)
    low, high = tones
    products = (2 * low - high, 2 * high - low)

    drive = [amplitude(time, source, frequency) for frequency in tones]
    fundamental = [amplitude(time, output, frequency) for frequency in tones]
    product = [amplitude(time, output, frequency) for frequency in products]
    for where, frequencies, amplitudes in (("v(source)", tones, drive),
                                           ("v(rfout)", tones + products, fundamental + product)):
        for frequency, value in zip(frequencies, amplitudes):
            if value == 0:
                raise Ip3Error(f"{path}: {where} holds nothing at {frequency:.9g} Hz")
            if value < LEAST_AMPLITUDE:
                raise Ip3Error(f"{path}: {where} holds {value:.3g} V at {frequency:.9g} Hz, so little that its power "
                               f"underflows, where the least amplitude is {LEAST_AMPLITUDE:.3g} V")

    # the source is the open-circuit voltage, so its available power has 8 R below it
    return Level(path=path,
                 pin=tuple(dbm(value ** 2 / (8 * RESISTANCE)) for value in drive),
                 fundamental=tuple(dbm(value ** 2 / (2 * RESISTANCE)) for value in fundamental),
                 product=tuple(dbm(value ** 2 / (2 * RESISTANCE)) for value in product))


def intercepts(level):
    iip3 = [level.pin[side] + (level.fundamental[side] - level.product[side]) / 2 for side in range(2)]
    oip3 = [iip3[side] + level.fundamental[side] - level.pin[side] for side in range(2)]
    return iip3, oip3


def figures(folder):
    folder = Path(folder)
    tones = read_tones(folder / TONES)
    period = common_period(*tones)
    small = measure(folder / SMALL, tones, period)
    large = measure(folder / LARGE, tones, period)

    rises = [large.pin[side] - small.pin[side] for side in range(2)]
    if min(rises) <= 0:
        raise Ip3Error(f"{small.path}: its tones of {max(small.pin):.4g} dBm are not below those of {large.path} "
                       f"at {min(large.pin):.4g} dBm")
    if min(rises) < LEAST_RISE_DB:
        raise Ip3Error(f"{small.path}: its tones lie only {min(rises):.3g} dB below those of {large.path}, "
                       f"not the least {LEAST_RISE_DB:g} dB")

    slopes = [(large.product[side] - small.product[side]) / rises[side] for side in range(2)]
    for side, slope in zip(SIDES, slopes):
        if not SLOPE_RANGE[0] <= slope <= SLOPE_RANGE[1]:
            raise Ip3Error(f"{small.path} and {large.path}: the {side} product rises {slope:.4g} dB per dB, outside "
                           f"{SLOPE_RANGE[0]:g} to {SLOPE_RANGE[1]:g}, so the bench left the small-signal range or "
                           f"drowned in numerical noise")

    iip3, oip3 = intercepts(small)
    large_iip3, _ = intercepts(large)
    gains = [small.fundamental[side] - small.pin[side] for side in range(2)]
    return {
        "iip3_dbm": min(iip3),
        "oip3_dbm": min(oip3),
        "im3_slope": max(slopes, key=lambda slope: abs(slope - 3)),
        "iip3_lower_dbm": iip3[0],
        "iip3_upper_dbm": iip3[1],
        "gain_db": sum(gains) / 2,
        "pin_small_dbm": sum(small.pin) / 2,
        "pin_large_dbm": sum(large.pin) / 2,
        "iip3_large_dbm": min(large_iip3),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="IIP3 from the two-tone waveforms of the ip3 bench")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="folder of the bench's files, SIGNOFF_DIR when not given")
    arguments = parser.parse_args(argv)
    if not arguments.folder:
        print("ip3: give the bench's folder or set SIGNOFF_DIR", file=sys.stderr)
        return 1

    try:
        found = figures(arguments.folder)
    except Ip3Error as error:
        print(f"ip3: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

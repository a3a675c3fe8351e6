import os
import shutil
import subprocess
from pathlib import Path

import numpy as np

KIT = "ihp-sg13g2"
TAIL_LINES = 12


class NgspiceError(Exception):
    pass


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NgspiceError("PDK_ROOT is not set, so the kit's models can't be found")
    kit = Path(root) / KIT
    models = kit / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    if not models.is_file():
        raise NgspiceError(f"{models} does not exist, so PDK_ROOT = {root} holds no {KIT} models for ngspice")
    return kit


def tail(text, count=TAIL_LINES):
    lines = [line.rstrip() for line in text.splitlines() if line.strip()]
    return "\n".join(lines[-count:]) if lines else "(ngspice printed nothing)"


def run(deck, folder, name="run.sp", outputs=()):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    path = folder / name
    path.write_text(deck)
    program = shutil.which("ngspice")
    if program is None:
        raise NgspiceError(f"ngspice is not on PATH, so {path} can't run")

    # start without any .spiceinit, since the kit's finds its OSDI files through $PDK, which may name another kit
    done = subprocess.run([program, "-b", "-n", name], cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True, errors="replace")
    log = done.stdout
    (folder / "ngspice.out").write_text(log)

    # ngspice exits 0 after many of its errors, so its output is read too
    reasons = []
    if done.returncode != 0:
        reasons.append(f"exit status {done.returncode}")
    errors = [line.strip() for line in log.splitlines() if line.strip().lower().startswith("error")]
    if errors:
        reasons.append(f"it printed {errors[0]!r}")
    missing = [output for output in outputs if not (folder / output).is_file()]
    if missing:
        reasons.append(f"it wrote no {', '.join(missing)}")
    if reasons:
        raise NgspiceError(f"ngspice run {path} failed, {'; '.join(reasons)}. Its last lines:\n{tail(log)}")
    return log


def read_table(path, columns, rows, log, error=NgspiceError):
    """The rows of numbers that a deck wrote under a first line of column names, all of them finite."""
    path = Path(path)
    lines = [line for line in path.read_text().splitlines() if line.strip()] if path.is_file() else []
    try:
        if not lines or lines[0].split() != list(columns):
            raise ValueError(f"the columns are {lines[0] if lines else 'missing'!r}")
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as problem:
        raise error(f"ngspice left {path} unread ({problem}). Its last lines:\n{tail(log)}") from None
    if data.shape != (rows, len(columns)) or not np.all(np.isfinite(data)):
        raise error(f"{path} holds {data.shape[0]} rows, not {rows} finite rows of {', '.join(columns)}")
    return data

"""ngspice runs of the model's decks, their logs and their wrdata tables."""

import re
from pathlib import Path

import numpy as np

from measure import spicelog
from measure.runtime import RuntimeLogError, cpu_seconds

TROUBLE = re.compile(r"^\s*fatal|too small|aborted|non-existent|singular matrix|failed!|^\s*error", re.I | re.M)


class SpiceError(Exception):
    pass


def check_log(log, returncode):
    """Refuse a run whose log shows an error, a failed measure or a time step too small."""
    trouble = [line.strip() for line in log.splitlines() if TROUBLE.search(line)]
    if trouble:
        raise SpiceError(f"ngspice failed: {trouble[0]}")
    if returncode:
        raise SpiceError(f"ngspice failed: exit code {returncode}")


def figures(log, names):
    """The named figures from an ngspice log, each printed exactly once as 'name = number'."""
    try:
        return spicelog.figures(log, names)
    except spicelog.SpiceLogError as error:
        raise SpiceError(str(error)) from None


def read_table(path, columns):
    """A wrdata table as one array per vector, with the sweep variable first.

    wrdata writes the sweep and the value of every vector, so a real table has 2 columns per
    vector and a complex one (AC) has 3: the sweep, the real part and the imaginary part.
    """
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: no such file")
    if not path.read_text().strip():
        raise SpiceError(f"{path}: empty")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SpiceError(f"{path}: not a table of numbers ({error})") from None
    if data.size == 0:
        raise SpiceError(f"{path}: empty")
    width = data.shape[1]
    if width == 2 * columns:
        step = 2
    elif width == 3 * columns:
        step = 3
    else:
        raise SpiceError(f"{path}: {width} columns, wanted {2 * columns} or {3 * columns} for {columns} vectors")
    sweep = data[:, 0]
    if not np.all(np.isfinite(data)):
        raise SpiceError(f"{path}: a value is not finite")
    if np.any(data[:, ::step] != sweep[:, None]):
        raise SpiceError(f"{path}: the vectors do not share one sweep")
    if np.any(np.diff(sweep) <= 0):
        raise SpiceError(f"{path}: the sweep does not rise")
    if step == 2:
        vectors = [data[:, 2 * index + 1] for index in range(columns)]
    else:
        vectors = [data[:, 3 * index + 1] + 1j * data[:, 3 * index + 2] for index in range(columns)]
    return sweep, vectors


def run(folder, name, text):
    """Run one deck in the folder; return its log text and its CPU seconds."""
    folder = Path(folder)
    path, log, returncode = spicelog.run_deck(folder, name, text)
    try:
        check_log(log, returncode)
        seconds = cpu_seconds(folder / f"{name}.log")
    except (SpiceError, RuntimeLogError) as error:
        raise SpiceError(f"{path.name}: {error}") from error
    return log, seconds

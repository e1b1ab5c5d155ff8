#!/usr/bin/env python3
"""Figures that an ngspice run prints as 'name = number'."""

import math
import re
import subprocess
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SpiceLogError(ValueError):
    pass


def figures(log, names):
    """The named figures from an ngspice log, each printed exactly once as 'name = number'."""
    found = {}
    for name in names:
        lines = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(.*)$", log)
        if len(lines) != 1:
            raise SpiceLogError(f"{name} is printed {len(lines)} times in the ngspice log")
        match = re.match(rf"({NUMBER})(?:\s|$)", lines[0].strip())
        if not match or not math.isfinite(float(match.group(1))):
            raise SpiceLogError(f"{name} = '{lines[0].strip()}' is no number")
        found[name] = float(match.group(1))
    return found


def run_deck(folder, name, text):
    """Write NAME.sp into the folder, run ngspice on it there and keep its output in NAME.log.

    Returns the deck's path, the log and ngspice's exit code.
    """
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    return path, log, done.returncode

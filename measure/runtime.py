#!/usr/bin/env python3
"""CPU time of an ngspice run, from the line that `rusage totalcputime` writes into its log."""

import argparse
import re
import sys
from pathlib import Path

LINE = re.compile(r"^Total elapsed time \(seconds\) = ([0-9.]+)\s*$", re.M)


class RuntimeLogError(ValueError):
    pass


def cpu_seconds(path):
    """The last `rusage totalcputime` figure in the log: ngspice's time since it started."""
    path = Path(path)
    if not path.is_file():
        raise RuntimeLogError(f"{path}: no such file")
    found = LINE.findall(path.read_text(errors="replace"))
    if not found:
        raise RuntimeLogError(f"{path}: no 'Total elapsed time' line; the deck must end its control block with 'rusage totalcputime'")
    return float(found[-1])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log")
    parser.add_argument("--name", default="cpu_s")
    args = parser.parse_args(argv)
    try:
        seconds = cpu_seconds(args.log)
    except RuntimeLogError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{args.name} = {seconds:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

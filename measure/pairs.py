#!/usr/bin/env python3
"""Double-pulse resolution: counts and second peak of each pair of hits in a pairs bench run."""

import argparse
import csv
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure.edges import EdgeError, level_at, read_wrdata, rising_edges  # noqa: E402

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumk])?s?$", re.I)
PAIR = re.compile(r"^(Ipair\w*)\s+\S+\s+\S+\s+pulse\((.*)\)\s*$", re.I | re.M)

# The isolated pulse comes at 0.3 us. Each window reaches from just before a pair's first hit
# to the next pair's, and a peak lies within 100 ns of its hit at every corner.
ISOLATED = 0.3e-6
BEFORE = 5e-9
PEAK_WINDOW = 100e-9
WINDOW_AFTER = 0.7e-6
UNDERSHOOT_WINDOW = 0.5e-6


class PairError(ValueError):
    pass


def spice_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise PairError(f"'{text}' is no SPICE number")
    value = float(match.group(1))
    return value * SUFFIXES[match.group(2).lower()] if match.group(2) else value


def read_pairs(deck_text):
    """(first hit time, spacing) of each Ipair source, a pulse train of exactly two pulses."""
    pairs = []
    for name, arguments in PAIR.findall(deck_text):
        fields = arguments.split()
        if len(fields) != 8:
            raise PairError(f"{name}: expected pulse(low high delay rise fall width period count), got {len(fields)} fields")
        delay, period, count = (spice_number(fields[index]) for index in (2, 6, 7))
        if count != 2:
            raise PairError(f"{name}: {count:g} pulses, a pair has 2")
        if not period > 0:
            raise PairError(f"{name}: spacing must be positive")
        pairs.append((delay, period))
    if not pairs:
        raise PairError("the deck has no Ipair source")
    pairs.sort()
    for (first, spacing), (following, _) in zip(pairs, pairs[1:]):
        if following - (first + spacing) < WINDOW_AFTER:
            raise PairError(f"the pair at {first * 1e6:g} us leaves under {WINDOW_AFTER * 1e6:g} us before the next")
    return pairs


def peak(times, values, start, stop):
    inside = [value for time, value in zip(times, values) if start <= time <= stop]
    if stop > times[-1] or not inside:
        raise PairError(f"no samples between {start * 1e9:g} and {stop * 1e9:g} ns")
    return max(inside)


def undershoot(times, shaper, rest, amplitude):
    """The isolated pulse's deepest swing below rest, in % of its amplitude, and its level 125 ns after the hit in mV."""
    lowest = -peak(times, [-value for value in shaper], ISOLATED, ISOLATED + UNDERSHOOT_WINDOW)
    return 100 * (lowest - rest) / amplitude, 1000 * (level_at(times, shaper, ISOLATED + 125e-9) - rest)


def analyse(times, shaper, fired, vdd, pairs):
    """The isolated amplitude, and for each pair its spacing, fired edges and second peak's deviation."""
    rest = level_at(times, shaper, ISOLATED - BEFORE)
    amplitude = peak(times, shaper, ISOLATED, ISOLATED + PEAK_WINDOW) - rest
    if not amplitude > 0:
        raise PairError("the isolated pulse does not rise")
    edges = rising_edges(times, fired, vdd)
    rows = []
    for first, spacing in pairs:
        second = first + spacing
        base = level_at(times, shaper, first - BEFORE)
        top = peak(times, shaper, second, second + PEAK_WINDOW)
        counted = sum(1 for edge in edges if first - BEFORE <= edge <= second + WINDOW_AFTER)
        rows.append({"spacing_ns": round(spacing * 1e9, 3), "counts": counted,
                     "second_dev_pct": 100 * ((top - base) / amplitude - 1)})
    return amplitude, rows


def shortest_resolved(rows):
    """The shortest spacing from which every longer pair counts both hits, or None."""
    resolved = None
    for row in sorted(rows, key=lambda row: -row["spacing_ns"]):
        if row["counts"] != 2:
            break
        resolved = row["spacing_ns"]
    return resolved


def write_csv(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=["spacing_ns", "counts", "second_dev_pct"])
        writer.writeheader()
        writer.writerows(rows)


def read_csv(path):
    path = Path(path)
    if not path.is_file():
        raise PairError(f"{path}: no such file")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["spacing_ns", "counts", "second_dev_pct"]:
            raise PairError(f"{path}: unexpected header {reader.fieldnames}")
        try:
            rows = [{"spacing_ns": float(row["spacing_ns"]), "counts": int(row["counts"]),
                     "second_dev_pct": float(row["second_dev_pct"])} for row in reader]
        except (TypeError, ValueError) as error:
            raise PairError(f"{path}: {error}") from None
    if not rows:
        raise PairError(f"{path}: no pairs")
    return rows


def measure(arguments):
    times, shaper = read_wrdata(arguments.wrdata, 0)
    _, fired = read_wrdata(arguments.wrdata, 1)
    pairs = read_pairs(Path(arguments.deck).read_text())
    amplitude, rows = analyse(times, shaper, fired, arguments.vdd, pairs)
    rest = level_at(times, shaper, ISOLATED - BEFORE)
    deepest_pct, after_125ns_mv = undershoot(times, shaper, rest, amplitude)
    print(f"isolated_mv = {amplitude * 1000:.3f}")
    print(f"undershoot_pct = {deepest_pct:.2f}")
    print(f"after_125ns_mv = {after_125ns_mv:.2f}")
    for row in rows:
        name = f"pair_{row['spacing_ns']:g}ns"
        print(f"{name}_counts = {row['counts']}")
        print(f"{name}_second_dev_pct = {row['second_dev_pct']:.2f}")
    resolved = shortest_resolved(rows)
    print(f"pairs_resolved = {sum(row['counts'] == 2 for row in rows)}")
    if resolved is not None:
        print(f"shortest_resolved_ns = {resolved:g}")
    if arguments.csv:
        write_csv(arguments.csv, rows)


def table(arguments):
    """A markdown table of counts and second-peak deviation by spacing and corner, and its plot."""
    results = {corner: read_csv(Path(arguments.folder) / corner / "spec" / "pairs" / corner / "pairs.csv")
               for corner in arguments.corners}
    spacings = [row["spacing_ns"] for row in results[arguments.corners[0]]]
    for corner, rows in results.items():
        if [row["spacing_ns"] for row in rows] != spacings:
            raise PairError(f"{corner}: its spacings differ from {arguments.corners[0]}'s")

    lines = [f"Made by `{arguments.command}`. Each cell gives the counts of the pair and the second peak's",
             "deviation from the isolated pulse's amplitude.", "",
             "| Spacing (ns) | " + " | ".join(arguments.corners) + " |",
             "|---|" + "---|" * len(arguments.corners)]
    for index, spacing in enumerate(spacings):
        cells = [f"{rows[index]['counts']}, {rows[index]['second_dev_pct']:+.1f} %" for rows in results.values()]
        lines.append(f"| {spacing:g} | " + " | ".join(cells) + " |")
    shortest = [shortest_resolved(rows) for rows in results.values()]
    lines.append("| shortest with both counted | " + " | ".join("none" if value is None else f"{value:g} ns" for value in shortest) + " |")
    Path(arguments.output).write_text("\n".join(lines) + "\n")

    if arguments.plot:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        figure, axis = plt.subplots(figsize=(5.5, 3.4), dpi=110)
        for corner, rows in results.items():
            axis.plot(spacings, [row["second_dev_pct"] for row in rows], marker="o", label=corner)
            missed = [(row["spacing_ns"], row["second_dev_pct"]) for row in rows if row["counts"] != 2]
            if missed:
                axis.scatter(*zip(*missed), s=90, facecolors="none", edgecolors="black")
        axis.axhline(0, color="grey", linewidth=0.6)
        axis.set_xlabel("spacing of the two hits (ns)")
        axis.set_ylabel("second peak against isolated (%)")
        axis.set_title("Pairs of 2400 e hits, extracted core (circles: not both counted)", fontsize=8)
        axis.legend(fontsize=8)
        axis.grid(alpha=0.3)
        figure.tight_layout()
        figure.savefig(arguments.plot)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command_name")
    run = commands.add_parser("measure")
    run.add_argument("wrdata")
    run.add_argument("--deck", required=True)
    run.add_argument("--vdd", type=float, required=True)
    run.add_argument("--csv")
    summary = commands.add_parser("table")
    summary.add_argument("folder")
    summary.add_argument("--corners", nargs="+", required=True)
    summary.add_argument("--output", required=True)
    summary.add_argument("--plot")
    summary.add_argument("--command", required=True)
    arguments = parser.parse_args(argv)
    if arguments.command_name is None:
        parser.error("measure or table")
    try:
        (measure if arguments.command_name == "measure" else table)(arguments)
    except (PairError, EdgeError, OSError) as error:
        sys.exit(f"pairs: {error}")


if __name__ == "__main__":
    main()

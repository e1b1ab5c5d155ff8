#!/usr/bin/env python3
"""Datasheet plots and the table of rows, from the run folders that signoff and make pairs leave."""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure.edges import EdgeError, read_wrdata  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)


class DatasheetError(ValueError):
    pass


def printed(path):
    """The 'name = number' lines of a log, as a dict; a name printed twice keeps its last value."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    found = {name: float(value) for name, value in FIGURE.findall(path.read_text(errors="replace"))}
    if not found:
        raise DatasheetError(f"{path}: no figures")
    return found


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


# shaper pulse at each corner, from the pairs runs' isolated pulse

def pulses(arguments):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(5.5, 3.2), dpi=110)
    for corner in arguments.corners:
        times, shaper = read_wrdata(Path(arguments.folder) / corner / "spec" / "pairs" / corner / "pairs.txt", 0)
        rest = next(value for time, value in zip(times, shaper) if time >= 0.29e-6)
        kept = [(1e9 * (time - 0.3e-6), 1e3 * (value - rest)) for time, value in zip(times, shaper)
                if 0.28e-6 <= time <= 0.7e-6]
        axis.plot(*zip(*kept), label=corner)
    axis.axhline(0, color="grey", linewidth=0.6)
    axis.set_xlabel("time after the hit (ns)")
    axis.set_ylabel("shaper output above rest (mV)")
    axis.set_title(f"2400 e hit, extracted core (`{arguments.command}`)", fontsize=8)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(arguments.output)


# noise contributors at one corner, from the noise bench's post script

def noise(arguments):
    contributors = printed(arguments.post)
    total = printed(arguments.log).get("enc_e")
    if total is None:
        raise DatasheetError(f"{arguments.log}: no enc_e")
    named = [(name[len("noise_"):-len("_e")], value) for name, value in contributors.items()
             if name.startswith("noise_") and name.endswith("_e")]
    if not named:
        raise DatasheetError(f"{arguments.post}: no noise contributors")
    named.sort(key=lambda item: item[1])
    rest = math.sqrt(max(total ** 2 - sum(value ** 2 for _, value in named), 0))
    labels = ["all others"] + [name.replace("_", ".", 2) for name, _ in named]
    values = [rest] + [value for _, value in named]
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(5.5, 3.0), dpi=110)
    axis.barh(labels, values, color=["grey"] + ["C0"] * len(named))
    axis.set_xlabel("ENC (e rms), summed in quadrature")
    axis.set_title(f"Noise contributors at {arguments.corner}, {total:.1f} e in all (`{arguments.command}`)", fontsize=8)
    axis.grid(alpha=0.3, axis="x")
    figure.tight_layout()
    figure.savefig(arguments.output)


# threshold dispersion before and after trim, from the trim samples

def trim(arguments):
    samples = {"thr_before_e": [], "thr_after_e": []}
    for folder in sorted(Path(arguments.folder).glob("*_sample_*")):
        found = printed(folder / "command.log")
        for name in samples:
            if name not in found:
                raise DatasheetError(f"{folder}: no {name}")
            samples[name].append(found[name])
    if not samples["thr_after_e"]:
        raise DatasheetError(f"{arguments.folder}: no trim samples")
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(5.5, 3.0), dpi=110)
    for name, label in (("thr_before_e", "at mid code"), ("thr_after_e", "after trim")):
        values = samples[name]
        mean = sum(values) / len(values)
        sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
        axis.hist(values, bins=range(900, 1500, 10), alpha=0.7, label=f"{label}, sigma {sigma:.1f} e")
    axis.set_xlabel("threshold (e)")
    axis.set_ylabel("samples")
    axis.set_title(f"{len(samples['thr_after_e'])} mismatch samples at tt, extracted core (`{arguments.command}`)", fontsize=8)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(arguments.output)


# table of rows

def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g}" if low == high else f"{low:g} to {high:g}"
    if low is not None:
        return f"at least {low:g}"
    if high is not None:
        return f"at most {high:g}"
    return "reported"


def rows_of(config):
    """Every [[spec]] row of a configuration and the files it includes, in order."""
    rows = []
    data = tomllib.loads(Path(config).read_text())
    for included in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
        rows += rows_of(ROOT / included)
    return rows + data.get("spec", [])


# What each bench simulates. Every channel bench has the extracted core with the schematic shaper,
# discriminator and trim DAC, and the trim bench draws mismatch on that netlist.
SOURCES = {
    "model": "model against extracted",
    "scan": "model",
    "logic": "RTL",
    "reset": "RTL",
    "flow": "routed logic",
    None: "extracted",
}


def table(arguments):
    values = {}
    with open(arguments.values, newline="") as handle:
        for record in csv.DictReader(handle):
            values.setdefault(record["row"], []).append(record)
    lines = ["| Row | Limit | Unit | " + " | ".join(CORNERS) + " | From |", "|---|---|---|" + "---|" * len(CORNERS) + "---|"]
    for row in rows_of(arguments.config):
        records = values.get(row["name"])
        if not records:
            raise DatasheetError(f"{arguments.values}: no value for row {row['name']}")
        cells = []
        for corner in CORNERS:
            found = [float(record["value"]) for record in records if record["where"].split(",")[0].split(" ")[0] == corner]
            cells.append("" if not found else f"{found[0]:.4g}" if len(found) == 1 else f"{min(found):.4g} to {max(found):.4g}")
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        source = SOURCES.get(row["figure"].split(".")[0], SOURCES[None])
        lines.append(f"| {name} | {limit_text(row)} | {row.get('unit', '')} | " + " | ".join(cells) + f" | {source} |")
    Path(arguments.output).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="plot", required=True)
    one = commands.add_parser("pulses")
    one.add_argument("folder")
    one.add_argument("--corners", nargs="+", default=list(CORNERS))
    two = commands.add_parser("noise")
    two.add_argument("post")
    two.add_argument("log")
    two.add_argument("--corner", default="tt")
    three = commands.add_parser("trim")
    three.add_argument("folder")
    four = commands.add_parser("table")
    four.add_argument("values")
    four.add_argument("--config", default=str(ROOT / "signoff" / "thalpix.toml"))
    for command in (one, two, three, four):
        command.add_argument("--output", required=True)
        command.add_argument("--command", default="")
    arguments = parser.parse_args(argv)
    try:
        {"pulses": pulses, "noise": noise, "trim": trim, "table": table}[arguments.plot](arguments)
    except (DatasheetError, EdgeError, OSError, KeyError) as error:
        sys.exit(f"datasheet: {error}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Crossing table: every bench's figures at every crossing, from the folders that `signoff sim` left."""

import argparse
import csv
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

# Figures without a row that a designer reads at the crossings
DESIGNER_FIGURES = ["linearity_err_pct", "discharge_margin_ns", "residue_mv", "baseline_shift_mv", "trim_lsb_mv"]

MISS = "✗"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"(\w+)=(none|{NUMBER}(?:\.\.{NUMBER})?)")
TABLE_HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
STATUSES = ("met", "missed", "measured", "not measured")


class CrossingError(ValueError):
    pass


@dataclass
class Row:
    name: str
    figure: str
    minimum: float = None
    maximum: float = None
    unit: str = ""
    about: str = ""
    stretch: bool = False
    corners: tuple = ()
    samples: int = 0
    statistic: str = "worst"
    at: bool = False

    @property
    def bench(self):
        return self.figure.rpartition(".")[0]

    @property
    def quantity(self):
        return self.figure.rpartition(".")[2].lower()

    @property
    def binding(self):
        """A row that holds at every corner and gates, so it judges a crossing too."""
        return not self.stretch and not self.corners

    @property
    def limits(self):
        words = [f"at {word} {bar:g}" for word, bar in (("least", self.minimum), ("most", self.maximum)) if bar is not None]
        return ", ".join(words) or "no limit"


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = ""
    cap: str = ""


@dataclass
class Run:
    bench: str
    corner: str
    folder: Path
    error: str = ""
    figures: dict = field(default_factory=dict)
    statuses: dict = field(default_factory=dict)
    values: dict = field(default_factory=dict)
    netlists: str = ""


def misses(value, minimum=None, maximum=None):
    """True when value lies outside the bars; a value exactly on a bar meets it."""
    return (minimum is not None and value < minimum) or (maximum is not None and value > maximum)


def margin(value, minimum=None, maximum=None):
    """Distance inside the nearer bar, negative outside."""
    room = []
    if minimum is not None:
        room.append(value - minimum)
    if maximum is not None:
        room.append(maximum - value)
    return min(room, default=0.0)


# configuration

def _load_toml(path, root, seen):
    path = Path(root, path) if not Path(path).is_absolute() else Path(path)
    if path in seen:
        raise CrossingError(f"{path}: included twice")
    seen.add(path)
    if not path.is_file():
        raise CrossingError(f"{path}: no such configuration")
    with open(path, "rb") as stream:
        data = tomllib.load(stream)
    merged = {"spec": [], "corner": []}
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        for key, entries in _load_toml(include, root, seen).items():
            merged[key] += entries
    for key in merged:
        merged[key] += data.get(key, [])
    return merged


def load_config(path, root="."):
    """The [[spec]] rows and [[corner]] entries of a configuration and everything it includes."""
    data = _load_toml(path, root, set())
    rows = [Row(name=entry["name"], figure=entry["figure"].lower() if "figure" in entry else "", minimum=entry.get("min"),
                maximum=entry.get("max"), unit=entry.get("unit", ""), about=entry.get("about", ""),
                stretch=entry.get("stretch", False), corners=tuple(entry.get("corners", ())),
                samples=entry.get("samples", 0), statistic=entry.get("statistic", "worst"),
                at=bool(entry.get("at")))
            for entry in data["spec"]]
    corners = {entry["name"]: Corner(entry["name"], entry.get("process", ""), entry.get("vdd"), entry.get("temp"),
                                     entry.get("res", ""), entry.get("cap", ""))
               for entry in data["corner"]}
    return rows, corners


# one run's folder

def _summary(text, run):
    """The 'name=value, ...' list that signoff prints for a run, or else its fault."""
    parts = text.split(", ")
    found = [FIGURE.fullmatch(part) for part in parts]
    if all(found):
        run.figures = {match[1].lower(): match[2] for match in found}
    elif re.search(r"\band \d+ more$", text) and all(found[:-1]):
        raise CrossingError(f"{run.folder}: signoff printed only some figures of the run ({parts[-1]})")
    else:
        run.error = text


def _read_values(path, run, names, varied=()):
    if not path.is_file():
        raise CrossingError(f"{path}: no such file")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != VALUES_HEADER:
        raise CrossingError(f"{path}: header is not {','.join(VALUES_HEADER)}")
    for number, line in enumerate(lines[1:], 2):
        try:
            name, where, value, unit, netlist = line
            value = float(value)
        except ValueError:
            raise CrossingError(f"{path}:{number}: unreadable line {','.join(line)!r}") from None
        if name in varied and where.startswith(run.corner + " "):
            continue
        if name not in names or where != run.corner:
            raise CrossingError(f"{path}:{number}: row {name!r} at {where!r} is not one of this run's")
        if math.isnan(value):
            raise CrossingError(f"{path}:{number}: row {name} has no number")
        if name in run.values:
            raise CrossingError(f"{path}:{number}: a second value for row {name}")
        run.values[name] = (value, netlist)


def _read_table(path, run, rows):
    if not path.is_file():
        raise CrossingError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if len(lines) < 2 or lines[0] != TABLE_HEADER:
        raise CrossingError(f"{path}: not a table of rows")
    labels = {(row.about or row.name).replace("|", r"\|"): row.name for row in rows}
    statuses = {}
    for number, line in enumerate(lines[2:], 3):
        cells = [cell.strip() for cell in re.split(r"(?<!\\)\|", line)[1:-1]]
        status = cells[-1].removesuffix(" (stretch)").removesuffix(" on the schematic") if len(cells) == 8 else ""
        if status not in STATUSES or cells[0] not in labels:
            raise CrossingError(f"{path}:{number}: unreadable line {line!r}")
        statuses[labels[cells[0]]] = status
    return statuses


def read_run(folder, bench, corner, rows):
    """What one `signoff sim` of one bench at one crossing left in its folder."""
    folder = Path(folder)
    run = Run(bench, corner, folder)
    code_file, log_file = folder / "sim.rc", folder / "sim.log"
    if not code_file.is_file() or not log_file.is_file():
        raise CrossingError(f"{folder}: no sim.rc or sim.log, so the run never ended")
    code = code_file.read_text().strip()
    lines = [line for line in log_file.read_text(errors="replace").splitlines() if line.strip()]
    finished = [line for line in lines if line.startswith("Not a sign-off. ")]
    if not finished:
        stop = [line.removeprefix("SIGNOFF ERROR: ") for line in lines if line.startswith("SIGNOFF ERROR: ")]
        run.error = stop[-1] if stop else f"signoff stopped with exit code {code}: {lines[-1] if lines else 'nothing printed'}"
        return run
    if code not in ("0", "1"):
        raise CrossingError(f"{log_file}: the run ended with exit code {code!r}, yet signoff printed its end")

    names = {row.name for row in rows}
    # A row with `at` runs its bench again at other supplies or temperatures. Those runs belong
    # to the locked corners and are left out here.
    varied = {row.name for row in rows if row.at}
    verdicts = {}
    summaries = 0
    for line in lines:
        if match := re.fullmatch(r"Not a sign-off\. (.+); runs in \S+", line):
            run.netlists = match[1]
        elif match := re.fullmatch(r"row (\S+), (.+?)(?: on the schematic)?: .*", line):
            if match[1] not in names or match[2] not in STATUSES:
                raise CrossingError(f"{log_file}: unreadable verdict {line!r}")
            if match[1] not in varied:
                verdicts[match[1]] = match[2]
        elif line.startswith(f"{bench} {corner}: "):
            summaries += 1
            _summary(line.removeprefix(f"{bench} {corner}: "), run)
        elif varied and re.match(rf"{re.escape(bench)} {re.escape(corner)}( \w+=\S+)+: ", line):
            continue
        else:
            raise CrossingError(f"{log_file}: unreadable line {line!r}")
    if summaries != 1 or not run.netlists:
        raise CrossingError(f"{log_file}: {summaries} summaries of the run where one was expected")

    spec = folder / "signoff" / "spec"
    _read_values(spec / "values.csv", run, names, varied)
    run.statuses = {name: status for name, status in _read_table(spec / "table.md", run, rows).items()
                    if name not in varied}
    if verdicts != run.statuses:
        raise CrossingError(f"{folder}: the verdicts that signoff printed and its table.md disagree")
    if missing := [name for name, status in run.statuses.items() if status != "not measured" and name not in run.values]:
        raise CrossingError(f"{folder}: values.csv lacks row {missing[0]}, which table.md gives a figure")
    return run


# the table

@dataclass
class Cell:
    text: str
    value: float = None
    missed: bool = False


def _number(value):
    return f"{value:.4g}"


def figure_cell(run, figure, rows):
    """One figure at one crossing, with the mark where a binding row misses it."""
    if run.error:
        return Cell("failed")
    judged = [row for row in rows if row.name in run.statuses]
    if judged:
        if all(run.statuses[row.name] == "not measured" for row in judged):
            return Cell("not measured")
        value = next(run.values[row.name][0] for row in judged if row.name in run.values)
        missed = any(run.statuses[row.name] == "missed" for row in judged if row.binding)
    else:
        printed = run.figures.get(figure.rpartition(".")[2])
        if printed is None or printed == "none":
            return Cell("no figure")
        if ".." in printed[1:]:
            return Cell(printed.replace("..", " to "))
        value = float(printed)
        missed = any(misses(value, row.minimum, row.maximum) for row in rows if row.binding and row.statistic == "worst")
    return Cell(_number(value) + f" {MISS}" * missed, value, missed)


def worst_cell(cells, rows):
    binding = [row for row in rows if row.binding and row.statistic == "worst"]
    measured = [(corner, cell) for corner, cell in cells.items() if cell.value is not None]
    if not binding:
        return "not judged" if rows else "no limit"
    if not measured:
        return "no figure"
    corner, cell = min(measured, key=lambda pair: min(margin(pair[1].value, row.minimum, row.maximum) for row in binding))
    text = f"{_number(cell.value)} at {corner}"
    if lacking := len(cells) - len(measured):
        text += f" ({lacking} without a figure)"
    return text


def _limit_words(rows):
    words = []
    for row in rows:
        notes = ["stretch"] * row.stretch + [", ".join(row.corners)] * bool(row.corners)
        if row.statistic != "worst":
            notes.append(f"{row.statistic} of {row.samples} mismatch samples, so one run gives the sample's own figure")
        words.append(f"{row.name}: {row.limits}" + f" ({'; '.join(notes)})" * bool(notes))
    return "<br>".join(words) or "no row"


def table_lines(runs, rows, corners, benches, designer=DESIGNER_FIGURES):
    """The figure table: a line per judged figure and per designer figure, a column per crossing."""
    figures = {}
    for row in rows:
        if row.bench in benches:
            figures.setdefault(f"{row.bench}.{row.quantity}", []).append(row)
    for name in designer:
        for bench in benches:
            if f"{bench}.{name}" not in figures and any(name in runs[bench, corner].figures for corner in corners):
                figures[f"{bench}.{name}"] = []

    lines = ["| Figure | Limit | Unit | " + " | ".join(corners) + " | Worst |", "|---" * (len(corners) + 4) + "|"]
    for figure, judging in figures.items():
        cells = {corner: figure_cell(runs[figure.rpartition(".")[0], corner], figure, judging) for corner in corners}
        unit = next((row.unit for row in judging if row.unit), "")
        lines.append(f"| {figure} | {_limit_words(judging)} | {unit} | " + " | ".join(cell.text for cell in cells.values())
                     + f" | {worst_cell(cells, judging)} |")
    return lines, figures


def _seconds(run):
    if run.error:
        return "failed"
    printed = run.figures.get("cpu_s", "none")
    return f"{float(printed):.0f} s" if re.fullmatch(NUMBER, printed) else "no cpu_s"


def run_lines(runs, corners, benches):
    lines = ["| Bench | " + " | ".join(corners) + " |", "|---" * (len(corners) + 1) + "|"]
    for bench in benches:
        lines.append(f"| {bench} | " + " | ".join(_seconds(runs[bench, corner]) for corner in corners) + " |")
    return lines


def corner_lines(corners, config_corners):
    lines = ["| Crossing | Process | Supply (V) | Temperature (C) | Resistors | Capacitors |", "|---|---|---|---|---|---|"]
    for name in corners:
        if name not in config_corners:
            raise CrossingError(f"the configuration has no corner {name}")
        corner = config_corners[name]
        lines.append(f"| {name} | {corner.process} | {corner.vdd:g} | {corner.temp:g} | {corner.res or 'typical'} | {corner.cap or 'typical'} |")
    return lines


def document(config, runs, rows, config_corners, corners, benches, command):
    figure_table, figures = table_lines(runs, rows, corners, benches)
    failed = [run for run in runs.values() if run.error]
    missed = [(figure, corner) for figure, judging in figures.items() for corner in corners
              if figure_cell(runs[figure.rpartition(".")[0], corner], figure, judging).missed]
    netlists = {}
    for run in runs.values():
        if run.netlists:
            netlists.setdefault(run.netlists, []).append(f"{run.bench} at {run.corner}")
    sources = [f"{text} ({len(places)} runs)" if len(netlists) > 1 else text for text, places in netlists.items()]

    text = [
        f"<!-- Generated by crossings/table.py from the runs of `{command}`; edit the script, not this file. -->",
        "",
        "# Crossing runs",
        "",
        "The locked corners pair slow transistors with a low supply, cold and slow passives, and fast transistors "
        "with a high supply, heat and fast passives. The specification's ranges also allow the crossings below, "
        "where every block's shortest bench runs once before the corners count as closed. "
        "Trim runs once with no mismatch, for its LSB.",
        "",
        *corner_lines(corners, config_corners),
        "",
        "## Figures",
        "",
        f"A {MISS} marks a figure that misses a row holding at every corner. Stretch rows and rows of other corners "
        "are listed but mark nothing. Worst is the figure with the least margin to those rows.",
        "",
        *figure_table,
        "",
        "## Runs",
        "",
        "Each cell is the CPU time that the bench printed (cpu_s), or shows that the run failed.",
        "",
        *run_lines(runs, corners, benches),
        "",
    ]
    if failed:
        text += ["Failed runs:", ""]
        text += [f"- {run.bench} at {run.corner}: {run.error} (`{run.folder}`)" for run in failed]
        text.append("")
    if missed:
        text += ["Misses:", ""]
        text += [f"- {figure} at {corner}" for figure, corner in missed]
        text.append("")
    else:
        text += ["No figure that the runs gave misses its row.", ""]
    text += [
        "## Source",
        "",
        f"Made by `{command}`, which runs `signoff sim {config} BENCH --corner CROSSING` for each bench and crossing "
        "(trim with `--samples 0`) and then this table's script. "
        + ("The figures come from the netlists that signoff sim reported: " + "; ".join(sources) + "."
           if sources else "No run reached the end of signoff sim, so no netlist was reported."),
        "",
    ]
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config")
    parser.add_argument("runs", help="folder with a CROSSING/BENCH folder for each run")
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--benches", nargs="+", required=True)
    parser.add_argument("--command", required=True, help="the command that made the runs, for the table's source line")
    parser.add_argument("--output", required=True)
    args = parser.parse_args(argv)
    try:
        rows, config_corners = load_config(args.config)
        runs = {(bench, corner): read_run(Path(args.runs, corner, bench), bench, corner, rows)
                for corner in args.corners for bench in args.benches}
        text = document(args.config, runs, rows, config_corners, args.corners, args.benches, args.command)
    except (CrossingError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

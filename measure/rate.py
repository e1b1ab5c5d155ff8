#!/usr/bin/env python3
"""Counts of a Poisson train against an ideal counter, and the dead-time fits of the count-rate record."""

import argparse
import math
import re
import sys
from pathlib import Path

from scipy.optimize import least_squares

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure.counter import CounterError, readout  # noqa: E402
from measure.edges import EdgeError, read_wrdata, rising_edges  # noqa: E402
from measure.pairs import PairError, spice_number  # noqa: E402
from measure.spicelog import SpiceLogError, figures  # noqa: E402

DEAD_TIME = 125e-9
LEAD = 60e-9

# A hit fires well within 100 ns, so the run must go on for twice that after the window.
SETTLE = 0.2e-6

# Times come from the deck rounded to 1 ps, so a gap of exactly 125 ns or 60 ns must not fall
# short by a rounding error.
TOLERANCE = 1e-15

ARRIVAL = re.compile(r"^(Iarrival\w*)\s+\S+\s+\S+\s+pulse\((.*)\)\s*$", re.I)
WINDOW = re.compile(r"^\.param\s+t_train=(\S+)\s+t_end=(\S+)\s*$", re.I)
COUNT_START = re.compile(r"^\.param\b.*?\bt_count\s*=\s*(\S+)", re.I)


class RateError(ValueError):
    pass


def number(text):
    try:
        return spice_number(text)
    except PairError as error:
        raise RateError(str(error)) from None


# train

def read_train(path):
    """The arrival times, sorted, and the window (t_train, t_end) of a file made by benches/arrivals.py."""
    path = Path(path)
    if not path.is_file():
        raise RateError(f"{path}: no such file")
    times, windows = [], []
    for line in path.read_text().splitlines():
        if match := WINDOW.match(line):
            windows.append((number(match[1]), number(match[2])))
        elif match := ARRIVAL.match(line):
            fields = match[2].split()
            if len(fields) != 8:
                raise RateError(f"{path}: {match[1]}: expected pulse(low high delay rise fall width period count), got {len(fields)} fields")
            if number(fields[7]) != 1:
                raise RateError(f"{path}: {match[1]}: an arrival is one pulse")
            times.append(number(fields[2]))
        elif line.lower().startswith("iarrival"):
            raise RateError(f"{path}: unreadable arrival '{line[:60]}'")
    if len(windows) != 1:
        raise RateError(f"{path}: {len(windows)} lines '.param t_train=... t_end=...', expected one")
    if not times:
        raise RateError(f"{path}: no Iarrival source")
    start, end = windows[0]
    times.sort()
    if not (start < times[0] and times[-1] < end):
        raise RateError(f"{path}: arrivals from {times[0]:g} to {times[-1]:g} s lie outside the window {start:g} to {end:g} s")
    return times, (start, end)


def count_start(path):
    """t_count, where the deck clears the counter, from its last .param that sets it."""
    path = Path(path)
    if not path.is_file():
        raise RateError(f"{path}: no such file")
    found = [match[1] for line in path.read_text().splitlines() if (match := COUNT_START.match(line))]
    if not found:
        raise RateError(f"{path}: no .param sets t_count")
    return number(found[-1])


# figures

def ideal_count(arrivals, dead_time=DEAD_TIME):
    """Counts of a non-paralysable counter: an arrival counts once dead_time has passed since the last counted one."""
    counted, last = 0, None
    for time in sorted(arrivals):
        if last is None or time - last >= dead_time - TOLERANCE:
            counted, last = counted + 1, time
    return counted


def spurious(edges, arrivals, lead=LEAD):
    """The edges with no arrival in the lead time before them."""
    return [edge for edge in edges if not any(-TOLERANCE <= edge - time <= lead + TOLERANCE for time in arrivals)]


def analyse(arrivals, window, cleared, times, fired, vdd, count):
    """The train's figures, from its arrivals, the fired waveform from the clear on and the counter's value."""
    start, end = window
    if not start > cleared:
        raise RateError(f"the train starts at {start:g} s, not after the counter is cleared at {cleared:g} s")
    if times[-1] - end < SETTLE:
        raise RateError(f"the run ends {1e9 * (times[-1] - end):.0f} ns after the train's window, under {1e9 * SETTLE:.0f} ns")
    edges = [edge for edge in rising_edges(times, fired, vdd) if edge > cleared]
    ideal = ideal_count(arrivals)
    return {"hits": len(arrivals), "ideal_count": ideal, "count": count, "rate_margin": count - ideal,
            "fired_edges": len(edges), "rate_spurious": len(spurious(edges, arrivals)),
            "window_us": 1e6 * (end - start)}


def measure(arguments):
    arrivals, window = read_train(arguments.arrivals)
    cleared = count_start(arguments.deck)
    times, fired = read_wrdata(arguments.fired)
    counter = readout(arguments.counter, arguments.vdd)
    if not counter["cosim_alive"]:
        raise RateError(f"{arguments.counter}: the counter's bits are known before its reset, so the co-simulation never ran")
    if counter["unknown_bits"]:
        raise RateError(f"{arguments.counter}: {counter['unknown_bits']} counter bits are unknown at the end")
    results = analyse(arrivals, window, cleared, times, fired, arguments.vdd, counter["count"])
    for name, value in results.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


# dead-time fits

def non_paralysable(incoming, dead_time):
    return incoming / (1 + incoming * dead_time)


def paralysable(incoming, dead_time):
    return incoming * math.exp(-incoming * dead_time)


MODELS = {"non-paralysable": non_paralysable, "paralysable": paralysable}


def fit_dead_time(incoming, counted, model):
    """The dead time of least squares in the counted rate, and the rms residual, in the rates' units and their inverse."""
    if len(incoming) != len(counted):
        raise RateError("incoming and counted rates differ in length")
    if len(incoming) < 2:
        raise RateError(f"a fit needs at least 2 points, got {len(incoming)}")
    if not all(math.isfinite(n) and n > 0 for n in incoming) or not all(math.isfinite(m) and m >= 0 for m in counted):
        raise RateError("rates must be finite, the incoming ones positive and the counted ones not negative")
    function = MODELS[model]
    scale = max(incoming)

    # In units of the highest rate and its inverse, both the rate and the dead time are near 1.
    def residuals(parameters):
        return [(function(n / scale, parameters[0]) - m / scale) for n, m in zip(incoming, counted)]

    found = least_squares(residuals, [0.5], bounds=([0.0], [20.0]), xtol=1e-14, ftol=1e-14, gtol=1e-14)
    if not found.success:
        raise RateError(f"the {model} fit did not converge: {found.message}")
    dead_time = found.x[0] / scale
    rms = math.sqrt(sum((function(n, dead_time) - m) ** 2 for n, m in zip(incoming, counted)) / len(incoming))
    return dead_time, rms


# record table

RUN_FIGURES = ["hits", "ideal_count", "count", "rate_spurious", "window_us", "cpu_s"]


def read_run(folder, corner, rate):
    """A run's figures, and the largest time step it ran at, which make rate writes to step_ns."""
    path = Path(folder) / corner / rate / "spec" / "rate_curve" / corner / "post.log"
    if not path.is_file():
        raise RateError(f"{path}: no such file")
    try:
        run = figures(path.read_text(errors="replace"), RUN_FIGURES)
    except SpiceLogError as error:
        raise RateError(f"{path}: {error}") from None
    step = Path(folder) / corner / rate / "step_ns"
    if not step.is_file():
        raise RateError(f"{step}: no such file")
    try:
        run["step_ns"] = float(step.read_text())
    except ValueError:
        raise RateError(f"{step}: not a number of ns") from None
    if not (math.isfinite(run["step_ns"]) and run["step_ns"] > 0):
        raise RateError(f"{step}: the step must be positive")
    return run


def record(folder, corners, rates):
    """Each rate's train, the counts at every corner, and each corner's fits with the ideal counter's."""
    runs = {corner: {rate: read_run(folder, corner, rate) for rate in rates} for corner in corners}
    trains = {}
    for rate in rates:
        first = runs[corners[0]][rate]
        for corner in corners[1:]:
            other = runs[corner][rate]
            if any(other[name] != first[name] for name in ("hits", "ideal_count", "window_us")):
                raise RateError(f"{rate} Mcps: the train at {corner} differs from {corners[0]}'s")
        trains[rate] = {"hits": int(first["hits"]), "ideal": int(first["ideal_count"]), "window_us": first["window_us"],
                        "incoming": first["hits"] / first["window_us"]}
    incoming = [trains[rate]["incoming"] for rate in rates]
    series = {corner: [runs[corner][rate]["count"] / trains[rate]["window_us"] for rate in rates] for corner in corners}
    series["ideal"] = [trains[rate]["ideal"] / trains[rate]["window_us"] for rate in rates]
    # The fits run in Mcps and us.
    fits = {name: {model: fit_dead_time(incoming, counted, model) for model in MODELS} for name, counted in series.items()}
    return runs, trains, series, fits


def step_text(corners, rates, runs):
    """Which largest time step the runs took: the first of make rate's steps, or a smaller one for
    a run that stopped with a time step too small at the larger ones."""
    steps = {(corner, rate): runs[corner][rate]["step_ns"] for corner in corners for rate in rates}
    first = max(steps.values())
    others = [f"{corner} at {rate} Mcps ({step:g} ns)" for (corner, rate), step in steps.items() if step != first]
    if not others:
        return f"Every run stepped by at most {first:g} ns."
    return (f"The runs stepped by at most {first:g} ns, but these, which stopped with a time step too small at "
            "the larger steps and were run again: " + ", ".join(others) + ".")


def table_text(command, corners, rates, runs, trains, fits):
    lines = ["# Count rate", "",
             "The channel counts Poisson trains of 2400 e hits, one train for each rate, on the extracted core",
             "with the shaper, discriminator and trim DAC on the schematic. Each train was drawn once with its",
             "own seed by benches/arrivals.py, so every corner counts the same arrivals, and the ideal",
             "counter is non-paralysable with a dead time of exactly 125 ns. The incoming rate is the",
             "hits over the train's window. The ideal counter's own fit shows how far the trains' scatter",
             "moves a fitted dead time away from 125 ns.", "",
             f"Made by `{command}`.", "",
             "| Rate set (Mcps) | Hits | Window (us) | Incoming (Mcps) | Ideal counter | " + " | ".join(corners) + " |",
             "|---|---|---|---|---|" + "---|" * len(corners)]
    for rate in rates:
        train = trains[rate]
        cells = []
        for corner in corners:
            run = runs[corner][rate]
            extra = f" ({int(run['rate_spurious'])} spurious)" if run["rate_spurious"] else ""
            cells.append(f"{int(run['count'])}{extra}")
        lines.append(f"| {rate} | {train['hits']} | {train['window_us']:.3f} | {train['incoming']:.3f} | {train['ideal']} | "
                     + " | ".join(cells) + " |")
    lines += ["", "The dead times come from least squares in the counted rate m against the incoming rate n,",
              "with m = n / (1 + n tau) for the non-paralysable model and m = n exp(-n tau) for the paralysable one.", "",
              "| Counts of | Non-paralysable tau (ns) | rms (Mcps) | Paralysable tau (ns) | rms (Mcps) |",
              "|---|---|---|---|---|"]
    for name, fitted in fits.items():
        label = "ideal 125 ns counter" if name == "ideal" else name
        (tau_np, rms_np), (tau_p, rms_p) = fitted["non-paralysable"], fitted["paralysable"]
        lines.append(f"| {label} | {1e3 * tau_np:.1f} | {rms_np:.3f} | {1e3 * tau_p:.1f} | {rms_p:.3f} |")
    seconds = [runs[corner][rate]["cpu_s"] for corner in corners for rate in rates]
    lines += ["", f"The runs took {min(seconds):.0f} to {max(seconds):.0f} CPU-seconds each.", "", step_text(corners, rates, runs)]
    return "\n".join(lines) + "\n"


def plot(path, corners, rates, trains, series, fits):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    incoming = [trains[rate]["incoming"] for rate in rates]
    grid = [max(incoming) * step / 200 for step in range(201)]
    figure, axis = plt.subplots(figsize=(5.5, 3.6), dpi=110)
    axis.plot(grid, [non_paralysable(n, 0.125) for n in grid], color="black", linestyle=":", label="ideal 125 ns")
    axis.plot(incoming, series["ideal"], marker="x", color="black", linestyle="none", label="ideal, same trains")
    for corner in corners:
        line, = axis.plot(incoming, series[corner], marker="o", linestyle="none", label=corner)
        for model, style in (("non-paralysable", "-"), ("paralysable", "--")):
            tau = fits[corner][model][0]
            axis.plot(grid, [MODELS[model](n, tau) for n in grid], color=line.get_color(), linestyle=style, linewidth=0.8)
    axis.plot([], [], color="grey", linestyle="-", label="non-paralysable fit")
    axis.plot([], [], color="grey", linestyle="--", label="paralysable fit")
    axis.set_xlabel("incoming rate (Mcps)")
    axis.set_ylabel("counted rate (Mcps)")
    axis.set_title("Poisson trains of 2400 e, extracted core", fontsize=8)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)


def table(arguments):
    runs, trains, series, fits = record(arguments.folder, arguments.corners, arguments.rates)
    text = table_text(arguments.command, arguments.corners, arguments.rates, runs, trains, fits)
    Path(arguments.output).write_text(text)
    if arguments.plot:
        plot(arguments.plot, arguments.corners, arguments.rates, trains, series, fits)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command_name")
    run = commands.add_parser("measure")
    run.add_argument("fired", help="wrdata file of v(fired)")
    run.add_argument("counter", help="wrdata file of the counter bits")
    run.add_argument("--arrivals", required=True, help="the train made by benches/arrivals.py")
    run.add_argument("--deck", required=True, help="the deck, for its t_count")
    run.add_argument("--vdd", type=float, required=True)
    summary = commands.add_parser("table")
    summary.add_argument("folder")
    summary.add_argument("--corners", nargs="+", required=True)
    summary.add_argument("--rates", nargs="+", required=True)
    summary.add_argument("--output", required=True)
    summary.add_argument("--plot")
    summary.add_argument("--command", required=True)
    arguments = parser.parse_args(argv)
    if arguments.command_name is None:
        parser.error("measure or table")
    try:
        (measure if arguments.command_name == "measure" else table)(arguments)
    except (RateError, EdgeError, CounterError, OSError, UnicodeDecodeError) as error:
        sys.exit(f"rate: {error}")


if __name__ == "__main__":
    main()

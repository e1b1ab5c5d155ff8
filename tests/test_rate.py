import math
import random
import subprocess
import sys
from pathlib import Path

import pytest

from benches import arrivals
from measure import rate

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "rate"
SCRIPT = ROOT / "measure" / "rate.py"
VDD = 1.2
DECK = "thalpix rate\n.param q_hit=384a t_iso=0.3u t_count=0.9u\n"


def train_file(path, times, start=1e-6, end=None):
    end = end if end is not None else max(times) + 100e-9
    lines = [f".param t_train={start * 1e9:.3f}n t_end={end * 1e9:.3f}n"]
    lines += [f"Iarrival{index} 0 in pulse(0 {{q_hit/5n}} {time * 1e9:.3f}n 1n 1n 4n 1 1)" for index, time in enumerate(times)]
    path.write_text("\n".join(lines) + "\n")
    return path


def fired_wave(edges, end, width=40e-9, step=0.5e-9):
    """fired rising 1 ns from each edge time and high for width."""
    times = [index * step for index in range(round(end / step) + 1)]
    values = []
    for time in times:
        level = 0.0
        for edge in edges:
            if edge <= time < edge + 1e-9:
                level = max(level, VDD * (time - edge) / 1e-9)
            elif edge + 1e-9 <= time < edge + width:
                level = VDD
        values.append(level)
    return times, values


def write_fired(path, times, values):
    path.write_text("".join(f" {time:.10e}  {value:.10e} \n" for time, value in zip(times, values)))
    return path


def write_counter(path, value, end, early_level=VDD / 2):
    bits = [VDD if value >> bit & 1 else 0.0 for bit in range(12)]
    early = [early_level] + [VDD / 2] * 11
    path.write_text("".join("".join(f" {time:.10e}  {level:.10e} " for level in levels) + "\n"
                            for time, levels in ((8e-9, early), (end, bits))))
    return path


# ideal counter

def test_ideal_counter_is_non_paralysable():
    # 100 ns after the first hit the counter is still dead, 200 ns after it is not, although
    # the uncounted hit came only 100 ns before.
    assert rate.ideal_count([0.0, 100e-9, 200e-9]) == 2
    assert rate.ideal_count([0.0, 100e-9, 200e-9, 250e-9, 400e-9]) == 3


def test_ideal_counter_at_exactly_125_ns():
    assert rate.ideal_count([1000e-9, 1125e-9]) == 2
    assert rate.ideal_count([1000e-9, 1124.999e-9]) == 1
    assert rate.ideal_count([1e-6 + k * 125e-9 for k in range(40)]) == 40


def test_ideal_counter_of_a_file_at_exactly_125_ns(tmp_path):
    times, _ = rate.read_train(train_file(tmp_path / "train.spice", [1131.912e-9, 1256.912e-9, 1381.911e-9]))
    assert rate.ideal_count(times) == 2


def test_ideal_counter_sorts():
    assert rate.ideal_count([200e-9, 0.0, 100e-9]) == 2


def test_ideal_counter_with_another_dead_time():
    hits = [k * 50e-9 for k in range(20)]
    assert rate.ideal_count(hits, 100e-9) == 10
    assert rate.ideal_count(hits, 50e-9) == 20


# spurious edges

def test_edge_soon_after_a_hit_is_explained():
    assert rate.spurious([1.03e-6], [1e-6]) == []


def test_edge_at_exactly_60_ns():
    assert rate.spurious([1060e-9], [1000e-9]) == []
    assert rate.spurious([1060.001e-9], [1000e-9]) == [pytest.approx(1060.001e-9)]


def test_edge_before_its_hit_is_spurious():
    # A hit 20 ns after the edge cannot have caused it.
    assert rate.spurious([1e-6], [1.02e-6]) == [1e-6]


def test_second_edge_of_one_hit_is_spurious():
    assert rate.spurious([1.03e-6, 1.2e-6], [1e-6]) == [1.2e-6]


# a whole run

def run_figures(tmp_path, hits, edges, count):
    end = max(hits) + 0.5e-6
    train = train_file(tmp_path / "train.spice", hits, end=max(hits) + 0.1e-6)
    times, fired = fired_wave(edges, end)
    arrivals_found, window = rate.read_train(train)
    return rate.analyse(arrivals_found, window, 0.9e-6, times, fired, VDD, count)


def test_run_with_known_answers(tmp_path):
    hits = [1.2e-6, 1.3e-6, 1.45e-6, 1.5e-6, 2e-6]
    # Ideal: 1.2, 1.45 and 2 us. The channel fires at 1.23, 1.48 and 2.03 us, and once more
    # at 2.2 us with no hit before it.
    figures = run_figures(tmp_path, hits, [1.23e-6, 1.48e-6, 2.03e-6, 2.2e-6], count=4)
    assert figures == {"hits": 5, "ideal_count": 3, "count": 4, "rate_margin": 1, "fired_edges": 4,
                       "rate_spurious": 1, "window_us": pytest.approx(1.1)}


@pytest.mark.parametrize("count, margin", [(2, -1), (3, 0), (5, 2)])
def test_margin_is_the_count_less_the_ideal(tmp_path, count, margin):
    figures = run_figures(tmp_path, [1.2e-6, 1.3e-6, 1.45e-6, 1.5e-6, 2e-6], [1.23e-6, 1.48e-6, 2.03e-6], count)
    assert figures["rate_margin"] == margin
    assert figures["rate_spurious"] == 0


def test_edges_before_the_clear_are_not_counted(tmp_path):
    figures = run_figures(tmp_path, [1.2e-6], [0.33e-6, 1.23e-6], count=1)
    assert figures["fired_edges"] == 1
    assert figures["rate_spurious"] == 0


def test_train_before_the_clear_fails(tmp_path):
    train = train_file(tmp_path / "train.spice", [1.2e-6], start=1.0e-6)
    times, fired = fired_wave([1.23e-6], 2e-6)
    with pytest.raises(rate.RateError, match="not after the counter is cleared"):
        rate.analyse(*rate.read_train(train), 1.05e-6, times, fired, VDD, 1)


def test_run_too_short_for_the_window_fails(tmp_path):
    train = train_file(tmp_path / "train.spice", [1.2e-6], end=1.9e-6)
    times, fired = fired_wave([1.23e-6], 2e-6)
    with pytest.raises(rate.RateError, match="after the train's window"):
        rate.analyse(*rate.read_train(train), 0.9e-6, times, fired, VDD, 1)


# files

def test_train_of_the_generator_is_read(tmp_path):
    path = tmp_path / "train.spice"
    arrivals.main(["--rate-mcps", "4", "--hits", "12", "--seed", "3", "--output", str(path)])
    times, window = rate.read_train(path)
    drawn, end = arrivals.arrival_times(4e6, 12, 3, 1e-6)
    assert times == pytest.approx(drawn, abs=1e-15)
    assert window == pytest.approx((1e-6, end), abs=1e-15)


@pytest.mark.parametrize("name, message", [
    ("none.spice", "no such file"),
    ("empty.spice", "0 lines"),
    ("garbled.spice", "Iarrival3: expected pulse"),
    ("no_window.spice", "0 lines"),
    ("outside.spice", "outside the window"),
    ("bad_unit.spice", "no SPICE number"),
])
def test_bad_train_fails(name, message):
    with pytest.raises(rate.RateError, match=message):
        rate.read_train(CASES / name)


def test_train_without_arrivals_fails(tmp_path):
    path = tmp_path / "train.spice"
    path.write_text(".param t_train=1000.000n t_end=2000.000n\n")
    with pytest.raises(rate.RateError, match="no Iarrival"):
        rate.read_train(path)


def test_count_start_is_the_last_setting(tmp_path):
    path = tmp_path / "deck.spice"
    path.write_text(DECK + ".param t_count=1.2u\n")
    assert rate.count_start(path) == pytest.approx(1.2e-6)
    path.write_text("thalpix rate\n.param t_iso=0.3u\n")
    with pytest.raises(rate.RateError, match="no .param sets t_count"):
        rate.count_start(path)


def test_bench_deck_clears_the_counter_before_its_train():
    cleared = rate.count_start(ROOT / "benches" / "rate.spice")
    _, (start, _) = rate.read_train(ROOT / "benches" / "rate_arrivals.spice")
    assert cleared == pytest.approx(0.9e-6)
    assert start > cleared


# command line

def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True, timeout=60)


def bench_files(tmp_path, count=3, early_level=VDD / 2):
    hits = [1.2e-6, 1.3e-6, 1.45e-6, 1.5e-6, 2e-6]
    end = 2.6e-6
    train = train_file(tmp_path / "train.spice", hits, end=2.1e-6)
    fired = write_fired(tmp_path / "fired.txt", *fired_wave([1.23e-6, 1.48e-6, 2.03e-6], end))
    counter = write_counter(tmp_path / "counter.txt", count, end, early_level)
    deck = tmp_path / "deck.spice"
    deck.write_text(DECK)
    return [fired, counter, "--arrivals", train, "--deck", deck, "--vdd", VDD]


def test_command_prints_the_figures(tmp_path):
    done = run("measure", *bench_files(tmp_path))
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["hits = 5", "ideal_count = 3", "count = 3", "rate_margin = 0", "fired_edges = 3",
                                        "rate_spurious = 0", "window_us = 1.1000"]


@pytest.mark.parametrize("spoil, message", [
    (lambda files: files[0].unlink(), "no such file"),
    (lambda files: files[0].write_text(""), "empty"),
    (lambda files: files[0].write_text(files[0].read_text() + "Error: no such vector\n"), "not a numeric line"),
    (lambda files: files[1].unlink(), "no such file"),
    (lambda files: files[1].write_text(" 8e-09 0.6\n"), "one sample"),
    (lambda files: files[3].write_text(""), "0 lines"),
    (lambda files: files[3].unlink(), "no such file"),
    (lambda files: files[5].write_text("thalpix\n"), "t_count"),
])
def test_command_fails_on_a_bad_file(tmp_path, spoil, message):
    files = bench_files(tmp_path)
    spoil(files)
    done = run("measure", *files)
    assert done.returncode != 0
    assert done.stdout == ""
    assert message in done.stderr


def test_command_refuses_unknown_counter_bits(tmp_path):
    files = bench_files(tmp_path)
    lines = files[1].read_text().splitlines()
    files[1].write_text(lines[0] + "\n" + lines[1].replace(f"{VDD:.10e}", f"{VDD / 2:.10e}", 1) + "\n")
    done = run("measure", *files)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "1 counter bits are unknown" in done.stderr


def test_command_refuses_a_counter_that_never_ran(tmp_path):
    done = run("measure", *bench_files(tmp_path, early_level=0.0))
    assert done.returncode != 0
    assert done.stdout == ""
    assert "co-simulation never ran" in done.stderr


# dead-time fits

RATES = [0.5, 1, 2, 4, 6, 8, 10]


@pytest.mark.parametrize("model", sorted(rate.MODELS))
def test_fit_gives_back_the_dead_time(model):
    counted = [rate.MODELS[model](n, 0.125) for n in RATES]
    tau, rms = rate.fit_dead_time(RATES, counted, model)
    assert tau == pytest.approx(0.125, rel=1e-4)
    assert rms < 1e-6


@pytest.mark.parametrize("model", sorted(rate.MODELS))
def test_fit_of_scattered_points(model):
    draw = random.Random(7)
    counted = [rate.MODELS[model](n, 0.1) * (1 + draw.gauss(0, 0.01)) for n in RATES]
    tau, _ = rate.fit_dead_time(RATES, counted, model)
    assert tau == pytest.approx(0.1, rel=0.05)


@pytest.mark.parametrize("model, wrong", [("non-paralysable", "paralysable"), ("paralysable", "non-paralysable")])
def test_wrong_model_fits_worse(model, wrong):
    counted = [rate.MODELS[model](n, 0.125) for n in RATES]
    _, right_rms = rate.fit_dead_time(RATES, counted, model)
    _, wrong_rms = rate.fit_dead_time(RATES, counted, wrong)
    assert wrong_rms > 0.05
    assert wrong_rms > 100 * right_rms


def test_fit_in_seconds_and_counts_per_second():
    incoming = [n * 1e6 for n in RATES]
    counted = [rate.non_paralysable(n, 125e-9) for n in incoming]
    tau, _ = rate.fit_dead_time(incoming, counted, "non-paralysable")
    assert tau == pytest.approx(125e-9, rel=1e-4)


def test_ideal_counter_on_poisson_trains_fits_125_ns():
    incoming, counted = [], []
    for index, mcps in enumerate(RATES):
        times, end = arrivals.arrival_times(mcps * 1e6, 4000, 100 + index, 1e-6)
        incoming.append(len(times) / (end - 1e-6) / 1e6)
        counted.append(rate.ideal_count(times) / (end - 1e-6) / 1e6)
    tau, right_rms = rate.fit_dead_time(incoming, counted, "non-paralysable")
    _, wrong_rms = rate.fit_dead_time(incoming, counted, "paralysable")
    assert tau == pytest.approx(0.125, rel=0.03)
    assert wrong_rms > 3 * right_rms


@pytest.mark.parametrize("incoming, counted, message", [
    ([1.0], [0.9], "at least 2 points"),
    ([1.0, 2.0], [0.9], "differ in length"),
    ([1.0, math.nan], [0.9, 1.5], "finite"),
    ([1.0, 2.0], [0.9, -1.0], "not negative"),
    ([0.0, 2.0], [0.0, 1.5], "positive"),
])
def test_bad_fit_input_fails(incoming, counted, message):
    with pytest.raises(rate.RateError, match=message):
        rate.fit_dead_time(incoming, counted, "non-paralysable")


# record table

def record_folder(tmp_path, corners=("tt", "ff_hot"), rates=("1", "4", "10"), tau=0.11, steps=None):
    for corner in corners:
        for mcps in rates:
            hits, window = 10 * int(mcps), 10.0
            incoming = hits / window
            count = round(window * rate.non_paralysable(incoming, tau))
            ideal = round(window * rate.non_paralysable(incoming, 0.125))
            spurious = 1 if corner == "ff_hot" and mcps == "10" else 0
            folder = tmp_path / corner / mcps / "spec" / "rate_curve" / corner
            folder.mkdir(parents=True)
            (folder / "post.log").write_text(f"hits = {hits}\nideal_count = {ideal}\ncount = {count}\nrate_margin = {count - ideal}\n"
                                             f"fired_edges = {count}\nrate_spurious = {spurious}\nwindow_us = {window:.4f}\ncpu_s = 95.5\n")
            (tmp_path / corner / mcps / "step_ns").write_text(f"{(steps or {}).get((corner, mcps), 4)}\n")
    return tmp_path


def table_args(tmp_path, plot=True):
    args = ["table", str(tmp_path), "--corners", "tt", "ff_hot", "--rates", "1", "4", "10",
            "--command", "make rate", "--output", str(tmp_path / "rate.md")]
    return args + (["--plot", str(tmp_path / "plots" / "count_rate.png")] if plot else [])


def test_record_table_and_plot(tmp_path):
    rate.main(table_args(record_folder(tmp_path)))
    text = (tmp_path / "rate.md").read_text()
    assert "Made by `make rate`." in text
    assert "| 10 | 100 | 10.000 | 10.000 | 44 | 48 | 48 (1 spurious) |" in text
    fits = {line.split("|")[1].strip(): float(line.split("|")[2]) for line in text.splitlines()
            if line.startswith(("| tt |", "| ff_hot |", "| ideal 125 ns counter |"))}
    assert fits["ideal 125 ns counter"] == pytest.approx(125, abs=3)
    assert fits["tt"] == pytest.approx(110, abs=3)
    assert fits["ff_hot"] == pytest.approx(110, abs=3)
    assert (tmp_path / "plots" / "count_rate.png").stat().st_size > 1000
    assert "Every run stepped by at most 4 ns." in text


def test_record_table_names_the_runs_at_a_smaller_step(tmp_path):
    rate.main(table_args(record_folder(tmp_path, steps={("ff_hot", "4"): 2, ("tt", "10"): 3})))
    text = (tmp_path / "rate.md").read_text()
    assert ("The runs stepped by at most 4 ns, but these, which stopped with a time step too small at the larger "
            "steps and were run again: tt at 10 Mcps (3 ns), ff_hot at 4 Mcps (2 ns).") in text


@pytest.mark.parametrize("spoil, message", [
    (lambda folder: (folder / "tt" / "4" / "spec" / "rate_curve" / "tt" / "post.log").unlink(), "no such file"),
    (lambda folder: (folder / "tt" / "4" / "step_ns").unlink(), "step_ns: no such file"),
    (lambda folder: (folder / "ff_hot" / "10" / "step_ns").write_text("four\n"), "not a number"),
    (lambda folder: (folder / "ff_hot" / "10" / "step_ns").write_text("0\n"), "must be positive"),
    (lambda folder: (folder / "tt" / "4" / "spec" / "rate_curve" / "tt" / "post.log").write_text("hits = 40\ncount = many\n"), "printed 0 times|no number"),
    (lambda folder: (folder / "ff_hot" / "1" / "spec" / "rate_curve" / "ff_hot" / "post.log").write_text(
        "hits = 11\nideal_count = 9\ncount = 9\nrate_spurious = 0\nwindow_us = 10.0\ncpu_s = 9\n"), "differs from tt's"),
])
def test_record_with_a_bad_run_fails(tmp_path, spoil, message):
    folder = record_folder(tmp_path)
    spoil(folder)
    with pytest.raises(SystemExit, match=message):
        rate.main(table_args(folder))
    assert not (tmp_path / "rate.md").exists()
    assert not (tmp_path / "plots").exists()

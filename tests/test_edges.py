import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from measure import edges

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "measure" / "edges.py"
VDD = 1.2


def write(path, samples):
    path.write_text("".join(f" {t:.8e}  {v:.8e} \n" for t, v in samples))
    return path


def pulses(count, rise=1e-9, width=20e-9, spacing=50e-9, start=10e-9, vdd=VDD):
    samples = [(0.0, 0.0)]
    for k in range(count):
        t = start + k * spacing
        samples += [(t, 0.0), (t + rise, vdd), (t + rise + width, vdd), (t + 2 * rise + width, 0.0)]
    samples.append((start + count * spacing, 0.0))
    return samples


def steps(levels, interval=10e-9, rise=1e-9):
    samples = [(0.0, levels[0])]
    for k, level in enumerate(levels[1:], start=1):
        samples += [(k * interval, samples[-1][1]), (k * interval + rise, level)]
    samples.append((len(levels) * interval, levels[-1]))
    return samples


def sampled(function, stop, step):
    return [(k * step, function(k * step)) for k in range(int(round(stop / step)) + 1)]


# known counts

def test_seven_pulses(tmp_path):
    path = write(tmp_path / "hit.txt", pulses(7))
    assert edges.count_rising_edges(path, VDD) == 7


def test_edge_times_are_rising_ones(tmp_path):
    times, values = edges.read_wrdata(write(tmp_path / "hit.txt", pulses(3)))
    found = edges.rising_edges(times, values, VDD)
    # the upper threshold is reached 0.7 ns into each 1 ns rise
    assert found == pytest.approx([10.7e-9, 60.7e-9, 110.7e-9], abs=1e-12)


def test_more_rises_than_falls(tmp_path):
    path = write(tmp_path / "hit.txt", steps([0, VDD, 0, VDD, 0, VDD, 0, VDD]))
    assert edges.count_rising_edges(path, VDD) == 4


def test_more_falls_than_rises(tmp_path):
    path = write(tmp_path / "hit.txt", steps([VDD, 0, VDD, 0, VDD, 0, VDD, 0]))
    assert edges.count_rising_edges(path, VDD) == 3


def test_falling_only(tmp_path):
    path = write(tmp_path / "hit.txt", steps([VDD, 0, 0]))
    assert edges.count_rising_edges(path, VDD) == 0


def test_high_from_time_zero_is_no_edge(tmp_path):
    path = write(tmp_path / "hit.txt", [(0.0, VDD), (50e-9, VDD)])
    assert edges.count_rising_edges(path, VDD) == 0


# thresholds

def test_slow_noisy_edge_counts_once(tmp_path):
    # 1 us ramp with 50 mV ripple at 50 MHz, which crosses vdd/2 many times
    def ramp(t):
        return min(VDD, max(0.0, VDD * (t - 100e-9) / 1e-6)) + 0.05 * math.sin(2 * math.pi * 50e6 * t)
    path = write(tmp_path / "hit.txt", sampled(ramp, 1.5e-6, 0.5e-9))
    assert edges.count_rising_edges(path, VDD) == 1


def test_ringing_edge_counts_once(tmp_path):
    # after a 1 ns rise the edge rings down to 0.34 vdd, just above the lower threshold
    def ring(t):
        if t < 10e-9:
            return 0.0
        if t < 11e-9:
            return VDD * (t - 10e-9) / 1e-9
        return VDD * (1 + 0.75 * math.exp(-(t - 11e-9) / 60e-9) * math.sin(2 * math.pi * 100e6 * (t - 11e-9)))
    values = sampled(ring, 300e-9, 0.1e-9)
    assert 0.3 * VDD < min(v for t, v in values if t > 11e-9) < 0.4 * VDD
    path = write(tmp_path / "hit.txt", values)
    assert edges.count_rising_edges(path, VDD) == 1


def test_dip_below_lower_threshold_counts_again(tmp_path):
    path = write(tmp_path / "hit.txt", steps([0, VDD, 0.25 * VDD, VDD]))
    assert edges.count_rising_edges(path, VDD) == 2


def test_runt_is_no_edge(tmp_path):
    path = write(tmp_path / "hit.txt", steps([0, 0.65 * VDD, 0, 0.65 * VDD, 0]))
    assert edges.count_rising_edges(path, VDD) == 0


def test_thresholds_scale_with_vdd(tmp_path):
    path = write(tmp_path / "hit.txt", pulses(5, vdd=0.75))
    assert edges.count_rising_edges(path, 1.2) == 0
    assert edges.count_rising_edges(path, 0.75) == 5


def test_custom_thresholds(tmp_path):
    path = write(tmp_path / "hit.txt", steps([0, 0.65 * VDD, 0, 0.65 * VDD, 0]))
    assert edges.count_rising_edges(path, VDD, low=0.2, high=0.6) == 2


@pytest.mark.parametrize("low, high", [(0.7, 0.3), (0.5, 0.5), (0.0, 0.7), (0.3, 1.0)])
def test_bad_thresholds(tmp_path, low, high):
    path = write(tmp_path / "hit.txt", pulses(2))
    with pytest.raises(edges.EdgeError, match="thresholds"):
        edges.count_rising_edges(path, VDD, low=low, high=high)


@pytest.mark.parametrize("vdd", [0.0, -1.2, float("nan")])
def test_bad_vdd(tmp_path, vdd):
    path = write(tmp_path / "hit.txt", pulses(2))
    with pytest.raises(edges.EdgeError, match="vdd"):
        edges.count_rising_edges(path, vdd)


# file format

def test_ngspice_wrdata(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not installed"
    deck = tmp_path / "pulses7.spice"
    shutil.copy(CASES / "edges_pulses7.spice", deck)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    assert edges.count_rising_edges(tmp_path / "hit.txt", VDD) == 7


def test_two_vectors():
    path = CASES / "edges_two_vectors.txt"
    assert edges.count_rising_edges(path, VDD) == 2
    assert edges.count_rising_edges(path, VDD, vector=1) == 0
    with pytest.raises(edges.EdgeError, match="vector 2"):
        edges.count_rising_edges(path, VDD, vector=2)


def test_repeated_time_is_accepted(tmp_path):
    path = write(tmp_path / "hit.txt", [(0.0, 0.0), (1e-9, 0.0), (1e-9, VDD), (2e-9, VDD)])
    assert edges.count_rising_edges(path, VDD) == 1


@pytest.mark.parametrize("name, message", [
    ("edges_empty.txt", "empty"),
    ("edges_garbled.txt", ":3: not a numeric line"),
    ("edges_header.txt", ":1: not a numeric line"),
    ("edges_backwards.txt", ":4: time goes back"),
    ("edges_odd_columns.txt", ":2: 3 columns"),
    ("edges_truncated.txt", ":4: 1 columns"),
    ("no_such_file.txt", "no such file"),
])
def test_bad_file(name, message):
    with pytest.raises(edges.EdgeError, match=message):
        edges.count_rising_edges(CASES / name, VDD)


def test_single_sample(tmp_path):
    path = write(tmp_path / "hit.txt", [(0.0, VDD)])
    with pytest.raises(edges.EdgeError, match="one sample"):
        edges.count_rising_edges(path, VDD)


def test_not_finite(tmp_path):
    path = tmp_path / "hit.txt"
    path.write_text(" 0.0 0.0\n 1e-9 nan\n")
    with pytest.raises(edges.EdgeError, match="not finite"):
        edges.count_rising_edges(path, VDD)


# command line

def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True, timeout=60)


def test_command_prints_name_and_count(tmp_path):
    path = write(tmp_path / "hit.txt", pulses(7))
    done = run(path, "--vdd", "1.2", "--name", "hit_edges")
    assert done.returncode == 0, done.stderr
    assert done.stdout == "hit_edges = 7\n"


@pytest.mark.parametrize("name", ["no_such_file.txt", "edges_empty.txt", "edges_garbled.txt", "edges_backwards.txt"])
def test_command_fails_on_bad_file(name):
    done = run(CASES / name, "--vdd", "1.2", "--name", "hit_edges")
    assert done.returncode != 0
    assert done.stdout == ""
    assert "error" in done.stderr and name in done.stderr


def test_command_needs_vdd(tmp_path):
    done = run(write(tmp_path / "hit.txt", pulses(1)))
    assert done.returncode != 0
    assert "--vdd" in done.stderr

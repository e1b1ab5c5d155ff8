import subprocess
import sys
from pathlib import Path

import pytest

from measure import counter

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "measure" / "counter.py"
BENCHES = ["train", "train125", "testmode", "mismatch", "rate"]
VDD = 1.2


def levels_for(value, vdd=VDD):
    return [vdd if value >> bit & 1 else 0.0 for bit in range(counter.BITS)]


def write(path, rows):
    """rows of (time, [12 bit levels]) in wrdata's layout, time repeated before every value"""
    path.write_text("".join("".join(f" {time:.10e}  {level:.10e} " for level in levels) + "\n" for time, levels in rows))
    return path


def bench_file(path, value, early_level=VDD / 2, vdd=VDD):
    early = [early_level] + [vdd / 2] * (counter.BITS - 1)
    return write(path, [(8e-9, early), (14e-6, levels_for(value, vdd))])


# known counts

def test_count_of_twenty(tmp_path):
    figures = counter.readout(bench_file(tmp_path / "counter.txt", 20), VDD)
    assert figures == {"count": 20, "unknown_bits": 0, "cosim_alive": 1}


def test_first_column_is_the_least_significant_bit(tmp_path):
    first = [VDD] + [0.0] * 11
    last = [0.0] * 11 + [VDD]
    assert counter.readout(write(tmp_path / "first.txt", [(8e-9, [VDD / 2] * 12), (1e-6, first)]), VDD)["count"] == 1
    assert counter.readout(write(tmp_path / "last.txt", [(8e-9, [VDD / 2] * 12), (1e-6, last)]), VDD)["count"] == 2048


def test_full_count(tmp_path):
    assert counter.readout(bench_file(tmp_path / "counter.txt", 4095), VDD)["count"] == 4095


def test_last_line_is_read(tmp_path):
    path = write(tmp_path / "counter.txt", [(8e-9, [VDD / 2] * 12), (1e-6, levels_for(3)), (2e-6, levels_for(5))])
    assert counter.readout(path, VDD)["count"] == 5


# levels against the supply

def test_unknown_bit_adds_nothing(tmp_path):
    levels = levels_for(20)
    levels[0] = VDD / 2
    path = write(tmp_path / "counter.txt", [(8e-9, [VDD / 2] * 12), (1e-6, levels)])
    assert counter.readout(path, VDD) == {"count": 20, "unknown_bits": 1, "cosim_alive": 1}


def test_every_bit_unknown(tmp_path):
    path = write(tmp_path / "counter.txt", [(8e-9, [VDD / 2] * 12), (1e-6, [VDD / 2] * 12)])
    assert counter.readout(path, VDD) == {"count": 0, "unknown_bits": 12, "cosim_alive": 1}


@pytest.mark.parametrize("level, one, unknown", [(0.24, 0, 0), (0.26, 0, 1), (0.74, 0, 1), (0.76, 1, 0)])
def test_level_bands(level, one, unknown):
    assert counter.decode([level] + [0.0] * 11) == (one, unknown)


def test_levels_scale_with_the_supply(tmp_path):
    levels = [0.66] + [0.0] * 11
    path = write(tmp_path / "counter.txt", [(8e-9, [0.66] * 12), (1e-6, levels)])
    assert counter.readout(path, 1.32) == {"count": 0, "unknown_bits": 1, "cosim_alive": 1}
    assert counter.readout(path, 0.8) == {"count": 1, "unknown_bits": 0, "cosim_alive": 0}


def test_level_above_the_supply_is_refused(tmp_path):
    path = bench_file(tmp_path / "counter.txt", 20)
    with pytest.raises(counter.CounterError, match="not a logic level"):
        counter.readout(path, 0.6)


@pytest.mark.parametrize("vdd", [0.0, -1.2, float("nan")])
def test_bad_supply_is_refused(tmp_path, vdd):
    with pytest.raises(counter.CounterError, match="supply"):
        counter.readout(bench_file(tmp_path / "counter.txt", 20), vdd)


# co-simulation check

@pytest.mark.parametrize("early_level, alive", [(VDD / 2, 1), (0.0, 0), (VDD, 0)])
def test_cosim_alive_from_the_early_level(tmp_path, early_level, alive):
    path = bench_file(tmp_path / "counter.txt", 20, early_level=early_level)
    assert counter.readout(path, VDD)["cosim_alive"] == alive


def test_early_level_is_interpolated(tmp_path):
    # bit 0 ramps from vdd/2 at 4 ns to 0 at 12 ns, so 8 ns finds vdd/4, which is known
    rows = [(4e-9, [VDD / 2] * 12), (12e-9, [0.0] * 12), (1e-6, levels_for(20))]
    path = write(tmp_path / "counter.txt", rows)
    assert counter.readout(path, VDD)["cosim_alive"] == 0
    assert counter.readout(path, VDD, early=6e-9)["cosim_alive"] == 1


def test_early_time_outside_the_file_is_refused(tmp_path):
    path = write(tmp_path / "counter.txt", [(10e-9, [VDD / 2] * 12), (1e-6, levels_for(20))])
    with pytest.raises(counter.CounterError, match="no level at"):
        counter.readout(path, VDD)


# bad files

def test_missing_file(tmp_path):
    with pytest.raises(counter.CounterError, match="no such file"):
        counter.readout(tmp_path / "counter.txt", VDD)


def test_garbled_line(tmp_path):
    path = bench_file(tmp_path / "counter.txt", 20)
    path.write_text(path.read_text() + "Error: no such vector count0\n")
    with pytest.raises(counter.CounterError, match=":3: not a numeric line"):
        counter.readout(path, VDD)


def test_truncated_line(tmp_path):
    path = bench_file(tmp_path / "counter.txt", 20)
    lines = path.read_text().splitlines()
    path.write_text(lines[0] + "\n" + lines[1][: len(lines[1]) // 2] + "\n")
    with pytest.raises(counter.CounterError, match=":2: "):
        counter.readout(path, VDD)


def test_single_line(tmp_path):
    path = write(tmp_path / "counter.txt", [(1e-6, levels_for(20))])
    with pytest.raises(counter.CounterError, match="one sample"):
        counter.readout(path, VDD)


def test_empty_file(tmp_path):
    path = tmp_path / "counter.txt"
    path.write_text("")
    with pytest.raises(counter.CounterError, match="empty"):
        counter.readout(path, VDD)


@pytest.mark.parametrize("bits", [11, 13])
def test_wrong_number_of_bits(tmp_path, bits):
    path = tmp_path / "counter.txt"
    path.write_text("".join("".join(f" {time:e}  0.0 " for _ in range(bits)) + "\n" for time in (8e-9, 1e-6)))
    with pytest.raises(counter.CounterError, match=f"{bits} vectors"):
        counter.readout(path, VDD)


# command line

def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True, timeout=60)


def test_command_prints_the_bench_figures(tmp_path):
    done = run(bench_file(tmp_path / "counter.txt", 20), "--vdd", VDD)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["count = 20", "unknown_bits = 0", "cosim_alive = 1"]


@pytest.mark.parametrize("value, error", [(4, 0), (3, 1), (6, -2)])
def test_command_prints_the_count_error(tmp_path, value, error):
    done = run(bench_file(tmp_path / "counter.txt", value), "--vdd", VDD, "--expect", 4)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[0] == f"count_error = {error}"


def test_command_prefix_names_every_figure(tmp_path):
    done = run(bench_file(tmp_path / "counter.txt", 7), "--vdd", VDD, "--expect", 10, "--prefix", "low_")
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["low_count_error = 3", "low_count = 7", "low_unknown_bits = 0", "low_cosim_alive = 1"]


def test_command_fails_on_a_missing_file(tmp_path):
    done = run(tmp_path / "counter.txt", "--vdd", VDD)
    assert done.returncode == 1
    assert done.stdout == ""
    assert "no such file" in done.stderr


# the benches' own readout lines, run in ngspice

def readout_block(bench):
    lines = (ROOT / "benches" / f"{bench}.spice").read_text().splitlines()
    start = lines.index("* counter bits")
    end = lines.index("setplot $waveforms", start)
    return lines[start:end + 1]


def test_benches_share_one_readout():
    blocks = [readout_block(bench) for bench in BENCHES]
    assert all(block == blocks[0] for block in blocks)
    assert any(line.startswith("wrdata counter.txt count0 count1") for line in blocks[0])


@pytest.mark.parametrize("value", [1, 2048, 1365])
def test_bench_readout_in_ngspice(tmp_path, value):
    # Bits sit at vdd/2 until 10 ns, as the counter's do before its reset edge.
    sources = []
    for bit, level in enumerate(levels_for(value)):
        sources.append(f"V{bit} count{bit} 0 pwl(0 {VDD / 2} 10n {VDD / 2} 11n {level})")
        sources.append(f"R{bit} count{bit} 0 1k")
    deck = ["counter readout test", *sources, ".control", "set num_threads=1", "tran 1n 2u",
            *readout_block("train"), "let back = time[length(time) - 1]", "print back", ".endc", ".end"]
    (tmp_path / "readout.spice").write_text("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", "readout.spice"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "back = 2.0" in done.stdout, "the deck must return to the transient's plot"
    figures = counter.readout(tmp_path / "counter.txt", VDD)
    assert figures == {"count": value, "unknown_bits": 0, "cosim_alive": 1}

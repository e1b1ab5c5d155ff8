import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from calib import scan as bench
from measure import scan
from measure.edges import EdgeError, read_wrdata_vectors
from model import spice

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.2


# .noise result

def test_noise_figures_are_read():
    log = "gain_uv_per_e = 5.9300000000e+01\nnoise_mv = 4.3229700000e+00\nenc_e = 7.2900000000e+01\n"
    assert scan.noise_figures(log) == {"gain_uv_per_e": pytest.approx(59.3), "noise_mv": pytest.approx(4.32297),
                                       "enc_e": pytest.approx(72.9)}


@pytest.mark.parametrize("log, message", [
    ("gain_uv_per_e = 59.3\nnoise_mv = 4.32297\n", "printed 0 times"),
    ("gain_uv_per_e = 59.3\nnoise_mv = 4.32297\nenc_e = 145.8\n", "noise over gain gives 72.9"),
    ("gain_uv_per_e = 59.3\nnoise_mv = 4.32297\nenc_e = 36.45\n", "noise over gain gives 72.9"),
    ("gain_uv_per_e = -59.3\nnoise_mv = 4.32297\nenc_e = 72.9\n", "not positive"),
    ("gain_uv_per_e = 59.3\nnoise_mv = nan\nenc_e = 72.9\n", "no number"),
    ("gain_uv_per_e = 59.3\nnoise_mv = 4.32297\nenc_e = 72.9\nenc_e = 72.9\n", "printed 2 times"),
])
def test_bad_noise_logs_are_refused(log, message):
    with pytest.raises(scan.ScanError, match=message):
        scan.noise_figures(log)


# operating point dump

# noise source

def test_held_level_carries_its_whole_variance():
    hold = 2e-9
    frequency = np.logspace(0, 14, 20001)
    assert np.trapezoid(scan.hold_spectrum(frequency, hold), frequency) == pytest.approx(1.0, rel=2e-3)


def one_pole(corner):
    frequency = np.logspace(0, 12, 2401)
    return frequency, 1 / (1 + 1j * frequency / corner)


def test_rms_behind_a_one_pole_filter():
    # A 1 MHz pole passes pi/2 times its corner of a white density of 2 hold V2/Hz.
    hold, corner = 1e-9, 1e6
    frequency, transfer = one_pole(corner)
    assert scan.output_rms(frequency, transfer, hold) == pytest.approx(math.sqrt(math.pi * hold * corner), rel=0.005)
    assert scan.output_rms(frequency, 2 * transfer, hold) == pytest.approx(2 * math.sqrt(math.pi * hold * corner), rel=0.005)


def test_sweep_that_stops_in_the_band_is_refused():
    frequency, transfer = one_pole(1e6)
    short = frequency <= 2e6
    with pytest.raises(scan.ScanError, match="not fallen off"):
        scan.output_rms(frequency[short], transfer[short], 1e-9)


@pytest.mark.parametrize("change, message", [
    (lambda f, h: (f[::-1], h), "rise"),
    (lambda f, h: (f, np.where(f > 1e6, np.nan, h)), "not finite"),
    (lambda f, h: (f[:-1], h), "one for each"),
    (lambda f, h: (f[:5], h[:5]), "at least 10"),
])
def test_garbled_transfers_are_refused(change, message):
    frequency, transfer = change(*one_pole(1e6))
    with pytest.raises(scan.ScanError, match=message):
        scan.output_rms(frequency, transfer, 1e-9)


def test_time_rms_weights_uneven_steps():
    # Points crowd into the first half of each period, which a plain mean over points would overweight.
    period = 100e-9
    phase = np.concatenate([np.linspace(0, 0.5, 400, endpoint=False), np.linspace(0.5, 1, 20, endpoint=False)])
    time = (np.arange(10)[:, None] + phase[None, :]).ravel() * period
    time = np.append(time, 10 * period)
    values = 0.3 + 2e-3 * np.sin(2 * np.pi * time / period)
    assert scan.time_rms(time, values) == pytest.approx(2e-3 / math.sqrt(2), rel=0.01)


def test_time_rms_refuses_time_going_back():
    with pytest.raises(scan.ScanError, match="go back"):
        scan.time_rms([0, 2e-9, 1e-9, 3e-9], [0, 1, 0, 1])


# fires

def write_trial(path, channels, start_high=()):
    """A wrdata table of hit for each channel: pulses at the given times (s), 10 ns wide."""
    grid = np.arange(0, 100e-9, 0.5e-9)
    columns = []
    for channel, pulses in enumerate(channels):
        level = np.zeros_like(grid)
        for start in pulses:
            level[(grid >= start) & (grid < start + 10e-9)] = VDD
        if channel in start_high:
            level[0] = VDD
        columns.append(level)
    path.write_text("".join(" ".join(f"{time:.6e} {column[index]:.6e}" for column in columns) + "\n"
                            for index, time in enumerate(grid)))
    return path


def test_fires_are_counted_once_per_trial(tmp_path):
    first = write_trial(tmp_path / "scan_0.txt", [[40e-9], [], [30e-9, 60e-9]])
    second = write_trial(tmp_path / "scan_1.txt", [[45e-9], [50e-9], []])
    counts, repeated, latest = scan.count_fires([first, second], 3, VDD)
    assert counts == [2, 1, 1]
    assert repeated == 1
    assert latest == pytest.approx(60e-9, abs=0.5e-9)


def test_trial_edges_are_rising_ones(tmp_path):
    path = write_trial(tmp_path / "scan_0.txt", [[40e-9], []])
    (first, second) = scan.trial_edges(path, 2, VDD)
    assert first == [pytest.approx(40e-9, abs=0.5e-9)]
    assert second == []


def test_channel_high_before_the_hit_is_refused(tmp_path):
    path = write_trial(tmp_path / "scan_0.txt", [[40e-9], [40e-9]], start_high={1})
    with pytest.raises(scan.ScanError, match="channel 1"):
        scan.trial_edges(path, 2, VDD)


def test_wrong_channel_count_is_refused(tmp_path):
    path = write_trial(tmp_path / "scan_0.txt", [[40e-9], []])
    with pytest.raises(scan.ScanError, match="2 vectors"):
        scan.count_fires([path], 3, VDD)


def test_garbled_or_missing_trial_is_refused(tmp_path):
    path = write_trial(tmp_path / "scan_0.txt", [[40e-9]])
    path.write_text(path.read_text().replace("4.000000e-08", "4.0e-08x", 1))
    with pytest.raises(EdgeError, match="not a numeric line"):
        scan.count_fires([path], 1, VDD)
    with pytest.raises(EdgeError, match="no such file"):
        scan.count_fires([tmp_path / "scan_9.txt"], 1, VDD)
    with pytest.raises(scan.ScanError, match="1 of 2 trial tables are missing, the first scan_1.txt"):
        scan.trial_paths(tmp_path, "scan", 2)


# noiseless trip

def test_trip_lies_between_the_last_fire_and_the_first_silence():
    assert scan.trip_threshold([0.10, 0.12, 0.14, 0.16], [True, True, False, False]) == (pytest.approx(0.13), pytest.approx(0.01))


def test_trip_does_not_follow_the_order_given():
    assert scan.trip_threshold([0.16, 0.14, 0.12, 0.10], [False, False, True, True]) == (pytest.approx(0.13), pytest.approx(0.01))


@pytest.mark.parametrize("fired, message", [
    ([True, True, True, True], "every channel fired"),
    ([False, False, False, False], "no channel fired"),
    ([True, False, True, False], "stayed silent below one that fired"),
])
def test_unplaceable_trips_are_refused(fired, message):
    with pytest.raises(scan.ScanError, match=message):
        scan.trip_threshold([0.10, 0.12, 0.14, 0.16], fired)


def test_repeated_thresholds_are_refused():
    with pytest.raises(scan.ScanError, match="distinct"):
        scan.trip_threshold([0.10, 0.10, 0.14], [True, True, False])


# the noise source in the model itself

PARAMETERS = {
    "Cf": 8.66e-15, "Cin": 64.5e-15, "gm": 239e-6, "A0": 352, "Ca": 26.5e-15, "Cfire": 10.5e-18,
    "in_rest": 0.2808, "amp_rest": 0.6017, "Ikrum": 1.95e-9, "Vk": 0.0614, "Ckc": 5.25e-15, "Cgs_kfb": 4.61e-15,
    "Afol": 0.8645, "Rfol": 25.7e3, "out_rest": 0.2749,
    "Idis": 217e-9, "Vd": 0.0614, "dis_offset": -0.0099, "delay_time": 33.6e-9, "pulse_time": 60.4e-9,
    "R1": 79.8e3, "C1": 159.7e-15, "Cmid": 5.41e-15, "Cf2": 11.35e-15, "Rf2": 1.18e6, "Csum": 77.5e-15,
    "gm_sh": 66.2e-6, "Csh": 45.3e-15, "tau_mirror": 1.89e-9, "sh_rest": 0.49994, "disc_delay": 9.9e-9, "vdd": 1.2,
}


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    path = tmp_path_factory.mktemp("model") / "thalpix.osdi"
    done = subprocess.run(["openvaf", str(ROOT / "model" / "thalpix.va"), "-o", str(path)], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return path


def test_sized_source_gives_its_rms_at_the_shaper(tmp_path, library):
    # 4 mV at sh, the size of the chain's noise, measured over 8 channels of 2 us without hits
    deck = bench.model_deck("sizing test", PARAMETERS, 27, bench.channels(PARAMETERS, [1.0], "ac", hit=False),
                            bench.sizing_control(), library)
    spice.run(tmp_path, "sizing", deck)
    frequency, (transfer,) = spice.read_table(tmp_path / "sizing_ac.txt", 1)
    level = 4e-3 / scan.output_rms(frequency, transfer, bench.HOLD)

    deck = bench.model_deck("quiet test", PARAMETERS, 27, bench.channels(PARAMETERS, [0.5] * 8, level, hit=False),
                            bench.quiet_control(8), library)
    spice.run(tmp_path, "quiet", deck)
    time, vectors = read_wrdata_vectors(tmp_path / "quiet.txt")
    rms = math.sqrt(np.mean([scan.time_rms(time, values) ** 2 for values in vectors]))
    assert rms == pytest.approx(4e-3, rel=0.05)


def test_noiseless_channel_fires_below_its_peak_only(tmp_path, library):
    thresholds = [0.10, 0.13, 0.16]
    deck = bench.model_deck("trip test", PARAMETERS, 27, bench.channels(PARAMETERS, thresholds, None),
                            bench.trip_control("trip", 3), library)
    spice.run(tmp_path, "trip", deck)
    fired = [bool(found) for found in scan.trial_edges(tmp_path / "trip_0.txt", 3, VDD)]
    assert fired == [True, True, False]

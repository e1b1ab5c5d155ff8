"""Figures of the model's threshold scan: the chain's .noise result, the noise source's size and each channel's fires."""

import math
from pathlib import Path

import numpy as np

from measure import edges, spicelog

NOISE_FIGURES = ("gain_uv_per_e", "noise_mv", "enc_e")

# share of the integrated noise that the sweep's first and last points may carry per unit of ln f
OPEN_END = 1e-3


class ScanError(ValueError):
    pass


# .noise of the transistor chain

def noise_figures(log):
    """Charge gain (uV/e), output noise (mV) and ENC (e) from the noise run's log, which must agree."""
    try:
        found = spicelog.figures(log, NOISE_FIGURES)
    except spicelog.SpiceLogError as error:
        raise ScanError(str(error)) from None
    for name in NOISE_FIGURES:
        if not found[name] > 0:
            raise ScanError(f"{name} = {found[name]:g}, not positive")
    enc = 1000 * found["noise_mv"] / found["gain_uv_per_e"]
    if abs(enc / found["enc_e"] - 1) > 1e-3:
        raise ScanError(f"enc_e = {found['enc_e']:g}, but noise over gain gives {enc:g} e")
    return found


# noise source

def hold_spectrum(frequency, hold):
    """One-sided power spectrum (V2/Hz) of a gaussian level of 1 V rms drawn anew every `hold` seconds."""
    return 2 * hold * np.sinc(np.asarray(frequency) * hold) ** 2


def output_rms(frequency, transfer, hold):
    """rms at the output of a held gaussian source of 1 V rms, from the source's transfer to the output.

    A sweep that stops while the noise still rises or has not yet fallen is refused, because the
    integral would miss part of the noise.
    """
    frequency = np.asarray(frequency, dtype=float)
    power = np.abs(np.asarray(transfer)) ** 2
    if frequency.shape != power.shape or frequency.size < 10:
        raise ScanError("the transfer needs at least 10 points, one for each frequency")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(power))):
        raise ScanError("a frequency or a transfer value is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ScanError("the frequencies must be positive and rise")
    if not hold > 0:
        raise ScanError(f"a hold time of {hold} s")
    density = hold_spectrum(frequency, hold) * power
    total = np.trapezoid(density, frequency)
    if not total > 0:
        raise ScanError("the source gives no noise at the output")
    for end in (0, -1):
        if density[end] * frequency[end] > OPEN_END * total:
            raise ScanError(f"the noise has not fallen off at {frequency[end]:.4g} Hz, so the sweep is too short")
    return math.sqrt(total)


def time_rms(time, values):
    """rms deviation from the mean of a waveform on ngspice's uneven time steps, weighted by time."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.size < 3:
        raise ScanError("a waveform needs at least 3 points, one value for each time")
    steps = np.diff(time)
    if np.any(steps < 0) or not time[-1] > time[0]:
        raise ScanError("the time must not go back and must span an interval")
    span = time[-1] - time[0]
    mean = np.sum(steps * (values[1:] + values[:-1]) / 2) / span
    deviation = (values - mean) ** 2
    return math.sqrt(np.sum(steps * (deviation[1:] + deviation[:-1]) / 2) / span)


# fires

def trial_edges(path, channels, vdd):
    """Rising edges of each channel's hit in one trial's wrdata table, as lists of times.

    Each table starts shortly before the hit, so hit must be low there: a channel already high
    fired on the noise alone, and its count would not be that of the hit.
    """
    times, vectors = edges.read_wrdata_vectors(path)
    if len(vectors) != channels:
        raise ScanError(f"{path}: {len(vectors)} vectors, wanted one hit for each of {channels} channels")
    found = []
    for channel, values in enumerate(vectors):
        if values[0] > edges.LOW_FRACTION * vdd:
            raise ScanError(f"{path}: hit of channel {channel} is at {values[0]:.3g} V before the hit")
        found.append(edges.rising_edges(times, values, vdd))
    return found


def count_fires(paths, channels, vdd):
    """Trials in which each channel fired, from one table per trial.

    A trial counts once however many edges it gives, as the fire latch would. Also returns the
    number of channel trials with more than one edge and the latest edge time.
    """
    if not paths:
        raise ScanError("no trial tables")
    counts = [0] * channels
    repeated, latest = 0, -math.inf
    for path in paths:
        for channel, found in enumerate(trial_edges(path, channels, vdd)):
            if found:
                counts[channel] += 1
                repeated += len(found) > 1
                latest = max(latest, found[-1])
    return counts, repeated, latest


def trip_threshold(thresholds, fired):
    """The threshold between the highest one that fired and the lowest one that did not, and half
    that gap, from noiseless channels in any order."""
    if len(thresholds) != len(fired) or len(thresholds) < 2:
        raise ScanError("one fire flag is needed for each of at least 2 thresholds")
    pairs = sorted(zip(map(float, thresholds), map(bool, fired)))
    levels = [level for level, _ in pairs]
    if len(set(levels)) != len(levels) or not all(map(math.isfinite, levels)):
        raise ScanError("the thresholds must be finite and distinct")
    flags = [flag for _, flag in pairs]
    if not any(flags):
        raise ScanError(f"no channel fired, the trip lies below {levels[0]:.6g}")
    if all(flags):
        raise ScanError(f"every channel fired, the trip lies above {levels[-1]:.6g}")
    boundary = flags.index(False)
    if any(flags[boundary:]):
        raise ScanError(f"a channel at {levels[boundary]:.6g} stayed silent below one that fired")
    low, high = levels[boundary - 1], levels[boundary]
    return (low + high) / 2, (high - low) / 2


def trial_paths(folder, stem, trials):
    """The trial tables stem_0.txt ... in the run folder, each of which must exist."""
    paths = [Path(folder) / f"{stem}_{trial}.txt" for trial in range(trials)]
    missing = [path.name for path in paths if not path.is_file()]
    if missing:
        raise ScanError(f"{len(missing)} of {trials} trial tables are missing, the first {missing[0]}")
    return paths

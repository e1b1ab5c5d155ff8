#!/usr/bin/env python3
"""Synthetic S-curve scans for tests/test_scurve.py, with the values they were drawn from."""

import argparse
import math
import random
from pathlib import Path

COMMAND = "python3 tests/cases/scurves/generate.py"
HERE = Path(__file__).resolve().parent

# The pixel behind every scan: 60 uV/e, 70 e ENC, a threshold 72 mV above the baseline (1200 e)
# for the charge scans, and 2400 e injected for the threshold scans (a 144 mV pulse).
GAIN_UV_PER_E = 60.0
ENC_E = 70.0
THRESHOLD_MV = 72.0
CHARGE_E = 2400.0
THRESHOLD_E = 1000.0 * THRESHOLD_MV / GAIN_UV_PER_E
PULSE_MV = GAIN_UV_PER_E * CHARGE_E / 1000.0
SIGMA_MV = GAIN_UV_PER_E * ENC_E / 1000.0


def grid(start, stop, step):
    count = int(round((stop - start) / step))
    return [round(start + k * step, 6) for k in range(count + 1)]


def rising(value, midpoint, sigma):
    return 0.5 * (1.0 + math.erf((value - midpoint) / (math.sqrt(2.0) * sigma)))


def falling(value, midpoint, sigma):
    return 1.0 - rising(value, midpoint, sigma)


def binomial(generator, trials, probability):
    # Python keeps random() reproducible for a seed across versions, numpy's binomial does not.
    return sum(generator.random() < probability for _ in range(trials))


# name, what it holds, scan, values, probability of a count, trials, seed, expected outcome
CHARGE = dict(scan="charge", midpoint=THRESHOLD_E, sigma=ENC_E, threshold_mv=THRESHOLD_MV)
THRESHOLD = dict(scan="threshold", midpoint=PULSE_MV, sigma=SIGMA_MV, charge_e=CHARGE_E)

CASES = [
    dict(name="charge_clean", about="clean charge scan, 100 trials a point", **CHARGE,
         values=grid(800, 1600, 20), curve=rising, trials=100, seed=1, expect="fit"),
    dict(name="charge_few_trials_noisy", about="charge scan with 10 trials a point", **CHARGE,
         values=grid(800, 1600, 20), curve=rising, trials=10, seed=2, expect="fit"),
    dict(name="charge_starts_1.5_sigma_below_midpoint", about="charge scan that lacks most of its lower plateau", **CHARGE,
         values=grid(1095, 1600, 15), curve=rising, trials=100, seed=3, expect="fit"),
    dict(name="charge_truncated_below_midpoint", about="charge scan that stops below its 50 % point", **CHARGE,
         values=grid(800, 1150, 10), curve=rising, trials=100, seed=4, expect="refuse"),
    dict(name="charge_truncated_above_midpoint", about="charge scan that starts above its 50 % point", **CHARGE,
         values=grid(1250, 1600, 10), curve=rising, trials=100, seed=5, expect="refuse"),
    dict(name="charge_all_counts", about="charge scan far above the threshold, every trial counted", **CHARGE,
         values=grid(1700, 2400, 20), curve=rising, trials=100, seed=6, expect="refuse"),
    dict(name="charge_no_counts", about="charge scan far below the threshold, nothing counted", **CHARGE,
         values=grid(200, 800, 20), curve=rising, trials=100, seed=7, expect="refuse"),
    dict(name="charge_flat_noise", about="charge scan that counts 45 % of the trials everywhere", **CHARGE,
         values=grid(800, 1600, 20), curve=lambda value, midpoint, sigma: 0.45, trials=100, seed=8, expect="refuse"),
    dict(name="charge_plateaus_at_10_and_90_percent", about="charge scan that counts 10 % below and 90 % above", **CHARGE,
         values=grid(800, 1600, 20), curve=lambda value, midpoint, sigma: 0.1 + 0.8 * rising(value, midpoint, sigma),
         trials=100, seed=13, expect="refuse"),
    dict(name="charge_floor_at_30_percent_few_trials", about="charge scan with 10 trials that counts 30 % far below",
         **CHARGE, values=grid(800, 1600, 20), curve=lambda value, midpoint, sigma: 0.3 + 0.7 * rising(value, midpoint, sigma),
         trials=10, seed=14, expect="refuse"),
    dict(name="charge_falling", about="charge scan whose counts fall, the wrong direction", **CHARGE,
         values=grid(800, 1600, 20), curve=falling, trials=100, seed=9, expect="refuse"),
    dict(name="charge_steps_of_3_sigma", about="charge scan with 210 e steps, one point in the transition", **CHARGE,
         values=grid(360, 2040, 210), curve=rising, trials=100, seed=10, expect="refuse"),
    dict(name="charge_garbled_lines", about="clean charge scan with a line of simulator text", **CHARGE,
         values=grid(800, 1600, 20), curve=rising, trials=100, seed=11, expect="refuse",
         garble="Error: no such vector hit_count"),
    dict(name="charge_counts_above_trials", about="charge scan with 101 counts of 100 at its top", **CHARGE,
         values=grid(800, 1600, 20), curve=rising, trials=100, seed=12, expect="refuse", overcount=True),
    dict(name="threshold_clean", about="clean threshold scan, 100 trials a point", **THRESHOLD,
         values=grid(124, 164, 0.5), curve=falling, trials=100, seed=21, expect="fit"),
    dict(name="threshold_coarse_steps", about="threshold scan in 4 mV steps, about one sigma", **THRESHOLD,
         values=grid(122, 166, 4), curve=falling, trials=100, seed=22, expect="fit"),
    dict(name="threshold_few_trials_noisy", about="threshold scan with 10 trials a point", **THRESHOLD,
         values=grid(124, 164, 1), curve=falling, trials=10, seed=23, expect="fit"),
    dict(name="threshold_rising", about="threshold scan whose counts rise, the wrong direction", **THRESHOLD,
         values=grid(124, 164, 0.5), curve=rising, trials=100, seed=24, expect="refuse"),
    dict(name="threshold_flat_noise", about="threshold scan that counts 60 % of the trials everywhere", **THRESHOLD,
         values=grid(124, 164, 0.5), curve=lambda value, midpoint, sigma: 0.6, trials=100, seed=25, expect="refuse"),
]

# Coarse scans of 12 points, as a tester takes them to save time, in steps of 0.8 to 1.2 sigma
# with 20 to 50 trials. Each is judged by how many of its own errors its fit lies from the values
# it was drawn with. The seeds of the grid were fixed before any fit was run. The two scans at
# the end are ones on which the reweighting alone never settles. Their seeds are the first from
# 100 on that gave such a scan on their grids.
COARSE = dict(expect="fit", within_errors=4.0)
COARSE_GRID = [
    ("charge", grid(900, 1516, 56), 20), ("charge", grid(830, 1600, 70), 50), ("charge", grid(740, 1664, 84), 30),
    ("charge", grid(800, 1570, 70), 20), ("charge", grid(760, 1684, 84), 50), ("charge", grid(880, 1496, 56), 50),
    ("threshold", grid(125, 162.4, 3.4), 20), ("threshold", grid(121, 167.2, 4.2), 50),
    ("threshold", grid(117, 172, 5), 30), ("threshold", grid(122, 168.2, 4.2), 20),
    ("threshold", grid(120, 175, 5), 50), ("threshold", grid(126, 163.4, 3.4), 50),
]


def coarse_case(scan, values, trials, seed, name=None, about=None):
    known = CHARGE if scan == "charge" else THRESHOLD
    step = round(values[1] - values[0], 6)
    unit = "e" if scan == "charge" else "mV"
    name = name or f"{scan}_coarse_steps_of_{step:g}_{unit}_{trials}_trials"
    sigmas = step / known["sigma"]
    about = about or f"{scan} scan of 12 points in {step:g} {unit} steps ({sigmas:.2f} sigma), {trials} trials a point"
    return dict(known, **COARSE, name=name, about=about, values=values, trials=trials, seed=seed,
                curve=rising if scan == "charge" else falling)


CASES += [coarse_case(scan, values, trials, seed) for seed, (scan, values, trials) in enumerate(COARSE_GRID, start=31)]
CASES += [
    coarse_case("charge", grid(780, 1704, 84), 50, seed=929, name="charge_coarse_reweighting_swings",
                about="charge scan of 12 points in 84 e steps (1.20 sigma), 50 trials a point, whose reweighting swings"),
    coarse_case("threshold", grid(121, 167.2, 4.2), 50, seed=523, name="threshold_coarse_reweighting_swings",
                about="threshold scan of 12 points in 4.2 mV steps (1.00 sigma), 50 trials a point, whose reweighting swings"),
]


def scan_text(case):
    generator = random.Random(case["seed"])
    unit = "e" if case["scan"] == "charge" else "mV"
    known = (f"threshold {case['threshold_mv']:g} mV" if case["scan"] == "charge" else f"charge {case['charge_e']:g} e")
    lines = [f"# Generated by `{COMMAND}`, do not edit.",
             f"# {case['about']}, seed {case['seed']}",
             f"# {case['scan']} scan, {known}, drawn from a 50 % point of {case['midpoint']:g} {unit} "
             f"and a sigma of {case['sigma']:g} {unit}",
             f"# {case['scan']} ({unit}), counts, trials"]
    rows = []
    for value in case["values"]:
        probability = case["curve"](value, case["midpoint"], case["sigma"])
        rows.append([value, binomial(generator, case["trials"], probability), case["trials"]])
    if case.get("overcount"):
        rows[-1][1] = case["trials"] + 1
    lines += [f"{value:g} {counts} {trials}" for value, counts, trials in rows]
    if case.get("garble"):
        lines.insert(4 + len(rows) // 2, case["garble"])
    return "\n".join(lines) + "\n"


def manifest_text():
    lines = [f"# Generated by `{COMMAND}`, do not edit.",
             "# The scans of this folder and the values each was drawn from.", ""]
    for case in CASES:
        lines.append("[[case]]")
        lines.append(f'name = "{case["name"]}"')
        lines.append(f'file = "{case["name"]}.txt"')
        lines.append(f'about = "{case["about"]}"')
        lines.append(f'scan = "{case["scan"]}"')
        lines.append(f'expect = "{case["expect"]}"')
        lines.append(f"midpoint = {case['midpoint']!r}")
        lines.append(f"sigma = {case['sigma']!r}")
        if "within_errors" in case:
            lines.append(f"within_errors = {case['within_errors']!r}")
        if case["scan"] == "charge":
            lines.append(f"threshold_mv = {case['threshold_mv']!r}")
        else:
            lines.append(f"charge_e = {case['charge_e']!r}")
        lines.append("")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=HERE, help="folder for the scans and cases.toml")
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)
    for case in CASES:
        (args.out / f"{case['name']}.txt").write_text(scan_text(case))
    (args.out / "cases.toml").write_text(manifest_text())


if __name__ == "__main__":
    main()

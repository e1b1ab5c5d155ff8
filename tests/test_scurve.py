import random
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from calib import scurve
from calib.scurve import (
    FALLING, INJECTOR_E_PER_MV, RISING, ScurveError, ScurveFit, charge_scan, erf_curve, fit_scurve, read_scan,
    threshold_scan)

ROOT = Path(__file__).resolve().parents[1]
SCANS = ROOT / "tests" / "cases" / "scurves"
SCRIPT = ROOT / "calib" / "scurve.py"
CASES = tomllib.loads((SCANS / "cases.toml").read_text())["case"]

# Cases that miss, by name, with the reason. Each runs as a strict xfail, so it fails the suite
# once it passes and must then leave this list.
LISTED_MISSES = {
    "threshold_coarse_steps_of_5_mV_30_trials":
        "refused with 2 points in the transition: the fit (144.53 +- 0.61 mV, sigma 3.98 +- 0.58 mV) puts 137 mV "
        "at 97.1 % and 152 mV at 3.0 %, and the drawn curve also has only 2 points between 5 and 95 %",
    "threshold_coarse_steps_of_5_mV_50_trials":
        "refused with 2 points in the transition: the fit (142.22 +- 0.47 mV, sigma 3.99 +- 0.45 mV) puts 135 mV "
        "at 96.5 % and 150 mV at 2.6 %, where the drawn curve has 3 points between 5 and 95 %",
}

ENC_E = 70.0
MIDPOINT_OF_SIGMA = 0.25
SIGMA_RATIO = 0.25
PULLS = 4.0
GAIN_RATIO = 0.02


# S-curve fit: the generated cases
# Each scan in tests/cases/scurves/ was drawn by its generator from the values in cases.toml.

def direction_of(case):
    return RISING if case["scan"] == "charge" else FALLING


def fit_case(case):
    values, counts, trials = read_scan(SCANS / case["file"])
    fit = fit_scurve(values, counts, trials, direction_of(case))
    if case["scan"] == "charge":
        return fit, charge_scan(fit, case["threshold_mv"])
    return fit, threshold_scan(fit, case["charge_e"])


def misses(case):
    """What a case gives against what it should, as a list of words; empty when it passes."""
    if case["expect"] == "refuse":
        try:
            fit, _ = fit_case(case)
        except ScurveError:
            return []
        return [f"fitted where it should be refused: {fit.midpoint:.4g} +- {fit.sigma:.4g}"]

    try:
        fit, figures = fit_case(case)
    except ScurveError as error:
        return [f"refused: {error}"]
    found = []
    midpoint, sigma = case["midpoint"], case["sigma"]

    # a coarse scan is judged by its own errors alone
    if "within_errors" in case:
        limit = case["within_errors"]
        enc = figures.enc_e, figures.enc_e_error
        for name, (value, error), drawn in (("50 % point", (fit.midpoint, fit.midpoint_error), midpoint),
                                            ("sigma", (fit.sigma, fit.sigma_error), sigma), ("ENC", enc, ENC_E)):
            if not abs(value - drawn) <= limit * error:
                found.append(f"{name} {value:.4g} +- {error:.2g} against {drawn:g}, more than {limit:g} errors")
        return found

    if abs(fit.midpoint - midpoint) > min(PULLS * fit.midpoint_error, MIDPOINT_OF_SIGMA * sigma):
        found.append(f"50 % point {fit.midpoint:.4g} +- {fit.midpoint_error:.2g} against {midpoint:g}")
    if abs(fit.sigma / sigma - 1) > SIGMA_RATIO or abs(fit.sigma - sigma) > PULLS * fit.sigma_error:
        found.append(f"sigma {fit.sigma:.4g} +- {fit.sigma_error:.2g} against {sigma:g}")

    # every scan comes from a 60 uV/e pixel with 70 e ENC
    if abs(figures.gain_uv_per_e / 60.0 - 1) > GAIN_RATIO:
        found.append(f"gain {figures.gain_uv_per_e:.4g} uV/e against 60")
    if abs(figures.enc_e / 70.0 - 1) > SIGMA_RATIO:
        found.append(f"ENC {figures.enc_e:.4g} e against 70")
    return found


def with_listed_misses(cases):
    return [pytest.param(case, id=case["name"], marks=pytest.mark.xfail(strict=True, reason=LISTED_MISSES[case["name"]]))
            if case["name"] in LISTED_MISSES else pytest.param(case, id=case["name"]) for case in cases]


@pytest.mark.parametrize("case", with_listed_misses(CASES))
def test_generated_case(case):
    found = misses(case)
    assert not found, "; ".join(found)


def test_listed_misses_are_cases():
    print("listed misses:", ", ".join(LISTED_MISSES) or "none")
    assert set(LISTED_MISSES) <= {case["name"] for case in CASES}


def test_cases_cover_both_outcomes_and_scans():
    assert {(case["scan"], case["expect"]) for case in CASES} == {
        ("charge", "fit"), ("charge", "refuse"), ("threshold", "fit"), ("threshold", "refuse")}


def test_generator_writes_the_committed_files(tmp_path):
    done = subprocess.run([sys.executable, str(SCANS / "generate.py"), "--out", str(tmp_path)],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    written = sorted(path.name for path in tmp_path.iterdir())
    assert written == sorted(path.name for path in SCANS.iterdir() if path.suffix in (".txt", ".toml"))
    for name in written:
        assert (tmp_path / name).read_text() == (SCANS / name).read_text(), name
        assert (tmp_path / name).read_text().startswith("# Generated by `python3 tests/cases/scurves/generate.py`")


# S-curve fit: curves with a known answer

CHARGES = np.arange(800.0, 1601.0, 20.0)
THRESHOLDS = np.arange(124.0, 164.01, 0.5)


def exact_counts(values, midpoint, sigma, direction, trials=10000):
    return np.round(trials * erf_curve(values, midpoint, sigma, direction)), trials


def test_exact_rising_curve():
    counts, trials = exact_counts(CHARGES, 1200.0, 70.0, RISING)
    fit = fit_scurve(CHARGES, counts, trials, RISING)
    assert fit.midpoint == pytest.approx(1200.0, abs=0.5)
    assert fit.sigma == pytest.approx(70.0, rel=0.01)
    assert 0 < fit.midpoint_error < 2 and 0 < fit.sigma_error < 2


def test_exact_falling_curve():
    counts, trials = exact_counts(THRESHOLDS, 144.0, 4.2, FALLING)
    fit = fit_scurve(THRESHOLDS, counts, trials, FALLING)
    assert fit.midpoint == pytest.approx(144.0, abs=0.02)
    assert fit.sigma == pytest.approx(4.2, rel=0.01)


def test_narrow_and_wide_curves_are_told_apart():
    for sigma in (35.0, 70.0, 140.0):
        counts, trials = exact_counts(CHARGES, 1200.0, sigma, RISING)
        assert fit_scurve(CHARGES, counts, trials, RISING).sigma == pytest.approx(sigma, rel=0.02)


def test_point_order_does_not_matter():
    counts, trials = exact_counts(CHARGES, 1180.0, 60.0, RISING, trials=50)
    order = np.random.default_rng(3).permutation(len(CHARGES))
    forward = fit_scurve(CHARGES, counts, trials, RISING)
    shuffled = fit_scurve(CHARGES[order], counts[order], trials, RISING)
    assert shuffled.midpoint == pytest.approx(forward.midpoint, rel=1e-6)
    assert shuffled.sigma == pytest.approx(forward.sigma, rel=1e-6)


def test_trials_may_differ_from_point_to_point():
    trials = np.where(np.arange(len(CHARGES)) % 2, 200, 50)
    counts = np.round(trials * erf_curve(CHARGES, 1200.0, 70.0, RISING))
    fit = fit_scurve(CHARGES, counts, trials, RISING)
    assert fit.midpoint == pytest.approx(1200.0, abs=2)
    assert fit.sigma == pytest.approx(70.0, rel=0.03)


def test_reweighting_settles_with_few_points_in_the_transition():
    # Full reweighting steps swing between sigma of 1.3 and 3.2 mV on this scan for ever.
    values = np.arange(122.0, 166.1, 4.0)
    fit = fit_scurve(values, [10, 10, 10, 9, 10, 10, 3, 2, 0, 0, 0, 0], 10, FALLING)
    assert fit.midpoint == pytest.approx(146.2, abs=0.1)
    assert fit.sigma == pytest.approx(3.08, abs=0.05)


@pytest.mark.parametrize("name", ["threshold_coarse_steps", "charge_few_trials_noisy",
                                  "threshold_coarse_steps_of_4.2_mV_20_trials"])
def test_likelihood_maximum_is_where_the_reweighting_settles(monkeypatch, name):
    values, counts, trials = read_scan(SCANS / f"{name}.txt")
    direction = RISING if name.startswith("charge") else FALLING
    settled = fit_scurve(values, counts, trials, direction)
    monkeypatch.setattr(scurve, "MAX_REWEIGHTS", 1)
    direct = fit_scurve(values, counts, trials, direction)
    assert direct.midpoint == pytest.approx(settled.midpoint, abs=1e-3 * settled.sigma)
    assert direct.sigma == pytest.approx(settled.sigma, abs=1e-3 * settled.sigma)
    assert direct.midpoint_error == pytest.approx(settled.midpoint_error, rel=1e-2)
    assert direct.sigma_error == pytest.approx(settled.sigma_error, rel=1e-2)


@pytest.mark.parametrize("name, direction, midpoint, sigma", [
    # half steps keep swinging between about 143.22 mV, sigma 4.21 mV, and 143.30 mV, sigma 4.09 mV
    ("threshold_coarse_reweighting_swings", FALLING, 143.26, 4.16),
    # and here from 1196 e, sigma 82 e, to 1209 e, sigma 64 e, without a pattern
    ("charge_coarse_reweighting_swings", RISING, 1200.96, 76.27),
])
def test_swinging_reweighting_goes_to_the_likelihood_maximum(name, direction, midpoint, sigma):
    fit = fit_scurve(*read_scan(SCANS / f"{name}.txt"), direction)
    assert fit.midpoint == pytest.approx(midpoint, abs=0.01 * sigma)
    assert fit.sigma == pytest.approx(sigma, abs=0.01 * sigma)


def test_errors_match_the_scatter():
    # 40 fixed-seed scans of 20 trials a point: the spread of the fitted values over their
    # quoted errors must be about 1, which catches an error off by a factor of 2.
    midpoint_pulls, sigma_pulls = [], []
    for seed in range(40):
        generator = random.Random(seed)
        probability = erf_curve(CHARGES, 1200.0, 70.0, RISING)
        counts = [sum(generator.random() < p for _ in range(20)) for p in probability]
        fit = fit_scurve(CHARGES, counts, 20, RISING)
        midpoint_pulls.append((fit.midpoint - 1200.0) / fit.midpoint_error)
        sigma_pulls.append((fit.sigma - 70.0) / fit.sigma_error)
    for pulls in (midpoint_pulls, sigma_pulls):
        assert abs(np.mean(pulls)) < 0.6
        assert 0.6 < np.std(pulls) < 1.5


# S-curve fit: pixel figures

def made_fit(midpoint, sigma, direction, midpoint_error=1.0, sigma_error=1.0, covariance=0.0):
    return ScurveFit(direction=direction, midpoint=midpoint, midpoint_error=midpoint_error, sigma=sigma,
                     sigma_error=sigma_error, covariance=covariance, chi2=0.0, points=41)


def test_charge_scan_figures():
    figures = charge_scan(made_fit(1200.0, 70.0, RISING, midpoint_error=12.0), threshold_mv=72.0)
    assert figures.threshold_e == 1200.0
    assert figures.enc_e == 70.0
    assert figures.gain_uv_per_e == pytest.approx(60.0)
    assert figures.gain_uv_per_e_error == pytest.approx(0.6)


def test_threshold_scan_figures():
    figures = threshold_scan(made_fit(144.0, 4.2, FALLING, midpoint_error=1.44, sigma_error=0.42), charge_e=2400.0)
    assert figures.pulse_mv == 144.0
    assert figures.gain_uv_per_e == pytest.approx(60.0)
    assert figures.enc_e == pytest.approx(70.0)
    assert figures.enc_e_error == pytest.approx(70.0 * np.hypot(0.1, 0.01))


def test_threshold_scan_error_takes_the_correlation():
    # sigma and midpoint that rise together leave their ratio, the ENC, steadier
    apart = threshold_scan(made_fit(144.0, 4.2, FALLING, 1.44, 0.42, covariance=0.0), 2400.0)
    together = threshold_scan(made_fit(144.0, 4.2, FALLING, 1.44, 0.42, covariance=0.5 * 1.44 * 0.42), 2400.0)
    assert together.enc_e_error < apart.enc_e_error


def test_scan_kinds_need_their_direction():
    with pytest.raises(ScurveError, match="rises"):
        charge_scan(made_fit(1200.0, 70.0, FALLING), 72.0)
    with pytest.raises(ScurveError, match="falls"):
        threshold_scan(made_fit(144.0, 4.2, RISING), 2400.0)


@pytest.mark.parametrize("height", [0.0, -72.0, float("nan")])
def test_charge_scan_needs_a_threshold_above_the_baseline(height):
    with pytest.raises(ScurveError):
        charge_scan(made_fit(1200.0, 70.0, RISING), height)


@pytest.mark.parametrize("charge", [0.0, -2400.0, float("inf")])
def test_threshold_scan_needs_a_charge(charge):
    with pytest.raises(ScurveError):
        threshold_scan(made_fit(144.0, 4.2, FALLING), charge)


# S-curve fit: scans it must refuse

def clean_counts():
    counts, trials = exact_counts(CHARGES, 1200.0, 70.0, RISING, trials=100)
    return CHARGES.copy(), counts, trials


def test_unequal_lengths():
    values, counts, trials = clean_counts()
    with pytest.raises(ScurveError, match="against"):
        fit_scurve(values[:-1], counts, trials, RISING)


@pytest.mark.parametrize("target", ["values", "counts"])
@pytest.mark.parametrize("bad", [np.nan, np.inf])
def test_values_that_are_not_finite(target, bad):
    values, counts, trials = clean_counts()
    (values if target == "values" else counts)[5] = bad
    with pytest.raises(ScurveError, match="not finite"):
        fit_scurve(values, counts, trials, RISING)


def test_negative_count():
    values, counts, trials = clean_counts()
    counts[0] = -1
    with pytest.raises(ScurveError, match="negative"):
        fit_scurve(values, counts, trials, RISING)


def test_counts_above_trials():
    values, counts, trials = clean_counts()
    counts[-1] = trials + 1
    with pytest.raises(ScurveError, match="101 counts out of 100"):
        fit_scurve(values, counts, trials, RISING)


def test_fractional_count():
    values, counts, trials = clean_counts()
    counts[20] += 0.5
    with pytest.raises(ScurveError, match="whole"):
        fit_scurve(values, counts, trials, RISING)


@pytest.mark.parametrize("trials", [0, 2.5])
def test_bad_trials(trials):
    with pytest.raises(ScurveError, match="trials"):
        fit_scurve(CHARGES, np.zeros(len(CHARGES)), trials, RISING)


def test_too_few_points():
    with pytest.raises(ScurveError, match="at least"):
        fit_scurve([1100, 1150, 1200, 1250], [2, 20, 50, 80], 100, RISING)


def test_one_scanned_value():
    with pytest.raises(ScurveError, match="same scanned value"):
        fit_scurve([1200] * 6, [50, 48, 52, 49, 51, 50], 100, RISING)


def test_unknown_direction():
    values, counts, trials = clean_counts()
    with pytest.raises(ScurveError, match="direction"):
        fit_scurve(values, counts, trials, "up")


def test_swapped_direction():
    values, counts, trials = clean_counts()
    with pytest.raises(ScurveError, match="falling scan was expected"):
        fit_scurve(values, counts, trials, FALLING)
    with pytest.raises(ScurveError, match="rising scan was expected"):
        fit_scurve(values, trials - counts, trials, RISING)


def test_sharp_step():
    values = CHARGES
    counts = np.where(values > 1210, 100, 0)
    with pytest.raises(ScurveError, match="points in the transition"):
        fit_scurve(values, counts, 100, RISING)


@pytest.mark.parametrize("level", [0.2, 0.5, 0.8])
def test_flat_level(level):
    counts = np.full(len(CHARGES), round(100 * level))
    with pytest.raises(ScurveError):
        fit_scurve(CHARGES, counts, 100, RISING)


def test_half_height_step():
    # a step from 0 to half the trials is no S-curve
    counts = np.round(50 * erf_curve(CHARGES, 1200.0, 70.0, RISING))
    with pytest.raises(ScurveError):
        fit_scurve(CHARGES, counts, 100, RISING)


def test_raised_floor():
    # 30 % counted far below the threshold, with too few trials for the chi-square to notice
    counts = np.round(10 * (0.3 + 0.7 * erf_curve(CHARGES, 1200.0, 70.0, RISING)))
    with pytest.raises(ScurveError, match="no transition"):
        fit_scurve(CHARGES, counts, 10, RISING)


def test_width_beyond_the_scan():
    counts, trials = exact_counts(CHARGES, 1200.0, 600.0, RISING, trials=100)
    with pytest.raises(ScurveError, match="width"):
        fit_scurve(CHARGES, counts, trials, RISING)


# scan files

def write_scan(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def test_two_column_file_takes_its_trials(tmp_path):
    path = write_scan(tmp_path / "scan.txt", ["# charge counts", "1100 3", "1200 50  # midpoint", "", "1300 97"])
    values, counts, trials = read_scan(path, trials=100)
    assert list(values) == [1100, 1200, 1300]
    assert list(counts) == [3, 50, 97]
    assert list(trials) == [100, 100, 100]


@pytest.mark.parametrize("lines, trials, message", [
    (["1100 3", "1200 50"], None, "number of trials"),
    (["1100 3 100", "1200 50 100"], 100, "gives its trials"),
    (["1100 3 100", "1200 50"], None, ":2: 2 columns"),
    (["1100 3 100 7"], None, ":1: 4 columns"),
    (["1100"], None, ":1: 1 columns"),
    (["1100 3 100", "1200 nan 100"], None, ":2: value is not finite"),
    (["1100 3 100", "1200 5O 100"], None, ":2: not a numeric line"),
    (["# nothing measured"], None, "no scan points"),
])
def test_bad_file(tmp_path, lines, trials, message):
    with pytest.raises(ScurveError, match=message):
        read_scan(write_scan(tmp_path / "scan.txt", lines), trials)


def test_missing_file(tmp_path):
    with pytest.raises(ScurveError, match="no such file"):
        read_scan(tmp_path / "scan.txt")


# command line

def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True, timeout=60)


def printed(stdout):
    return {name: float(value) for name, value in (line.split(" = ") for line in stdout.splitlines())}


def test_command_on_a_charge_scan():
    done = run(SCANS / "charge_clean.txt", "--scan", "charge", "--threshold-mv", 72)
    assert done.returncode == 0, done.stderr
    figures = printed(done.stdout)
    assert set(figures) == {"threshold_e", "threshold_e_error", "enc_e", "enc_e_error", "gain_uv_per_e",
                            "gain_uv_per_e_error"}
    assert figures["threshold_e"] == pytest.approx(1200, abs=10)
    assert figures["enc_e"] == pytest.approx(70, rel=0.1)


def test_command_on_a_threshold_scan_in_test_steps(tmp_path):
    step_mv = 80.0
    charge = step_mv * INJECTOR_E_PER_MV
    counts, trials = exact_counts(THRESHOLDS, 0.06 * charge, 4.2, FALLING, trials=1000)
    path = write_scan(tmp_path / "scan.txt", [f"{v:g} {k:g} {trials}" for v, k in zip(THRESHOLDS, counts)])
    done = run(path, "--scan", "threshold", "--step-mv", step_mv, "--prefix", "pixel_")
    assert done.returncode == 0, done.stderr
    figures = printed(done.stdout)
    assert figures["pixel_gain_uv_per_e"] == pytest.approx(60, rel=1e-3)
    assert figures["pixel_enc_e"] == pytest.approx(70, rel=0.01)


def test_command_on_a_charge_scan_in_test_steps(tmp_path):
    steps = CHARGES / 30.0
    counts, trials = exact_counts(steps * INJECTOR_E_PER_MV, 1200.0, 70.0, RISING, trials=1000)
    path = write_scan(tmp_path / "scan.txt", [f"{v:.6g} {k:g}" for v, k in zip(steps, counts)])
    done = run(path, "--scan", "charge", "--threshold-mv", 72, "--values-mv", "--trials", trials)
    assert done.returncode == 0, done.stderr
    assert printed(done.stdout)["threshold_e"] == pytest.approx(1200, abs=1)


@pytest.mark.parametrize("name", ["charge_flat_noise.txt", "charge_garbled_lines.txt", "no_such_scan.txt"])
def test_command_refuses(name):
    done = run(SCANS / name, "--scan", "charge", "--threshold-mv", 72)
    assert done.returncode == 1
    assert done.stdout == ""
    assert done.stderr.startswith("scurve.py: error: ")


def test_command_needs_the_known_level():
    done = run(SCANS / "threshold_clean.txt", "--scan", "threshold")
    assert done.returncode == 1
    assert "--charge-e" in done.stderr

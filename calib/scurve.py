#!/usr/bin/env python3
"""S-curve fits for a pixel's threshold, gain and ENC."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import curve_fit, minimize
from scipy.special import chdtrc, erf

ELECTRON_CHARGE = 1.602176634e-19
INJECTOR_CAPACITANCE = 4.8e-15
INJECTOR_E_PER_MV = INJECTOR_CAPACITANCE * 1e-3 / ELECTRON_CHARGE

RISING = "rising"
FALLING = "falling"

MIN_POINTS = 5
MIN_TRANSITION_POINTS = 3
TRANSITION = (0.05, 0.95)
TAIL = 0.16
PLATEAU_MARGIN = 0.25
MAX_REWEIGHTS = 100
SETTLED = 1e-4
MIN_CHI2_PROBABILITY = 1e-6


class ScurveError(ValueError):
    pass


# S-curve fit

@dataclass(frozen=True)
class ScurveFit:
    direction: str
    midpoint: float
    midpoint_error: float
    sigma: float
    sigma_error: float
    covariance: float
    chi2: float
    points: int

    def probability(self, values):
        return erf_curve(np.asarray(values, dtype=float), self.midpoint, self.sigma, self.direction)


def erf_curve(values, midpoint, sigma, direction=RISING):
    """Probability of a count: 0 to 1 for a rising scan, 1 to 0 for a falling one."""
    sign = 1.0 if direction == RISING else -1.0
    return 0.5 * (1.0 + sign * erf((values - midpoint) / (math.sqrt(2.0) * sigma)))


def _as_arrays(values, counts, trials):
    try:
        values = np.asarray(values, dtype=float)
        counts = np.asarray(counts, dtype=float)
        trials = np.broadcast_to(np.asarray(trials, dtype=float), counts.shape).copy()
    except (TypeError, ValueError) as error:
        raise ScurveError(f"scan is not numeric: {error}") from None
    if values.ndim != 1 or counts.ndim != 1:
        raise ScurveError("values and counts must be one-dimensional")
    if len(values) != len(counts):
        raise ScurveError(f"{len(values)} scanned values against {len(counts)} counts")
    for name, array in (("scanned value", values), ("count", counts), ("trial number", trials)):
        if not np.all(np.isfinite(array)):
            raise ScurveError(f"a {name} is not finite")
    if np.any(trials < 1) or np.any(trials != np.round(trials)):
        raise ScurveError("trials must be whole numbers of at least 1")
    if np.any(counts != np.round(counts)):
        raise ScurveError("counts must be whole numbers")
    if np.any(counts < 0):
        raise ScurveError("a count is negative")
    if np.any(counts > trials):
        index = int(np.argmax(counts > trials))
        raise ScurveError(f"{counts[index]:g} counts out of {trials[index]:g} trials at {values[index]:g}")
    if len(values) < MIN_POINTS:
        raise ScurveError(f"{len(values)} points, a scan needs at least {MIN_POINTS}")
    if np.ptp(values) == 0:
        raise ScurveError("every point has the same scanned value")

    order = np.argsort(values, kind="stable")
    return values[order], counts[order], trials[order]


def _start_guess(values, fraction, direction):
    """Midpoint and sigma from the data's moments.

    For an erf from 0 to 1, the area above the curve from the scan's start is the midpoint's
    distance from it, and the area under f(1 - f) is sigma over sqrt(pi).
    """
    rising = fraction if direction == RISING else 1.0 - fraction
    midpoint = values[0] + np.trapezoid(1.0 - rising, values)
    sigma = math.sqrt(math.pi) * np.trapezoid(rising * (1.0 - rising), values)
    step = np.min(np.diff(np.unique(values)))
    return midpoint, max(sigma, step / 2)


def fit_scurve(values, counts, trials, direction):
    """Fit an erf S-curve to counts out of trials against the scanned value.

    direction is "rising" (counts grow with the value, as against injected charge) or "falling"
    (as against the threshold). Points are weighted by their binomial error, with a floor of half
    a count so that a plateau point keeps a finite weight. A scan without a transition that the
    fit can place is refused with ScurveError.
    """
    if direction not in (RISING, FALLING):
        raise ScurveError(f"direction must be {RISING!r} or {FALLING!r}, got {direction!r}")
    values, counts, trials = _as_arrays(values, counts, trials)
    fraction = counts / trials

    # no transition
    if np.all(counts == trials):
        raise ScurveError("no transition: every point counted every trial")
    if np.all(counts == 0):
        raise ScurveError("no transition: no point counted anything")

    # direction from the scan's outer thirds
    third = max(1, len(values) // 3)
    low_end, high_end = fraction[:third].mean(), fraction[-third:].mean()
    if direction == RISING and low_end > high_end + 0.5:
        raise ScurveError(f"the counts fall from {low_end:.2f} to {high_end:.2f} of the trials, a rising scan was expected")
    if direction == FALLING and high_end > low_end + 0.5:
        raise ScurveError(f"the counts rise from {low_end:.2f} to {high_end:.2f} of the trials, a falling scan was expected")

    # fit in normalised units, so that electrons and millivolts condition alike
    centre = 0.5 * (values[0] + values[-1])
    span = values[-1] - values[0]
    scaled = (values - centre) / span
    estimate = (counts + 0.5) / (trials + 1.0)
    errors = np.sqrt(estimate * (1.0 - estimate) / trials)
    midpoint0, sigma0 = _start_guess(scaled, fraction, direction)

    def model(x, midpoint, sigma):
        return erf_curve(x, midpoint, sigma, direction)

    # Weights from the counts favour points that happened to read near 0 or 1 and narrow the
    # curve, so the errors are taken again from the fitted curve until it settles, which is the
    # binomial maximum-likelihood fit. The curve behind the errors moves halfway to each new fit,
    # because with few points in the transition full steps can swing between two fits for ever.
    parameters = np.array([midpoint0, sigma0])
    weighting, fits, settled = None, [], False
    floor = 0.5 / (trials + 1.0)
    for _ in range(MAX_REWEIGHTS):
        parameters, covariance = _weighted_fit(model, scaled, fraction, errors, parameters)
        if weighting is not None and np.all(np.abs(parameters - weighting) <= SETTLED * parameters[1]):
            settled = True
            break
        fits.append(parameters)
        weighting = parameters if weighting is None else 0.5 * (weighting + parameters)
        errors = _binomial_errors(model(scaled, *weighting), trials, floor)

    # Even half steps can swing for ever, as on a 12-point scan in steps of one sigma with 50
    # trials. Such a fit goes to the likelihood's maximum directly, from between its last two
    # fits, and that maximum must pass the same settling test as a reweighting.
    if not settled:
        start = np.mean(fits[-2:], axis=0)
        maximum = _likelihood_maximum(scaled, fraction, trials, direction, floor, start)
        errors = _binomial_errors(model(scaled, *maximum), trials, floor)
        parameters, covariance = _weighted_fit(model, scaled, fraction, errors, maximum)
        if not np.all(np.abs(parameters - maximum) <= SETTLED * parameters[1]):
            raise ScurveError(f"the fit did not settle in {MAX_REWEIGHTS} reweightings or at the likelihood's maximum")
    if not np.all(np.isfinite(covariance)):
        raise ScurveError("the fit left its parameters undetermined")

    # Binomial errors assume independent trials. Where the points scatter more than that, the
    # parameter errors are widened by the reduced chi-square.
    residuals = (fraction - model(scaled, *parameters)) / errors
    chi2 = float(np.sum(residuals ** 2))
    dof = len(values) - 2
    covariance = covariance * max(1.0, chi2 / dof) if dof > 0 else covariance

    fit = ScurveFit(direction=direction,
                    midpoint=float(centre + span * parameters[0]),
                    midpoint_error=float(span * math.sqrt(covariance[0, 0])),
                    sigma=float(span * parameters[1]),
                    sigma_error=float(span * math.sqrt(covariance[1, 1])),
                    covariance=float(span * span * covariance[0, 1]),
                    chi2=chi2,
                    points=len(values))
    _check_fit(fit, values, fraction)
    return fit


def _weighted_fit(model, scaled, fraction, errors, start):
    try:
        return curve_fit(model, scaled, fraction, p0=start, sigma=errors, absolute_sigma=True,
                         bounds=([-np.inf, 1e-6], [np.inf, np.inf]))
    except (RuntimeError, ValueError) as error:
        raise ScurveError(f"the fit did not converge: {error}") from None


def _binomial_errors(probability, trials, floor):
    probability = np.clip(probability, floor, 1.0 - floor)
    return np.sqrt(probability * (1.0 - probability) / trials)


def _likelihood_maximum(scaled, fraction, trials, direction, floor, start):
    """Midpoint and sigma (scaled) at the maximum of the likelihood that the reweighting settles on.

    That is the binomial likelihood, except that a point whose probability lies beyond the floor
    keeps the floor's variance, as its error does in the reweighting. Both then have the same
    stationary point.
    """
    sign = 1.0 if direction == RISING else -1.0
    variance_floor = floor * (1.0 - floor)
    total = float(np.sum(trials))

    def negative(theta):
        midpoint, sigma = theta[0], math.exp(theta[1])
        z = (scaled - midpoint) / sigma
        probability = erf_curve(scaled, midpoint, sigma, direction)
        held = np.clip(probability, floor, 1.0 - floor)
        beyond = fraction * (probability - held) - 0.5 * (probability ** 2 - held ** 2)
        likelihood = fraction * np.log(held) + (1.0 - fraction) * np.log1p(-held) + beyond / variance_floor
        density = np.exp(-0.5 * z * z) / math.sqrt(2.0 * math.pi)
        slope = sign * density * trials * (fraction - probability) / (held * (1.0 - held))
        gradient = np.array([-np.sum(slope) / sigma, -np.sum(slope * z)])
        return -np.sum(trials * likelihood) / total, -gradient / total

    try:
        found = minimize(negative, [start[0], math.log(start[1])], jac=True, method="BFGS",
                         options={"gtol": 1e-10, "maxiter": 1000})
    except (FloatingPointError, ValueError) as error:
        raise ScurveError(f"the likelihood's maximum was not found: {error}") from None
    if not np.all(np.isfinite(found.x)):
        raise ScurveError("the likelihood's maximum was not found")
    return np.array([found.x[0], math.exp(found.x[1])])


def _check_fit(fit, values, fraction):
    low, high = values[0], values[-1]
    if not low <= fit.midpoint <= high:
        raise ScurveError(f"the fitted 50 % point {fit.midpoint:.4g} lies outside the scan, {low:.4g} to {high:.4g}")
    if fit.midpoint - fit.sigma < low or fit.midpoint + fit.sigma > high:
        raise ScurveError(f"the fitted width {fit.midpoint:.4g} +- {fit.sigma:.4g} reaches outside the scan, "
                          f"{low:.4g} to {high:.4g}")

    rising = fit.probability(values) if fit.direction == RISING else 1.0 - fit.probability(values)
    observed = fraction if fit.direction == RISING else 1.0 - fraction
    inside = np.count_nonzero((rising > TRANSITION[0]) & (rising < TRANSITION[1]))
    if inside < MIN_TRANSITION_POINTS:
        raise ScurveError(f"{inside} points in the transition, a fit needs at least {MIN_TRANSITION_POINTS}")

    # Pearson's chi-square with floored errors runs well below its degrees of freedom on
    # binomial counts, so this only refuses points that no erf describes.
    dof = fit.points - 2
    if chdtrc(dof, fit.chi2) < MIN_CHI2_PROBABILITY:
        raise ScurveError(f"the points scatter far more than binomial counts around the best erf "
                          f"(chi-square {fit.chi2:.1f} for {dof} degrees of freedom)")

    # The ends must sit on the plateaus, which a flat scan around one level never does.
    below, above = rising <= TAIL, rising >= 1.0 - TAIL
    if observed[below].mean() > PLATEAU_MARGIN or observed[above].mean() < 1.0 - PLATEAU_MARGIN:
        raise ScurveError(f"no transition: the scan's ends read {fraction[0]:.2f} and {fraction[-1]:.2f} of the trials, "
                          f"which is no S-curve around {fit.midpoint:.4g}")


# Pixel figures

@dataclass(frozen=True)
class ChargeScan:
    threshold_e: float
    threshold_e_error: float
    enc_e: float
    enc_e_error: float
    gain_uv_per_e: float
    gain_uv_per_e_error: float


@dataclass(frozen=True)
class ThresholdScan:
    pulse_mv: float
    pulse_mv_error: float
    enc_e: float
    enc_e_error: float
    gain_uv_per_e: float
    gain_uv_per_e_error: float


def charge_scan(fit, threshold_mv):
    """Pixel figures from a rising scan against injected charge (e), at a threshold threshold_mv above the baseline."""
    if fit.direction != RISING:
        raise ScurveError("a charge scan rises with the charge, this fit falls")
    if not (math.isfinite(threshold_mv) and threshold_mv > 0):
        raise ScurveError(f"the threshold must lie above the baseline, got {threshold_mv} mV")
    if not fit.midpoint > 0:
        raise ScurveError(f"a 50 % point of {fit.midpoint:.4g} e is no charge")
    gain = 1000.0 * threshold_mv / fit.midpoint
    return ChargeScan(threshold_e=fit.midpoint, threshold_e_error=fit.midpoint_error,
                      enc_e=fit.sigma, enc_e_error=fit.sigma_error,
                      gain_uv_per_e=gain, gain_uv_per_e_error=gain * fit.midpoint_error / fit.midpoint)


def threshold_scan(fit, charge_e):
    """Pixel figures from a falling scan against the threshold (mV above the baseline), at an injected charge_e."""
    if fit.direction != FALLING:
        raise ScurveError("a threshold scan falls as the threshold rises, this fit rises")
    if not (math.isfinite(charge_e) and charge_e > 0):
        raise ScurveError(f"the injected charge must be positive, got {charge_e} e")
    if not fit.midpoint > 0:
        raise ScurveError(f"a 50 % point of {fit.midpoint:.4g} mV is no pulse height")
    gain = 1000.0 * fit.midpoint / charge_e
    enc = fit.sigma * charge_e / fit.midpoint

    # ENC is sigma over the midpoint, so their correlation enters its error
    relative = (fit.sigma_error / fit.sigma) ** 2 + (fit.midpoint_error / fit.midpoint) ** 2 \
        - 2.0 * fit.covariance / (fit.sigma * fit.midpoint)
    return ThresholdScan(pulse_mv=fit.midpoint, pulse_mv_error=fit.midpoint_error,
                         enc_e=enc, enc_e_error=enc * math.sqrt(max(relative, 0.0)),
                         gain_uv_per_e=gain, gain_uv_per_e_error=gain * fit.midpoint_error / fit.midpoint)


# Scan files

def read_scan(path, trials=None):
    """(values, counts, trials) from a text file of `value counts [trials]` lines.

    Lines starting with # are comments. Every line has the same number of columns, and a
    two-column file takes its trials from the argument.
    """
    path = Path(path)
    if not path.is_file():
        raise ScurveError(f"{path}: no such file")
    rows, width = [], None
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        try:
            row = [float(field) for field in text.split()]
        except ValueError:
            raise ScurveError(f"{path}:{number}: not a numeric line: {line.strip()[:60]!r}") from None
        if not all(math.isfinite(x) for x in row):
            raise ScurveError(f"{path}:{number}: value is not finite")
        if len(row) not in (2, 3):
            raise ScurveError(f"{path}:{number}: {len(row)} columns, expected value, counts and trials")
        if width is None:
            width = len(row)
        elif len(row) != width:
            raise ScurveError(f"{path}:{number}: {len(row)} columns, earlier lines have {width}")
        rows.append(row)

    if not rows:
        raise ScurveError(f"{path}: no scan points")
    data = np.array(rows)
    if width == 3:
        if trials is not None:
            raise ScurveError(f"{path}: the file gives its trials, so none may be given beside it")
        return data[:, 0], data[:, 1], data[:, 2]
    if trials is None:
        raise ScurveError(f"{path}: two columns, so the number of trials must be given")
    return data[:, 0], data[:, 1], np.full(len(data), float(trials))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit an S-curve scan and print the pixel's threshold, gain and ENC.")
    parser.add_argument("file", help="lines of scanned value, counts and (optionally) trials")
    parser.add_argument("--scan", choices=["charge", "threshold"], required=True,
                        help="charge: rising against injected charge; threshold: falling against the threshold in mV")
    parser.add_argument("--threshold-mv", type=float, help="charge scan: threshold above the baseline")
    parser.add_argument("--values-mv", action="store_true",
                        help=f"charge scan: the values are test steps in mV, {INJECTOR_E_PER_MV:.2f} e each")
    parser.add_argument("--charge-e", type=float, help="threshold scan: injected charge")
    parser.add_argument("--step-mv", type=float, help="threshold scan: injected test step, in place of --charge-e")
    parser.add_argument("--trials", type=int, help="trials per point of a two-column file")
    parser.add_argument("--prefix", default="", help="prefix of every printed name")
    args = parser.parse_args(argv)

    try:
        values, counts, trials = read_scan(args.file, args.trials)
        if args.scan == "charge":
            if args.threshold_mv is None:
                raise ScurveError("a charge scan needs --threshold-mv")
            charges = values * INJECTOR_E_PER_MV if args.values_mv else values
            result = charge_scan(fit_scurve(charges, counts, trials, RISING), args.threshold_mv)
        else:
            if (args.charge_e is None) == (args.step_mv is None):
                raise ScurveError("a threshold scan needs one of --charge-e and --step-mv")
            charge = args.charge_e if args.step_mv is None else args.step_mv * INJECTOR_E_PER_MV
            result = threshold_scan(fit_scurve(values, counts, trials, FALLING), charge)
    except (ScurveError, OSError, UnicodeDecodeError) as error:
        print(f"scurve.py: error: {error}", file=sys.stderr)
        return 1

    for name, value in vars(result).items():
        print(f"{args.prefix}{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

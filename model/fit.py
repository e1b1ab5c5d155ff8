"""Model parameters from block waveforms: the fits behind model/parameters.py."""

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import least_squares
from scipy.signal import lsim


class FitError(ValueError):
    pass


def _series(name, *arrays):
    """Equal-length finite float arrays, or FitError."""
    arrays = [np.asarray(array, dtype=float) for array in arrays]
    if any(array.ndim != 1 for array in arrays) or len({len(array) for array in arrays}) != 1:
        raise FitError(f"{name}: the waveforms must be 1-D and of one length")
    if len(arrays[0]) < 10:
        raise FitError(f"{name}: {len(arrays[0])} points, too few to fit")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise FitError(f"{name}: a value is not finite")
    if np.any(np.diff(arrays[0]) <= 0):
        raise FitError(f"{name}: time must rise")
    return arrays


def level(time, value, start, stop):
    """Mean of a waveform over [start, stop]."""
    time, value = _series("level", time, value)
    window = (time >= start) & (time <= stop)
    if window.sum() < 2:
        raise FitError(f"level: fewer than 2 points between {start:.4g} and {stop:.4g} s")
    return float(value[window].mean())


def crossing(time, value, threshold, rising, start=-np.inf):
    """Time of the first crossing of threshold after start, interpolated."""
    time, value = _series("crossing", time, value)
    above = value > threshold
    edges = np.nonzero((above[1:] != above[:-1]) & (above[1:] == rising) & (time[1:] > start))[0]
    if not len(edges):
        raise FitError(f"no {'rising' if rising else 'falling'} crossing of {threshold:.4g} after {start:.4g} s")
    k = edges[0]
    return float(time[k] + (threshold - value[k]) * (time[k + 1] - time[k]) / (value[k + 1] - value[k]))


# Krummenacher recovery

def krummenacher_drop(parameters, start, charge, time):
    """amp's drop below rest after a charge arrives at start, for (Cf, Ikrum, Vk, Ckc, Cgs_kfb).

    The pair runs in weak inversion, so each device carries Ikrum/2 exp((kc - gate)/nUt), with
    nUt = Vk/2. Its tail node kc has Ckc to ground and the feedback device's Cgs_kfb to fb, and
    the sink takes Ikrum/2 from the input. x is kc's offset from its balance, and it first
    follows amp's step through the two capacitors.
    """
    cf, ikrum, vk, ckc, cgs = parameters

    def slope(_, state):
        drop, x = state
        reference = 0.5 * ikrum * np.exp(min(2 * x / vk, 40))
        feedback = 0.5 * ikrum * np.exp(min(2 * (x + drop) / vk, 40))
        fall = (reference - 0.5 * ikrum) / cf
        return [fall, (ikrum - reference - feedback - cgs * fall) / (ckc + cgs)]

    step = charge / cf
    solution = solve_ivp(slope, (start, time[-1]), [step, -step * cgs / (ckc + cgs)], t_eval=time,
                         method="LSODA", rtol=1e-8, atol=[1e-9, 1e-9])
    if not solution.success:
        raise FitError(f"Krummenacher recovery: {solution.message}")
    return solution.y[0]


def krummenacher(hits, guess=(9e-15, 2e-9, 0.06, 3e-15, 1e-15)):
    """Cf (as the loop gives it), Ikrum, Vk, Ckc and Cgs_kfb from the recovery after two or more hits.

    Each hit is (start, charge, time, drop), the drop of amp below rest in volts from some time
    after the CSA has settled. The hits must differ in charge, so that the pair's tanh shows.
    """
    if len(hits) < 2 or len({round(hit[1] * 1e21) for hit in hits}) < 2:
        raise FitError("Krummenacher: two hits of different charge are needed")
    fitted = []
    for start, charge, time, drop in hits:
        time, drop = _series("Krummenacher recovery", time, drop)
        if charge <= 0 or time[0] <= start:
            raise FitError("Krummenacher: a hit needs a positive charge and its recovery after it")
        if np.any(drop <= 0):
            raise FitError("Krummenacher: amp must stay below its rest level in the fitted window")
        fitted.append((start, charge, time, drop))

    def residual(logs):
        parameters = np.exp(logs)
        return np.concatenate([krummenacher_drop(parameters, start, charge, time) - drop
                               for start, charge, time, drop in fitted]) / 1e-3

    result = least_squares(residual, np.log(guess), x_scale=1.0)
    cf, ikrum, vk, ckc, cgs = np.exp(result.x)
    rms = float(np.sqrt(np.mean(result.fun ** 2))) * 1e-3
    return {"Cf": cf, "Ikrum": ikrum, "Vk": vk, "Ckc": ckc, "Cgs_kfb": cgs, "rms": rms}


# CSA loop opened at amp/fb

def open_loop(frequency, vin, vamp, vfb, current, sensor, input_band=(1e5, 3e7), driver_band=(2e7, 1e8)):
    """A0, gm, Ca and the input's capacitance ratios from an AC run with 1 V in series at amp/fb.

    current is the AC current from the probe into amp. At the input, the sensor and Cin to
    ground, Cf to fb, a coupling Cc to amp and the Krummenacher gk driven by fb balance:
        jw (Cs + Cin) vin + jw Cf (vin - vfb) + jw Cc (vin - vamp) - gk vfb = 0,
    which gives (Cs + Cin), Cc and gk in units of Cf. At amp the probe's current feeds the CSA:
        current = gm (vin + vamp / A0) + jw Ca vamp,
    solved at each frequency of the driver band, where the CSA's rise happens.
    """
    frequency = np.asarray(frequency, dtype=float)
    vin, vamp, vfb, current = (np.asarray(vector, dtype=complex) for vector in (vin, vamp, vfb, current))
    if frequency.ndim != 1 or len(frequency) < 10 or any(len(vector) != len(frequency) for vector in (vin, vamp, vfb, current)):
        raise FitError("open loop: the vectors must share one sweep of 10 points or more")
    if not (np.all(np.isfinite(frequency)) and all(np.all(np.isfinite(vector)) for vector in (vin, vamp, vfb, current))):
        raise FitError("open loop: a value is not finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise FitError("open loop: frequency must rise from above 0")
    omega = 2 * np.pi * frequency

    # DC gain at the lowest frequency, where the probe's current is negligible
    gain = -vamp[0] / vin[0]
    if abs(gain.imag) > 0.01 * abs(gain.real) or gain.real <= 1:
        raise FitError(f"open loop: amp/in at {frequency[0]:.3g} Hz is {gain:.4g}, not a large negative real gain")
    a0 = float(gain.real)

    band = (frequency >= input_band[0]) & (frequency <= input_band[1])
    if band.sum() < 5:
        raise FitError("open loop: fewer than 5 points in the input band")
    columns = np.stack([1j * omega * vin, 1j * omega * (vin - vamp), -vfb], axis=1)[band]
    target = -(1j * omega * (vin - vfb))[band]
    scale = np.abs(target)
    columns, target = columns / scale[:, None], target / scale
    matrix = np.vstack([columns.real, columns.imag])
    solution, *_ = np.linalg.lstsq(matrix, np.concatenate([target.real, target.imag]), rcond=None)
    input_ratio, coupling_ratio, krum_rate = solution
    misfit = np.linalg.norm(matrix @ solution - np.concatenate([target.real, target.imag])) / np.sqrt(2 * band.sum())

    band = (frequency >= driver_band[0]) & (frequency <= driver_band[1])
    if band.sum() < 3:
        raise FitError("open loop: fewer than 3 points in the driver band")
    gms, cas = [], []
    for k in np.nonzero(band)[0]:
        first, second = vin[k] + vamp[k] / a0, 1j * omega[k] * vamp[k]
        matrix = np.array([[first.real, second.real], [first.imag, second.imag]])
        gm, ca = np.linalg.solve(matrix, [current[k].real, current[k].imag])
        gms.append(gm)
        cas.append(ca)
    gm, ca = float(np.median(gms)), float(np.median(cas))
    if gm <= 0 or ca <= 0 or input_ratio <= 0 or krum_rate <= 0:
        raise FitError(f"open loop: gm {gm:.3g} S, Ca {ca:.3g} F, (Cs + Cin)/Cf {input_ratio:.3g} and "
                       f"gk/Cf {krum_rate:.3g} /s must all be positive")
    return {"A0": a0, "gm": gm, "Ca": ca, "input_ratio": float(input_ratio), "coupling_ratio": float(coupling_ratio),
            "krum_rate": float(krum_rate), "input_misfit": float(misfit), "sensor": sensor}


def feedback_capacitance(effective, loop):
    """Cf (with the coupling from amp to in, which the channel joins to it) and Cin.

    The loop's finite gain makes amp's step Q / (Cf + (Cf + Cin + Cs) / A0), so effective,
    the charge over the step, is Cf (1 + (1 + (Cs + Cin)/Cf) / A0).
    """
    ratio = loop["input_ratio"] / (1 + loop["coupling_ratio"])
    cf = effective / (1 + (1 + ratio) / loop["A0"])
    cin = ratio * cf - loop["sensor"]
    if cf <= 0 or cin < 0:
        raise FitError(f"Cf {cf:.3g} F and Cin {cin:.3g} F: the input ratio and the sensor do not agree")
    return cf, cin


def csa_response(parameters, time, current):
    """Deviations of in and amp for a sensor current, for (Cf, Cin, gm, A0, Ca, sensor), on a uniform grid."""
    cf, cin, gm, a0, ca, sensor = parameters
    capacitance = np.array([[sensor + cin + cf, -cf], [-cf, ca + cf]])
    conductance = np.array([[0, 0], [gm, gm / a0]])
    inverse = np.linalg.inv(capacitance)
    a, b = -inverse @ conductance, inverse @ np.array([[1.0], [0]])
    _, states, _ = lsim((a, b, np.eye(2), np.zeros((2, 1))), current, time - time[0])
    return states.T


def csa_load(time, drop, current, cf, cin, gm, a0, sensor, guess=20e-15):
    """Ca, the capacitance on amp and fb together, from amp's fall while the charge arrives.

    time is a uniform grid and current the sensor current on it. The fit ends before the
    Krummenacher has taken a noticeable part of the charge.
    """
    time, drop, current = _series("CSA rise", time, drop, current)
    if np.ptp(np.diff(time)) > 1e-3 * np.mean(np.diff(time)):
        raise FitError("CSA rise: the time grid must be uniform")
    if np.max(drop) <= 0:
        raise FitError("CSA rise: amp does not fall")

    def residual(logs):
        return (-csa_response((cf, cin, gm, a0, np.exp(logs[0]), sensor), time, current)[1] - drop) / np.max(drop)

    result = least_squares(residual, [np.log(guess)])
    return float(np.exp(result.x[0])), float(np.sqrt(np.mean(result.fun ** 2)))


def kick(time, value, edge, before=8e-9, after=10e-9):
    """Step of a waveform at an edge, against the straight line that it followed before."""
    time, value = _series("kick", time, value)
    window = (time >= edge - before) & (time <= edge - 1e-9)
    if window.sum() < 3:
        raise FitError("kick: too few points before the edge")
    gradient, intercept = np.polyfit(time[window] - edge, value[window], 1)
    return float(np.interp(edge + after, time, value) - (intercept + gradient * after))


# follower

def slope(x, y):
    """Least-squares slope and intercept of y against x."""
    x, y = (np.asarray(array, dtype=float) for array in (x, y))
    if x.ndim != 1 or x.shape != y.shape or len(x) < 10:
        raise FitError("slope: two 1-D waveforms of one length and 10 points or more are needed")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise FitError("slope: a value is not finite")
    if np.ptp(x) <= 0:
        raise FitError("slope: x does not move")
    matrix = np.stack([x, np.ones_like(x)], axis=1)
    (gradient, intercept), *_ = np.linalg.lstsq(matrix, y, rcond=None)
    return float(gradient), float(intercept)


# discharge

def discharge(time, fire, dis_ctl, amp, supply):
    """Delay from fire to dis_ctl, dis_ctl's width, amp's level at its end and the return's time constant.

    The return is taken from amp's lowest point after the turn-on kick to the level at the end of
    the pulse, and its 10 to 90 % time is 2.2 time constants.
    """
    time, fire, dis_ctl, amp = _series("discharge", time, fire, dis_ctl, amp)
    half = supply / 2
    fired = crossing(time, fire, half, True)
    start = crossing(time, dis_ctl, half, True, fired)
    end = crossing(time, dis_ctl, half, False, start)
    before = (time > start) & (time < end - 1e-9)
    if before.sum() < 10:
        raise FitError("discharge: too few points within the pulse")
    settled = float(np.interp(end - 1e-9, time, amp))
    lowest = int(np.argmin(np.where(before, amp, np.inf)))
    floor = amp[lowest]
    if settled - floor < 2e-3:
        raise FitError(f"discharge: amp rises only {1e3 * (settled - floor):.3g} mV during the pulse")
    after = time[lowest] - 1e-15
    early = crossing(time, amp, floor + 0.1 * (settled - floor), True, after)
    late = crossing(time, amp, floor + 0.9 * (settled - floor), True, after)
    return {"delay": start - fired, "pulse": end - start, "settled": settled, "tau": (late - early) / np.log(9)}


# shaper

def shaper_matrices(parameters, source_resistance):
    """State-space form of the shaper, driven by the source voltage.

    The states are the nodes mid, sum and sh, and the mirrored half of the amplifier's current.
    The folded cascode passes half of gm_sh times sum straight to sh, and the other half through
    its output mirror, one pole (tau_mirror) later.
    """
    r1, c1, cmid, cf2, rf2, csum, gm, csh, tau = parameters
    resistance = source_resistance + r1
    capacitance = np.array([[cmid + c1, -c1, 0], [-c1, csum + c1 + cf2, -cf2], [0, -cf2, csh + cf2]])
    conductance = np.array([[1 / resistance, 0, 0], [0, 1 / rf2, -1 / rf2], [0, gm / 2 - 1 / rf2, 1 / rf2]])
    inverse = np.linalg.inv(capacitance)
    a = np.zeros((4, 4))
    a[:3, :3] = -inverse @ conductance
    a[:3, 3] = -inverse @ np.array([0, 0, 1.0])
    a[3, 1] = gm / 2 / tau
    a[3, 3] = -1 / tau
    b = np.zeros((4, 1))
    b[:3, 0] = inverse @ np.array([1 / resistance, 0, 0])
    return a, b


def shaper_response(parameters, source_resistance, time, source):
    """Deviations of mid, sum and sh from rest, and the mirrored current, for a source deviation on a uniform grid."""
    a, b = shaper_matrices(parameters, source_resistance)
    _, states, _ = lsim((a, b, np.eye(4), np.zeros((4, 1))), source, time - time[0])
    return states.T


def shaper(time, source, out, mid, summing, sh, source_resistance, start, stop, step=0.05e-9):
    """R1, C1, Cmid, Cf2, Rf2, Csum, gm_sh, Csh and tau_mirror from a step through the source resistance.

    Every waveform is a deviation from rest. R1 comes from its own voltage and current, C1 and Cmid
    from the charge that the source delivers, and the rest from a fit of the shaper's nodes to sum
    and sh with R1, C1 and Cmid held.
    """
    time, source, out, mid, summing, sh = _series("shaper", time, source, out, mid, summing, sh)
    window = (time >= start) & (time <= stop)
    if window.sum() < 20:
        raise FitError("shaper: fewer than 20 points in the fit window")
    current = (source - out) / source_resistance
    charge = np.concatenate([[0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))])

    def regress(columns, target):
        matrix = np.stack(columns, axis=1)[window]
        solution, *_ = np.linalg.lstsq(matrix, target[window], rcond=None)
        return solution

    strong = window & (np.abs(current) > 0.2 * np.max(np.abs(current[window])))
    if strong.sum() < 5:
        raise FitError("shaper: the source current shows no step")
    (r1,), *_ = np.linalg.lstsq(current[strong][:, None], (out - mid)[strong], rcond=None)
    c1, cmid = regress([mid - summing, mid], charge)
    if not (r1 > 0 and c1 > 0 and cmid >= 0):
        raise FitError(f"shaper: R1 {r1:.3g} Ohm, C1 {c1:.3g} F and Cmid {cmid:.3g} F must be positive")

    # first guesses from the summing node's own balance, integrated
    integral = np.concatenate([[0], np.cumsum(0.5 * ((sh - summing)[1:] + (sh - summing)[:-1]) * np.diff(time))])
    cf2, conductance, csum = regress([sh - summing, integral, -summing], -c1 * (mid - summing))
    guess = np.array([abs(cf2) or 10e-15, 1 / abs(conductance) if conductance else 1e6, abs(csum) or 50e-15, 50e-6, 20e-15, 1e-9])

    grid = np.arange(start, stop, step)
    drive = np.interp(grid, time, source)
    targets = np.interp(grid, time, sh), np.interp(grid, time, summing)
    swing = np.max(np.abs(targets[0]))
    if swing <= 0:
        raise FitError("shaper: sh does not move")

    def residual(logs):
        response = shaper_response((r1, c1, cmid, *np.exp(logs)), source_resistance, grid, drive)
        return np.concatenate([response[2] - targets[0], 3 * (response[1] - targets[1])]) / swing

    result = least_squares(residual, np.log(guess))
    cf2, rf2, csum, gm, csh, tau = np.exp(result.x)
    response = shaper_response((r1, c1, cmid, cf2, rf2, csum, gm, csh, tau), source_resistance, grid, drive)
    peak_error = 100 * (np.max(np.abs(response[2])) / swing - 1)
    return {"R1": float(r1), "C1": float(c1), "Cmid": float(cmid), "Cf2": float(cf2), "Rf2": float(rf2),
            "Csum": float(csum), "gm_sh": float(gm), "Csh": float(csh), "tau_mirror": float(tau),
            "rms": float(np.sqrt(np.mean(result.fun[:len(grid)] ** 2))), "peak_error_pct": float(peak_error)}

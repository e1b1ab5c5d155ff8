#!/usr/bin/env python3
"""Scan bench: threshold scans of the Verilog-A model, with a seeded noise source set to the chain's .noise ENC."""

import argparse
import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from calib.scurve import FALLING, ScurveError, fit_scurve, threshold_scan  # noqa: E402
from measure import scan  # noqa: E402
from measure.edges import EdgeError, read_wrdata_vectors  # noqa: E402
from measure.netlist import NetlistError, latch_probe  # noqa: E402
from measure.runtime import RuntimeLogError  # noqa: E402
from model import fit, spice  # noqa: E402
from model.bench import osdi  # noqa: E402
from model.parameters import CHARGE, ParameterError, corner_parameters, pulse  # noqa: E402

CHARGE_E = 2400
SENSOR = 100e-15
SEED = 1

# 21 thresholds from 3 sigma below the noiseless trip to 3 sigma above it, 250 trials at each,
# all in one run
POINTS = 21
SPAN = 3.0
TRIALS = 250
BATCHES = 1

# noise source: a gaussian level drawn every 2 ns, behind 10 kOhm into the sensor (1 ns)
HOLD = 2e-9
SERIES = 10e3
# The noiseless trip moves 0.24 % between largest steps of 1 ns and 0.5 ns, and not at all below
# 0.5 ns, because the discriminator's lag decides it, so every model run keeps to 0.5 ns.
MAX_STEP = 0.5e-9

# Each trial starts at the operating point and lets the noise run in for 150 ns, after which
# less than 0.02 % of sh's noise power is still missing. The hit falls between two draws of the
# source, and the count window closes 80 ns after it, 40 ns after the latest trip seen.
HIT = 150.5e-9
TABLE_START = HIT - 5e-9
END = HIT + 80e-9

# noiseless trip search: a coarse grid around the chain's peak, then a fine one across its gap
COARSE = (0.5, 1.1, 61)
FINE = 41

# run without hits, for the rms at sh
QUIET_CHANNELS = 21
QUIET_START = 0.2e-6
QUIET_END = 2.2e-6
# The sizing is exact for the model's small signals, and the quiet run measures it to about
# 1.5 % from 21 channels of 2 us, so a larger gap is an error in the source or its spectrum.
QUIET_TOLERANCE = 0.10


# Verilog-A channels

def model_card(parameters):
    values = "\n".join(f"+ {name}={value:.8g}" for name, value in parameters.items())
    return f".model thalpix_chain thalpix\n{values}"


def channels(parameters, thresholds, source, hit=True):
    """One model channel for each threshold (V above sh's rest), with its own sensor and source.

    source is "ac" for the sizing run, a level in V rms for a seeded noise source, or None.
    """
    hit_current = pulse([(HIT, CHARGE)])
    lines = []
    for index, threshold in enumerate(thresholds):
        if source == "ac":
            drive = f"Vnoise{index} noise{index} 0 dc 0 ac 1"
        elif source is None:
            drive = f"Vnoise{index} noise{index} 0 dc 0"
        else:
            drive = (f"Vraw{index} raw{index} 0 dc 0 trrandom(2 {HOLD:.6g} 0 {source:.8g} 0)\n"
                     f"Bnoise{index} noise{index} 0 V = v(raw{index}) * min(1, time / 1n)")
        lines.append(f"""Nchain{index} in{index} amp{index} out{index} sh{index} vth{index} hit{index} dis_ctl{index} thalpix_chain
Csensor{index} in{index} series{index} {SENSOR:.6g}
Rseries{index} series{index} noise{index} {SERIES:.6g}
{drive}
Vth{index} vth{index} 0 {parameters["sh_rest"] + threshold:.8g}
{f"Ihit{index} 0 in{index} {hit_current}" if hit else ""}
.nodeset v(in{index})={parameters["in_rest"]:.8g} v(amp{index})={parameters["amp_rest"]:.8g} v(out{index})={parameters["out_rest"]:.8g} v(sh{index})={parameters["sh_rest"]:.8g}
""")
    return "\n".join(lines)


def model_deck(title, parameters, temperature, body, control, library=None, seed=SEED):
    # The noise source sits in series with the sensor, where the input device's series noise
    # acts, so that the shaper shapes it as it shapes the chain's largest noise. Its level is
    # 0 V at the operating point: a random level there would stay on the sensor as a lasting
    # step once the source moves on, and the shaper would show it for hundreds of ns.
    return f"""thalpix scan: {title}
.temp {temperature}
.options seed={seed}
{model_card(parameters)}

{body}
.control
set num_threads=1
pre_osdi {library or osdi()}
{control}
rusage totalcputime
.endc
.end
"""


def hits(count):
    return " ".join(f"v(hit{index})" for index in range(count))


def sizing_control():
    return "ac dec 50 1k 2g\nwrdata sizing_ac.txt v(sh0)"


def trip_control(stem, count):
    return f"save {hits(count)}\ntran 0.5n {END:.6g} {TABLE_START:.6g} {MAX_STEP:.6g}\nwrdata {stem}_0.txt {hits(count)}"


def quiet_control(count):
    shapers = " ".join(f"v(sh{index})" for index in range(count))
    return f"save {shapers}\ntran 0.5n {QUIET_END:.6g} {QUIET_START:.6g} {MAX_STEP:.6g}\nwrdata quiet.txt {shapers}"


def scan_control(count, trials, stem="scan"):
    # Every tran continues the seeded stream, so each trial draws new noise.
    return f"""save {hits(count)}
let trial = 0
while trial < {trials}
  tran 0.5n {END:.6g} {TABLE_START:.6g} {MAX_STEP:.6g}
  wrdata {stem}_{{$&trial}}.txt {hits(count)}
  destroy all
  let trial = trial + 1
end"""


# transistor chain .noise

def chain_noise(folder, header, netlist):
    """ENC (e), gain (uV/e) and CPU seconds of the transistor chain at the corner, from the noise bench's deck.

    The deck is benches/noise.spice itself, with the netlist under sign-off ahead of its fixture and
    its latch probe renamed as signoff renames it in the extracted core.
    """
    deck = (ROOT / "benches" / "noise.spice").read_text()
    for old, new in ((".include fixture.spice", f".include {header}\n.include {netlist}\n.include {ROOT}/benches/fixture.spice"),
                     ("xcore.xcontrol.q", latch_probe(Path(netlist).read_text()))):
        if old not in deck:
            raise scan.ScanError(f"benches/noise.spice holds no '{old}'")
        deck = deck.replace(old, new)
    log, seconds = spice.run(folder, "chain_noise", deck)
    return scan.noise_figures(log), seconds


# model runs

def noise_source(folder, parameters, temperature, target):
    """The source's level (V rms) that gives target V rms at sh, from the model's transfer."""
    _, seconds = spice.run(folder, "sizing", model_deck("noise source sizing", parameters, temperature,
                                                         channels(parameters, [1.0], "ac", hit=False), sizing_control()))
    frequency, (transfer,) = spice.read_table(Path(folder) / "sizing_ac.txt", 1)
    return target / scan.output_rms(frequency, transfer, HOLD), seconds


def noiseless_trip(folder, parameters, temperature, estimate):
    """The threshold above sh's rest at which the noiseless model just fires on 2400 e, and half its gap."""
    seconds = 0.0
    low, high = COARSE[0] * estimate, COARSE[1] * estimate
    for stem, grid in (("trip_coarse", np.linspace(low, high, COARSE[2])), ("trip_fine", None)):
        if grid is None:
            grid = np.linspace(low, high, FINE)
        _, run_seconds = spice.run(folder, stem, model_deck(f"noiseless trip, {stem}", parameters, temperature,
                                                            channels(parameters, grid, None), trip_control(stem, len(grid))))
        seconds += run_seconds
        fired = [bool(found) for found in scan.trial_edges(Path(folder) / f"{stem}_0.txt", len(grid), parameters["vdd"])]
        middle, half = scan.trip_threshold(grid, fired)
        low, high = middle - half, middle + half
    return middle, half, seconds


def quiet_rms(folder, parameters, temperature, sigma, count):
    """rms of sh (V) over count channels with the noise source and no hit."""
    _, seconds = spice.run(folder, "quiet", model_deck("noise without hits", parameters, temperature,
                                                       channels(parameters, [0.5] * count, sigma, hit=False),
                                                       quiet_control(count)))
    time_points, vectors = read_wrdata_vectors(Path(folder) / "quiet.txt")
    if len(vectors) != count:
        raise scan.ScanError(f"quiet.txt holds {len(vectors)} vectors, wanted {count}")
    return float(np.sqrt(np.mean([scan.time_rms(time_points, values) ** 2 for values in vectors]))), seconds


def threshold_run(folder, parameters, temperature, sigma, thresholds, trials, batches):
    """Counts out of trials for each threshold: one model channel for each, all in one transient,
    from batches of runs with seeds of their own.

    A tester sets one threshold at a time and injects into the channel again and again, waiting
    for it to come back to rest. Here each threshold has its own copy of the channel with its own
    noise source, so its counts are independent of the others' as a tester's are, and its own
    discriminator counts and starts its own discharge. Every trial starts from the operating point:
    after a discharged hit sh is still 0.6 mV below rest 1 us later, so hits spaced for rest would
    take ten times as long.
    """
    counts, repeated, latest, seconds = np.zeros(len(thresholds), dtype=int), 0, -np.inf, 0.0
    for batch in range(batches):
        stem = "scan" if batches == 1 else f"scan{batch}"
        _, run_seconds = spice.run(folder, stem, model_deck("threshold scan", parameters, temperature,
                                                            channels(parameters, thresholds, sigma),
                                                            scan_control(len(thresholds), trials, stem), seed=SEED + batch))
        paths = scan.trial_paths(folder, stem, trials)
        found, found_repeated, found_latest = scan.count_fires(paths, len(thresholds), parameters["vdd"])
        counts += found
        repeated += found_repeated
        latest = max(latest, found_latest)
        seconds += run_seconds

        # The tables take about 0.3 MB a trial, so all but each batch's first go once counted.
        for path in paths[1:]:
            path.unlink()
    return [int(count) for count in counts], repeated, latest, seconds


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--points", type=int, default=POINTS, help="thresholds in the scan")
    parser.add_argument("--span", type=float, default=SPAN, help="sigmas of the set noise either side of the trip")
    parser.add_argument("--trials", type=int, default=TRIALS, help="trials at each threshold in each batch")
    parser.add_argument("--batches", type=int, default=BATCHES, help="runs of trials, each with a seed of its own")
    args = parser.parse_args(argv)
    if args.points < 5 or args.trials < 1 or args.batches < 1 or not args.span > 0:
        raise scan.ScanError("at least 5 points, 1 trial, 1 batch and a positive span")

    started = time.process_time()
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    temperature = float(os.environ["SIGNOFF_TEMP"])

    parameters, _, block_seconds = corner_parameters(folder, header, netlist, os.environ["SIGNOFF_VDD"])
    noise, chain_seconds = chain_noise(folder, header, netlist)
    target = noise["noise_mv"] * 1e-3

    sigma, sizing_seconds = noise_source(folder, parameters, temperature, target)
    trip, trip_half, trip_seconds = noiseless_trip(folder, parameters, temperature, CHARGE_E * noise["gain_uv_per_e"] * 1e-6)
    quiet, quiet_seconds = quiet_rms(folder, parameters, temperature, sigma, QUIET_CHANNELS)
    if abs(quiet / target - 1) > QUIET_TOLERANCE:
        raise scan.ScanError(f"sh carries {1e3 * quiet:.3f} mV rms without hits, against the {1e3 * target:.3f} mV set")

    thresholds = trip + target * np.linspace(-args.span, args.span, args.points)
    trials = args.trials * args.batches
    counts, repeated, latest, scan_seconds = threshold_run(folder, parameters, temperature, sigma, thresholds,
                                                           args.trials, args.batches)
    values_mv = 1e3 * thresholds
    (folder / "scan.txt").write_text("# threshold (mV above rest), counts, trials\n" + "".join(
        f"{value:.4f} {count} {trials}\n" for value, count in zip(values_mv, counts)))
    fitted = fit_scurve(values_mv, counts, trials, FALLING)
    result = threshold_scan(fitted, CHARGE_E)

    enc_error = 100 * (result.enc_e / noise["enc_e"] - 1)
    thr_error = 100 * (fitted.midpoint / (1e3 * trip) - 1)
    spice_seconds = block_seconds + chain_seconds + sizing_seconds + trip_seconds + quiet_seconds + scan_seconds
    print(f"enc_err_pct = {abs(enc_error):.4f}")
    print(f"thr_err_pct = {abs(thr_error):.4f}")
    print(f"enc_err_signed_pct = {enc_error:.4f}")
    print(f"thr_err_signed_pct = {thr_error:.4f}")
    print(f"enc_noise_e = {noise['enc_e']:.3f}")
    print(f"gain_noise_uv_per_e = {noise['gain_uv_per_e']:.4f}")
    print(f"enc_fit_e = {result.enc_e:.3f}")
    print(f"enc_fit_err_e = {result.enc_e_error:.3f}")
    print(f"enc_fit_err_pct = {100 * result.enc_e_error / result.enc_e:.3f}")
    print(f"thr_fit_mv = {fitted.midpoint:.4f}")
    print(f"thr_fit_err_mv = {fitted.midpoint_error:.4f}")
    print(f"thr_fit_err_pct = {100 * fitted.midpoint_error / fitted.midpoint:.4f}")
    print(f"thr_set_mv = {1e3 * trip:.4f}")
    print(f"thr_set_gap_mv = {1e3 * trip_half:.4f}")
    print(f"sigma_fit_mv = {fitted.sigma:.4f}")
    print(f"gain_scan_uv_per_e = {result.gain_uv_per_e:.4f}")
    print(f"fit_chi2 = {fitted.chi2:.3f}")
    print(f"points = {args.points}")
    print(f"trials = {trials}")
    print(f"noise_set_mv = {1e3 * target:.4f}")
    print(f"noise_quiet_mv = {1e3 * quiet:.4f}")
    print(f"source_uv = {1e6 * sigma:.4f}")
    print(f"repeated_edges = {repeated}")
    print(f"latest_trip_ns = {1e9 * (latest - HIT):.2f}")
    print(f"chain_cpu_s = {chain_seconds:.3f}")
    print(f"scan_cpu_s = {scan_seconds:.3f}")
    print(f"spice_cpu_s = {spice_seconds:.3f}")
    print(f"cpu_s = {spice_seconds + time.process_time() - started:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (ParameterError, fit.FitError, spice.SpiceError, NetlistError, RuntimeLogError, ScurveError,
            scan.ScanError, EdgeError, KeyError, ValueError) as error:
        sys.exit(f"scan: {error}")

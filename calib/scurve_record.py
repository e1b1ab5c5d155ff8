#!/usr/bin/env python3
"""Table and plot of a long threshold scan of the model, from a scan bench's run folder."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from calib.scurve import FALLING, ScurveError, fit_scurve, read_scan  # noqa: E402
from model import spice  # noqa: E402

FIGURES = ("enc_noise_e", "gain_noise_uv_per_e", "enc_fit_e", "enc_fit_err_e", "enc_err_signed_pct",
           "thr_fit_mv", "thr_fit_err_mv", "thr_set_mv", "thr_err_signed_pct", "sigma_fit_mv", "noise_set_mv",
           "gain_scan_uv_per_e", "points", "trials", "cpu_s")


def record(folder, command, corner):
    """The markdown table, the fit and the bench's figures of the run in folder."""
    values, counts, trials = read_scan(Path(folder) / "scan.txt")
    log = Path(folder) / "command.log"
    if not log.is_file():
        raise ScurveError(f"{log}: no such file")
    figures = spice.figures(log.read_text(), FIGURES)
    fitted = fit_scurve(values, counts, trials, FALLING)
    if abs(fitted.midpoint - figures["thr_fit_mv"]) > 1e-3:
        raise ScurveError(f"the scan's fit gives {fitted.midpoint:.4f} mV, the bench printed {figures['thr_fit_mv']:.4f} mV")

    lines = [
        "# Threshold scan of the model",
        "",
        f"Made by `{command}` at {corner}: the Verilog-A model with its parameters from the extracted core and the",
        "schematic shaper and discriminator, a seeded noise source set to the transistor chain's .noise ENC, and",
        f"2400 e injected {int(trials[0])} times at each threshold. The fit is `calib/scurve.py`'s, and its errors are",
        "its own statistical ones.",
        "",
        "| Figure | Value |",
        "|---|---|",
        f"| ENC from .noise (transistors) | {figures['enc_noise_e']:.1f} e |",
        f"| ENC from the fit | {figures['enc_fit_e']:.1f} +- {figures['enc_fit_err_e']:.1f} e "
        f"({figures['enc_err_signed_pct']:+.2f} %) |",
        f"| Threshold set (noiseless trip of 2400 e) | {figures['thr_set_mv']:.3f} mV |",
        f"| Threshold from the fit | {figures['thr_fit_mv']:.3f} +- {figures['thr_fit_err_mv']:.3f} mV "
        f"({figures['thr_err_signed_pct']:+.3f} %) |",
        f"| Noise set at sh | {figures['noise_set_mv']:.3f} mV rms |",
        f"| S-curve width | {figures['sigma_fit_mv']:.3f} mV |",
        f"| Gain at the shaper peak (transistors) | {figures['gain_noise_uv_per_e']:.2f} uV/e |",
        f"| Gain from the scan (trip over charge) | {figures['gain_scan_uv_per_e']:.2f} uV/e |",
        f"| Points, trials at each | {figures['points']:g}, {figures['trials']:g} |",
        f"| CPU time | {figures['cpu_s']:.0f} s |",
        "",
        "| Threshold (mV above rest) | Counts | Fraction | Fit |",
        "|---|---|---|---|",
    ]
    for value, count, trial in zip(values, counts, trials):
        lines.append(f"| {value:.3f} | {int(count)} | {count / trial:.3f} | {fitted.probability([value])[0]:.3f} |")
    return "\n".join(lines) + "\n", fitted, figures, (values, counts, trials)


def plot(path, fitted, figures, scan, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    values, counts, trials = scan
    fraction = counts / trials
    error = np.sqrt(np.clip(fraction * (1 - fraction), 0.25 / trials, None) / trials)
    grid = np.linspace(values[0], values[-1], 400)
    figure, axis = plt.subplots(figsize=(5.5, 3.4), dpi=110)
    axis.errorbar(values, fraction, yerr=error, fmt="o", markersize=3, capsize=2, label="model, counts over trials")
    axis.plot(grid, fitted.probability(grid), label=f"erf fit: {fitted.midpoint:.2f} mV, {fitted.sigma:.2f} mV wide")
    axis.axvline(figures["thr_set_mv"], color="grey", linestyle="--", linewidth=0.8, label="noiseless trip")
    axis.set_xlabel("threshold above rest (mV)")
    axis.set_ylabel("fraction of 2400 e hits counted")
    axis.set_title(f"Threshold scan of the model at {corner}, ENC {figures['enc_fit_e']:.1f} e "
                   f"(.noise {figures['enc_noise_e']:.1f} e)", fontsize=8)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the scan bench's run folder, with scan.txt and command.log")
    parser.add_argument("--command", required=True, help="the command that made the run")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--output", required=True, help="markdown table")
    parser.add_argument("--plot", required=True, help="PNG of the S-curve and its fit")
    args = parser.parse_args(argv)
    try:
        text, fitted, figures, scan = record(args.folder, args.command, args.corner)
    except (ScurveError, spice.SpiceError) as error:
        sys.exit(f"scurve_record: {error}")
    Path(args.output).write_text(text)
    plot(args.plot, fitted, figures, scan, args.corner)
    print(f"enc_fit_e = {figures['enc_fit_e']:.3f}")
    print(f"thr_fit_mv = {figures['thr_fit_mv']:.4f}")


if __name__ == "__main__":
    main()

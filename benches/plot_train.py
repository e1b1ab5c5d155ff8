#!/usr/bin/env python3
"""Plot of the train bench at tt: shaper output, hit, and the counter's value."""

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveforms", help="train.txt written by the train bench")
    parser.add_argument("png")
    args = parser.parse_args()
    data = np.loadtxt(args.waveforms, ndmin=2)
    if data.shape[1] != 8:
        raise SystemExit(f"{args.waveforms}: {data.shape[1]} columns, wanted 8 (sh, hit, fired, counter)")
    time_us = data[:, 0] * 1e6
    shaper, hit, counter = data[:, 1], data[:, 3], data[:, 7]

    # The counter is unknown until its reset is released at 0.9 us.
    counting = time_us > 0.95

    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(8, 5.5))
    axes[0].plot(time_us, shaper * 1e3, linewidth=0.7)
    axes[0].set_ylabel("shaper out (mV)")
    axes[1].plot(time_us, hit, linewidth=0.7, color="tab:orange")
    axes[1].set_ylabel("hit (V)")
    axes[2].step(time_us[counting], np.round(counter[counting]), where="post", color="tab:green")
    axes[2].set_ylabel("count")
    axes[2].set_xlabel("time (us)")
    axes[0].set_title("Train bench at tt: isolated pulse, 20 sub-threshold pulses, 20 counted hits")
    figure.tight_layout()
    Path(args.png).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.png, dpi=90)
    print(f"count = {round(counter[-1])}")


if __name__ == "__main__":
    main()

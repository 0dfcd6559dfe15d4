#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_convert.py   Top plate and codes of a convert bench run
# ------------------------------------------------------------------------------
"""Plot TOP and the code stream of a convert record, with each window's mean."""

import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from olite import convert  # noqa: E402
from olite.record import read_wrdata  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record")
    parser.add_argument("--title", required=True, help="names the run, corner and source")
    parser.add_argument("--output", required=True)
    args = parser.parse_args(argv)

    record = read_wrdata(args.record, convert.SIGNALS).scaled(1e9)
    frames = convert.find_frames(record)
    windows = convert.measure_windows(frames)

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7.5, 4.6), sharex=True)
    upper.plot(record.time / 1e3, record["top"] * 1e3, linewidth=0.5, color="tab:blue")
    upper.set_ylim(650, 1000)
    upper.set_ylabel("TOP (mV)")
    upper.grid(alpha=0.3)

    times = [f.e0 / 1e3 for f in frames if f.code is not None]
    codes = [f.code for f in frames if f.code is not None]
    lower.step(times, codes, where="post", color="tab:green", label="CODE")
    for window in windows:
        span = [f.e0 / 1e3 for f in frames if f.interval is not None
                and abs(f.interval - window.interval) < 0.005]
        lower.hlines(window.ideal, span[0], span[-1], colors="grey", linestyles="dashed")
        lower.hlines(window.mean_code, span[0], span[-1], colors="tab:red")
    lower.set_ylim(-0.5, 15.5)
    lower.set_ylabel("code")
    lower.set_xlabel("time (us)")
    lower.grid(alpha=0.3)
    upper.set_title(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.output, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())

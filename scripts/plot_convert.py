#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_convert.py   Top plate and codes of a convert bench run
# ------------------------------------------------------------------------------
"""Plot TOP and the code stream of each convert window, with its corrected mean."""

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
    parser.add_argument("records", nargs="+", help="one record for each window, in input order")
    parser.add_argument("--title", required=True, help="names the run, corner and source")
    parser.add_argument("--output", required=True)
    args = parser.parse_args(argv)

    records = [read_wrdata(path, convert.SIGNALS).scaled(1e9) for path in args.records]
    runs = [convert.find_frames(record) for record in records]
    scale = convert.pooled_volts_per_quantum(runs)

    figure, axes = plt.subplots(2, len(records), figsize=(7.5, 4.6), sharey="row", squeeze=False)
    for column, (record, frames) in enumerate(zip(records, runs)):
        upper, lower = axes[0, column], axes[1, column]
        upper.plot(record.time / 1e3, record["top"] * 1e3, linewidth=0.5, color="tab:blue")
        upper.set_ylim(650, 1000)
        upper.grid(alpha=0.3)

        times = [f.e0 / 1e3 for f in frames if f.code is not None]
        codes = [f.code for f in frames if f.code is not None]
        lower.step(times, codes, where="post", color="tab:green")
        windows = convert.measure_windows(frames, scale=scale)
        for window in windows:
            span = [f.e0 / 1e3 for f in frames if f.interval is not None
                    and abs(f.interval - window.interval) < 0.005]
            first = span[convert.SETTLE_FRAMES]
            last = span[convert.SETTLE_FRAMES + convert.MEASURED_FRAMES - 1]
            lower.hlines(window.ideal, first, last, colors="grey", linestyles="dashed")
            lower.hlines(window.mean_code, first, last, colors="tab:red")
        if len(windows) == 1:
            upper.set_title(f"{windows[0].interval:+.1f} ns", fontsize=9)
        lower.set_ylim(-0.5, 15.5)
        lower.set_xlabel("time (us)")
        lower.grid(alpha=0.3)
    axes[0, 0].set_ylabel("TOP (mV)")
    axes[1, 0].set_ylabel("code")
    figure.suptitle(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.output, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())

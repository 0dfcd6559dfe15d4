# ------------------------------------------------------------------------------
# startup.py   Pump current settling after power-up
# ------------------------------------------------------------------------------
"""Settling of the pump current after the supply ramp.

The record holds the current into the source that holds TOP, which is the
pump's whole current, and VBP. The final current is the mean over the last
20 us. A settling time is the last time at which the current lies outside a
band around it, counted from the end of the ramp. A final current that still
moves by a tenth of the tighter band over the last 100 us fails.
"""

import argparse
import re
import sys

import numpy as np

from olite.record import RecordError, bench_file, print_figures, read_wrdata

SIGNALS = ["itop", "vbp"]
FINAL_US = 20.0
DRIFT_US = 100.0
BANDS = {"settle_1pct_us": 0.01, "settle_0p1pct_us": 0.001}


def ramp_us(log_path):
    for line in open(log_path).read().splitlines():
        if match := re.fullmatch(r"ramp_us = (\S+)", line.strip()):
            return float(match.group(1))
    raise RecordError(f"{log_path} gives no ramp_us")


def figures(record, ramp):
    time = record.time
    current = record["itop"]
    end = time[-1]
    if end - ramp < DRIFT_US + FINAL_US:
        raise RecordError(f"the run ends {end - ramp:.1f} us after the ramp, too soon to settle")

    final = float(np.mean(current[time >= end - FINAL_US]))
    earlier = float(np.mean(current[(time >= end - DRIFT_US - FINAL_US) & (time < end - DRIFT_US)]))
    if not final > 0:
        raise RecordError("the pump delivers no current into TOP")

    drift = (final - earlier) / final
    if abs(drift) > 0.1 * min(BANDS.values()):
        raise RecordError(f"the current still moves by {100 * drift:.4f}% over the last {DRIFT_US:.0f} us")

    result = {"pump_current_ua": 1e6 * final, "final_drift_pct": 100 * drift}
    for name, band in BANDS.items():
        outside = np.nonzero(np.abs(current - final) > band * final)[0]
        if len(outside) == 0 or outside[-1] + 1 >= len(time):
            raise RecordError(f"{name}: the current never enters or never stays within the band")
        result[name] = float(time[outside[-1] + 1] - ramp)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", nargs="?", help="wrdata file (default: startup_record.txt in $SIGNOFF_DIR)")
    parser.add_argument("--ramp-us", type=float, help="ramp length (default: from run.log in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    def measure():
        record = read_wrdata(bench_file(args.record, "startup_record.txt"), SIGNALS).scaled(1e6)
        ramp = args.ramp_us if args.ramp_us is not None else ramp_us(bench_file(None, "run.log"))
        return figures(record, ramp)

    return print_figures(measure)


if __name__ == "__main__":
    sys.exit(main())

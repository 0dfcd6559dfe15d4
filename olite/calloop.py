# ------------------------------------------------------------------------------
# calloop.py   Loop offset in calibration routing
# ------------------------------------------------------------------------------
"""Offset of the whole loop with START routed to both detector inputs.

The record is the convert bench's, with START standing for STOP, so every
frame has zero interval. The mean code over 24 settled frames, corrected by
the top plate's residue, gives the loop's offset as an input time, in the
trim bench's convention: (mean code - 7.5) x 133.3 ps. The top plate's rest
level after the DAC slot is given against VCM.
"""

import argparse
import sys

import numpy as np

from olite.convert import SIGNALS, find_frames, measure_windows, volts_per_quantum
from olite.record import RecordError, bench_file, print_figures, read_wrdata

PS_PER_CODE = 1000.0 / 7.5
SETTLE_FRAMES = 4
MEASURED_FRAMES = 24
VCM = 0.80


def figures(frames):
    scale = volts_per_quantum(frames, min_spread=1)
    windows = measure_windows(frames, SETTLE_FRAMES, MEASURED_FRAMES, scale)
    if len(windows) != 1 or abs(windows[0].interval) > 0.005:
        raise RecordError(f"expected one window at zero interval, found {len(windows)}")
    window = windows[0]

    # the same frames as the window: skip the reset frame and the settling ones
    counted = [frame for frame in frames if frame.interval is not None]
    counted = counted[SETTLE_FRAMES:SETTLE_FRAMES + MEASURED_FRAMES]
    rest = float(np.mean([frame.top_rest for frame in counted]))
    return {
        "cal_mean_code": window.mean_code,
        "cal_raw_mean_code": window.raw_mean,
        "cal_offset_ps": PS_PER_CODE * (window.mean_code - 7.5),
        "top_rest_mv": 1e3 * (rest - VCM),
        "top_mv_per_quantum": 1e3 * scale,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", nargs="?", help="wrdata file (default: calloop_record.txt in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    def measure():
        record = read_wrdata(bench_file(args.record, "calloop_record.txt"), SIGNALS).scaled(1e9)
        return figures(find_frames(record))

    return print_figures(measure)


if __name__ == "__main__":
    sys.exit(main())

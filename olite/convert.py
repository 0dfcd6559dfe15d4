# ------------------------------------------------------------------------------
# convert.py   Mean codes, code error and gain from a frame record
# ------------------------------------------------------------------------------
"""Mean codes of the convert bench.

The record holds CLK, START, STOP, TOP, FRAME, VALID and CODE[3:0]. Frames are
found from FRAME, the input time of each frame from its own START and STOP
edges, and each mean over a window is corrected by the change of the top plate
between the window's ends, so that it is not held to a grid of 1/N step.

The correction converts the top plate's change to charge with the plate's own
volts per quantum, fitted to the DAC slot's step against the previous code.
The quantizer's step is larger than q by design, so it can't serve.
"""

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from olite.record import RecordError, bench_file, read_wrdata

SIGNALS = ["clk", "start", "stop", "top", "frame", "valid", "code3", "code2", "code1", "code0"]
FULL_SCALE_NS = 1.0
MID_CODE = 7.5
HALF_RANGE = 7.5
SETTLE_FRAMES = 2
MEASURED_FRAMES = 12
SAME_INTERVAL_NS = 0.005

# Sample points after the frame's edges, ns
BEFORE_DAC_AFTER_E0_NS = -6.05
REST_AFTER_E1_NS = 1.0
TRIAL_BEFORE_E2_NS = -0.1
TRIAL_AFTER_E2_NS = 2.9
CODE_AFTER_VALID_NS = 1.0


@dataclass
class Frame:
    e0: float
    e1: float
    e2: float
    interval: float | None
    code: int | None
    top_before_dac: float
    top_rest: float
    msb_step: float


@dataclass
class Window:
    interval: float
    mean_code: float
    raw_mean: float
    ideal: float

    @property
    def error(self):
        return self.mean_code - self.ideal


def ideal_code(interval_ns):
    return MID_CODE + HALF_RANGE * interval_ns / FULL_SCALE_NS


def find_frames(record):
    """Split a record, timed in ns, into frames, one for every rising edge of FRAME."""
    level = 0.5 * float(np.max(record["clk"]))
    if level <= 0:
        raise RecordError("CLK never rises")

    clock_rises = record.crossings("clk", level)
    frame_rises = record.crossings("frame", level)
    valid_rises = record.crossings("valid", level)
    start_rises = record.crossings("start", level)
    stop_rises = record.crossings("stop", level)
    if len(frame_rises) == 0:
        raise RecordError("FRAME never rises")

    frames = []
    for rise in frame_rises:
        before = clock_rises[clock_rises < rise]
        after = clock_rises[clock_rises > rise]
        if len(before) == 0 or len(after) < 2:
            continue
        e0, e1, e2 = before[-1], after[0], after[1]
        e8 = e0 + 8 * (e1 - e0)

        starts = start_rises[(start_rises >= e1) & (start_rises < e2)]
        stops = stop_rises[(stop_rises >= e1) & (stop_rises < e2)]
        interval = float(stops[0] - starts[0]) if len(starts) == 1 and len(stops) == 1 else None

        strobes = valid_rises[(valid_rises > e0) & (valid_rises < e8)]
        code = None
        if len(strobes) == 1:
            when = strobes[0] + CODE_AFTER_VALID_NS
            bits = [record.at(f"code{k}", when) > level for k in range(4)]
            code = sum(int(bit) << k for k, bit in enumerate(bits))

        top_before_dac = float(record.at("top", e0 + BEFORE_DAC_AFTER_E0_NS))
        top_rest = float(record.at("top", e1 + REST_AFTER_E1_NS))
        msb_step = float(record.at("top", e2 + TRIAL_AFTER_E2_NS) - record.at("top", e2 + TRIAL_BEFORE_E2_NS))
        frames.append(Frame(e0, e1, e2, interval, code, top_before_dac, top_rest, msb_step))
    return frames


def volts_per_quantum(frames, min_spread=4):
    """Slope of the top plate's step over the DAC slot against (previous code - 7.5).

    Near zero input the codes dither over one step only, so a caller may accept
    a spread of one code: the DAC's step is exact there, as it is elsewhere.
    """
    return pooled_volts_per_quantum([frames], min_spread)


def pooled_volts_per_quantum(runs, min_spread=4):
    """The same slope fitted over the frames of several runs of one circuit."""
    returned, steps = [], []
    for frames in runs:
        for previous, frame in zip(frames[:-1], frames[1:]):
            if previous.code is None or frame.code is None:
                continue
            returned.append(previous.code - MID_CODE)
            steps.append(frame.top_rest - frame.top_before_dac)
    if len(returned) < 8 or np.ptp(returned) < min_spread:
        raise RecordError("too few frames or codes to fit the top plate's volts per quantum")
    slope, _ = np.polyfit(returned, steps, 1)
    if not slope > 0:
        raise RecordError("the DAC's return does not raise the top plate with the code")
    return float(slope)


def group_by_interval(frames):
    groups = []
    for index, frame in enumerate(frames):
        if frame.interval is None:
            continue
        if groups and abs(frames[groups[-1][-1]].interval - frame.interval) < SAME_INTERVAL_NS \
                and groups[-1][-1] == index - 1:
            groups[-1].append(index)
        else:
            groups.append([index])
    return groups


def measure_windows(frames, settle=SETTLE_FRAMES, measured=MEASURED_FRAMES, scale=None):
    """One corrected mean code for every run of frames at one input time."""
    if scale is None:
        scale = volts_per_quantum(frames)
    windows = []
    for group in group_by_interval(frames):
        if len(group) < settle + measured:
            continue
        chosen = group[settle:settle + measured]
        end = chosen[-1] + 1
        if end >= len(frames):
            continue
        window = [frames[k] for k in chosen]
        if any(frame.code is None for frame in window):
            raise RecordError(f"a frame at {window[0].interval:.3f} ns has no valid code")

        if not np.mean([frame.msb_step for frame in window]) > 0:
            raise RecordError("the MSB trial does not raise the top plate")
        raw = float(np.mean([frame.code for frame in window]))
        residue = (frames[end].top_rest - window[0].top_rest) / scale
        interval = float(np.mean([frame.interval for frame in window]))
        windows.append(Window(interval, raw - residue / measured, raw, ideal_code(interval)))
    return windows


def figures(windows):
    if not windows:
        raise RecordError("no window of settled frames")
    result = {"code_error_lsb": max(abs(window.error) for window in windows)}
    for window in windows:
        sign = "minus" if window.interval < 0 else "plus"
        size = f"{abs(window.interval):.1f}".replace(".", "p")
        result[f"mean_code_{sign}_{size}_ns"] = window.mean_code
    low = [w for w in windows if abs(w.interval + 0.8) < 0.02]
    high = [w for w in windows if abs(w.interval - 0.8) < 0.02]
    if low and high:
        gain = (high[0].mean_code - low[0].mean_code) / (2 * HALF_RANGE * 0.8)
        result["gain"] = gain
        result["gain_error_pct"] = 100 * abs(gain - 1)
    return result


def measure_records(paths):
    """Windows of one or more records of the same circuit, with one pooled scale."""
    runs = [find_frames(read_wrdata(path, SIGNALS).scaled(1e9)) for path in paths]
    scale = pooled_volts_per_quantum(runs)
    windows = [window for frames in runs for window in measure_windows(frames, scale=scale)]
    step = np.mean([frame.msb_step for frames in runs for frame in frames]) / 8
    return windows, scale, step


def report(windows, scale, step):
    result = figures(windows)
    print(f"# top plate {1e3 * scale:.3f} mV per quantum, quantizer step {step / scale:.3f} q")
    for window in windows:
        print(f"# input {window.interval:+.3f} ns  mean code {window.mean_code:.4f} "
              f"(raw {window.raw_mean:.4f})  ideal {window.ideal:.4f}  error {window.error:+.4f}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


def loop_speed(log_path, simulated_us):
    """CPU seconds of the transient for each simulated us, from ngspice's own count."""
    try:
        lines = open(log_path).read().splitlines()
    except OSError:
        return None
    for line in lines:
        if line.startswith("Total analysis time (seconds) = "):
            return float(line.split("=")[1]) / simulated_us
    return None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("records", nargs="*",
                        help="wrdata files of one circuit (default: convert_record.txt in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    try:
        paths = args.records or [bench_file(None, "convert_record.txt")]
        windows, scale, step = measure_records(paths)
        report(windows, scale, step)
        if not args.records:
            record = read_wrdata(paths[0], SIGNALS)
            speed = loop_speed(bench_file(None, "run.log"), 1e6 * float(record.time[-1]))
            if speed is not None:
                print(f"loop_cpu_s_per_us = {speed:.6g}")
    except (OSError, RecordError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

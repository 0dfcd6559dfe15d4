# ------------------------------------------------------------------------------
# range.py   Range run figures: overload, edge faults, mean codes
# ------------------------------------------------------------------------------
"""Figures of the range bench, one group for each case of the stimulus.

The record holds the convert bench's signals and OVERLOAD, EDGE_FAULT and
TOP_RST. A case is a run of frames at one input time and edge centre, or a
frame with STOP missing together with the frames after it. Cases within the
converter's range (at most 1 ns) must keep OVERLOAD, EDGE_FAULT and TOP_RST
low, give a valid code in every measured frame and a mean code within the
DAC's range. Cases beyond it must raise OVERLOAD for four frames in a row, and
a missing STOP must fault that frame alone, leave that frame and the next
invalid, and convert again after the two settling frames.
"""

import argparse
import math
import re
import sys
from dataclasses import dataclass, field

import numpy as np

from olite import convert, trim
from olite.record import RecordError, bench_file, read_wrdata

SIGNALS = convert.SIGNALS + ["overload", "edge_fault", "top_rst"]
FULL_SCALE_NS = 1.0
SETTLE_FRAMES = 4
FAULT_SETTLE_FRAMES = 2
MEASURED_FRAMES = 8
RANGE_FRAMES = 4
DEFAULT_CENTRE_NS = 3.0
SAME_TIME_NS = 0.02
LOWEST_CODE = 0
HIGHEST_CODE = 15

# The specification's mean-code limit at every corner (function row) serves as
# the bound on the conversion after a missing STOP.
NEAR_IDEAL_LSB = 0.75

# Sample points after the frame's edges, ns
OVERLOAD_AFTER_E1_NS = 1.0
EDGE_FAULT_AFTER_E3_NS = 1.0


@dataclass
class Frame:
    base: convert.Frame
    centre: float | None
    stop_missing: bool
    overload: bool
    edge_fault: bool
    top_reset: bool
    complete: bool
    check_failed: bool | None = None

    @property
    def valid(self):
        return self.base.code is not None


@dataclass
class Case:
    name: str
    kind: str
    interval: float
    frames: list = field(default_factory=list)
    first: int = 0
    settle: int = SETTLE_FRAMES
    centre: float = DEFAULT_CENTRE_NS


# ------------------------------------------------------------------------------
# Frames and cases
# ------------------------------------------------------------------------------

def find_frames(record):
    level = 0.5 * float(np.max(record["clk"]))
    start_rises = record.crossings("start", level)
    stop_rises = record.crossings("stop", level)
    reset_rises = record.crossings("top_rst", level)

    frames = []
    for base in convert.find_frames(record):
        period = base.e1 - base.e0
        e3 = base.e2 + period
        starts = start_rises[(start_rises >= base.e1) & (start_rises < base.e2)]
        stops = stop_rises[(stop_rises >= base.e1) & (stop_rises < base.e2)]
        centre = None
        if len(starts) == 1 and len(stops) == 1:
            centre = float(0.5 * (starts[0] + stops[0]) - base.e1)
        resets = reset_rises[(reset_rises >= base.e0) & (reset_rises < base.e0 + 8 * period)]
        frames.append(Frame(
            base=base,
            centre=centre,
            stop_missing=len(starts) == 1 and len(stops) == 0,
            overload=bool(record.at("overload", base.e1 + OVERLOAD_AFTER_E1_NS) > level),
            edge_fault=bool(record.at("edge_fault", e3 + EDGE_FAULT_AFTER_E3_NS) > level),
            top_reset=len(resets) > 0,
            complete=bool(record.time[-1] >= base.e0 + 8 * period)))

    # A frame's range check shows on OVERLOAD in the frame after it
    for frame, after in zip(frames[:-1], frames[1:]):
        frame.check_failed = after.overload
    return frames


def time_label(value):
    return f"{abs(value):.1f}".replace(".", "p")


def case_name(interval, centre):
    if abs(interval) < 0.05:
        name = "zero_ns"
    else:
        name = f"{'minus' if interval < 0 else 'plus'}_{time_label(interval)}_ns"
    if abs(centre - DEFAULT_CENTRE_NS) > 0.25:
        name += f"_centre_{time_label(centre)}"
    return name


def find_cases(frames):
    """Split the frames into cases in stimulus order."""
    cases = []
    current = None
    pending_fault = None
    for index, frame in enumerate(frames):
        if frame.stop_missing:
            pending_fault = Case("stop_missing", "stop_missing", math.nan, [frame], index,
                                 FAULT_SETTLE_FRAMES)
            cases.append(pending_fault)
            current = None
            continue
        if frame.base.interval is None:
            current = None
            continue

        interval, centre = frame.base.interval, round(2 * frame.centre) / 2
        if current is not None and abs(current.interval - interval) < SAME_TIME_NS \
                and current.centre == centre and current.frames[-1] is frames[index - 1]:
            current.frames.append(frame)
            continue

        if pending_fault is not None and pending_fault.frames[-1] is frames[index - 1]:
            current = pending_fault
            current.interval = interval
            current.frames.append(frame)
        else:
            kind = "range" if abs(interval) <= FULL_SCALE_NS + SAME_TIME_NS else "overload"
            current = Case(case_name(interval, centre), kind, interval, [frame], index)
            cases.append(current)
        current.centre = centre
        pending_fault = None
    return cases


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def longest_run(flags):
    longest = length = 0
    for flag in flags:
        length = length + 1 if flag else 0
        longest = max(longest, length)
    return longest


def range_resets(frames, case):
    """TOP_RST closures of the case that follow RANGE_FRAMES failed checks in a row."""
    count = 0
    for index in range(case.first, case.first + len(case.frames)):
        if index < RANGE_FRAMES or not frames[index].top_reset:
            continue
        if all(frames[k].check_failed for k in range(index - RANGE_FRAMES, index)):
            count += 1
    return count


def window_mean(frames, first, scale):
    """Residue-corrected mean code of MEASURED_FRAMES from index first, or None."""
    end = first + MEASURED_FRAMES
    if end >= len(frames):
        return None
    window = frames[first:end]
    if any(not frame.valid for frame in window):
        return None
    raw = float(np.mean([frame.base.code for frame in window]))
    residue = (frames[end].base.top_rest - window[0].base.top_rest) / scale
    return raw - residue / MEASURED_FRAMES


def case_figures(frames, case, scale):
    counted = [frame for frame in case.frames if frame.check_failed is not None]
    after_fault = case.frames[1:] if case.kind == "stop_missing" else case.frames
    result = {
        "overload_frames": sum(bool(frame.check_failed) for frame in counted
                               if frame in after_fault),
        "overload_run": longest_run(frame.check_failed for frame in counted),
        "top_resets": sum(frame.top_reset for frame in case.frames),
        "edge_fault_frames": sum(frame.edge_fault for frame in case.frames),
    }
    known = len(counted) == len(case.frames)

    measured_first = case.first + (1 if case.kind == "stop_missing" else 0) + case.settle
    mean = None
    if case.kind != "overload":
        mean = window_mean(frames, measured_first, scale)

    # A mean code beyond the DAC's range means the top plate keeps gaining
    # charge, so that case overloads later even where OVERLOAD stayed low.
    if case.kind == "range":
        measured = frames[measured_first:measured_first + MEASURED_FRAMES]
        result["invalid_frames"] = sum(not frame.valid for frame in measured)
        passed = known and mean is not None and result["overload_frames"] == 0 \
            and result["top_resets"] == 0 and result["edge_fault_frames"] == 0 \
            and LOWEST_CODE <= mean <= HIGHEST_CODE
    elif case.kind == "overload":
        result["invalid_frames"] = sum(not frame.valid for frame in case.frames if frame.complete)
        result["range_resets"] = range_resets(frames, case)
        passed = result["overload_run"] >= RANGE_FRAMES and result["edge_fault_frames"] == 0
    else:
        fault = case.frames[0]
        result["invalid_frames"] = sum(not frame.valid for frame in case.frames if frame.complete)
        passed = (fault.edge_fault and fault.top_reset and result["edge_fault_frames"] == 1
                  and result["top_resets"] == 1 and result["invalid_frames"] == 2
                  and len(case.frames) > 2 and not case.frames[1].valid
                  and result["overload_frames"] == 0 and mean is not None
                  and abs(mean - convert.ideal_code(case.interval)) <= NEAR_IDEAL_LSB)

    if mean is not None:
        ideal = convert.ideal_code(case.interval)
        result["mean_code"] = mean
        result["ideal_code"] = ideal
        result["code_error_lsb"] = mean - ideal
    result["passed"] = int(bool(passed))
    return result


def figures(frames):
    cases = find_cases(frames)
    if not cases:
        raise RecordError("no case found in the record")
    scale = convert.volts_per_quantum([frame.base for frame in frames])
    result = {}
    for case in cases:
        for name, value in case_figures(frames, case, scale).items():
            result[f"{case.name}_{name}"] = value
    result["cases"] = len(cases)
    result["cases_failed"] = sum(1 for name, value in result.items()
                                 if name.endswith("_passed") and not value)
    return result, cases, scale


# ------------------------------------------------------------------------------
# Trim code from the trim bench
# ------------------------------------------------------------------------------

def trim_code(charges):
    """Trim code that nulls the trim bench's offset at VCM, and how it was found.

    The offset at code 16 and the signed step from codes 0 and 31 give the
    code. Every frame of the trim bench is settled, so no frame is set aside.
    """
    offsets = trim.setting_offsets(charges, trim.quantum(charges))
    delta0 = offsets[("mid", 0)] - offsets[("mid", 16)]
    delta31 = offsets[("mid", 31)] - offsets[("mid", 16)]
    step = (delta31 - delta0) / 31
    if step == 0:
        raise RecordError("the trim does not move the offset")

    offset = offsets[("mid", 16)]
    code = int(min(31, max(0, math.floor(16 - offset / step + 0.5))))
    return code, {"offset_ps": offset, "step_ps": step}


# ------------------------------------------------------------------------------
# Summary table over runs
# ------------------------------------------------------------------------------

FIGURE_LINE = re.compile(r"^([A-Za-z0-9_]+) = ([-+0-9.eE]+|nan|inf)$")
RUN_FIGURES = [("trim_code", "trim code", ".0f", ""),
               ("bridge_delay_ns", "bridge delay", ".2f", " ns"),
               ("trim_wall_s", "trim bench", ".0f", " s"),
               ("range_wall_s", "range bench", ".0f", " s")]
TABLE_FIGURES = ["overload_frames", "overload_run", "range_resets", "top_resets",
                 "edge_fault_frames", "invalid_frames", "mean_code"]


def read_figures(path):
    found = {}
    with open(path) as handle:
        for line in handle:
            match = FIGURE_LINE.match(line.strip())
            if match:
                found[match.group(1)] = float(match.group(2))
    return found


def summary(runs):
    """Table of every case at every corner; runs maps a corner to its figures or None."""
    names = []
    for found in runs.values():
        for name in (found or {}):
            if name.endswith("_passed") and name[:-len("_passed")] not in names:
                names.append(name[:-len("_passed")])

    header = ["corner", "case"] + [name.replace("_", " ") for name in TABLE_FIGURES] + ["result"]
    rows = []
    failed = 0
    for corner, found in runs.items():
        if not found or "cases" not in found:
            rows.append([corner, "(no figures)"] + [""] * len(TABLE_FIGURES) + ["FAIL"])
            failed += 1
            continue
        for case in names:
            if f"{case}_passed" not in found:
                continue
            cells = []
            for figure in TABLE_FIGURES:
                value = found.get(f"{case}_{figure}")
                cells.append("" if value is None else
                             f"{value:.3f}" if figure == "mean_code" else f"{value:.0f}")
            passed = found[f"{case}_passed"] == 1
            failed += not passed
            rows.append([corner, case] + cells + ["pass" if passed else "FAIL"])

    widths = [max(len(row[k]) for row in rows + [header]) for k in range(len(header))]
    lines = ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()
             for row in [header] + rows]

    lines.append("")
    for corner, found in runs.items():
        found = found or {}
        settings = [f"{label} {found[key]:{form}}{unit}" for key, label, form, unit in RUN_FIGURES
                    if key in found]
        lines.append(f"{corner}: " + (", ".join(settings) if settings else "no run"))
    return "\n".join(lines), failed


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", nargs="?", help="wrdata file (default: range_record.txt in $SIGNOFF_DIR)")
    parser.add_argument("--trim-code", metavar="CHARGES", help="print the trim code from a trim bench's charges")
    parser.add_argument("--summary", nargs="+", metavar="CORNER=LOG",
                        help="print the table of every case from the post logs of range runs")
    args = parser.parse_args(argv)

    try:
        if args.trim_code:
            code, detail = trim_code(trim.read_charges(args.trim_code))
            print(f"# offset {detail['offset_ps']:+.2f} ps at code 16, step {detail['step_ps']:+.3f} ps")
            print(f"trim_code = {code}")
            return 0

        if args.summary:
            runs = {}
            for item in args.summary:
                corner, _, path = item.partition("=")
                try:
                    runs[corner] = read_figures(path)
                except OSError:
                    runs[corner] = None
            table, failed = summary(runs)
            print(table)
            print(f"\n{failed} case(s) failed" if failed else "\nevery case passed")
            return 1 if failed else 0

        record = read_wrdata(bench_file(args.record, "range_record.txt"), SIGNALS).scaled(1e9)
        frames = find_frames(record)
        result, cases, scale = figures(frames)
    except (OSError, RecordError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"# top plate {1e3 * scale:.3f} mV per quantum, {len(frames)} frames")
    for case in cases:
        codes = "".join(f"{frame.base.code:x}" if frame.valid else "-" for frame in case.frames)
        print(f"# {case.name}: {len(case.frames)} frames from frame {case.first}, codes {codes}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

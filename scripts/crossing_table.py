#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# crossing_table.py   Figures and verdicts of the crossing runs
# ------------------------------------------------------------------------------
"""Print each bench's figures per crossing corner and signoff's row verdicts.

Met or missed is taken from the lines that signoff sim printed for each
corner. A row whose bench ran but which signoff did not judge (rows that need
mismatch samples, at 0 samples) is shown as left out.
"""

import argparse
import re
import sys
import tomllib
from pathlib import Path

FIGURES = {
    "pump": ["i_up_ua", "pump_units", "slope_mismatch_pct", "i_unit_ua", "sink_error_pct",
             "trim_step_na", "q_unit_error_pct", "offset_injection_ps", "leak_pump_pct",
             "leak_dac_pct", "width_bend_fc"],
    "edges": ["tin_error_ps", "tin_error_neg_ps", "reset_overlap_ps", "cal_skew_ps",
              "pfd_skew_ps", "sampled_mv", "dn_missing_stop_ps"],
    "retime": ["width_error_max_ps", "unit_sink_skew_ps", "stray_pulses", "powerup_uncleared",
               "set_reset_gap_ps", "path_delay_ps"],
    "quantizer": ["comp_offset_mv", "comp_offset_float_mv", "step_lsb_mv", "msb_ratio",
                  "settle_ps", "rst_injection_mv", "kickback_mv", "sar_code", "sar_errors",
                  "leak_na", "comp_delay_ps", "comp_delay_03_ps", "comp_missed_edges"],
    "dac_unit": ["unit_current_ua", "unit_error_pct"],
    "trim": ["offset_ps", "offset_high_ps", "offset_low_ps", "trim_step_ps", "quantum_fc",
             "trim_spare_steps"],
}

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
VERDICT_LINE = re.compile(r"^row (\S+), ([^:]+?)(?: on the (\w+))?: (.*) at (\S+)$")
COLUMN = 11


class TableError(Exception):
    pass


def load_rows(config):
    """Rows by name, with their bench, figure and samples, through every include."""
    rows = {}
    pending = [Path(config)]
    while pending:
        path = pending.pop()
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise TableError(f"{path}: {error}") from None
        if "include" in data:
            includes = data["include"]
            pending.extend(Path(name) for name in ([includes] if isinstance(includes, str) else includes))
        for spec in data.get("spec", []):
            bench, _, figure = spec["figure"].partition(".")
            rows[spec["name"]] = {"bench": bench, "figure": figure, "samples": spec.get("samples", 0),
                                  "corners": spec.get("corners")}
    return rows


def read_figures(folder):
    """The last value printed under each name in a run's ngspice and post logs."""
    figures = {}
    for name in ("run.log", "post.log"):
        path = folder / name
        if not path.exists():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE_LINE.match(line)
            if match:
                figures[match.group(1)] = float(match.group(2))
    return figures


def read_verdicts(log, corner):
    verdicts = {}
    if not log.exists():
        raise TableError(f"{log} is missing")
    for line in log.read_text(errors="replace").splitlines():
        match = VERDICT_LINE.match(line.strip())
        if match and match.group(5) == corner:
            verdicts[match.group(1)] = (match.group(2), match.group(4))
    return verdicts


def problems_in(log, benches, corner):
    """signoff's lines about runs that failed, timed out or printed an error."""
    words = ("error", "fail", "time-out", "timed out", "void", "crash")
    figure_lines = tuple(f"{bench} {corner}: " for bench in benches) + ("row ",)
    return [line.strip() for line in log.read_text(errors="replace").splitlines()
            if any(word in line.lower() for word in words) and not line.startswith(figure_lines)]


def number(value):
    if value is None:
        return "-"
    if value != 0 and (abs(value) >= 1e5 or abs(value) < 1e-3):
        return f"{value:.3g}"
    return f"{value:.5g}"


def print_table(title, header, lines):
    print()
    print(title)
    widths = [max(len(header[0]), *(len(line[0]) for line in lines))]
    widths += [max(COLUMN, len(cell)) for cell in header[1:]]
    print("  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip())
    print("  ".join("-" * width for width in widths))
    for line in lines:
        print("  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the crossing target's output folder")
    parser.add_argument("--benches", nargs="+", required=True)
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--config", default="runs/olite_crossing.toml")
    args = parser.parse_args(argv)
    folder = Path(args.folder)

    try:
        rows = load_rows(args.config)
        verdicts = {corner: read_verdicts(folder / f"{corner}.log", corner) for corner in args.corners}
    except TableError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # figures of every run
    failed_runs = []
    figures = {}
    for bench in args.benches:
        if bench not in FIGURES:
            print(f"error: no figures are listed for bench {bench}", file=sys.stderr)
            return 1
        for corner in args.corners:
            found = read_figures(folder / corner / "spec" / bench / corner)
            figures[bench, corner] = found
            if not any(name in found for name in FIGURES[bench]):
                failed_runs.append(f"{bench} at {corner}")

    commit = folder / "commit.txt"
    changes = folder / "changes.txt"
    print("Crossing runs, schematic, no mismatch (signoff sim --samples 0)")
    if commit.exists():
        print(f"commit {commit.read_text().strip()}")
    if changes.exists() and changes.read_text().strip():
        print("uncommitted changes at the run:")
        print(changes.read_text().rstrip())

    for bench in args.benches:
        lines = [[name] + [number(figures[bench, corner].get(name)) for corner in args.corners]
                 for name in FIGURES[bench]]
        print_table(f"Bench {bench}", ["figure"] + args.corners, lines)

    # verdicts of every row whose bench ran
    lines = []
    missed = 0
    unjudged = []
    for name, row in rows.items():
        if row["bench"] not in args.benches:
            continue
        line = [name]
        for corner in args.corners:
            if name in verdicts[corner]:
                status, _ = verdicts[corner][name]
                if status not in ("met", "missed"):
                    unjudged.append(f"{name} at {corner}: {status}")
                missed += status == "missed"
                line.append(status)
            elif row["samples"]:
                line.append("left out")
            else:
                line.append("no verdict")
                unjudged.append(f"{name} at {corner}: no verdict")
        lines.append(line)
    print_table("Rows, as signoff judged them (left out: the row needs mismatch samples)",
                ["row"] + args.corners, lines)

    # wall time
    times = folder / "wall_seconds.txt"
    if times.exists():
        print()
        print("Wall time per corner, two benches at a time")
        total = 0
        for line in times.read_text().split("\n"):
            if line.strip():
                corner, seconds = line.split()
                total += int(seconds)
                print(f"  {corner:<24} {int(seconds):>6} s")
        print(f"  {'total':<24} {total:>6} s")

    for corner in args.corners:
        for line in problems_in(folder / f"{corner}.log", args.benches, corner):
            print(f"{corner}: {line}")
    print()
    print(f"{len(args.benches) * len(args.corners) - len(failed_runs)} of "
          f"{len(args.benches) * len(args.corners)} runs gave figures, {missed} row verdicts missed")
    for run in failed_runs:
        print(f"no figures: {run}")
    for item in unjudged:
        print(f"not judged: {item}")
    return 1 if failed_runs or unjudged else 0


if __name__ == "__main__":
    sys.exit(main())

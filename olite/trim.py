# ------------------------------------------------------------------------------
# trim.py   Standing offset and trim range from frame charges
# ------------------------------------------------------------------------------
"""Offset and spare trim steps of the trim bench.

The bench holds TOP at three levels and runs trim codes 16, 0 and 31 at each,
one pair of zero-input frames per setting, the DAC at code 7 and then 8. A
frame's charge is Q(k) = (k - 7.5) q + Q_e, so the loop settles at a mean code
of 7.5 - Q_e / q, an input offset of -133.3 ps x Q_e / q.
"""

import argparse
import os
import sys

import numpy as np

from olite.record import RecordError

PS_PER_CODE = 1000.0 / 7.5
LEVELS = ("mid", "high", "low")
TRIM_CODES = (16, 0, 31)
FIRST_FRAME = 2
FRAMES = 2 * len(LEVELS) * len(TRIM_CODES)


def read_charges(path):
    """Frame charges in fC, indexed from FIRST_FRAME, from 'frame charge' lines."""
    charges = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            fields = text.split()
            try:
                frame, charge = int(fields[0]), float(fields[1])
            except (ValueError, IndexError):
                raise RecordError(f"{path}:{number}: not a frame and a charge: {text}") from None
            if len(fields) != 2 or not np.isfinite(charge):
                raise RecordError(f"{path}:{number}: not a frame and a charge: {text}")
            if frame in charges:
                raise RecordError(f"{path}:{number}: frame {frame} given twice")
            charges[frame] = charge
    expected = set(range(FIRST_FRAME, FIRST_FRAME + FRAMES))
    if set(charges) != expected:
        missing = sorted(expected - set(charges))
        extra = sorted(set(charges) - expected)
        raise RecordError(f"{path}: frames missing {missing}, unexpected {extra}")
    return [charges[frame] for frame in sorted(charges)]


def pair_offset(charge_code7, charge_code8):
    """Input offset in ps, and the quantum in fC, of one pair of frames."""
    quantum = charge_code8 - charge_code7
    if not quantum > 0:
        raise RecordError(f"code 8 delivers no more charge than code 7 ({quantum:.4g} fC)")
    return -PS_PER_CODE * 0.5 * (charge_code7 + charge_code8) / quantum, quantum


def spare_steps(offset16, offset0, offset31):
    """Trim steps left beyond the offset at code 16, on the side that cancels it, and the step."""
    delta0, delta31 = offset0 - offset16, offset31 - offset16
    step = abs(delta31 - delta0) / 31
    if not step > 0:
        raise RecordError("the trim does not move the offset")
    if offset16 == 0:
        reach = min(abs(delta0), abs(delta31))
    else:
        opposite = [delta for delta in (delta0, delta31) if delta * offset16 < 0]
        reach = max((abs(delta) for delta in opposite), default=0.0)
    return (reach - abs(offset16)) / step, step


def figures(charges):
    if len(charges) != FRAMES:
        raise RecordError(f"{len(charges)} frame charges, expected {FRAMES}")
    offsets, quanta = [], []
    for pair in range(FRAMES // 2):
        offset, quantum = pair_offset(charges[2 * pair], charges[2 * pair + 1])
        offsets.append(offset)
        quanta.append(quantum)

    result = {}
    spares, steps = [], []
    for index, level in enumerate(LEVELS):
        offset16, offset0, offset31 = offsets[3 * index:3 * index + 3]
        spare, step = spare_steps(offset16, offset0, offset31)
        spares.append(spare)
        steps.append(step)
        result[f"offset_{level}_ps"] = offset16
    result["offset_ps"] = result["offset_mid_ps"]
    result["offset_worst_ps"] = max(abs(offsets[3 * index]) for index in range(len(LEVELS)))
    result["trim_step_ps"] = steps[0]
    result["quantum_fc"] = quanta[0]
    result["trim_spare_steps"] = min(spares)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("charges", nargs="?", help="charge file (default: trim_charges.txt in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    path = args.charges
    if path is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("error: no charge file given and SIGNOFF_DIR is not set", file=sys.stderr)
            return 2
        path = os.path.join(folder, "trim_charges.txt")

    try:
        result = figures(read_charges(path))
    except (OSError, RecordError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

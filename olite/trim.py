# ------------------------------------------------------------------------------
# trim.py   Standing offset and trim range from frame charges
# ------------------------------------------------------------------------------
"""Offset and spare trim steps of the trim bench.

The bench runs one pair of zero-input frames per setting, the DAC at code 7
and then 8: trim codes 16, 0 and 31 with TOP at VCM, then trim code 16 with
TOP 2.5 quantizer steps above and below. A frame's charge is
Q(k) = (k - 7.5) q + Q_e, so the loop settles at a mean code of
7.5 - Q_e / q, an input offset of -133.3 ps x Q_e / q. The trim's reach is
taken at VCM and set against the offset at each level.
"""

import argparse
import sys

import numpy as np

from olite.record import RecordError, bench_file

PS_PER_CODE = 1000.0 / 7.5
SETTINGS = (("mid", 16), ("mid", 0), ("mid", 31), ("high", 16), ("low", 16))
LEVELS = ("mid", "high", "low")
FIRST_FRAME = 2
FRAMES = 2 * len(SETTINGS)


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


def spare_steps(offset, delta0, delta31):
    """Trim steps left beyond an offset at code 16, on the side that cancels it, and the step.

    delta0 and delta31 are the changes of offset from code 16 to codes 0 and 31.
    """
    step = abs(delta31 - delta0) / 31
    if not step > 0:
        raise RecordError("the trim does not move the offset")
    if offset == 0:
        reach = min(abs(delta0), abs(delta31))
    else:
        opposite = [delta for delta in (delta0, delta31) if delta * offset < 0]
        reach = max((abs(delta) for delta in opposite), default=0.0)
    return (reach - abs(offset)) / step, step


def figures(charges):
    if len(charges) != FRAMES:
        raise RecordError(f"{len(charges)} frame charges, expected {FRAMES}")
    offsets, quanta = {}, {}
    for pair, setting in enumerate(SETTINGS):
        offsets[setting], quanta[setting] = pair_offset(charges[2 * pair], charges[2 * pair + 1])

    delta0 = offsets[("mid", 0)] - offsets[("mid", 16)]
    delta31 = offsets[("mid", 31)] - offsets[("mid", 16)]
    result = {}
    spares = []
    for level in LEVELS:
        offset = offsets[(level, 16)]
        spare, step = spare_steps(offset, delta0, delta31)
        spares.append(spare)
        result[f"offset_{level}_ps"] = offset
    result["offset_ps"] = result["offset_mid_ps"]
    result["offset_worst_ps"] = max(abs(offsets[(level, 16)]) for level in LEVELS)
    result["trim_step_ps"] = step
    result["quantum_fc"] = quanta[("mid", 16)]
    result["trim_spare_steps"] = min(spares)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("charges", nargs="?", help="charge file (default: trim_charges.txt in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    try:
        result = figures(read_charges(bench_file(args.charges, "trim_charges.txt")))
    except (OSError, RecordError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

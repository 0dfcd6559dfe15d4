# ------------------------------------------------------------------------------
# trim.py   Standing offset and trim range from frame charges
# ------------------------------------------------------------------------------
"""Offset and spare trim steps of the trim bench.

The bench measures settled zero-input frames with the DAC alternating
between codes 7 and 8, as the loop does at zero input: a pair at trim code 16
with TOP 2.5 quantizer steps below VCM, single frames at trim codes 16 and 0
with TOP at VCM and at trim code 16 with TOP 2.5 steps above, and, from a
second operating point, one at trim code 31 with TOP at VCM. A frame's charge
is Q(k) = (k - 7.5) q + Q_e, so the pair gives the quantum q and every frame
gives Q_e, and the loop settles at a mean code of 7.5 - Q_e / q, an input
offset of -133.3 ps x Q_e / q. The trim's reach is taken at VCM and set
against the offset at each level.
"""

import argparse
import sys

import numpy as np

from olite.record import RecordError, bench_file, print_figures

PS_PER_CODE = 1000.0 / 7.5
LEVELS = ("mid", "high", "low")

# frame: (level, trim code, DAC code)
FRAMES = {
    2: ("low", 16, 7),
    3: ("low", 16, 8),
    5: ("mid", 16, 8),
    7: ("mid", 0, 8),
    9: ("high", 16, 8),
    12: ("mid", 31, 7),
}
QUANTUM_FRAMES = (2, 3)


def read_charges(path):
    """Frame charges in fC by frame number, from 'frame charge' lines."""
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
    if set(charges) != set(FRAMES):
        missing = sorted(set(FRAMES) - set(charges))
        extra = sorted(set(charges) - set(FRAMES))
        raise RecordError(f"{path}: frames missing {missing}, unexpected {extra}")
    return charges


def quantum(charges):
    """Charge of one DAC code in fC, from the pair of frames at codes 7 and 8."""
    code7, code8 = (charges[frame] for frame in QUANTUM_FRAMES)
    step = code8 - code7
    if not step > 0:
        raise RecordError(f"code 8 delivers no more charge than code 7 ({step:.4g} fC)")
    return step


def setting_offsets(charges, step):
    """Input offset in ps at each (level, trim code), averaged over its frames."""
    standing = {}
    for frame, (level, code, dac_code) in FRAMES.items():
        standing.setdefault((level, code), []).append(charges[frame] - (dac_code - 7.5) * step)
    return {setting: -PS_PER_CODE * np.mean(values) / step for setting, values in standing.items()}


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
    if set(charges) != set(FRAMES):
        raise RecordError(f"frames {sorted(charges)}, expected {sorted(FRAMES)}")
    step_fc = quantum(charges)
    offsets = setting_offsets(charges, step_fc)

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
    result["quantum_fc"] = step_fc
    result["trim_spare_steps"] = min(spares)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("charges", nargs="?", help="charge file (default: trim_charges.txt in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    return print_figures(lambda: figures(read_charges(bench_file(args.charges, "trim_charges.txt"))))


if __name__ == "__main__":
    sys.exit(main())

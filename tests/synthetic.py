# ------------------------------------------------------------------------------
# synthetic.py   Ideal modulator records for the measurement tests
# ------------------------------------------------------------------------------

import numpy as np

PERIOD = 6.25
FRAME = 8 * PERIOD
VDD = 1.8
LSB_V = 6.25e-3
VCM = 0.80


def modulator(intervals, gain=1.0, offset_ns=0.0, step_q=1.0):
    """First-order loop in units of q: codes, and the top plate's charge at rest and after the pump.

    The quantizer's step is step_q charges q, and its thresholds lie at whole
    steps from the centre, as the array's trials place them.
    """
    rest, pumped, codes = [], [], []
    charge = 0.0
    for interval in intervals:
        rest.append(charge)
        charge -= 7.5 * gain * (interval + offset_ns)
        pumped.append(charge)
        code = int(np.clip(np.floor(8.0 - charge / step_q), 0, 15))
        codes.append(code)
        charge += code - 7.5
    return codes, rest, pumped


def frame_record(intervals, gain=1.0, offset_ns=0.0, swap_edges=False, step=0.02, step_q=1.0):
    """Waveforms of an ideal converter, one frame per interval, reset frame first.

    With swap_edges the START and STOP sources are exchanged, so the converter
    sees each interval with its sign reversed.
    """
    sign = -1.0 if swap_edges else 1.0
    codes, rest, pumped = modulator([sign * t for t in intervals], gain, offset_ns, step_q)
    frames = len(intervals) + 1
    time = np.arange(0, (frames + 1) * FRAME + 5, step)
    signals = {name: np.zeros_like(time) for name in
               ["clk", "start", "stop", "top", "frame", "valid", "code3", "code2", "code1", "code0"]}

    phase = np.mod(time - 5.0, PERIOD)
    signals["clk"] = np.where((time >= 5.0) & (phase < PERIOD / 2), VDD, 0.0)

    def pulse(name, begin, end, level=VDD):
        signals[name][(time >= begin) & (time < end)] = level

    signals["top"][:] = VCM
    for index in range(frames):
        e0 = 5.0 + index * FRAME
        e1, e2, e6 = e0 + PERIOD, e0 + 2 * PERIOD, e0 + 6 * PERIOD
        pulse("frame", e0 + 0.45, e1 + 0.45)
        if index == 0:
            continue
        n = index - 1
        first, second = e1 + 3.0 - intervals[n] / 2, e1 + 3.0 + intervals[n] / 2
        if swap_edges:
            first, second = second, first
        pulse("start", first, e1 + 14)
        pulse("stop", second, e1 + 14)
        pulse("valid", e6 + 0.45, e6 + PERIOD + 0.45)
        for bit in range(4):
            if codes[n] >> bit & 1:
                pulse(f"code{bit}", e6 + 0.45, e6 + FRAME + 0.45)

        pulse("top", e0 + 0.5, e1 + 2.0, VCM + rest[n] * LSB_V)
        pulse("top", e1 + 2.0, e2 + 0.3, VCM + pumped[n] * LSB_V)
        pulse("top", e2 + 0.3, e2 + 5.0, VCM + (pumped[n] + 8 * step_q) * LSB_V)
        pulse("top", e2 + 5.0, e0 + FRAME + 0.5, VCM + pumped[n] * LSB_V)
    return time, signals, codes


def write_wrdata(path, time, signals, names):
    columns = []
    for name in names:
        columns += [time * 1e-9, signals[name]]
    np.savetxt(path, np.column_stack(columns))


def loop_record(schedule, gain=1.0, offset_ns=0.0, step_q=1.0, edge_check=True, delay=0.4, step=0.05):
    """Waveforms of an ideal converter with the controller's checks, reset frame first.

    schedule lists (interval_ns, centre_ns, stop_present) for every frame after
    the reset frame. A missing STOP leaves the pump on for 39 q. The range check,
    the overload reset after four failed checks, the edge check and the invalid
    frames follow the controller's frame sequence.
    """
    frames = len(schedule) + 1
    time = np.arange(0, (frames + 1) * FRAME + 5, step)
    names = ["clk", "start", "stop", "top", "frame", "valid", "code3", "code2", "code1", "code0",
             "overload", "edge_fault", "top_rst"]
    signals = {name: np.zeros_like(time) for name in names}

    phase = np.mod(time - 5.0, PERIOD)
    signals["clk"] = np.where((time >= 5.0) & (phase < PERIOD / 2), VDD, 0.0)

    def pulse(name, begin, end, level=VDD):
        signals[name][(time >= begin) & (time < end)] = level

    signals["top"][:] = VCM
    pulse("frame", 5.0 + delay, 5.0 + PERIOD + delay)
    pulse("top_rst", 5.0 + delay, 5.0 + FRAME + delay)

    charge, previous_code = 0.0, 0
    dac_next, bad_next = False, True
    out_of_range, range_count = False, 0
    codes = []
    for index, (interval, centre, stop_present) in enumerate(schedule, 1):
        e0 = 5.0 + index * FRAME
        e1, e2, e6, e7 = e0 + PERIOD, e0 + 2 * PERIOD, e0 + 6 * PERIOD, e0 + 7 * PERIOD

        # Slot 0
        if dac_next:
            charge += previous_code - 7.5
        rest = charge
        frame_bad, bad_next = bad_next, False
        overload = out_of_range
        trip = out_of_range and range_count == 3
        range_count = 0 if trip or not out_of_range else range_count + 1

        # Pump and trials
        charge -= 7.5 * gain * (interval + offset_ns) if stop_present else 39.0
        pumped = charge
        level = 8.0 - charge / step_q
        code = int(np.clip(np.floor(level), 0, 15))
        fault = edge_check and not stop_present
        valid = not (frame_bad or fault)

        # Slot 7
        reset = fault or trip
        if reset:
            bad_next, out_of_range, dac_next = True, False, False
            charge = 0.0
        else:
            out_of_range = (code == 15 and level >= 16) or (code == 0 and level < 0)
            dac_next = True
        previous_code = code
        codes.append(code if valid else None)

        pulse("frame", e0 + delay, e1 + delay)
        first, second = e1 + centre - interval / 2, e1 + centre + interval / 2
        pulse("start", first, e1 + 14)
        if stop_present:
            pulse("stop", second, e1 + 14)
        if valid:
            pulse("valid", e6 + delay, e7 + delay)
            for bit in range(4):
                if code >> bit & 1:
                    pulse(f"code{bit}", e6 + delay, e6 + FRAME + delay)
        if overload:
            pulse("overload", e0 + delay, e0 + FRAME + delay)
        if fault:
            pulse("edge_fault", e2 + delay, e2 + FRAME + delay)
        if reset:
            pulse("top_rst", e7 + delay, e0 + FRAME + delay)

        pulse("top", e0 + 0.5, e1 + 2.0, VCM + rest * LSB_V)
        pulse("top", e1 + 2.0, e2 + 0.3, VCM + pumped * LSB_V)
        pulse("top", e2 + 0.3, e2 + 5.0, VCM + (pumped + 8 * step_q) * LSB_V)
        pulse("top", e2 + 5.0, e7 + 0.5, VCM + pumped * LSB_V)
        pulse("top", e7 + 0.5, e0 + FRAME + 0.5, VCM + (0.0 if reset else pumped) * LSB_V)
    return time, signals, codes

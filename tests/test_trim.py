# ------------------------------------------------------------------------------
# test_trim.py   Tests of the offset and trim-range measurement
# ------------------------------------------------------------------------------

import pytest

from olite import trim
from olite.record import RecordError

QUANTUM = 6.67
STEP_PS = 3.125


def frame_charges(offsets16, step_ps=STEP_PS, quantum=QUANTUM):
    """Charges of the bench's measured frames for an offset at code 16 at each level (mid, high, low)."""
    by_level = dict(zip(trim.LEVELS, offsets16))
    charges = {}
    for frame, (level, code, dac_code) in trim.FRAMES.items():
        offset = by_level[level] + (code - 16) * step_ps
        standing = -offset / trim.PS_PER_CODE * quantum
        charges[frame] = (dac_code - 7.5) * quantum + standing
    return charges


def write(path, charges, order=sorted):
    lines = ["# frame charge_fc"] + [f"{frame} {charges[frame]!r}" for frame in order(charges)]
    path.write_text("\n".join(lines) + "\n")


# Known answers

def test_negative_offset_uses_the_upper_codes():
    result = trim.figures(frame_charges([-20.0, -20.0, -20.0]))
    assert result["offset_ps"] == pytest.approx(-20.0)
    assert result["trim_step_ps"] == pytest.approx(STEP_PS)
    assert result["quantum_fc"] == pytest.approx(QUANTUM)
    assert result["trim_spare_steps"] == pytest.approx((15 * STEP_PS - 20.0) / STEP_PS)


def test_positive_offset_uses_the_lower_codes():
    result = trim.figures(frame_charges([20.0, 20.0, 20.0]))
    assert result["offset_ps"] == pytest.approx(20.0)
    assert result["trim_spare_steps"] == pytest.approx((16 * STEP_PS - 20.0) / STEP_PS)


def test_offset_scale_does_not_follow_the_quantum():
    result = trim.figures(frame_charges([12.0, 12.0, 12.0], quantum=2 * QUANTUM))
    assert result["offset_ps"] == pytest.approx(12.0)
    assert result["quantum_fc"] == pytest.approx(2 * QUANTUM)


def test_offset_beyond_the_range_leaves_no_spare_step():
    result = trim.figures(frame_charges([-60.0, -60.0, -60.0]))
    assert result["trim_spare_steps"] < 0


def test_reversed_trim_covers_from_its_other_end():
    result = trim.figures(frame_charges([-20.0, -20.0, -20.0], step_ps=-STEP_PS))
    assert result["trim_spare_steps"] == pytest.approx((16 * STEP_PS - 20.0) / STEP_PS)


def test_dead_trim_fails():
    with pytest.raises(RecordError):
        trim.figures(frame_charges([-20.0, -20.0, -20.0], step_ps=0.0))


# Worst level in every position

@pytest.mark.parametrize("worst", [0, 1, 2])
def test_worst_level_is_chosen_wherever_it_lies(worst):
    offsets = [5.0, 5.0, 5.0]
    offsets[worst] = 30.0
    result = trim.figures(frame_charges(offsets))
    assert result["trim_spare_steps"] == pytest.approx((16 * STEP_PS - 30.0) / STEP_PS)
    assert result["offset_worst_ps"] == pytest.approx(30.0)


def test_each_level_uses_the_side_that_cancels_its_own_offset():
    result = trim.figures(frame_charges([5.0, -30.0, 5.0]))
    assert result["trim_spare_steps"] == pytest.approx((15 * STEP_PS - 30.0) / STEP_PS)
    assert result["offset_high_ps"] == pytest.approx(-30.0)


# Missing and garbled input

def test_file_round_trip(tmp_path, capsys):
    path = tmp_path / "trim_charges.txt"
    write(path, frame_charges([-8.0, -7.0, -9.0]))
    assert trim.main([str(path)]) == 0
    assert "offset_ps = -8" in capsys.readouterr().out


def test_missing_file_fails(tmp_path):
    assert trim.main([str(tmp_path / "absent.txt")]) != 0


def test_file_in_reverse_order_gives_the_same_figures(tmp_path):
    forward, backward = tmp_path / "forward.txt", tmp_path / "backward.txt"
    charges = frame_charges([-8.0, 5.0, -19.0])
    write(forward, charges)
    write(backward, charges, order=lambda frames: sorted(frames, reverse=True))
    assert trim.figures(trim.read_charges(backward)) == trim.figures(trim.read_charges(forward))


def test_missing_frame_fails(tmp_path):
    path = tmp_path / "trim_charges.txt"
    charges = frame_charges([-8.0, -7.0, -9.0])
    del charges[max(charges)]
    write(path, charges)
    with pytest.raises(RecordError):
        trim.read_charges(path)
    assert trim.main([str(path)]) != 0


def test_settling_frame_in_the_file_fails(tmp_path):
    path = tmp_path / "trim_charges.txt"
    charges = frame_charges([-8.0, -7.0, -9.0])
    charges[4] = 1.0
    write(path, charges)
    assert trim.main([str(path)]) != 0


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "trim_charges.txt"
    write(path, frame_charges([-8.0, -7.0, -9.0]))
    lines = path.read_text().splitlines()
    lines[5] = lines[5].split()[0] + " nonsense"
    path.write_text("\n".join(lines) + "\n")
    assert trim.main([str(path)]) != 0


def test_repeated_frame_fails(tmp_path):
    path = tmp_path / "trim_charges.txt"
    write(path, frame_charges([-8.0, -7.0, -9.0]))
    path.write_text(path.read_text() + "5 1.0\n")
    with pytest.raises(RecordError, match="twice"):
        trim.read_charges(path)
    assert trim.main([str(path)]) != 0


def test_dead_dac_fails():
    charges = frame_charges([-8.0, -7.0, -9.0])
    code7, code8 = trim.QUANTUM_FRAMES
    charges[code8] = charges[code7]
    with pytest.raises(RecordError):
        trim.figures(charges)

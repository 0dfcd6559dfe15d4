# ------------------------------------------------------------------------------
# test_calloop.py   Tests of the calibration-routing loop measurement
# ------------------------------------------------------------------------------

import pytest

from olite import calloop, convert
from olite.record import Record, RecordError
from synthetic import VCM, frame_record, write_wrdata

FRAMES = [0.0] * 30


def measure(intervals=FRAMES, **options):
    time, signals, _ = frame_record(intervals, **options)
    return calloop.figures(convert.find_frames(Record(time, signals)))


# Known answers, both signs

@pytest.mark.parametrize("offset_ps", [23.0, -41.0])
def test_offset_is_measured(offset_ps):
    result = measure(offset_ns=offset_ps / 1000)
    assert result["cal_offset_ps"] == pytest.approx(offset_ps, abs=0.5)
    assert result["cal_mean_code"] == pytest.approx(7.5 + offset_ps / calloop.PS_PER_CODE, abs=0.004)


def test_residue_correction_beats_the_code_grid():
    result = measure(offset_ns=0.0071)
    assert result["cal_offset_ps"] == pytest.approx(7.1, abs=0.3)
    assert abs(result["cal_raw_mean_code"] - result["cal_mean_code"]) > 0.005


def test_top_level_is_given_against_vcm():
    result = measure(offset_ns=0.03)
    assert abs(result["top_rest_mv"]) < 20
    assert result["top_mv_per_quantum"] > 0


# Inputs that must fail

def test_a_nonzero_interval_fails():
    with pytest.raises(RecordError):
        measure([0.3] * 30, offset_ns=0.01)


def test_too_few_frames_fail():
    with pytest.raises(RecordError):
        measure([0.0] * 20, offset_ns=0.01)


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "calloop_record.txt"
    path.write_text("0 0 0\n1 not a number\n")
    assert calloop.main([str(path)]) == 1


def test_record_file_round_trip(tmp_path):
    time, signals, _ = frame_record(FRAMES, offset_ns=-0.012)
    path = tmp_path / "calloop_record.txt"
    write_wrdata(path, time, signals, convert.SIGNALS)
    assert calloop.main([str(path)]) == 0

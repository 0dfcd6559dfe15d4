# ------------------------------------------------------------------------------
# test_convert.py   Tests of the mean-code measurement
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from olite import convert
from olite.record import Record, RecordError
from synthetic import frame_record, write_wrdata

SCHEDULE = [-0.8] * 16 + [0.3] * 16 + [0.8] * 17


def measure(intervals, **options):
    time, signals, _ = frame_record(intervals, **options)
    record = Record(time, signals)
    windows = convert.measure_windows(convert.find_frames(record))
    return windows, convert.figures(windows)


# Known answers

def test_ideal_converter_has_no_error():
    windows, result = measure(SCHEDULE)
    assert [round(w.interval, 3) for w in windows] == [-0.8, 0.3, 0.8]
    assert result["code_error_lsb"] < 1e-6
    assert result["gain_error_pct"] < 1e-4


def test_gain_is_measured():
    _, result = measure(SCHEDULE, gain=0.98)
    assert result["gain"] == pytest.approx(0.98, abs=1e-5)
    assert result["gain_error_pct"] == pytest.approx(2.0, abs=1e-3)
    assert result["mean_code_minus_0p8_ns"] == pytest.approx(7.5 - 0.98 * 6, abs=1e-4)
    assert result["mean_code_plus_0p3_ns"] == pytest.approx(7.5 + 0.98 * 2.25, abs=1e-4)
    assert result["code_error_lsb"] == pytest.approx(0.02 * 7.5 * 0.8, abs=1e-3)


def test_residue_correction_beats_the_code_grid():
    windows, _ = measure(SCHEDULE, offset_ns=0.0137)
    for window in windows:
        assert window.error == pytest.approx(7.5 * 0.0137, abs=1e-6)
    assert any(abs(w.raw_mean - w.mean_code) > 1e-3 for w in windows)


def test_residue_is_counted_in_quanta_not_steps():
    windows, _ = measure(SCHEDULE, offset_ns=0.0137, step_q=1.26)
    for window in windows:
        assert window.error == pytest.approx(7.5 * 0.0137, abs=1e-6)


def test_reversed_edges_flip_the_mean_code():
    forward, _ = measure(SCHEDULE)
    reverse, _ = measure(SCHEDULE, swap_edges=True)
    for ahead, behind in zip(forward, reverse):
        assert ahead.interval == pytest.approx(-behind.interval, abs=1e-6)
        assert ahead.mean_code - 7.5 == pytest.approx(-(behind.mean_code - 7.5), abs=1e-6)
        assert abs(ahead.mean_code - 7.5) > 2


# Worst case in both orders

@pytest.mark.parametrize("order", [[-0.8, 0.8], [0.8, -0.8]])
def test_largest_error_is_chosen_in_either_order(order):
    intervals = [order[0]] * 16 + [order[1]] * 17
    _, result = measure(intervals, gain=0.95, offset_ns=0.02)
    errors = [abs(0.95 * (t + 0.02) - t) * 7.5 for t in order]
    assert errors[0] != pytest.approx(errors[1], abs=1e-3)
    assert result["code_error_lsb"] == pytest.approx(max(errors), abs=1e-3)


# Missing and garbled input

def test_missing_file_fails(tmp_path):
    assert convert.main([str(tmp_path / "absent.txt")]) != 0


def test_garbled_file_fails(tmp_path):
    time, signals, _ = frame_record(SCHEDULE)
    path = tmp_path / "record.txt"
    write_wrdata(path, time, signals, convert.SIGNALS)
    lines = path.read_text().splitlines()
    lines[1000] = lines[1000][:25] + " nonsense"
    path.write_text("\n".join(lines) + "\n")
    assert convert.main([str(path)]) != 0


def test_missing_column_fails(tmp_path):
    time, signals, _ = frame_record(SCHEDULE)
    path = tmp_path / "record.txt"
    write_wrdata(path, time, signals, convert.SIGNALS[:-1])
    assert convert.main([str(path)]) != 0


def test_record_without_frames_fails():
    time = np.linspace(0, 100, 1000)
    signals = {name: np.zeros_like(time) for name in convert.SIGNALS}
    signals["clk"] = np.where(np.mod(time, 6.25) < 3.125, 1.8, 0.0)
    with pytest.raises(RecordError):
        convert.find_frames(Record(time, signals))


def test_file_round_trip(tmp_path, capsys):
    time, signals, _ = frame_record(SCHEDULE, gain=0.98)
    path = tmp_path / "record.txt"
    write_wrdata(path, time, signals, convert.SIGNALS)
    assert convert.main([str(path)]) == 0
    printed = capsys.readouterr().out
    assert "gain_error_pct = 2" in printed

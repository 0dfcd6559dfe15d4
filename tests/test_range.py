# ------------------------------------------------------------------------------
# test_range.py   Tests of the range run figures
# ------------------------------------------------------------------------------

import pytest

from olite import range as range_run
from olite.record import Record
from synthetic import loop_record, write_wrdata

SCHEDULE = ([(0.0, 3.0, True)] * 12 + [(1.0, 2.5, True)] * 12 + [(-1.0, 2.5, True)] * 12
            + [(1.0, 3.5, True)] * 12 + [(-1.0, 3.5, True)] * 12
            + [(1.1, 3.0, True)] * 12 + [(-1.1, 3.0, True)] * 12
            + [(0.5, 3.0, False)] + [(0.5, 3.0, True)] * 11)

CASES = ["zero_ns", "plus_1p0_ns_centre_2p5", "minus_1p0_ns_centre_2p5", "plus_1p0_ns_centre_3p5",
         "minus_1p0_ns_centre_3p5", "plus_1p1_ns", "minus_1p1_ns", "stop_missing"]


def measure(schedule=SCHEDULE, cut_ns=None, **options):
    time, signals, _ = loop_record(schedule, **options)
    if cut_ns is not None:
        keep = time < time[-1] - cut_ns
        time, signals = time[keep], {name: values[keep] for name, values in signals.items()}
    frames = range_run.find_frames(Record(time, signals))
    result, _, _ = range_run.figures(frames)
    return result


@pytest.fixture(scope="module")
def nominal():
    return measure(gain=0.975, step_q=1.26)


# Cases and their figures

def test_every_case_is_found_and_passes(nominal):
    result = nominal
    assert [name[:-len("_passed")] for name in result if name.endswith("_passed")] == CASES
    assert result["cases_failed"] == 0
    for case in CASES[:5]:
        assert result[f"{case}_overload_frames"] == 0
        assert result[f"{case}_top_resets"] == 0
        assert result[f"{case}_invalid_frames"] == 0


def test_full_scale_mean_codes_are_corrected(nominal):
    result = nominal
    assert result["plus_1p0_ns_centre_2p5_mean_code"] == pytest.approx(7.5 + 7.5 * 0.975, abs=1e-6)
    assert result["minus_1p0_ns_centre_3p5_mean_code"] == pytest.approx(7.5 - 7.5 * 0.975, abs=1e-6)
    assert result["stop_missing_mean_code"] == pytest.approx(7.5 + 7.5 * 0.975 * 0.5, abs=1e-6)


def test_overload_trips_after_four_checks(nominal):
    result = nominal
    for case in ("plus_1p1_ns", "minus_1p1_ns"):
        assert result[f"{case}_overload_run"] == 4
        assert result[f"{case}_range_resets"] >= 1
        assert result[f"{case}_invalid_frames"] == result[f"{case}_top_resets"]


def test_missing_stop_faults_one_frame_and_voids_two(nominal):
    result = nominal
    assert result["stop_missing_edge_fault_frames"] == 1
    assert result["stop_missing_invalid_frames"] == 2
    assert result["stop_missing_top_resets"] == 1


# Failures are caught

def test_gain_above_range_overloads_full_scale():
    result = measure(gain=1.02, step_q=1.26)
    assert result["plus_1p0_ns_centre_2p5_passed"] == 0
    assert result["plus_1p0_ns_centre_2p5_overload_frames"] > 0
    assert result["cases_failed"] > 0


def test_mean_beyond_full_scale_fails_before_overload():
    result = measure(gain=1.004, step_q=1.26)
    assert result["plus_1p0_ns_centre_3p5_overload_frames"] == 0
    assert result["plus_1p0_ns_centre_3p5_mean_code"] > 15
    assert result["plus_1p0_ns_centre_3p5_passed"] == 0


def test_low_gain_misses_the_overload():
    result = measure(gain=0.9, step_q=1.26)
    assert result["plus_1p1_ns_passed"] == 0
    assert result["plus_1p1_ns_overload_run"] < 4
    assert result["plus_1p1_ns_range_resets"] == 0


def test_last_frame_cut_short_is_not_counted_invalid():
    result = measure(gain=0.975, step_q=1.26, cut_ns=30.0)
    assert result["stop_missing_invalid_frames"] == 2
    assert result["stop_missing_passed"] == 1


def test_missing_edge_check_fails_the_case():
    result = measure(gain=0.975, step_q=1.26, edge_check=False)
    assert result["stop_missing_passed"] == 0
    assert result["stop_missing_edge_fault_frames"] == 0


def test_offset_after_the_fault_fails_the_case():
    result = measure(gain=0.975, step_q=1.26, offset_ns=0.12)
    assert abs(result["stop_missing_code_error_lsb"]) > range_run.NEAR_IDEAL_LSB
    assert result["stop_missing_passed"] == 0


# Trim code

def trim_charges(offset_ps, step_ps, quantum=6.6):
    """Frame charges of the trim bench for an offset that moves linearly with the code."""
    charges = {}
    for frame, (_, code, dac_code) in range_run.trim.FRAMES.items():
        error = -(offset_ps + step_ps * (code - 16)) / range_run.trim.PS_PER_CODE * quantum
        charges[frame] = (dac_code - 7.5) * quantum + error
    return charges


@pytest.mark.parametrize("offset_ps, step_ps, code", [(-10.2, 2.93, 19), (10.5, 2.66, 12),
                                                      (-31.4, 2.94, 27), (-200.0, 3.0, 31)])
def test_trim_code_nulls_the_offset(offset_ps, step_ps, code):
    found, detail = range_run.trim_code(trim_charges(offset_ps, step_ps))
    assert found == code
    assert detail["offset_ps"] == pytest.approx(offset_ps)


def test_trim_code_from_a_charge_file(tmp_path, capsys):
    path = tmp_path / "trim_charges.txt"
    charges = trim_charges(-10.2, 2.93)
    path.write_text("# frame charge_fc\n" + "".join(f"{frame} {charge!r}\n" for frame, charge in charges.items()))
    assert range_run.main(["--trim-code", str(path)]) == 0
    assert "trim_code = 19" in capsys.readouterr().out


# Command line and table

def test_post_script_and_summary(tmp_path, capsys):
    time, signals, _ = loop_record(SCHEDULE, gain=0.975, step_q=1.26)
    record = tmp_path / "range_record.txt"
    write_wrdata(record, time, signals, range_run.SIGNALS)
    assert range_run.main([str(record)]) == 0
    log = tmp_path / "post.log"
    log.write_text(capsys.readouterr().out)

    assert range_run.main(["--summary", f"tt={log}", f"ss_cold={tmp_path / 'absent.log'}"]) == 1
    table = capsys.readouterr().out
    assert table.count("pass") == len(CASES)
    assert "(no figures)" in table


def test_missing_record_fails(tmp_path):
    assert range_run.main([str(tmp_path / "absent.txt")]) != 0

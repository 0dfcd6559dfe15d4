# ------------------------------------------------------------------------------
# test_startup.py   Tests of the start-up settling measurement
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from olite import startup
from olite.record import Record, RecordError

RAMP_US = 1.0
FINAL_UA = 50.0


def record(tau_us=15.0, delay_us=60.0, end_us=400.0, overshoot=0.0):
    """A current that starts delay_us after the ramp and settles exponentially."""
    time = np.linspace(0.0, end_us, 30001)
    since = np.clip(time - RAMP_US - delay_us, 0.0, None)
    shape = 1 - (1 + overshoot) * np.exp(-since / tau_us)
    current = np.where(time > RAMP_US + delay_us, FINAL_UA * 1e-6 * shape, 0.0)
    return Record(time, {"itop": current, "vbp": np.full_like(time, 0.4)})


# Known answers

def test_settling_times_follow_the_time_constant():
    result = startup.figures(record(), RAMP_US)
    assert result["pump_current_ua"] == pytest.approx(FINAL_UA, rel=1e-4)
    assert result["settle_1pct_us"] == pytest.approx(60 + 15 * np.log(100), abs=0.1)
    assert result["settle_0p1pct_us"] == pytest.approx(60 + 15 * np.log(1000), abs=0.1)
    assert abs(result["final_drift_pct"]) < 1e-3


def test_a_final_current_that_still_drifts_fails():
    with pytest.raises(RecordError):
        startup.figures(record(tau_us=30.0, end_us=300.0), RAMP_US)


def test_overshoot_counts_from_above():
    result = startup.figures(record(overshoot=-1.5), RAMP_US)
    assert result["settle_1pct_us"] == pytest.approx(60 + 15 * np.log(50), abs=0.1)


# Inputs that must fail

def test_no_current_fails():
    flat = Record(np.linspace(0, 300, 301), {"itop": np.zeros(301), "vbp": np.zeros(301)})
    with pytest.raises(RecordError):
        startup.figures(flat, RAMP_US)


def test_a_short_run_fails():
    with pytest.raises(RecordError):
        startup.figures(record(end_us=100.0), RAMP_US)


def test_a_current_still_moving_at_the_end_fails():
    with pytest.raises(RecordError):
        startup.figures(record(tau_us=400.0, delay_us=0.0, end_us=130.0), RAMP_US)


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "startup_record.txt"
    path.write_text("0 0 0\n1 not a number\n")
    assert startup.main([str(path), "--ramp-us", "1"]) == 1

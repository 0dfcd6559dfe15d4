# ------------------------------------------------------------------------------
# record.py   Transient records written by ngspice wrdata
# ------------------------------------------------------------------------------

import os
import sys

import numpy as np


class RecordError(ValueError):
    pass


class Record:
    """Named waveforms on one time axis, read from a wrdata file."""

    def __init__(self, time, signals):
        self.time = np.asarray(time, dtype=float)
        self.signals = {name: np.asarray(values, dtype=float) for name, values in signals.items()}
        if self.time.ndim != 1 or len(self.time) < 2:
            raise RecordError("record holds fewer than two time points")
        if np.any(np.diff(self.time) < 0):
            raise RecordError("time is not monotonic")
        for name, values in self.signals.items():
            if values.shape != self.time.shape:
                raise RecordError(f"signal {name} has {len(values)} points, time has {len(self.time)}")
            if not np.all(np.isfinite(values)):
                raise RecordError(f"signal {name} holds a value that is not finite")

    def scaled(self, factor):
        """The same record with time multiplied by factor."""
        return Record(self.time * factor, self.signals)

    def __getitem__(self, name):
        if name not in self.signals:
            raise RecordError(f"record has no signal {name}")
        return self.signals[name]

    def at(self, name, times):
        return np.interp(times, self.time, self[name])

    def crossings(self, name, level, rising=True):
        """Times at which a signal crosses level, linearly interpolated."""
        values = self[name] - level
        if rising:
            index = np.nonzero((values[:-1] < 0) & (values[1:] >= 0))[0]
        else:
            index = np.nonzero((values[:-1] > 0) & (values[1:] <= 0))[0]
        t0, t1 = self.time[index], self.time[index + 1]
        v0, v1 = values[index], values[index + 1]
        return t0 + (t1 - t0) * (-v0) / (v1 - v0)


def read_wrdata(path, names):
    """Read a wrdata file whose columns are time and value pairs, in names order."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise RecordError(f"{path}: {error}") from None
    if data.shape[1] != 2 * len(names):
        raise RecordError(f"{path}: {data.shape[1]} columns, expected {2 * len(names)}")
    time = data[:, 0]
    for column in range(2, data.shape[1], 2):
        if not np.array_equal(data[:, column], time):
            raise RecordError(f"{path}: time columns differ")
    return Record(time, {name: data[:, 2 * k + 1] for k, name in enumerate(names)})


def bench_file(given, default_name):
    """The file named on the command line, else default_name in the run folder $SIGNOFF_DIR."""
    if given is not None:
        return given
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RecordError(f"no file given and SIGNOFF_DIR is not set to find {default_name}")
    return os.path.join(folder, default_name)


def print_figures(measure):
    """Print each figure that measure() returns as name = value, or the error; the exit status."""
    try:
        result = measure()
    except (OSError, RecordError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0

"""Waveform reading for the block benches"""

import os
import sys

import numpy as np


class WaveformError(RuntimeError):
    pass


def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise WaveformError(f"cannot read waveform {path}: {error}") from error
    if len(header) < 2 or rows.shape[0] < 2 or rows.shape[1] != len(header):
        raise WaveformError(f"waveform {path} has no usable columns or rows")
    if not np.all(np.diff(rows[:, 0]) >= 0):
        raise WaveformError(f"waveform {path} has a time column that goes backwards")
    return {name: rows[:, index] for index, name in enumerate(header)}


def crossings(time, value, level, direction=0):
    """Times at which value crosses level, linearly interpolated; direction +1 rising, -1 falling, 0 both."""
    above = value >= level
    change = np.nonzero(above[1:] != above[:-1])[0]
    if direction > 0:
        change = change[above[change + 1]]
    elif direction < 0:
        change = change[~above[change + 1]]
    v0, v1 = value[change], value[change + 1]
    t0, t1 = time[change], time[change + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample(time, value, at):
    """Values at the given times, linearly interpolated."""
    return np.interp(at, time, value)


def read_run(bench, name="waves.txt"):
    """Read a waveform that the bench's deck wrote in its run folder, or stop the post script with the reason."""
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), name)
    print(f"{bench}: reading {path}")
    try:
        return read_wrdata(path), path
    except WaveformError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        sys.exit(1)

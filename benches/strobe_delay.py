# strobe delay against code
import os
import sys

import numpy as np

PERIOD = 1.6e-9
CODES = 64
MID_CODE = 32


class StrobeError(RuntimeError):
    pass


def read_table(path):
    """The deck's table of edge times and energy, one row a code."""
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise StrobeError(f"cannot read {path}: {error}") from error
    if table.shape[0] != CODES or table.shape[1] != 6:
        raise StrobeError(f"{path} holds {table.shape[0]} codes of {table.shape[1]} columns, expected {CODES} of 6")
    return table


def reduce(table):
    """Figures of the delay table; raises StrobeError on a missing code or edge."""
    # check every code came through
    # A failed measurement leaves the -1 set before it, and a swallowed pulse shows as a high time far from half a period.
    code, in_rise, out_rise, in_fall, out_fall, energy_per_period = table.T
    if not np.array_equal(code, np.arange(CODES)):
        raise StrobeError("codes are missing or out of order")
    missing = np.nonzero(np.min(table[:, 1:5], axis=1) < 0)[0]
    if len(missing):
        raise StrobeError(f"no output edge at codes {missing.tolist()}")
    high = out_fall - out_rise
    bad = np.nonzero(np.abs(high - PERIOD / 2) > 0.25 * PERIOD)[0]

    # reduce to figures
    rise_delay = out_rise - in_rise
    fall_delay = out_fall - in_fall
    steps = np.concatenate([np.diff(rise_delay), np.diff(fall_delay)])
    duty_error = np.abs(fall_delay - rise_delay)
    figures = {
        "strobe_bad_pulses": len(bad),
        "strobe_delay0_ps": rise_delay[0] * 1e12,
        "strobe_range_ps": min(rise_delay[-1] - rise_delay[0], fall_delay[-1] - fall_delay[0]) * 1e12,
        "strobe_step_ps": np.max(steps) * 1e12,
        "strobe_min_step_ps": np.min(steps) * 1e12,
        "strobe_decreasing_steps": int(np.count_nonzero(steps < 0)),
        "strobe_duty_error_ps": np.max(duty_error) * 1e12,
        # energy of one clock period, two bits, at the mid code
        "strobe_pj_per_bit": energy_per_period[MID_CODE] / 2 * 1e12,
    }
    return figures, rise_delay, fall_delay, high


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "delays.txt")
    print(f"reading {path}")
    try:
        figures, rise_delay, fall_delay, high = reduce(read_table(path))
    except StrobeError as error:
        sys.exit(f"strobe_delay: {error}")
    print(f"output high time {high.min() * 1e12:.1f} to {high.max() * 1e12:.1f} ps")

    # list the delays
    print("code  rise delay ps  fall delay ps")
    for index in range(CODES):
        print(f"{index:4d}  {rise_delay[index] * 1e12:13.1f}  {fall_delay[index] * 1e12:13.1f}")
    for name, value in figures.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.3f}" if name.endswith("pj_per_bit") else f"{name} = {value:.1f}")


if __name__ == "__main__":
    main()

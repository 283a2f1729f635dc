# strobe delay against code
import os
import sys

import numpy as np

PERIOD = 1.6e-9
CODES = 64
MID_CODE = 32


def fail(message):
    print(f"strobe_delay: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(run_dir, "delays.txt")
    print(f"reading {path}")
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        fail(f"cannot read {path}: {error}")
    if table.shape[0] != CODES or table.shape[1] != 6:
        fail(f"{path} holds {table.shape[0]} codes of {table.shape[1]} columns, expected {CODES} of 6")

    # check every code came through
    # A failed measurement leaves the -1 set before it, and a swallowed pulse shows as a high time far from half a period.
    code, in_rise, out_rise, in_fall, out_fall, energy_per_period = table.T
    if not np.array_equal(code, np.arange(CODES)):
        fail("codes are missing or out of order")
    missing = np.nonzero(np.min(table[:, 1:5], axis=1) < 0)[0]
    if len(missing):
        fail(f"no output edge at codes {missing.tolist()}")
    high = out_fall - out_rise
    bad = np.nonzero(np.abs(high - PERIOD / 2) > 0.25 * PERIOD)[0]
    print(f"output high time {high.min() * 1e12:.1f} to {high.max() * 1e12:.1f} ps")
    print(f"strobe_bad_pulses = {len(bad)}")

    # list the delays
    rise_delay = out_rise - in_rise
    fall_delay = out_fall - in_fall
    print("code  rise delay ps  fall delay ps")
    for index in range(CODES):
        print(f"{index:4d}  {rise_delay[index] * 1e12:13.1f}  {fall_delay[index] * 1e12:13.1f}")

    # reduce to figures
    steps = np.concatenate([np.diff(rise_delay), np.diff(fall_delay)])
    duty_error = np.abs(fall_delay - rise_delay)
    print(f"strobe_delay0_ps = {rise_delay[0] * 1e12:.1f}")
    print(f"strobe_range_ps = {min(rise_delay[-1] - rise_delay[0], fall_delay[-1] - fall_delay[0]) * 1e12:.1f}")
    print(f"strobe_step_ps = {np.max(steps) * 1e12:.1f}")
    print(f"strobe_min_step_ps = {np.min(steps) * 1e12:.1f}")
    print(f"strobe_duty_error_ps = {np.max(duty_error) * 1e12:.1f}")

    # energy of one clock period, two bits, at the mid code
    energy = energy_per_period[MID_CODE]
    print(f"strobe_pj_per_bit = {energy / 2 * 1e12:.3f}")


if __name__ == "__main__":
    main()

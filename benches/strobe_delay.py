# strobe delay against code
import os
import sys

import numpy as np

sys.path.insert(0, "benches")
from waveform import WaveformError, crossings, read_wrdata

PERIOD = 1.6e-9
START = 2.0e-9
HOLD = 4
LEAD = 1.2e-9
CODES = 64
MID_CODE = 32


def fail(message):
    print(f"strobe_delay: {message}", file=sys.stderr)
    sys.exit(1)


def nearest(edges, target, name, code):
    if len(edges) == 0:
        fail(f"no {name} edge at all")
    index = np.argmin(np.abs(edges - target))
    if abs(edges[index] - target) > PERIOD / 2:
        fail(f"no {name} edge near {target * 1e9:.2f} ns at code {code}")
    return edges[index]


def main():
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(run_dir, "waves.txt")
    print(f"reading {path}")
    try:
        waves = read_wrdata(path)
    except WaveformError as error:
        fail(str(error))

    # find the columns
    columns = {name.lower(): values for name, values in waves.items()}
    time = columns["time"]
    try:
        ckin = columns["v(ckin)"]
        ckout = columns["v(ckout)"]
        current = columns.get("i(vstrobe)", columns.get("vstrobe#branch"))
        if current is None:
            raise KeyError("i(vstrobe)")
    except KeyError as error:
        fail(f"missing waveform {error}")
    supply = np.max(ckin)
    half = supply / 2
    if time[-1] < START + CODES * HOLD * PERIOD:
        fail(f"waveform ends at {time[-1] * 1e9:.1f} ns, before the last code")

    # find the edges
    in_rise = crossings(time, ckin, half, +1)
    in_fall = crossings(time, ckin, half, -1)
    out_rise = crossings(time, ckout, half, +1)
    out_fall = crossings(time, ckout, half, -1)
    print(f"{len(in_rise)} input and {len(out_rise)} output rising edges")
    if len(out_rise) < CODES * HOLD - 4:
        fail(f"only {len(out_rise)} output rising edges, pulses were lost")

    # measure every code
    # The first output edge belongs to the first input edge, since the line starts at rest.
    rise_delay = np.zeros(CODES)
    fall_delay = np.zeros(CODES)
    launch = in_rise[0]
    rise_delay_prev = out_rise[0] - launch
    fall_delay_prev = out_fall[out_fall > launch][0] - in_fall[in_fall > launch][0]
    for code in range(CODES):
        rise_in = nearest(in_rise, START + code * HOLD * PERIOD, "input rising", code)
        fall_in = in_fall[in_fall > rise_in][0]
        rise_out = nearest(out_rise, rise_in + rise_delay_prev, "output rising", code)
        fall_out = nearest(out_fall, fall_in + fall_delay_prev, "output falling", code)
        next_change = START + (code + 1) * HOLD * PERIOD - LEAD
        if max(rise_out, fall_out) > next_change:
            fail(f"the edges of code {code} leave the line after the next code change, lengthen the hold")
        rise_delay[code] = rise_out - rise_in
        fall_delay[code] = fall_out - fall_in
        rise_delay_prev, fall_delay_prev = rise_delay[code], fall_delay[code]
    print("code  rise delay ps  fall delay ps")
    for code in range(CODES):
        print(f"{code:4d}  {rise_delay[code] * 1e12:13.1f}  {fall_delay[code] * 1e12:13.1f}")

    # check that every pulse came through
    periods = np.diff(out_rise)
    highs = out_fall[out_fall > out_rise[0]][: len(out_rise) - 1] - out_rise[: len(out_rise) - 1][: len(out_fall[out_fall > out_rise[0]])]
    bad = int(np.sum(np.abs(periods - PERIOD) > 0.25 * PERIOD) + np.sum(np.abs(highs - PERIOD / 2) > 0.25 * PERIOD))
    print(f"strobe_bad_pulses = {bad}")

    # reduce to figures
    steps = np.concatenate([np.diff(rise_delay), np.diff(fall_delay)])
    duty_error = np.max(np.abs(fall_delay - rise_delay))
    print(f"strobe_delay0_ps = {rise_delay[0] * 1e12:.1f}")
    print(f"strobe_range_ps = {min(rise_delay[-1] - rise_delay[0], fall_delay[-1] - fall_delay[0]) * 1e12:.1f}")
    print(f"strobe_step_ps = {np.max(steps) * 1e12:.1f}")
    print(f"strobe_min_step_ps = {np.min(steps) * 1e12:.1f}")
    print(f"strobe_duty_error_ps = {duty_error * 1e12:.1f}")

    # energy at the mid code over the two periods after its edges have left
    begin = START + (MID_CODE * HOLD + 2) * PERIOD
    window = (time >= begin) & (time <= begin + 2 * PERIOD)
    if np.sum(window) < 10:
        fail("too few points in the energy window")
    energy = -np.trapezoid(current[window], time[window]) * supply
    print(f"strobe_pj_per_bit = {energy / 4 * 1e12:.3f}")


if __name__ == "__main__":
    main()

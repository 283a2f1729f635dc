"""Strobe line and clock buffer mismatch"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from clock_mismatch import (HALF_PERIOD, SWITCH, SWITCH_SETTLE, MismatchError, checked, cpu_seconds,  # noqa: E402
                            spacing_error, stalls)
from waveform import WaveformError, crossings, read_wrdata  # noqa: E402

PERIOD = 2 * HALF_PERIOD
# The ideal clock needs no receiver to settle, and the line at slow passes its first edge by 3 ns.
SETTLE = 4.0e-9
SIGNALS = ("v(ck)", "v(ck_strobe)", "v(ck_even)", "v(ck_odd)", "v(vdd_rx)", "v(vss_rx)")


def high_time(time, value, level, start, stop):
    """Mean time from each rise to the next fall, for rises from start to stop."""
    rises = crossings(time, value, level, +1)
    falls = crossings(time, value, level, -1)
    highs = []
    for rise in rises[(rises >= start) & (rises < stop)]:
        later = falls[falls > rise]
        if later.size and later[0] < stop:
            highs.append(later[0] - rise)
    if len(highs) < 2:
        raise MismatchError(f"fewer than 2 whole high pulses from {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    return float(np.mean(highs))


def skew(even, odd, input_high, start, stop):
    """Mean lag of each ck_odd rise behind the ck_even rise before it, less the input's high time.

    ck_even follows ck's rise and ck_odd its fall, so this is the path's own even and odd skew, apart
    from the input's duty error. With no such pair the skew is the window less one UI, as if a phase had
    stopped.
    """
    lags = []
    for rise in odd[(odd >= start) & (odd < stop)]:
        before = even[(even < rise) & (even > rise - PERIOD)]
        if before.size:
            lags.append(rise - before[-1])
    if not lags:
        return stop - start - HALF_PERIOD
    return float(np.mean(lags)) - input_high


def measure(waves):
    """Input duty, line output duty, strobe spacing and skew at the trained code and at code 32."""
    waves = checked(waves, SIGNALS)
    time = waves["time"]
    end = time[-1]
    level = float(np.median(waves["v(vdd_rx)"] + waves["v(vss_rx)"])) / 2
    windows = {"trained": (SETTLE, SWITCH), "code32": (SWITCH + SWITCH_SETTLE, end)}
    figures = {}

    # Check the input clock
    input_high = high_time(time, waves["v(ck)"], level, SETTLE, end)
    figures["input_duty_pct"] = input_high / PERIOD * 100
    figures["input_duty_error_ps"] = (input_high - HALF_PERIOD) * 1e12

    # Split the line's share from the buffers'
    for name, (start, stop) in windows.items():
        line_high = high_time(time, waves["v(ck_strobe)"], level, start, stop)
        figures[f"line_duty_error_{name}_ps"] = (line_high - input_high) * 1e12

    # Check the strobe phases at each code
    even = crossings(time, waves["v(ck_even)"], level, +1)
    odd = crossings(time, waves["v(ck_odd)"], level, +1)
    stopped, spacing, own = 0, 0.0, 0.0
    for name, (start, stop) in windows.items():
        stopped_here = stalls(even, start, stop) + stalls(odd, start, stop)
        spacing_here = spacing_error(even, odd, start, stop)
        own_here = skew(even, odd, input_high, start, stop)
        figures[f"strobe_stalls_{name}"] = stopped_here
        figures[f"strobe_spacing_{name}_ps"] = spacing_here * 1e12
        figures[f"strobe_skew_{name}_ps"] = own_here * 1e12
        stopped += stopped_here
        spacing = max(spacing, spacing_here)
        own = max(own, abs(own_here))
    figures["strobe_stalls"] = stopped
    figures["strobe_spacing_ps"] = spacing * 1e12
    figures["strobe_skew_ps"] = own * 1e12
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, "waves.txt")
    print(f"strobe_mismatch: reading {path}")
    try:
        figures = measure(read_wrdata(path))
    except (WaveformError, MismatchError) as error:
        sys.exit(f"strobe_mismatch: {error}")
    for name, value in figures.items():
        if "stalls" in name:
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.2f}" if name.startswith("input_duty") else f"{name} = {value:.1f}")

    # Report the run's cost beside its figures
    try:
        with open(os.path.join(folder, "run.log")) as handle:
            print(f"strobe_mismatch: analysis took {cpu_seconds(handle.read()):.1f} s of CPU")
    except (OSError, MismatchError) as error:
        print(f"strobe_mismatch: no cost found ({error})")

if __name__ == "__main__":
    main()

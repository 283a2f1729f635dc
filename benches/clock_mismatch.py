"""Clock path mismatch reduction"""

import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveform import WaveformError, crossings, read_wrdata  # noqa: E402

HALF_PERIOD = 800e-12
PERIOD = 2 * HALF_PERIOD
LOBE_WINDOW = 600e-12
# The receiver settles by 8 ns. The line switches from the trained code to code 32 at 14.4 ns, and an edge that
# was inside the line then leaves it within 3.6 ns at slow.
SETTLE = 8.0e-9
SWITCH = 14.4e-9
SWITCH_SETTLE = 3.6e-9
# A ck edge is looked for up to two periods after its main lobe starts; with none, its lag is that span.
SEARCH = 2 * PERIOD
SIGNALS = ("v(clock_tx)", "v(ckr_p)", "v(ckr_n)", "v(ck)", "v(ck_even)", "v(ck_odd)", "v(vdd_rx)", "v(vss_rx)")
CPU_LINE = re.compile(r"^\s*Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)", re.M)


class MismatchError(RuntimeError):
    pass


def main_lobes(time, lobe, edges, sign):
    """Onset (30% of the peak) and peak time of the main lobe after each transmit edge."""
    onsets, peaks = [], []
    for edge in edges:
        window = np.nonzero((time > edge) & (time < edge + LOBE_WINDOW))[0]
        signed = sign * lobe[window]
        if signed.size == 0 or np.max(signed) <= 0:
            raise MismatchError(f"no main lobe after the transmit edge at {edge * 1e9:.3f} ns")
        onsets.append(time[window][np.nonzero(signed >= 0.3 * np.max(signed))[0][0]])
        peaks.append(time[window][np.argmax(signed)])
    return np.array(onsets), np.array(peaks)


def lags(onsets, peaks, received):
    """Time from each main lobe's peak to the first received edge after the lobe starts, or SEARCH if none comes."""
    found = []
    for onset, peak in zip(onsets, peaks):
        later = received[(received > onset) & (received < onset + SEARCH)]
        found.append(later[0] - peak if later.size else SEARCH)
    return np.array(found)


def stalls(rises, start, stop):
    """Whole periods from start to stop in which a phase has no rising edge."""
    count = int((stop - start) // PERIOD)
    return sum(1 for slot in range(count)
               if not np.any((rises >= start + slot * PERIOD) & (rises < start + (slot + 1) * PERIOD)))


def spacing_error(even, odd, start, stop):
    """Largest distance of merged ck_even and ck_odd rises from one UI apart, from start to stop.

    With fewer than two rises the error is the window less one UI, as if the phases had stopped.
    """
    merged = np.sort(np.concatenate([even, odd]))
    merged = merged[(merged >= start) & (merged < stop)]
    if merged.size < 2:
        return stop - start - HALF_PERIOD
    return float(np.max(np.abs(np.diff(merged) - HALF_PERIOD)))


def checked(waves, signals):
    """The waveforms by lower-case name, once every signal is there and the run reaches two periods at code 32."""
    waves = {name.lower(): value for name, value in waves.items()}
    for name in ("time",) + signals:
        if name not in waves:
            raise MismatchError(f"waveform {name} is missing")
    end = waves["time"][-1]
    if end < SWITCH + SWITCH_SETTLE + 2 * PERIOD:
        raise MismatchError(f"the run stops at {end * 1e9:.2f} ns, before two periods at code 32")
    return waves


def measure(waves):
    """Lag of ck behind its main lobes, and the strobe phases at the trained code and at code 32."""
    waves = checked(waves, SIGNALS)
    time = waves["time"]
    end = time[-1]
    level_tx = float(np.max(waves["v(clock_tx)"])) / 2
    level_rx = float(np.median(waves["v(vdd_rx)"] + waves["v(vss_rx)"])) / 2
    figures = {}

    # Find transmit edges after settling
    sent_rise = crossings(time, waves["v(clock_tx)"], level_tx, +1)
    sent_fall = crossings(time, waves["v(clock_tx)"], level_tx, -1)
    sent_rise = sent_rise[(sent_rise > SETTLE) & (sent_rise < end - SEARCH)]
    sent_fall = sent_fall[(sent_fall > SETTLE) & (sent_fall < end - SEARCH)]
    if sent_rise.size < 4 or sent_fall.size < 4:
        raise MismatchError("fewer than 4 transmit clock edges of each sense after settling")

    # Time ck against each main lobe
    lobe = waves["v(ckr_p)"] - waves["v(ckr_n)"]
    ck = waves["v(ck)"]
    rise_lag = lags(*main_lobes(time, lobe, sent_rise, +1), crossings(time, ck, level_rx, +1))
    fall_lag = lags(*main_lobes(time, lobe, sent_fall, -1), crossings(time, ck, level_rx, -1))
    figures["clock_lag_ps"] = max(np.max(rise_lag), np.max(fall_lag)) * 1e12
    figures["clock_rise_lag_ps"] = np.mean(rise_lag) * 1e12
    figures["clock_fall_lag_ps"] = np.mean(fall_lag) * 1e12

    # Check the strobe phases at each code
    even = crossings(time, waves["v(ck_even)"], level_rx, +1)
    odd = crossings(time, waves["v(ck_odd)"], level_rx, +1)
    windows = {"trained": (SETTLE, SWITCH), "code32": (SWITCH + SWITCH_SETTLE, end)}
    stopped, spacing = 0, 0.0
    for name, (start, stop) in windows.items():
        stopped_here = stalls(even, start, stop) + stalls(odd, start, stop)
        spacing_here = spacing_error(even, odd, start, stop)
        figures[f"strobe_stalls_{name}"] = stopped_here
        figures[f"strobe_spacing_{name}_ps"] = spacing_here * 1e12
        stopped += stopped_here
        spacing = max(spacing, spacing_here)
    figures["strobe_stalls"] = stopped
    figures["strobe_spacing_ps"] = spacing * 1e12
    return figures


def cpu_seconds(log_text):
    """The transient's analysis time that rusage all printed."""
    found = CPU_LINE.findall(log_text)
    if not found:
        raise MismatchError("the log has no analysis time from rusage")
    return float(found[-1])


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, "waves.txt")
    print(f"clock_mismatch: reading {path}")
    try:
        figures = measure(read_wrdata(path))
    except (WaveformError, MismatchError) as error:
        sys.exit(f"clock_mismatch: {error}")
    for name, value in figures.items():
        print(f"{name} = {value}" if "stalls" in name else f"{name} = {value:.1f}")

    # Report the run's cost beside its figures
    log = os.path.join(folder, "run.log")
    try:
        with open(log) as handle:
            print(f"clock_mismatch: analysis took {cpu_seconds(handle.read()):.1f} s of CPU")
    except (OSError, MismatchError) as error:
        print(f"clock_mismatch: no cost found ({error})")


if __name__ == "__main__":
    main()

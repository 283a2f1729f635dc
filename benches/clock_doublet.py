"""Clock doublet reduction"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveform import WaveformError, crossings, read_wrdata  # noqa: E402

HALF_PERIOD = 800e-12
SETTLE = 6.6e-9
PROBE_START = 3.4e-9
LOBE_WINDOW = 600e-12
STROBE_SETTLE = 4e-9
SIGNALS = ("v(clk)", "v(ckp)", "v(ckn)", "v(ck)", "v(ckp2)", "v(ckn2)", "v(ck2)", "v(ck_even)", "v(ck_odd)",
           "v(ckp_slow)", "v(ckn_slow)", "v(ck_slow)", "v(ckp_fast)", "v(ckn_fast)", "v(ck_fast)", "v(vdd_rx)",
           "v(vss_rx)")


class DoubletError(RuntimeError):
    pass


def lobe_onset(time, lobe, edges, sign):
    """Time at which each doublet's main lobe first reaches 30% of its peak."""
    onsets = []
    for edge in edges:
        window = (time > edge) & (time < edge + LOBE_WINDOW)
        signed = sign * lobe[window]
        if signed.size == 0 or np.max(signed) <= 0:
            raise DoubletError(f"no main lobe after the transmit edge at {edge * 1e9:.3f} ns")
        first = np.nonzero(signed >= 0.3 * np.max(signed))[0][0]
        onsets.append(time[window][first])
    return np.array(onsets)


def match_edges(sent, onsets, received):
    """Delay from each sent edge to the first received edge of the same sense after its main lobe starts.

    A received edge may come up to one clock period after its sent edge, because the receiver's delay exceeds
    a UI at the slow corner; within that period it is the only edge of its sense.
    """
    delays, used = [], set()
    for edge, onset in zip(sent, onsets):
        later = np.nonzero((received > onset) & (received < edge + 2 * HALF_PERIOD))[0]
        if later.size:
            delays.append(received[later[0]] - edge)
            used.add(int(later[0]))
        else:
            delays.append(np.nan)
    delays = np.array(delays)

    # Count as extra only the unused edges between where the first and the last sent edge's own edges are due
    if np.all(np.isnan(delays)):
        return delays, 0
    delay = np.nanmedian(delays)
    first, due = sent[0] + delay - HALF_PERIOD / 2, sent[-1] + delay + HALF_PERIOD / 2
    extra = [index for index, when in enumerate(received) if first < when < due and index not in used]
    return delays, len(extra)


def follow(time, lobe, clock, sent_rise, sent_fall, level):
    """Missed or extra edges, delays and duty error of a receiver output against the doublets that drive it."""
    got_rise = crossings(time, clock, level, +1)
    got_fall = crossings(time, clock, level, -1)
    window = (min(sent_rise[0], sent_fall[0]), max(sent_rise[-1], sent_fall[-1]) + 2 * HALF_PERIOD)
    got_rise = got_rise[(got_rise > window[0]) & (got_rise < window[1])]
    got_fall = got_fall[(got_fall > window[0]) & (got_fall < window[1])]
    rise_delay, rise_extra = match_edges(sent_rise, lobe_onset(time, lobe, sent_rise, +1), got_rise)
    fall_delay, fall_extra = match_edges(sent_fall, lobe_onset(time, lobe, sent_fall, -1), got_fall)
    missed = int(np.sum(np.isnan(rise_delay)) + np.sum(np.isnan(fall_delay))) + rise_extra + fall_extra

    # Compare high and low times over whole periods
    high = [fall - rise for rise in got_rise for fall in got_fall[got_fall > rise][:1]]
    low = [rise - fall for fall in got_fall for rise in got_rise[got_rise > fall][:1]]
    if len(high) < 3 or len(low) < 3:
        duty = np.inf
    else:
        duty = abs(np.mean(high) - np.mean(low)) / 2
    delays = np.concatenate([rise_delay[~np.isnan(rise_delay)], fall_delay[~np.isnan(fall_delay)]])
    return missed, delays, duty


def half_width(time, signed, peak_index, stop):
    """Half-height width of the lobe around peak_index, searched no further than index stop."""
    level = signed[peak_index] / 2
    low = peak_index
    while low > 0 and signed[low - 1] >= level:
        low -= 1
    high = peak_index
    while high < stop and signed[high + 1] >= level:
        high += 1
    if low == 0 or high >= stop:
        raise DoubletError(f"the lobe at {time[peak_index] * 1e9:.3f} ns does not fall to half its height")
    return time[high] - time[low]


def measure(waves):
    """Figures of the whole clock path and of the receivers on the slow and fast doublets."""
    waves = {name.lower(): value for name, value in waves.items()}
    for name in ("time",) + SIGNALS:
        if name not in waves:
            raise DoubletError(f"waveform {name} is missing")
    time = waves["time"]
    supply = float(np.max(waves["v(clk)"]))
    level = supply / 2
    level_rx = float(np.median(waves["v(vdd_rx)"] + waves["v(vss_rx)"])) / 2
    end = time[-1] - 2 * HALF_PERIOD
    figures = {}

    # Find transmit edges after settling
    clock = waves["v(clk)"]
    sent_rise = crossings(time, clock, level, +1)
    sent_fall = crossings(time, clock, level, -1)
    sent_rise = sent_rise[(sent_rise > SETTLE) & (sent_rise < end)]
    sent_fall = sent_fall[(sent_fall > SETTLE) & (sent_fall < end)]
    if sent_rise.size < 5 or sent_fall.size < 5:
        raise DoubletError("fewer than 5 transmit clock edges of each sense after settling")

    # Follow the transmitter's own doublets
    lobe = waves["v(ckp)"] - waves["v(ckn)"]
    missed, delays, duty = follow(time, lobe, waves["v(ck)"], sent_rise, sent_fall, level_rx)
    figures["missed_edges"] = missed
    if delays.size < 6 or not np.isfinite(duty):
        raise DoubletError("too few matched ck edges to measure delay and duty cycle")
    figures["clock_delay_ps"] = np.mean(delays) * 1e12
    figures["edge_spread_ps"] = np.ptp(delays) * 1e12
    figures["duty_error_ps"] = duty * 1e12

    # Compare even and odd strobe edges after the strobe line and buffers
    # The line at code 32 delays ck by up to about 2.4 ns, so its edges are taken from STROBE_SETTLE later.
    strobes = np.sort(np.concatenate([crossings(time, waves[name], level_rx, +1) for name in ("v(ck_even)",
                                                                                                "v(ck_odd)")]))
    strobes = strobes[(strobes > sent_rise[0] + STROBE_SETTLE) & (strobes < end)]
    if strobes.size < 6:
        raise DoubletError(f"only {strobes.size} strobe edges after settling")
    figures["strobe_duty_error_ps"] = np.max(np.abs(np.diff(strobes) - HALF_PERIOD)) * 1e12

    # Measure main and return lobes of the received doublet
    mains, returns, widths, backs = [], [], [], []
    for edge in sent_rise:
        main = np.nonzero((time > edge) & (time < edge + LOBE_WINDOW))[0]
        after = np.nonzero((time > edge) & (time < edge + HALF_PERIOD))[0]
        peak_index = main[np.argmax(lobe[main])]
        tail = after[after > peak_index]
        back_index = tail[np.argmin(lobe[tail])]
        mains.append(lobe[peak_index])
        returns.append(-lobe[back_index])
        widths.append(half_width(time, lobe, peak_index, len(time) - 2))
        backs.append(half_width(time, -lobe, back_index, len(time) - 2))
    main_lobe = float(np.mean(mains))
    if main_lobe <= 0 or max(returns) <= 0:
        raise DoubletError("no positive main lobe and negative return lobe after a rising transmit edge")
    figures["main_lobe_mv"] = main_lobe * 1e3
    figures["main_lobe_width_ps"] = np.mean(widths) * 1e12
    figures["return_lobe_ratio"] = max(returns) / main_lobe
    figures["return_lobe_width_ps"] = np.mean(backs) * 1e12

    # Follow the slow and fast transmitters' bench doublets
    # Positive lobes start on even half periods from PROBE_START.
    starts = PROBE_START + HALF_PERIOD * np.arange(int((end - PROBE_START) / HALF_PERIOD))
    positive = starts[0::2][starts[0::2] > SETTLE]
    negative = starts[1::2][starts[1::2] > SETTLE]
    for corner in ("slow", "fast"):
        pins = waves[f"v(ckp_{corner})"] - waves[f"v(ckn_{corner})"]
        missed, delays, duty = follow(time, pins, waves[f"v(ck_{corner})"], positive, negative, level_rx)
        figures[f"missed_edges_{corner}_tx"] = missed
        figures[f"duty_error_{corner}_tx_ps"] = duty * 1e12

    # Find the probe step from which every lobe is followed
    # Each probe edge may lag its lobe by up to a clock period, as the receiver does at the slow corner.
    probe_ck = waves["v(ck2)"]
    probe_rise = crossings(time, probe_ck, level_rx, +1)
    probe_fall = crossings(time, probe_ck, level_rx, -1)
    steps = int((time[-1] - PROBE_START - HALF_PERIOD) // (2 * HALF_PERIOD))
    followed = []
    for step in range(steps):
        start = PROBE_START + step * 2 * HALF_PERIOD
        rises = np.sum((probe_rise > start) & (probe_rise < start + 2 * HALF_PERIOD))
        falls = np.sum((probe_fall > start + HALF_PERIOD) & (probe_fall < start + 3 * HALF_PERIOD))
        followed.append(rises == 1 and falls == 1)
    runs = [step for step in range(len(followed) - 2) if all(followed[step:step + 3])]
    if not runs:
        raise DoubletError("the threshold probe never follows three steps in a row, so its trip level is unknown")
    start = PROBE_START + runs[0] * 2 * HALF_PERIOD
    at_pins = waves["v(ckp2)"] - waves["v(ckn2)"]
    trip = float(np.max(at_pins[(time > start) & (time < start + HALF_PERIOD)]))
    figures["probe_trip_mv"] = trip * 1e3
    figures["hysteresis_ratio"] = trip / main_lobe
    return figures


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "waves.txt")
    print(f"clock_doublet: reading {path}")
    try:
        figures = measure(read_wrdata(path))
    except (WaveformError, DoubletError) as error:
        sys.exit(f"clock_doublet: {error}")
    for name, value in figures.items():
        if name.startswith("missed"):
            print(f"{name} = {value}")
        elif name.endswith(("ratio",)):
            print(f"{name} = {value:.3f}")
        else:
            print(f"{name} = {value:.1f}")


if __name__ == "__main__":
    main()

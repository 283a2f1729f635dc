"""Clock doublet reduction"""

import sys

import numpy as np

sys.path.insert(0, "benches")
from waveform import crossings, read_run  # noqa: E402

HALF_PERIOD = 800e-12
SETTLE = 6.6e-9
PROBE_START = 3.4e-9
LOBE_WINDOW = 600e-12


def fail(message):
    print(f"clock_doublet: {message}", file=sys.stderr)
    sys.exit(1)


def lobe_onset(time, lobe, edges, sign):
    """Time at which each doublet's main lobe first reaches 30% of its peak."""
    onsets = []
    for edge in edges:
        window = (time > edge) & (time < edge + LOBE_WINDOW)
        signed = sign * lobe[window]
        if signed.size == 0 or np.max(signed) <= 0:
            fail(f"no main lobe after the transmit edge at {edge * 1e9:.3f} ns")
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


def main():
    waves, path = read_run("clock_doublet")
    for name in ("v(clk)", "v(ckp)", "v(ckn)", "v(ck)", "v(ckp2)", "v(ckn2)", "v(ck2)"):
        if name not in waves:
            fail(f"waveform {name} missing from {path}")

    time = waves["time"]
    supply = float(np.max(waves["v(clk)"]))
    level = supply / 2
    end = time[-1] - 2 * HALF_PERIOD

    # Find transmit and receive edges after settling
    clock = waves["v(clk)"]
    sent_rise = crossings(time, clock, level, +1)
    sent_fall = crossings(time, clock, level, -1)
    sent_rise = sent_rise[(sent_rise > SETTLE) & (sent_rise < end)]
    sent_fall = sent_fall[(sent_fall > SETTLE) & (sent_fall < end)]
    if sent_rise.size < 5 or sent_fall.size < 5:
        fail("fewer than 5 transmit clock edges of each sense after settling")
    ck = waves["v(ck)"]
    got_rise = crossings(time, ck, level, +1)
    got_fall = crossings(time, ck, level, -1)
    window = (min(sent_rise[0], sent_fall[0]), max(sent_rise[-1], sent_fall[-1]) + 2 * HALF_PERIOD)
    got_rise = got_rise[(got_rise > window[0]) & (got_rise < window[1])]
    got_fall = got_fall[(got_fall > window[0]) & (got_fall < window[1])]
    print(f"clock_doublet: {sent_rise.size + sent_fall.size} transmit edges, "
          f"{got_rise.size + got_fall.size} ck edges after settling")

    # Match edges and count misses and extras
    lobe = waves["v(ckp)"] - waves["v(ckn)"]
    rise_delay, rise_extra = match_edges(sent_rise, lobe_onset(time, lobe, sent_rise, +1), got_rise)
    fall_delay, fall_extra = match_edges(sent_fall, lobe_onset(time, lobe, sent_fall, -1), got_fall)
    missed = int(np.sum(np.isnan(rise_delay)) + np.sum(np.isnan(fall_delay)))
    print(f"missed_edges = {missed + rise_extra + fall_extra}")
    rise_delay = rise_delay[~np.isnan(rise_delay)]
    fall_delay = fall_delay[~np.isnan(fall_delay)]
    if rise_delay.size < 3 or fall_delay.size < 3:
        fail("too few matched ck edges to measure delay and duty cycle")

    delays = np.concatenate([rise_delay, fall_delay])
    print(f"clock_delay_ps = {np.mean(delays) * 1e12:.1f}")
    print(f"edge_spread_ps = {np.ptp(delays) * 1e12:.1f}")

    # Compare ck high and low times over whole periods
    high = [fall - rise for rise in got_rise for fall in got_fall[got_fall > rise][:1]]
    low = [rise - fall for fall in got_fall for rise in got_rise[got_rise > fall][:1]]
    if len(high) < 3 or len(low) < 3:
        fail("too few whole ck periods to measure the duty cycle")
    print(f"duty_error_ps = {abs(np.mean(high) - np.mean(low)) / 2 * 1e12:.1f}")

    # Measure main and return lobes of the received doublet
    mains, returns = [], []
    for edge in sent_rise:
        main = (time > edge) & (time < edge + LOBE_WINDOW)
        after = (time > edge) & (time < edge + HALF_PERIOD)
        peak_index = np.nonzero(main)[0][np.argmax(lobe[main])]
        tail = after & (time > time[peak_index])
        mains.append(lobe[peak_index])
        returns.append(-np.min(lobe[tail]))
    main_lobe = float(np.mean(mains))
    if main_lobe <= 0:
        fail("no positive main lobe after a rising transmit edge")
    print(f"main_lobe_mv = {main_lobe * 1e3:.1f}")
    print(f"return_lobe_ratio = {max(returns) / main_lobe:.3f}")

    # Find the probe step from which every lobe is followed
    probe_ck = waves["v(ck2)"]
    probe_rise = crossings(time, probe_ck, level, +1)
    probe_fall = crossings(time, probe_ck, level, -1)
    # Each probe edge may lag its lobe by up to a clock period, as the receiver does at the slow corner.
    steps = int((time[-1] - PROBE_START - HALF_PERIOD) // (2 * HALF_PERIOD))
    followed = []
    for step in range(steps):
        start = PROBE_START + step * 2 * HALF_PERIOD
        rises = np.sum((probe_rise > start) & (probe_rise < start + 2 * HALF_PERIOD))
        falls = np.sum((probe_fall > start + HALF_PERIOD) & (probe_fall < start + 3 * HALF_PERIOD))
        followed.append(rises == 1 and falls == 1)
    runs = [step for step in range(len(followed) - 2) if all(followed[step:step + 3])]
    if not runs:
        fail("the threshold probe never follows three steps in a row, so its trip level is unknown")
    first = runs[0]
    start = PROBE_START + first * 2 * HALF_PERIOD
    at_pins = waves["v(ckp2)"] - waves["v(ckn2)"]
    trip = float(np.max(at_pins[(time > start) & (time < start + HALF_PERIOD)]))
    print(f"probe_trip_mv = {trip * 1e3:.1f}")
    print(f"hysteresis_ratio = {trip / main_lobe:.2f}")


if __name__ == "__main__":
    main()

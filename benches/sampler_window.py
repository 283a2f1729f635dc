# deserialiser sampler setup and hold
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveform import WaveformError, crossings, read_run, sample  # noqa: E402

SETTLE = 20e-9
# A data change further than this from an edge belongs to another edge.
NEAR = 600e-12
# Clock-to-output delay is judged against changes at least this far from the edge on either side.
FAR = 300e-12
PUSHOUT = 0.1
# The output is read this long after the edge, inside the slave's transparent half.
READ_AFTER = 1.2e-9
MIN_CYCLES = 40


def fail(message):
    print(f"sampler_window: {message}", file=sys.stderr)
    sys.exit(1)


def cycle_results(time, clock, data, output, supply):
    """For each sampling edge with a data change near it: the change's lead on the edge (positive when the data
    changed before it), whether the output took the value it should, the level it took, and its delay from the
    edge (zero when it held its level, infinite when it moved and came back)."""
    half = supply / 2
    edges = crossings(time, clock, half, +1)
    edges = edges[(edges > SETTLE) & (edges < time[-1] - READ_AFTER)]
    changes = crossings(time, data, half, 0)
    if len(edges) == 0 or len(changes) == 0:
        raise WaveformError(f"{len(edges)} sampling edges and {len(changes)} data changes")
    leads, correct, levels, delays = [], [], [], []
    output_changes = crossings(time, output, half, 0)
    for edge in edges:
        nearest = changes[np.argmin(np.abs(changes - edge))]
        lead = edge - nearest
        if abs(lead) > NEAR:
            continue

        # take the value before the change when it came after the edge
        expected = sample(time, data, edge + READ_AFTER if lead > 0 else edge - READ_AFTER) > half
        got = sample(time, output, edge + READ_AFTER) > half
        after = output_changes[(output_changes > edge) & (output_changes < edge + READ_AFTER)]
        leads.append(lead)
        correct.append(bool(expected == got))
        levels.append(bool(got))

        # count an output that held its level as no delay, and one that moved without crossing as never settling
        if len(after):
            delays.append(after[0] - edge)
        else:
            inside = (time >= edge) & (time <= edge + READ_AFTER)
            held = np.max(np.abs(output[inside] - sample(time, output, edge + READ_AFTER))) < PUSHOUT * supply
            delays.append(0.0 if held else np.inf)
    return np.array(leads), np.array(correct), np.array(levels), np.array(delays)


def window(leads, correct, levels, delays):
    """Setup (the smallest lead that passes above every failing one), hold (the time after the edge beyond
    every failing change) and the slower of the rising and falling clock-to-output delays far from the edge.

    A cycle passes when its output took the right value no more than PUSHOUT later than the far delay of its
    own direction, or held the right value.
    """
    far = (np.abs(leads) >= FAR) & correct & np.isfinite(delays) & (delays > 0)
    nominal = np.full(len(leads), np.nan)
    for level in (False, True):
        own = far & (levels == level)
        if np.count_nonzero(own) < 4:
            raise WaveformError("too few changes far from the edge to set the clock-to-output delay")
        nominal[levels == level] = np.median(delays[own])
    passing = correct & (delays <= (1 + PUSHOUT) * nominal)
    if passing.all():
        raise WaveformError("no cycle fails, so the sweep never reaches the sampler's aperture")
    worst_late = leads[~passing].max()
    worst_early = leads[~passing].min()
    above = leads[passing & (leads > worst_late)]
    below = leads[passing & (leads < worst_early)]
    if len(above) == 0 or len(below) == 0:
        raise WaveformError("the failing changes reach an end of the sweep")
    return float(above.min()), float(-below.max()), float(np.max(nominal))


def main():
    waves, path = read_run("sampler_window")
    columns = {name.lower(): values for name, values in waves.items()}
    try:
        time = columns["time"]
        clock, data, output = (columns[name] for name in ("sampler_clock", "sampler_data", "sampler_output"))
    except KeyError as error:
        fail(f"missing waveform {error}")
    supply = 2 * float(np.median(columns.get("v(half)", [np.max(clock) / 2])))

    # judge every edge
    try:
        leads, correct, levels, delays = cycle_results(time, clock, data, output, supply)
        if len(leads) < MIN_CYCLES:
            raise WaveformError(f"only {len(leads)} sampling edges with a data change near them")
        print(f"{len(leads)} edges, data changes {leads.min() * 1e12:.0f} to {leads.max() * 1e12:.0f} ps ahead")
        setup, hold, nominal = window(leads, correct, levels, delays)
    except WaveformError as error:
        fail(str(error))
    print(f"{np.count_nonzero(~correct)} wrong captures")
    print(f"clock_to_output_ps = {nominal * 1e12:.1f}")
    print(f"sampler_setup_ps = {setup * 1e12:.1f}")
    print(f"sampler_hold_ps = {hold * 1e12:.1f}")


if __name__ == "__main__":
    main()

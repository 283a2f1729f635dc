# receive clocking and deserialiser
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model.prbs import prbs7  # noqa: E402
from waveform import crossings, read_run, sample  # noqa: E402

UI = 800e-12
NIBBLE = 4 * UI
SETTLE = 18e-9
MIN_BITS = 100
NRZ_DELAY = (150e-12, 550e-12)
SAMPLERS = ["sampler0", "sampler90", "sampler180", "sampler270"]


def fail(message):
    print(f"rx_clocking: {message}", file=sys.stderr)
    sys.exit(1)


def strobe_duty_error(strobes):
    """Largest departure of the spacing of merged even and odd strobe edges from one UI."""
    return float(np.max(np.abs(np.diff(strobes) - UI)))


def swept_margin(offsets):
    """Smallest distance from a phase edge to an nrz change anywhere in NRZ_DELAY after either strobe edge.

    Each offset is a phase edge's time after the strobe edge before it. A phase edge inside the span
    after its own strobe edge has no margin.
    """
    margins = []
    for offset in offsets:
        if NRZ_DELAY[0] <= offset <= NRZ_DELAY[1]:
            margins.append(0.0)
        else:
            margins.append(min(abs(offset - NRZ_DELAY[0]), abs(offset - NRZ_DELAY[1]),
                               UI + NRZ_DELAY[0] - offset, offset + UI - NRZ_DELAY[1]))
    return float(min(margins))


def data_delays(nrz_changes, data_changes):
    """Delay from each nrz change to the samplers' data input change that follows it."""
    delays = []
    for change in nrz_changes:
        after = data_changes[(data_changes > change) & (data_changes < change + UI / 2)]
        if len(after) == 0:
            raise ValueError(f"no data input change follows the nrz change at {change * 1e9:.3f} ns")
        delays.append(after[0] - change)
    return np.array(delays)


def data_windows(edges, strobes, delays):
    """Setup and hold of the samplers at each of their edges, against a data input change anywhere in NRZ_DELAY
    after every strobe edge plus the deserialiser's own data delay.

    An edge inside such a span has a negative setup and hold. Edges without a span on both sides are skipped.
    """
    starts = strobes + NRZ_DELAY[0] + np.min(delays)
    ends = strobes + NRZ_DELAY[1] + np.max(delays)
    setups, holds = [], []
    for edge in edges:
        before = ends[starts <= edge]
        after = starts[ends >= edge]
        if len(before) and len(after):
            setups.append(edge - before.max())
            holds.append(after.min() - edge)
    if not setups:
        raise ValueError("no sampling edge lies between strobe edges")
    return float(min(setups)), float(min(holds))


def align_errors(sent, received):
    """Errors at the offset between the streams with fewest, its offset and the bits compared."""
    best = None
    for offset in range(MIN_BITS - len(received), len(sent) - MIN_BITS + 1):
        first = max(0, -offset)
        last = min(len(received), len(sent) - offset)
        count = last - first
        errors = int(np.sum(received[first:last] != sent[first + offset:last + offset]))
        if best is None or errors < best[0]:
            best = (errors, offset, count)
    return best


def main():
    waves, path = read_run("rx_clocking")

    # find the columns
    columns = {name.lower(): values for name, values in waves.items()}
    time = columns["time"]
    names = ["ckin", "ckout", "ck_even", "ck_odd", "ck0", "ck90", "ck180", "ck270",
             "nrz", "q0", "q1", "q2", "q3", "ck_nibble"]
    try:
        volts = {name: columns[f"v({name})"] for name in names}
        volts["data"] = columns["sampler_data"]
        volts.update({name: columns[name] for name in SAMPLERS})
        currents = {}
        for source in ["vbuf", "vdes", "vstrobe"]:
            currents[source] = columns.get(f"i({source})", columns.get(f"{source}#branch"))
            if currents[source] is None:
                raise KeyError(f"i({source})")
    except KeyError as error:
        fail(f"missing waveform {error}")
    supply = np.max(volts["ckin"])
    half = supply / 2

    def rising(name):
        edges = crossings(time, volts[name], half, +1)
        return edges[edges > SETTLE]

    # find the clock edges
    strobes = np.sort(np.concatenate([rising("ck_even"), rising("ck_odd")]))
    samples = np.sort(np.concatenate([rising(name) for name in ["ck0", "ck90", "ck180", "ck270"]]))
    nibbles = rising("ck_nibble")
    changes = crossings(time, volts["nrz"], half, 0)
    changes = changes[changes > SETTLE - UI]
    if len(strobes) < MIN_BITS or len(samples) < MIN_BITS or len(nibbles) < MIN_BITS // 4:
        fail(f"too few clock edges: {len(strobes)} strobe, {len(samples)} sampling, {len(nibbles)} nibble")
    if len(changes) < MIN_BITS // 4:
        fail(f"only {len(changes)} nrz changes")
    print(f"{len(strobes)} strobe edges, {len(samples)} phase edges, {len(nibbles)} nibble edges, {len(changes)} nrz changes")

    # check the phase spacing
    spacing = np.diff(samples)
    strobe_spacing = np.diff(strobes)
    print(f"phase edge spacing {spacing.min() * 1e12:.1f} to {spacing.max() * 1e12:.1f} ps")
    print(f"strobe edge spacing {strobe_spacing.min() * 1e12:.1f} to {strobe_spacing.max() * 1e12:.1f} ps")
    print(f"strobe_duty_error_ps = {strobe_duty_error(strobes) * 1e12:.1f}")

    # margin between phase edges at the port and nrz changes
    usable = samples[samples < changes[-1]]
    gaps = np.abs(usable[:, None] - changes[None, :]).min(axis=1)
    print(f"sample_margin_ps = {gaps.min() * 1e12:.1f}")
    offsets = []
    for edge in usable:
        before = strobes[strobes < edge]
        if len(before):
            offsets.append(edge - before[-1])
    print(f"phase edge after strobe edge {min(offsets) * 1e12:.1f} to {max(offsets) * 1e12:.1f} ps")

    # margin against nrz changes anywhere in the comparator delay range
    # An nrz change after strobe edge k can land at any delay in NRZ_DELAY, so every phase edge
    # must clear that span after its own strobe edge and after the one before it.
    print(f"sample_margin_swept_ps = {swept_margin(offsets) * 1e12:.1f}")

    # samplers' own data input against their own clocks
    # The data input lags nrz by the deserialiser's data delay, so the samplers must clear every change in
    # NRZ_DELAY after a strobe edge plus that delay.
    data_changes = crossings(time, volts["data"], half, 0)
    try:
        delays = data_delays(changes[changes > SETTLE], data_changes)
        windows = [data_windows(rising(name), strobes, delays) for name in SAMPLERS]
    except ValueError as error:
        fail(str(error))
    print(f"deserialiser data delay {delays.min() * 1e12:.1f} to {delays.max() * 1e12:.1f} ps")
    for name, (setup, hold) in zip(SAMPLERS, windows):
        print(f"{name}: setup {setup * 1e12:.1f} ps, hold {hold * 1e12:.1f} ps")
    print(f"data_setup_swept_ps = {min(setup for setup, _ in windows) * 1e12:.1f}")
    print(f"data_hold_swept_ps = {min(hold for _, hold in windows) * 1e12:.1f}")

    # comparator clock edges, 20 to 80 percent
    edge_times = []
    for name in ["ck_even", "ck_odd"]:
        for direction in (+1, -1):
            start_level, end_level = (0.2, 0.8) if direction > 0 else (0.8, 0.2)
            starts = crossings(time, volts[name], start_level * supply, direction)
            ends = crossings(time, volts[name], end_level * supply, direction)
            starts = starts[(starts > SETTLE) & (starts < ends.max(initial=0))]
            if len(starts) == 0:
                fail(f"no {name} edges to time")
            spans = np.array([ends[ends > start][0] - start for start in starts])
            edge_times.append(np.median(spans))
    print(f"comparator_clock_edge_ps = {max(edge_times) * 1e12:.1f}")

    # delays through the clock path
    first_in = crossings(time, volts["ckin"], half, +1)[0]
    first_even = crossings(time, volts["ck_even"], half, +1)[0]
    delay_even = first_even - first_in
    ck0_edges = crossings(time, volts["ck0"], half, +1)
    ck0_edge = ck0_edges[ck0_edges > first_even][0]
    delay_ck0 = ck0_edge - first_in
    delay_ck0 -= 2 * UI * np.round((delay_ck0 - delay_even) / (2 * UI))
    print(f"delay_ck_even_ps = {delay_even * 1e12:.1f}")
    print(f"delay_ck0_ps = {delay_ck0 * 1e12:.1f}")

    # sent bits, one for each strobe slot
    # nrz is read mid-way between its changes, 600 ps after the strobe edge that starts the slot.
    sent = (sample(time, volts["nrz"], strobes + 600e-12) > half).astype(int)
    sent_times = strobes
    reference = prbs7(254)
    matches = [np.sum(sent[:127] != np.roll(reference, -shift)[: min(127, len(sent))]) for shift in range(127)]
    print(f"sent pattern against PRBS7: {min(matches)} differences in {min(127, len(sent))} bits")

    # received bits, q0 to q3 read at each ck_nibble rising edge
    usable_nibbles = nibbles[nibbles < time[-1] - UI]
    received = []
    for edge in usable_nibbles:
        received.extend(int(sample(time, volts[f"q{index}"], edge) > half) for index in range(4))
    received = np.array(received)
    for index in range(4):
        column = received[index::4]
        if column.min() == column.max():
            print(f"q{index} never changes")

    # align once and count errors
    # Try every offset between the two streams. A dead or shuffled output gives about half its
    # bits wrong at the best offset.
    best = align_errors(sent, received)
    if best is None:
        fail("too few received bits to align")
    errors, offset, count = best
    print(f"compared {count} bits, received bit i is sent bit i{offset:+d}")
    print(f"bit_errors = {errors}")

    # setup and hold of q0..q3 around ck_nibble
    q_changes = np.sort(np.concatenate([crossings(time, volts[f"q{index}"], half, 0) for index in range(4)]))
    q_changes = q_changes[q_changes > SETTLE]
    if len(q_changes):
        setup = min(edge - q_changes[q_changes < edge][-1] for edge in usable_nibbles if np.any(q_changes < edge))
        hold = min(q_changes[q_changes > edge][0] - edge for edge in usable_nibbles if np.any(q_changes > edge))
        print(f"nibble_setup_ps = {setup * 1e12:.1f}")
        print(f"nibble_hold_ps = {hold * 1e12:.1f}")

    # energy over whole nibbles
    begin = usable_nibbles[0]
    end = usable_nibbles[-1]
    window = (time >= begin) & (time <= end)
    bits = (end - begin) / UI
    for source, figure in [("vbuf", "buffers_pj_per_bit"), ("vdes", "deserialiser_pj_per_bit"), ("vstrobe", "strobe_pj_per_bit")]:
        energy = -np.trapezoid(currents[source][window], time[window]) * supply
        print(f"{figure} = {energy / bits * 1e12:.3f}")


if __name__ == "__main__":
    main()

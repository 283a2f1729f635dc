"""Front-end pattern figures"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveform import WaveformError, crossings, read_wrdata, sample  # noqa: E402

# Bit timing of the deck's data source
UNIT_INTERVAL = 800e-12
FIRST_BIT = 2e-9
BIT_COUNT = 66

# Longest strobe-to-nrz delay that still counts as the same bit
DELAY_LIMIT = 0.75 * UNIT_INTERVAL

# StrongARM aperture centre after its clock edge, picked by the receive supply as the deck picks its corner
APERTURE = {"slow": 65e-12, "typical": 50e-12, "fast": 35e-12}
SHIFTS = np.arange(-200, 201, 5) * 1e-12


def fail(message):
    print(f"frontend_pattern: {message}", file=sys.stderr)
    sys.exit(1)


def longest_overlap(time, first, second, level, step=0.5e-12):
    """Longest span in which both waveforms are above level."""
    grid = np.arange(time[0], time[-1], step)
    both = (np.interp(grid, time, first) > level) & (np.interp(grid, time, second) > level)
    if not both.any():
        return 0.0
    edges = np.diff(np.concatenate(([0], both.astype(np.int8), [0])))
    starts = np.nonzero(edges == 1)[0]
    stops = np.nonzero(edges == -1)[0]
    return float((stops - starts).max() * step)


def sent_bits(time, data, level):
    """Data at the middle of every bit, with a check that its edges sit on the bit grid."""
    middles = FIRST_BIT + (np.arange(BIT_COUNT) + 0.5) * UNIT_INTERVAL
    bits = (sample(time, data, middles) > level).astype(int)
    edges = crossings(time, data, level)
    if len(edges) == 0:
        raise WaveformError("the sent data has no edge")
    offset = (edges - FIRST_BIT) / UNIT_INTERVAL
    slip = np.abs(offset - np.round(offset)).max() * UNIT_INTERVAL
    if slip > 150e-12:
        raise WaveformError(f"sent data edges are {slip * 1e12:.0f} ps off the bit grid")
    return bits


def strobe_times(time, even, odd, level):
    """Comparator clock edges in bit order, even bits on ck_even.

    The clocks start with ck_even, so the n-th edge after the first strobes bit n,
    however far the strobe sits from its own bit.
    """
    even_edges = crossings(time, even, level, +1)
    odd_edges = crossings(time, odd, level, +1)
    if len(even_edges) < (BIT_COUNT + 1) // 2 or len(odd_edges) < BIT_COUNT // 2:
        raise WaveformError("the comparator clocks have too few edges for the pattern")
    strobes = np.empty(BIT_COUNT)
    strobes[0::2] = even_edges[: (BIT_COUNT + 1) // 2]
    strobes[1::2] = odd_edges[: BIT_COUNT // 2]
    spacing = np.diff(strobes)
    if np.abs(spacing - UNIT_INTERVAL).max() > 0.1 * UNIT_INTERVAL:
        raise WaveformError("ck_even and ck_odd edges do not alternate one UI apart")
    return strobes


def lobe_centre(time, differential, strobe, sign):
    """Middle of the half-height span of the main lobe next to a strobe."""
    near = (time > strobe - 0.3 * UNIT_INTERVAL) & (time < strobe + 0.2 * UNIT_INTERVAL)
    if near.sum() < 3:
        raise WaveformError("too few points near a strobe")
    span_time = time[near]
    value = sign * differential[near]
    peak = int(np.argmax(value))
    above = value > value[peak] / 2
    low = peak
    while low > 0 and above[low - 1]:
        low -= 1
    high = peak
    while high < len(value) - 1 and above[high + 1]:
        high += 1
    return (span_time[low] + span_time[high]) / 2


def delays_after(events, references):
    """Time from the latest reference edge before each event."""
    delays = []
    for event in events:
        earlier = references[references <= event]
        if len(earlier):
            delays.append(event - earlier[-1])
    return np.array(delays)


def aperture_of(supply):
    return APERTURE["slow" if supply < 1.17 else "fast" if supply > 1.23 else "typical"]


def lobe_at_aperture(time, differential, strobes, bits, aperture):
    """Smallest main lobe at the aperture of every transition, and the strobe shift that would make it largest."""
    change = np.concatenate(([False], bits[1:] != bits[:-1]))
    sign = np.where(bits[change] == 1, 1, -1)
    smallest = [np.min(sign * sample(time, differential, strobes[change] + shift + aperture)) for shift in SHIFTS]
    at_zero = smallest[int(np.argmin(np.abs(SHIFTS)))]
    return at_zero, SHIFTS[int(np.argmax(smallest))]


def case_errors(bits, received, first):
    """Wrong bits around every 010 and 101 from bit first on, by pattern and by the parity of its middle bit.

    The middle bit of an even case is strobed on ck_even. Each case counts the wrong bits among its three.
    """
    errors = {f"errors_{kind}_{parity}": 0 for kind in ("010", "101") for parity in ("even", "odd")}
    cases = dict.fromkeys(errors, 0)
    wrong = np.asarray(received) != np.asarray(bits)
    for middle in range(max(first, 0) + 1, len(bits) - 1):
        if bits[middle - 1] == bits[middle] or bits[middle + 1] == bits[middle]:
            continue
        name = f"errors_{'010' if bits[middle] else '101'}_{'odd' if middle % 2 else 'even'}"
        cases[name] += 1
        errors[name] += int(np.count_nonzero(wrong[middle - 1:middle + 2]))
    short = [name for name, count in cases.items() if count < 2]
    if short:
        raise WaveformError("the pattern has fewer than two cases of " + ", ".join(short))
    return errors


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        waves = read_wrdata(os.path.join(folder, "waves.txt"))
    except WaveformError as error:
        fail(str(error))
    needed = ["v(din)", "v(rxp)", "v(rxn)", "v(ck_even)", "v(ck_odd)", "v(xfe.set_even)",
              "v(xfe.set_odd)", "v(xfe.reset_even)", "v(xfe.reset_odd)", "v(nrz)",
              "v(vdd_rx)", "v(vdd)"]
    missing = [name for name in needed if name not in waves]
    if missing:
        fail("waveform lacks " + ", ".join(missing))
    time = waves["time"]
    if time[-1] < FIRST_BIT + (BIT_COUNT + 1) * UNIT_INTERVAL:
        fail(f"simulation stops at {time[-1] * 1e9:.1f} ns, before the last bit")
    print("frontend_pattern: read", len(time), "points")

    # Find the sent bits and the strobes
    half_rx = np.median(waves["v(vdd_rx)"]) / 2
    half_tx = np.median(waves["v(vdd)"]) / 2
    try:
        bits = sent_bits(time, waves["v(din)"], half_tx)
    except WaveformError as error:
        fail(str(error))
    try:
        strobes = strobe_times(time, waves["v(ck_even)"], waves["v(ck_odd)"], half_rx)
    except WaveformError as error:
        fail(str(error))
    print("frontend_pattern: sent", "".join(map(str, bits)))

    # Measure the received lobe at the strobes
    differential = waves["v(rxp)"] - waves["v(rxn)"]
    at_strobe = sample(time, differential, strobes)
    change = np.concatenate(([False], bits[1:] != bits[:-1]))
    rising = change & (bits == 1)
    falling = change & (bits == 0)
    lobe = np.concatenate((at_strobe[rising], -at_strobe[falling]))
    if len(lobe) == 0:
        fail("the pattern has no transition")
    print(f"lobe_at_strobe_mv = {lobe.min() * 1e3:.1f}")
    offsets = [strobe - lobe_centre(time, differential, strobe, sign)
               for strobe, sign in zip(strobes[change], np.where(bits[change] == 1, 1, -1))]
    print(f"strobe_after_lobe_centre_ps = {np.mean(offsets) * 1e12:.1f}")
    print(f"quiet_at_strobe_mv = {np.abs(at_strobe[~change]).max() * 1e3:.1f}")
    aperture = aperture_of(2 * half_rx)
    lobe, shift = lobe_at_aperture(time, differential, strobes, bits, aperture)
    print(f"frontend_pattern: aperture taken {aperture * 1e12:.0f} ps after the clock edge")
    print(f"lobe_at_aperture_mv = {lobe * 1e3:.1f}")
    print(f"best_strobe_shift_ps = {shift * 1e12:.1f}")

    # Measure the overlap of set and reset
    set_any = np.maximum(waves["v(xfe.set_even)"], waves["v(xfe.set_odd)"])
    reset_any = np.maximum(waves["v(xfe.reset_even)"], waves["v(xfe.reset_odd)"])
    running = time >= strobes[0] - UNIT_INTERVAL / 2
    overlap = longest_overlap(time[running], set_any[running], reset_any[running], half_rx)
    print(f"set_reset_overlap_ps = {overlap * 1e12:.1f}")

    # Measure the delays to nrz
    nrz = waves["v(nrz)"]
    nrz_edges = crossings(time, nrz, half_rx)
    nrz_edges = nrz_edges[nrz_edges > strobes[0]]
    if len(nrz_edges) == 0:
        fail("nrz never changes")
    strobe_delay = delays_after(nrz_edges, strobes)
    if len(strobe_delay) == 0 or strobe_delay.max() > DELAY_LIMIT:
        fail("an nrz change has no strobe edge within 0.75 UI before it")
    print(f"nrz_delay_ps = {strobe_delay.max() * 1e12:.1f}")
    set_edges = np.sort(crossings(time, set_any, half_rx, +1))
    reset_edges = np.sort(crossings(time, reset_any, half_rx, +1))
    nrz_up = crossings(time, nrz, half_rx, +1)
    nrz_down = crossings(time, nrz, half_rx, -1)
    if len(set_edges) and len(nrz_up):
        print(f"set_to_nrz_ps = {delays_after(nrz_up, set_edges).max() * 1e12:.1f}")
    if len(reset_edges) and len(nrz_down):
        print(f"reset_to_nrz_ps = {delays_after(nrz_down, reset_edges).max() * 1e12:.1f}")

    # Compare nrz with the sent bits
    # The latch starts in an unknown state, so bits before the first transition are skipped.
    latency = np.median(strobe_delay)
    received = (sample(time, nrz, strobes + latency + UNIT_INTERVAL / 2) > half_rx).astype(int)
    first = int(np.argmax(change))
    wrong = np.nonzero(received[first:] != bits[first:])[0] + first
    print("frontend_pattern: received", "".join(map(str, received)))
    if len(wrong):
        print("frontend_pattern: wrong bits", " ".join(map(str, wrong)))
    print(f"pattern_bits = {BIT_COUNT - first}")
    print(f"pattern_errors = {len(wrong)}")
    try:
        errors = case_errors(bits, received, first)
    except WaveformError as error:
        fail(str(error))
    for name, count in errors.items():
        print(f"{name} = {count}")


if __name__ == "__main__":
    main()

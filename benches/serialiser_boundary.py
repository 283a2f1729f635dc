# serialiser boundary bits
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveform import WaveformError, crossings, read_wrdata, sample  # noqa: E402

UI = 800e-12
PERIOD = 4 * UI
NIBBLES = 30
PRBS_FIRST = 18
SETTLE_NIBBLES = 2


class SerialiserError(RuntimeError):
    pass


def fail(message):
    raise SerialiserError(message)


def measure(waves):
    """Narrowest dout pulse, bit errors, latency and energy of the boundary and PRBS7 nibbles."""
    # find the columns
    time = waves["time"]
    columns = {name.lower(): values for name, values in waves.items()}
    try:
        ck0 = columns["v(ck0)"]
        dout = columns["v(dout)"]
        patterns = [columns[f"v(pat{index})"] for index in range(4)]
        supply = columns["v(vdd_ser)"]
        current = columns.get("i(vser)", columns.get("vser#branch"))
    except KeyError as error:
        fail(f"waveform column {error} is missing")
    if current is None:
        fail("the block supply current is missing")
    vdd = float(np.median(supply))
    half = vdd / 2

    # locate the nibble edges
    ck0_rising = crossings(time, ck0, half, +1)
    if len(ck0_rising) < NIBBLES:
        fail(f"only {len(ck0_rising)} ck0 edges for {NIBBLES} nibbles")
    ck0_rising = ck0_rising[:NIBBLES]

    # read back the bits sent
    # pat nodes are sampled at the ck0 edge, half a period after they change
    sent = []
    reference = []
    for edge in ck0_rising:
        for position in range(4):
            level = sample(time, patterns[position], edge)
            sent.append(1 if level > half else 0)
            reference.append(edge + position * UI)
    sent = np.array(sent)
    reference = np.array(reference)
    print(f"{len(sent)} bits sent")

    # find dout edges after settling
    edges = crossings(time, dout, half)
    settle = ck0_rising[SETTLE_NIBBLES]
    edges = edges[edges > settle]
    if len(edges) < 10:
        fail(f"dout has {len(edges)} edges after {settle * 1e9:.1f} ns, expected a toggling output")

    # narrowest pulse
    widths = np.diff(edges)
    min_pulse = widths.min()
    print(f"{len(edges)} dout edges, narrowest pulse at {edges[np.argmin(widths)] * 1e9:.2f} ns")

    # fractional latency from the edge phase against ck0
    phase = np.angle(np.mean(np.exp(2j * np.pi * (edges - ck0_rising[0]) / UI)))
    fraction = (phase / (2 * np.pi)) % 1.0 * UI

    # whole-UI latency, found once
    best = None
    for whole in range(1, 9):
        latency = whole * UI + fraction
        at = reference + latency + UI / 2
        usable = (reference > settle) & (at < time[-1] - UI / 4)
        if usable.sum() < 4 * (NIBBLES - SETTLE_NIBBLES - 4):
            continue
        received = (sample(time, dout, at[usable]) > half).astype(int)
        errors = int(np.count_nonzero(received != sent[usable]))
        if best is None or errors < best[0]:
            best = (errors, latency, int(usable.sum()))
    if best is None:
        fail("no latency leaves enough bits to compare")
    errors, latency, compared = best
    print(f"{compared} bits compared")

    # energy over the PRBS7 stretch
    start = ck0_rising[PRBS_FIRST] + PERIOD
    stop = start + (NIBBLES - PRBS_FIRST) * PERIOD
    if stop > time[-1]:
        fail("the run stops before the end of the PRBS7 stretch")
    window = (time >= start) & (time <= stop)
    charge = np.trapezoid(-current[window], time[window])
    bits = 4 * (NIBBLES - PRBS_FIRST)
    energy = vdd * charge / bits

    return {"min_pulse_ps": min_pulse * 1e12, "bit_errors": errors, "latency_ps": latency * 1e12,
            "serialiser_pj_per_bit": energy * 1e12}


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "waves.txt")
    print(f"serialiser_boundary: reading {path}")
    try:
        figures = measure(read_wrdata(path))
    except (WaveformError, SerialiserError) as error:
        sys.exit(f"serialiser_boundary: {error}")
    print(f"min_pulse_ps = {figures['min_pulse_ps']:.1f}")
    print(f"bit_errors = {figures['bit_errors']}")
    print(f"latency_ps = {figures['latency_ps']:.1f}")
    print(f"serialiser_pj_per_bit = {figures['serialiser_pj_per_bit']:.4f}")


if __name__ == "__main__":
    main()

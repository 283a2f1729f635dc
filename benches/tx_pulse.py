#!/usr/bin/env python3
"""transmit pulse bench reduction"""
import os
import sys

import numpy as np

sys.path.insert(0, "benches")
from waveform import WaveformError, crossings, read_wrdata

UI = 800e-12


def fail(message):
    sys.exit(f"tx_pulse: {message}")


def main_lobe(time, vrx, start, sign):
    """Peak, 80% span and half-height centre of the lobe of the given sign after start."""
    window = (time >= start) & (time <= start + 1.0e-9)
    signed = sign * vrx
    index = np.nonzero(window)[0]
    top = index[np.argmax(signed[index])]
    peak = signed[top]
    if peak <= 0:
        fail(f"no main lobe after {start * 1e9:.2f} ns")

    # Walk out from the peak to the 80% and 50% levels
    def span(level):
        low = top
        while low > index[0] and signed[low - 1] >= level:
            low -= 1
        high = top
        while high < index[-1] and signed[high + 1] >= level:
            high += 1
        return time[low], time[high]

    flat_start, flat_end = span(0.8 * peak)
    half_start, half_end = span(0.5 * peak)
    return peak, flat_end - flat_start, 0.5 * (half_start + half_end)


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "waves.txt")
    print(f"reading {path}", file=sys.stderr)
    try:
        waves = {name.lower(): value for name, value in read_wrdata(path).items()}
    except WaveformError as error:
        fail(str(error))
    for key in ("v(vdd)", "v(rxp)", "v(rxn)", "i(vcoil)", "i(vdd)", "v(up)", "v(dn)", "v(din)"):
        if key not in waves:
            fail(f"{key} is missing from the waveform file")
    time = waves["time"]
    supply = waves["v(vdd)"].max()
    half = 0.5 * supply
    vrx = waves["v(rxp)"] - waves["v(rxn)"]
    coil = waves["i(vcoil)"]

    # Find the data edges
    rising = crossings(time, waves["v(din)"], half, +1)
    falling = crossings(time, waves["v(din)"], half, -1)
    if len(rising) != 1 or len(falling) != 1:
        fail("expected one rising and one falling data edge")
    edges = ((rising[0], +1, "v(up)"), (falling[0], -1, "v(dn)"))

    peaks, flats, returns, totals, coil_energies = [], [], [], [], []
    for edge, sign, drive in edges:
        # Main lobe and return lobe
        peak, flat, centre = main_lobe(time, vrx, edge, sign)
        later = sign * np.interp(centre + UI, time, vrx)
        peaks.append(peak)
        flats.append(flat)
        returns.append(abs(later) / peak * 100)
        print(f"edge {sign:+d}: peak {peak * 1e3:.1f} mV, flat {flat * 1e12:.0f} ps, "
              f"centre {(centre - edge) * 1e12:.0f} ps after the edge", file=sys.stderr)

        # Energy over two UI from the edge
        window = (time >= edge) & (time <= edge + 2 * UI)
        total = np.trapezoid(-waves["i(vdd)"][window] * supply, time[window])
        driving = window & (waves[drive] > half)
        current = np.where(driving, np.abs(coil), 0.0)
        coil_energy = np.trapezoid(current[window] * supply, time[window])
        totals.append(total)
        coil_energies.append(coil_energy)

    print(f"peak_mv = {max(peaks) * 1e3:.1f}")
    print(f"peak_min_mv = {min(peaks) * 1e3:.1f}")
    print(f"flat_ps = {min(flats) * 1e12:.0f}")
    print(f"return_lobe_pct = {max(returns):.1f}")
    print(f"coil_peak_ma = {np.abs(coil).max() * 1e3:.2f}")
    total = np.mean(totals) * 1e12
    coil_part = np.mean(coil_energies) * 1e12
    print(f"tx_pj_per_transition = {total:.2f}")
    print(f"driver_pj_per_transition = {total - coil_part:.2f}")
    print(f"coil_pj_per_transition = {coil_part:.2f}")


if __name__ == "__main__":
    main()

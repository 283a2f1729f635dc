#!/usr/bin/env python3
"""pulse on-time bench reduction"""
import os
import sys

sys.path.insert(0, "benches")
from waveform import WaveformError, crossings, read_wrdata


def widths(time, value, half, direction):
    rise = crossings(time, value, half, +1)
    fall = crossings(time, value, half, -1)
    result = []
    for start in rise:
        later = fall[fall > start]
        if len(later):
            result.append(later[0] - start)
    return result


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "waves.txt")
    print(f"reading {path}", file=sys.stderr)
    try:
        waves = read_wrdata(path)
    except WaveformError as error:
        sys.exit(f"pulse_ontime: {error}")
    time = waves["time"]
    half = 0.5 * waves["v(vdd)"].max()

    # Measure every width code and the clock setting
    for tag, name in (("0", "ontime_w0_ps"), ("1", "ontime_w1_ps"), ("2", "ontime_w2_ps"),
                      ("3", "ontime_w3_ps"), ("ck", "clock_ontime_ps")):
        found = []
        for pulse in ("up", "dn"):
            key = f"v({pulse}{tag})"
            if key not in waves:
                sys.exit(f"pulse_ontime: {key} is missing from the waveform file")
            pulses = widths(time, waves[key], half, +1)
            if len(pulses) != 1:
                sys.exit(f"pulse_ontime: expected one {pulse} pulse for {tag}, found {len(pulses)}")
            found.append(pulses[0] * 1e12)
            print(f"{pulse}_{tag}_ps = {pulses[0] * 1e12:.1f}")
        centre = 100 if tag == "ck" else 375
        worst = max(found) if max(found) - centre > centre - min(found) else min(found)
        print(f"{name} = {worst:.1f}")

    # Check up and dn overlap and the glitch
    for tag in ("0", "1", "2", "3", "ck"):
        both = (waves[f"v(up{tag})"] > half) & (waves[f"v(dn{tag})"] > half)
        if both.any():
            sys.exit(f"pulse_ontime: up and dn overlap for {tag}")
    glitch = len(crossings(time, waves["v(upg)"], half, +1)) + len(crossings(time, waves["v(dng)"], half, +1))
    print(f"glitch_pulses = {glitch}")


if __name__ == "__main__":
    main()
